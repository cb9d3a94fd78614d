module tiny (clk,
    a,
    rst_n,
    q,
    y);
 input clk;
 input [1:0] a;
 input rst_n;
 output q;
 output [1:0] y;

 wire _0_;
 wire \state[0] ;

 sg13g2_nand2_1 _1_ (.A(a[1]),
    .B(a[0]),
    .Y(_0_));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_inv_1 _2_ (.A(\state[0] ),
    .Y(q));
 assign y[0] = q;
 assign y[1] = _0_;
endmodule

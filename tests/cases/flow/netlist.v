module top (clk,
    comp_p,
    comp_n,
    other,
    out);
 input clk;
 input comp_p;
 input comp_n;
 input other;
 output [1:0] out;

 wire \decided[0] ;
 wire n1;
 wire n2;
 wire n3;
 wire gclk;

 buf input1 (.A(comp_p),
    .X(n1));
 nand _10_ (.A(n1),
    .B(comp_n),
    .Y(\decided[0] ));
 flop \taken[0]$_DFF_  (.CLK(gclk),
    .D(\decided[0] ),
    .RESET_B(other),
    .Q(n2));
 flop far (.CLK(clk),
    .D(n2),
    .RESET_B(other),
    .Q(n3));
 flop \vote$_DFF_  (.CLK(clk),
    .D(alias),
    .RESET_B(other),
    .Q(out[0]));
 gate cg (.CLK(clk),
    .GATE(n3),
    .GCLK(gclk));
 assign alias = n1;
 assign out[1] = n3;
endmodule

module lonca_cosim (
    input  wire [3:0]  in,
    output wire [26:0] out,
    output wire [11:0] monitor
);

    // ngspice's verilator shim tests output bits with an int shift, so bits 31 and
    // up of a 64-bit port read wrong. the outputs are split into two narrower ports.
    lonca_sar sar (
        .clk(in[0]),
        .rst_n(in[1]),
        .comp_p(in[2]),
        .comp_n(in[3]),
        .sample(out[0]),
        .cal(out[1]),
        .comp_en(out[2]),
        .hi(out[11:3]),
        .lo(out[20:12]),
        .trim(out[26:21]),
        .data(monitor[9:0]),
        .valid(monitor[10]),
        .cal_done(monitor[11]),
        // verilator lint_off PINCONNECTEMPTY
        .trim_code()
        // verilator lint_on PINCONNECTEMPTY
    );

endmodule

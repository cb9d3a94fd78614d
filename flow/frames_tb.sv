`timescale 1ns / 1ps

module frames_tb;

    localparam real PERIOD = 6.25;
    localparam int FRAME_CLOCKS = 16;
    localparam int FRAMES = 32;
    localparam real DECISION_DELAY = 2.0;
    localparam real CLEAR_DELAY = 1.4;
    localparam real LSB_MV = 1.5625;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp_p = 1'b0;
    logic comp_n = 1'b0;
    logic sample;
    logic cal;
    logic comp_en;
    logic [8:0] hi;
    logic [8:0] lo;
    logic [5:0] trim;
    logic [9:0] data;
    logic valid;
    logic cal_done;
    logic [5:0] trim_code;

    lonca_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp_p(comp_p),
        .comp_n(comp_n),
        .sample(sample),
        .cal(cal),
        .comp_en(comp_en),
        .hi(hi),
        .lo(lo),
        .trim(trim),
        .data(data),
        .valid(valid),
        .cal_done(cal_done),
        .trim_code(trim_code)
    );

    always #(PERIOD / 2) clk = !clk;

    // stand-in comparator with an offset that the trim search cancels
    real offset_mv = 4.3;
    real step_mv = 1.0;
    real input_lsb = 0.0;
    int frame = 0;

    // a sine of 7 cycles in 32 frames, held when the samplers open
    always @(negedge sample) begin
        input_lsb = 480.0 * $sin(2.0 * PI * 7.0 * frame / FRAMES + 0.3);
        frame++;
    end

    function automatic real residue_lsb();
        real x;

        x = (offset_mv + step_mv * (real'(trim) - 32.0)) / LSB_MV;
        if (cal) begin
            x = x - 0.5 * step_mv / LSB_MV;
        end else begin
            x = x + input_lsb;
        end
        for (int k = 1; k <= 8; k++) begin
            x = x - (real'(hi[k]) - real'(lo[k])) * real'(1 << k);
        end
        x = x - (real'(hi[0]) - real'(lo[0]));
        return x;
    endfunction

    // decides in the low half and clears after the delay line's reset in the high half
    always @(negedge clk) begin
        real x;

        if (comp_en) begin
            x = residue_lsb();
            #(DECISION_DELAY);
            comp_p = x > 0.0;
            comp_n = x < 0.0;
        end
    end

    always @(posedge clk) begin
        #(CLEAR_DELAY);
        comp_p = 1'b0;
        comp_n = 1'b0;
    end

    // whole frames only, from the rising edge that starts a valid frame
    initial begin
        string vcd;

        if (!$value$plusargs("vcd=%s", vcd)) begin
            vcd = "frames.vcd";
        end
        #(3.3 * PERIOD) rst_n = 1'b1;
        fork
            wait (cal_done);
            begin
                #(100 * PERIOD);
                $fatal(1, "cal_done did not rise within 100 clocks");
            end
        join_any
        disable fork;
        @(posedge valid);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        $display("window_start_ns = %0.3f", $realtime);
        #(FRAMES * FRAME_CLOCKS * PERIOD);
        $display("window_end_ns = %0.3f", $realtime);
        $display("frames = %0d", FRAMES);
        $display("trim_code = %0d", trim_code);
        $finish;
    end

endmodule

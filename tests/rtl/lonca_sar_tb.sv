`timescale 1ns / 1ps

module lonca_sar_tb;

    localparam real PERIOD = 6.25;
    localparam real DECISION_DELAY = 2.0;
    localparam real LSB_MV = 1.5625;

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

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // behavioural comparator
    real input_lsb = 0.0;
    real offset_mv = 0.0;
    real step_mv = 1.0;
    bit scripted = 1'b0;
    byte script[36];
    int calibration_index = 0;
    int conversion_index = 0;
    int undecided_decision = -1;

    function automatic real residue_lsb();
        real x;

        // cal shorts the top plates, so the input drops out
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

    always @(negedge clk) begin
        byte response;
        real x;

        comp_p = 1'b0;
        comp_n = 1'b0;
        if (sample) begin
            conversion_index = 0;
        end

        if (comp_en) begin
            x = residue_lsb();
            response = x > 0.0 ? "P" : x < 0.0 ? "N" : "U";
            if (cal) begin
                if (scripted && calibration_index < 36) begin
                    response = script[calibration_index];
                end
                calibration_index++;
            end else begin
                if (9 - conversion_index == undecided_decision) begin
                    response = "U";
                end
                conversion_index++;
            end

            #(DECISION_DELAY);
            comp_p = response == "P";
            comp_n = response == "N";
        end
    end

    // clocks from reset release to cal_done
    int edges_since_release = 0;
    int cal_clocks = 0;

    always @(posedge clk) begin
        if (rst_n && !cal_done) begin
            edges_since_release++;
            #0.1;
            if (cal_done) begin
                cal_clocks = edges_since_release;
            end
        end
    end

    // frame timing after calibration
    int frame_cycle = -1;
    int frames = 0;
    bit first_frame = 1'b1;
    int timing_errors = 0;
    logic cal_done_seen = 1'b0;

    always @(posedge clk) begin
        #0.1;
        if (!rst_n) begin
            frame_cycle = -1;
            first_frame = 1'b1;
            cal_done_seen = 1'b0;
        end else if (cal_done && !cal_done_seen) begin
            cal_done_seen = 1'b1;
            frame_cycle = 0;
        end else if (cal_done_seen) begin
            frame_cycle = (frame_cycle + 1) % 16;
            if (frame_cycle == 0) begin
                frames++;
                first_frame = 1'b0;
            end
        end

        if (cal_done_seen) begin
            int moved;

            // $countones miscounts in this icarus release
            moved = 0;
            for (int k = 0; k < 9; k++) begin
                moved += hi[k] | lo[k];
            end
            if (sample != (frame_cycle < 6)) timing_errors++;
            if (comp_en != (frame_cycle >= 6)) timing_errors++;
            if (cal) timing_errors++;
            if ((hi & lo) != 9'd0) timing_errors++;
            if (moved != (frame_cycle > 6 ? frame_cycle - 6 : 0)) timing_errors++;
            if (valid != (frame_cycle == 0 && !first_frame)) timing_errors++;
        end
    end

    // steps
    task automatic release_reset();
        calibration_index = 0;
        edges_since_release = 0;
        cal_clocks = 0;
        #(PERIOD * 0.3);
        rst_n = 1'b1;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        #(PERIOD * 0.1);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.1;
        check((^{sample, cal, comp_en, hi, lo, trim, data, valid, cal_done, trim_code}) !== 1'bx,
              "no unknown output in reset");
        check({sample, cal, comp_en, hi, lo, trim, data, valid, cal_done} == '0, "every output low in reset");
    endtask

    task automatic wait_calibration(input string name);
        int clocks;
        clocks = 0;
        while (!cal_done && clocks < 100) begin
            @(posedge clk);
            clocks++;
            #0.2;
        end
        check(cal_done === 1'b1, {name, ": cal_done rises"});
        check(cal_clocks <= 64, {name, ": calibration within 64 clocks"});
        check(cal_clocks == 43, {name, ": calibration takes 43 clocks"});
        $display("%s: cal_clocks = %0d, trim_code = %0d", name, cal_clocks, trim_code);
    endtask

    task automatic check_first_frame(input string name);
        int clocks;
        int first_valid;
        first_valid = 0;
        for (clocks = 1; clocks <= 16 && first_valid == 0; clocks++) begin
            @(posedge clk);
            #0.2;
            if (valid) first_valid = clocks;
        end
        check(first_valid == 16, {name, ": first valid word 16 clocks after cal_done"});
    endtask

    task automatic convert(input real value, input int expected, input string name);
        input_lsb = value;
        @(posedge valid);
        #0.1;
        check(data == expected[9:0], name);
        if (data != expected[9:0]) begin
            $display("     got %0d, expected %0d", data, expected);
        end
    endtask

    // calibration timeline, sampled after each edge
    task automatic check_calibration_timeline(input string name);
        int errors;
        errors = 0;
        for (int edge_count = 1; edge_count <= 43; edge_count++) begin
            @(posedge clk);
            #0.1;
            if (edge_count <= 2) begin
                if ({sample, cal, comp_en} != 3'b000) errors++;
            end else if (edge_count <= 5) begin
                if ({sample, cal, comp_en} != 3'b110) errors++;
            end else if (edge_count <= 42) begin
                if ({sample, cal, comp_en} != 3'b011) errors++;
                if ({hi, lo} != '0) errors++;
            end else begin
                if ({sample, cal, comp_en, cal_done} != 4'b1001) errors++;
            end
        end
        check(errors == 0, {name, ": sample, cal and comp_en during calibration"});
    endtask

    initial begin
        // offset below zero, with the half step while cal is high
        scripted = 1'b0;
        offset_mv = -7.7;
        step_mv = 1.0;
        input_lsb = 0.5;
        apply_reset();
        fork
            release_reset();
            check_calibration_timeline("offset -7.7 mV");
        join
        #0.1;
        check(cal_clocks == 43, "offset -7.7 mV: cal_done at the 43rd edge");
        check(trim_code == 6'd40, "offset -7.7 mV: trim code 40");
        check(trim == trim_code, "trim output equals trim_code");
        check_first_frame("offset -7.7 mV");

        // residual offset +0.3 mV (0.19 LSB) after the search
        convert(0.5, 512, "code of +0.5 LSB");
        convert(-0.5, 511, "code of -0.5 LSB");
        convert(100.5, 612, "code of +100.5 LSB");
        convert(-400.5, 111, "code of -400.5 LSB");
        convert(511.5, 1023, "code of +511.5 LSB");
        convert(-511.5, 0, "code of -511.5 LSB");
        convert(0.0, 512, "code of 0 LSB");

        // offset above zero, reset in the middle of a conversion
        offset_mv = 12.4;
        input_lsb = 200.5;
        repeat (9) @(posedge clk);
        apply_reset();
        release_reset();
        wait_calibration("offset +12.4 mV");
        check(trim_code == 6'd20, "offset +12.4 mV: trim code 20");
        check_first_frame("offset +12.4 mV");
        convert(-250.5, 261, "code of -250.5 LSB after a new calibration");

        // scripted votes with undecided comparisons and ties. the first
        // comparison of every bit answers the other way and must not count.
        scripted = 1'b1;
        offset_mv = 0.0;
        step_mv = 0.0;
        script = '{"N", "N", "N", "U", "P", "P",
                   "P", "U", "U", "U", "U", "N",
                   "N", "U", "U", "U", "U", "U",
                   "N", "P", "P", "P", "N", "N",
                   "P", "N", "N", "N", "P", "P",
                   "P", "P", "U", "N", "U", "N"};
        apply_reset();
        release_reset();
        wait_calibration("scripted votes");
        check(trim_code == 6'd19, "scripted votes: tie clears, undecided is no vote, trim code 19");
        check_first_frame("scripted votes");

        // an undecided comparison converts as 0
        undecided_decision = 9;
        convert(100.5, 511, "undecided D9 converts as 0");
        undecided_decision = 0;
        convert(-100.5, 410, "undecided D0 converts as 0");
        undecided_decision = -1;
        convert(-100.5, 411, "code of -100.5 LSB");

        check((^{sample, cal, comp_en, hi, lo, trim, data, valid, cal_done, trim_code}) !== 1'bx,
              "no unknown output after conversions");
        check(timing_errors == 0, "frame timing after calibration");
        check(frames >= 12, "frames were checked");

        // under vvp -N a stop exits non-zero and prints nothing after the summary
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $stop(0);
        end
        $finish(0);
    end

    initial begin
        #100000;
        $display("FAIL time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $stop(0);
    end

endmodule

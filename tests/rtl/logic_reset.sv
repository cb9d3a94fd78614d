`timescale 1ns / 1fs

module logic_reset;

    localparam real HALF_PERIOD_NS = 3.125;
    localparam real GUARD_NS = 0.1;
    localparam int STEP_LIMIT = 6000;
    localparam int CAL_WAIT_LIMIT = 100;
    localparam int COPIES = 2;
    localparam int OUTPUT_BITS = 45;
    localparam int REPORT_LINES = 10;

    // copy 0 powers up with its clock low and running, copy 1 with its clock held high,
    // so that its clock-gate latches keep their unknown start until the first falling edge
    string copy_names[COPIES] = '{"clock low at power-up", "clock high at power-up"};

    logic [COPIES-1:0] clk;
    logic [COPIES-1:0] rst_n;
    bit [COPIES-1:0] clock_on;
    wire [OUTPUT_BITS-1:0] outputs[COPIES];
    wire [COPIES-1:0] cal_done;

    for (genvar copy = 0; copy < COPIES; copy++) begin : copies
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
        logic done;
        logic [5:0] trim_code;
        logic [15:0] pattern = 16'hace1 + 16'(copy);

        lonca_sar logic_block (
            .clk(clk[copy]),
            .rst_n(rst_n[copy]),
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
            .cal_done(done),
            .trim_code(trim_code)
        );

        assign outputs[copy] = {sample, cal, comp_en, hi, lo, trim, data, valid, done, trim_code};
        assign cal_done[copy] = done;

        // stand-in comparator: decisions of both signs and undecided ones from a shift register
        always @(negedge clk[copy]) begin
            if (comp_en === 1'b1) begin
                pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
                #1.0;
                comp_p = pattern[0] & pattern[1];
                comp_n = !pattern[0] & pattern[1];
            end
        end

        always @(posedge clk[copy]) begin
            #1.5;
            comp_p = 1'b0;
            comp_n = 1'b0;
        end
    end

    // clocks on one grid, so that a stopped clock keeps its level
    int steps = 0;

    initial begin
        clk[0] = 1'b0;
        clk[1] = 1'b1;
        clock_on[0] = 1'b1;
        clock_on[1] = 1'b0;
        #(HALF_PERIOD_NS - GUARD_NS);
        forever begin
            sample_outputs();
            #(GUARD_NS);
            for (int copy = 0; copy < COPIES; copy++)
                if (clock_on[copy]) clk[copy] = !clk[copy];
            steps++;
            if (steps > STEP_LIMIT) $fatal(1, "time-out: the reset sequences did not end within %0d half periods", STEP_LIMIT);
            #(GUARD_NS);
            sample_outputs();
            #(HALF_PERIOD_NS - 2 * GUARD_NS);
        end
    end

    // unknown output bits, counted from the first clock edge in reset
    bit [COPIES-1:0] counting;
    int unknown[COPIES];
    int unknown_instants[COPIES];
    int instants[COPIES];

    for (genvar copy = 0; copy < COPIES; copy++) begin : starts
        always @(clk[copy]) if (rst_n[copy] === 1'b0) counting[copy] = 1'b1;
    end

    task automatic sample_outputs();
        int bits;

        for (int copy = 0; copy < COPIES; copy++) begin
            if (!counting[copy]) continue;
            instants[copy]++;
            bits = 0;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (outputs[copy][k] === 1'bx || outputs[copy][k] === 1'bz) bits++;
            if (bits > 0) begin
                unknown_instants[copy]++;
                if (unknown_instants[copy] <= REPORT_LINES)
                    $display("unknown: %s, %0d bits (%b) at %.3f ns, rst_n %b", copy_names[copy], bits, outputs[copy],
                             $realtime, rst_n[copy]);
                unknown[copy] += bits;
            end
        end
    endtask

    // steps of one copy
    task automatic wait_edges(input int copy, input int count);
        repeat (count) @(posedge clk[copy]);
    endtask

    task automatic stop_clock(input int copy, input logic level, input real time_ns);
        wait (clk[copy] === level);
        #(GUARD_NS);
        clock_on[copy] = 1'b0;
        #(time_ns);
        clock_on[copy] = 1'b1;
    endtask

    task automatic wait_calibration(input int copy);
        int count;

        count = 0;
        while (cal_done[copy] !== 1'b1 && count < CAL_WAIT_LIMIT) begin
            @(posedge clk[copy]);
            count++;
        end
        if (cal_done[copy] !== 1'b1) $display("no cal_done: %s", copy_names[copy]);
    endtask

    bit [COPIES-1:0] finished;

    initial begin
        rst_n[0] = 1'bx;
        rst_n[1] = 1'bx;
        #1.0;
        rst_n[0] = 1'b0;
        rst_n[1] = 1'b0;
    end

    // clock running in reset, then held low and held high, reset in a search and in a conversion
    initial begin
        #2.0;
        wait_edges(0, 10);
        stop_clock(0, 1'b0, 1000.0);
        stop_clock(0, 1'b1, 1000.0);
        wait_edges(0, 4);
        #1.2;
        rst_n[0] = 1'b1;
        wait_edges(0, 20);
        #1.3;
        rst_n[0] = 1'b0;
        wait_edges(0, 3);
        #4.0;
        rst_n[0] = 1'b1;
        wait_calibration(0);
        wait_edges(0, 25);
        #4.0;
        rst_n[0] = 1'b0;
        wait_edges(0, 3);
        stop_clock(0, 1'b0, 500.0);
        wait_edges(0, 2);
        #1.2;
        rst_n[0] = 1'b1;
        wait_calibration(0);
        wait_edges(0, 40);
        finished[0] = 1'b1;
    end

    // clock held high from power-up, released after it starts
    initial begin
        #1000.0;
        clock_on[1] = 1'b1;
        wait_edges(1, 5);
        #1.2;
        rst_n[1] = 1'b1;
        wait_calibration(1);
        wait_edges(1, 40);
        finished[1] = 1'b1;
    end

    initial begin
        int total;

        wait (&finished);
        total = 0;
        for (int copy = 0; copy < COPIES; copy++) begin
            $display("copy %s: %0d unknown output bits over %0d sampled instants", copy_names[copy], unknown[copy],
                     instants[copy]);
            total += unknown[copy];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule

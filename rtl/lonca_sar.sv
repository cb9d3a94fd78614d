module lonca_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_p,
    input  logic       comp_n,
    output logic       sample,
    output logic       cal,
    output logic       comp_en,
    output logic [8:0] hi,
    output logic [8:0] lo,
    output logic [5:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic [5:0] trim_code
);

    typedef enum logic [1:0] {
        START,
        SETTLE,
        SEARCH,
        CONVERT
    } mode_t;

    localparam logic [3:0] SETTLE_LAST = 4'd2;
    localparam logic [3:0] VOTE_LAST = 4'd5;
    localparam logic [3:0] TRACK_LAST = 4'd5;
    localparam logic [3:0] FRAME_LAST = 4'd15;
    localparam logic [2:0] FINISH = 3'd7;

    // calibration clock, running from reset until the search has finished
    mode_t mode;
    logic converting;
    logic cal_clk;

    assign converting = mode == CONVERT;

    sg13g2_lgcp_1 cal_gate (
        .CLK(clk),
        .GATE(!converting),
        .GCLK(cal_clk)
    );

    // reset synchroniser
    logic reset_meta;
    logic reset_sync_n;

    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // frame counter, the only register on the free-running clock. it counts in gray
    // code, so that one bit changes a clock and the decoders below switch less.
    function automatic logic [3:0] gray(input logic [3:0] count);
        return count ^ (count >> 1);
    endfunction

    logic [3:0] cycle;
    logic [3:0] position;
    logic [2:0] trim_bit;

    logic settle_done;
    logic vote_done;
    logic search_done;
    logic frame_last;

    assign position = {cycle[3], ^cycle[3:2], ^cycle[3:1], ^cycle};
    assign settle_done = mode == SETTLE && cycle == gray(SETTLE_LAST);
    assign vote_done = mode == SEARCH && cycle == gray(VOTE_LAST);
    assign search_done = mode == SEARCH && trim_bit == FINISH;
    assign frame_last = cycle == gray(FRAME_LAST);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            cycle <= 4'd0;
        end else if (mode == START || settle_done || vote_done || search_done) begin
            cycle <= 4'd0;
        end else begin
            cycle <= gray(position + 4'd1);
        end
    end

    // calibration registers
    always_ff @(posedge cal_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode <= START;
            trim_bit <= 3'd0;
        end else begin
            case (mode)
                START: mode <= SETTLE;
                SETTLE: begin
                    if (settle_done) begin
                        mode <= SEARCH;
                        trim_bit <= 3'd5;
                    end
                end
                default: begin
                    if (search_done) begin
                        mode <= CONVERT;
                    end else if (vote_done) begin
                        trim_bit <= trim_bit - 3'd1;
                    end
                end
            endcase
        end
    end

    // vote pair: the only flops that take a comparison during calibration
    logic vote_p;
    logic vote_n;
    logic vote_counted;

    always_ff @(posedge cal_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            vote_p <= 1'b0;
            vote_n <= 1'b0;
            vote_counted <= 1'b0;
        end else begin
            vote_p <= comp_p;
            vote_n <= comp_n;
            vote_counted <= mode == SEARCH && cycle != 4'd0;
        end
    end

    // trim search
    // the vote of a window's last comparison is added one clock later, in the
    // next window's first cycle, whose own comparison is dropped anyway.
    logic signed [3:0] score;
    logic signed [3:0] score_next;
    logic decide;
    logic [2:0] decided_bit;

    always_comb begin
        score_next = score;
        if (vote_counted) begin
            if (vote_n && !vote_p) begin
                score_next = score + 4'sd1;
            end else if (vote_p && !vote_n) begin
                score_next = score - 4'sd1;
            end
        end
    end

    assign decide = mode == SEARCH && cycle == 4'd0 && trim_bit != 3'd5;
    assign decided_bit = trim_bit + 3'd1;

    always_ff @(posedge cal_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            score <= 4'sd0;
            trim <= 6'd0;
        end else if (mode == START) begin
            trim <= 6'b100000;
        end else if (mode == SEARCH) begin
            if (decide) begin
                score <= 4'sd0;
                trim[decided_bit] <= score_next > 4'sd0;
            end else begin
                score <= score_next;
            end
            if (vote_done && trim_bit != 3'd0) begin
                trim[trim_bit - 3'd1] <= 1'b1;
            end
        end
    end

    assign trim_code = trim;

    // analog controls and valid, clocked during calibration and at cycles 0, 5 and 15 of a frame
    logic control_clk;
    logic control_enable;

    assign control_enable = !converting || cycle == 4'd0 || cycle == gray(TRACK_LAST) || frame_last;

    sg13g2_lgcp_1 control_gate (
        .CLK(clk),
        .GATE(control_enable),
        .GCLK(control_clk)
    );

    always_ff @(posedge control_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            sample <= 1'b0;
            cal <= 1'b0;
            comp_en <= 1'b0;
            cal_done <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (mode)
                START: begin
                    sample <= 1'b1;
                    cal <= 1'b1;
                end
                SETTLE: begin
                    if (settle_done) begin
                        sample <= 1'b0;
                        comp_en <= 1'b1;
                    end
                end
                SEARCH: begin
                    if (search_done) begin
                        sample <= 1'b1;
                        cal <= 1'b0;
                        comp_en <= 1'b0;
                        cal_done <= 1'b1;
                    end
                end
                default: begin
                    if (cycle == gray(TRACK_LAST)) begin
                        sample <= 1'b0;
                        comp_en <= 1'b1;
                    end else if (frame_last) begin
                        sample <= 1'b1;
                        comp_en <= 1'b0;
                        valid <= 1'b1;
                    end
                end
            endcase
        end
    end

    // bit-cycle clocks for the line and word gates, stopped while tracking. the
    // lines are split over two of them so that no clock net drives more than
    // eight gates or flops.
    logic bit_cycles;
    logic upper_clk;
    logic lower_clk;

    assign bit_cycles = converting && position > TRACK_LAST;

    sg13g2_lgcp_1 upper_gate (
        .CLK(clk),
        .GATE(bit_cycles),
        .GCLK(upper_clk)
    );

    sg13g2_lgcp_1 lower_gate (
        .CLK(clk),
        .GATE(bit_cycles),
        .GCLK(lower_clk)
    );

    // dac lines: hi[k] is the only flop that takes its comparison, and lo[k] is
    // decoded from it and the bit pointer moved[k]. both flops of a line share one
    // gated clock, which passes only the edge that takes the decision and the edge
    // that ends the frame, so lo can only glitch for their clock-to-q difference.
    logic decision;
    logic [8:0] moved;
    logic [8:0] line_clk;

    // an undecided comparison converts as 0
    assign decision = comp_p && !comp_n;

    // the decision reaches a line's D pin only in its own cycle, so that the
    // stopped flops' master latches do not follow every comparison
    for (genvar k = 0; k < 9; k++) begin : lines
        logic line_select;
        logic line_enable;
        logic taken;
        logic passed;

        assign line_select = converting && cycle == gray(4'd14 - 4'(k));
        assign line_enable = line_select || converting && frame_last;

        if (k > 3) begin : upper
            sg13g2_lgcp_1 line_gate (
                .CLK(upper_clk),
                .GATE(line_enable),
                .GCLK(line_clk[k])
            );
        end else begin : lower
            sg13g2_lgcp_1 line_gate (
                .CLK(lower_clk),
                .GATE(line_enable),
                .GCLK(line_clk[k])
            );
        end

        always_ff @(posedge line_clk[k] or negedge reset_sync_n) begin
            if (!reset_sync_n) begin
                taken <= 1'b0;
                passed <= 1'b0;
            end else begin
                taken <= decision && line_select;
                passed <= !frame_last;
            end
        end

        assign hi[k] = taken;
        assign moved[k] = passed;
    end

    assign lo = moved & ~hi;

    // output word, clocked at the end of each frame
    logic data_clk;

    sg13g2_lgcp_1 data_gate (
        .CLK(lower_clk),
        .GATE(converting && frame_last),
        .GCLK(data_clk)
    );

    always_ff @(posedge data_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            data <= 10'd0;
        end else begin
            data <= {hi, decision};
        end
    end

endmodule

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

    // reset synchroniser
    logic reset_meta;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // comparator result
    logic decided_p;
    logic decided_n;
    logic decision;

    assign decided_p = comp_p && !comp_n;
    assign decided_n = comp_n && !comp_p;

    // an undecided comparison converts as 0
    assign decision = decided_p;

    // frame counter and bit pointer
    mode_t mode;
    logic [3:0] cycle;
    logic [2:0] trim_bit;

    logic settle_done;
    logic vote_done;
    logic search_done;
    logic bit_cycle;
    logic [3:0] line;

    assign settle_done = mode == SETTLE && cycle == SETTLE_LAST;
    assign vote_done = mode == SEARCH && cycle == VOTE_LAST;
    assign search_done = vote_done && trim_bit == 3'd0;
    assign bit_cycle = mode == CONVERT && cycle > TRACK_LAST && cycle < FRAME_LAST;
    assign line = 4'd14 - cycle;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode <= START;
            cycle <= 4'd0;
            trim_bit <= 3'd0;
        end else begin
            case (mode)
                START: begin
                    mode <= SETTLE;
                    cycle <= 4'd0;
                end
                SETTLE: begin
                    if (settle_done) begin
                        mode <= SEARCH;
                        cycle <= 4'd0;
                        trim_bit <= 3'd5;
                    end else begin
                        cycle <= cycle + 4'd1;
                    end
                end
                SEARCH: begin
                    if (search_done) begin
                        mode <= CONVERT;
                        cycle <= 4'd0;
                    end else if (vote_done) begin
                        cycle <= 4'd0;
                        trim_bit <= trim_bit - 3'd1;
                    end else begin
                        cycle <= cycle + 4'd1;
                    end
                end
                default: begin
                    cycle <= cycle + 4'd1;
                end
            endcase
        end
    end

    // calibration search
    logic signed [3:0] score;
    logic signed [3:0] score_next;
    logic keep;

    // the comparison right after a trim change is not counted
    always_comb begin
        score_next = score;
        if (cycle != 4'd0) begin
            if (decided_n) begin
                score_next = score + 4'sd1;
            end else if (decided_p) begin
                score_next = score - 4'sd1;
            end
        end
    end

    assign keep = score_next > 4'sd0;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            score <= 4'sd0;
            trim <= 6'd0;
        end else if (mode == START) begin
            trim <= 6'b100000;
        end else if (mode == SEARCH) begin
            if (vote_done) begin
                score <= 4'sd0;
                trim[trim_bit] <= keep;
                if (trim_bit != 3'd0) begin
                    trim[trim_bit - 3'd1] <= 1'b1;
                end
            end else begin
                score <= score_next;
            end
        end
    end

    assign trim_code = trim;

    // analog controls
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            sample <= 1'b0;
            cal <= 1'b0;
            comp_en <= 1'b0;
            cal_done <= 1'b0;
        end else begin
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
                    if (cycle == TRACK_LAST) begin
                        sample <= 1'b0;
                        comp_en <= 1'b1;
                    end else if (cycle == FRAME_LAST) begin
                        sample <= 1'b1;
                        comp_en <= 1'b0;
                    end
                end
            endcase
        end
    end

    // dac lines, which also hold D9 to D1
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            hi <= 9'd0;
            lo <= 9'd0;
        end else if (mode == CONVERT) begin
            if (bit_cycle) begin
                hi[line] <= decision;
                lo[line] <= !decision;
            end else if (cycle == FRAME_LAST) begin
                hi <= 9'd0;
                lo <= 9'd0;
            end
        end
    end

    // output word
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            data <= 10'd0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (mode == CONVERT && cycle == FRAME_LAST) begin
                data <= {hi, decision};
                valid <= 1'b1;
            end
        end
    end

endmodule

// simulation model of the kit's clock-gate cell, from its liberty function:
// the enable is latched while CLK is low and GCLK = CLK & latched enable.
// synthesis takes the cell from the kit's liberty and never reads this file.

module sg13g2_lgcp_1 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);

    reg enable;

    always @(CLK or GATE) begin
        if (!CLK) begin
            enable <= GATE;
        end
    end

    assign GCLK = CLK & enable;

endmodule

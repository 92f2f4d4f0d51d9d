// =============================================================================
// delay_line_model.sv  ring tap of the delay line, behavioural
// =============================================================================

`timescale 1ns/1ps

module delay_line_model (
    input  logic clk,
    input  logic sel,
    output logic ring_clk
);

    // The testbench may change ring_period at any time to make it drift. It
    // is read once every half period.
    real line_delay  = 1.0;
    real ring_period = 1.55;

    logic through_line;
    logic closed;
    logic start_level;
    logic ring;

    // pulse mode
    always @(clk) through_line <= #(line_delay) clk;

    // The loop closes at stage 0 when sel rises, but the tap only shows it
    // one line delay later. Until then the tap still carries clk.
    always @(sel) closed <= #(line_delay) sel;

    always @(posedge sel) start_level = clk;

    // ring mode
    always @(posedge closed) begin
        ring = start_level;
        while (closed) begin
            #(ring_period / 2.0);
            ring = ~ring;
        end
    end

    // After sel falls the edges still in the line come out, then the tap
    // follows clk again.
    assign ring_clk = closed ? ring : through_line;

endmodule

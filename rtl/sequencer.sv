// =============================================================================
// sequencer.sv        test-mode entry and exit on the falling clk edge
// =============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    output logic sel,
    output logic hold
);

    // test_en comes from the tester with no relation to clk
    logic [1:0] request_sync;
    logic       request;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) request_sync <= 2'b00;
        else        request_sync <= {request_sync[0], test_en};

    assign request = request_sync[1];

    // Entry raises hold, then sel one falling edge later. Exit drops sel,
    // then hold one falling edge later, so the line is flushed with the
    // pairs still off. hold stays up while sel is up whatever request does.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            hold <= 1'b0;
            sel  <= 1'b0;
        end else begin
            hold <= request | sel;
            sel  <= request & hold;
        end

endmodule

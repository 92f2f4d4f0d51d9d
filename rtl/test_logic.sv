// =============================================================================
// test_logic.sv       production-test logic of the pulse generator
// =============================================================================

`timescale 1ns/1ps

module test_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        ring_clk,
    input  logic        tck,
    output logic        sel,
    output logic        hold,
    output logic [15:0] count,
    output logic        valid,
    output logic        saturated
);

    sequencer u_sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .sel     (sel),
        .hold    (hold)
    );

    // The counter is enabled by sel, not by test_en, so that it stays
    // cleared until the line is closed into a ring and ring_clk runs at
    // the ring's rate.
    ringcount u_ringcount (
        .ring_clk  (ring_clk),
        .tck       (tck),
        .rst_n     (rst_n),
        .test_en   (sel),
        .count     (count),
        .valid     (valid),
        .saturated (saturated)
    );

endmodule

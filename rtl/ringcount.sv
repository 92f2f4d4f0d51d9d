// =============================================================================
// ringcount.sv        ring period counter for production test
// =============================================================================

`timescale 1ns/1ps

module ringcount (
    input  logic        ring_clk,
    input  logic        tck,
    input  logic        rst_n,
    input  logic        test_en,
    output logic [15:0] count,
    output logic        valid,
    output logic        saturated
);

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    // test_en clears both domains asynchronously, because ring_clk can stop
    // as soon as the delay line is no longer closed into a ring.
    logic       clear_n;
    logic [1:0] ring_clear_sync;
    logic       ring_clear_n;

    assign clear_n = rst_n & test_en;

    always_ff @(posedge ring_clk or negedge clear_n)
        if (!clear_n) ring_clear_sync <= 2'b00;
        else           ring_clear_sync <= {ring_clear_sync[0], 1'b1};

    assign ring_clear_n = ring_clear_sync[1];

    // -------------------------------------------------------------------------
    // ring_clk domain
    // -------------------------------------------------------------------------

    logic [1:0] divider;
    logic [1:0] divider_next;
    logic [1:0] tck_sync;
    logic       tck_last;
    logic       tck_rise;
    logic       armed;
    logic       closed;
    logic [1:0] phase_arm;
    logic [1:0] phase_close;
    logic       gate;
    logic       done;

    assign divider_next = divider + 2'd1;
    assign tck_rise     = tck_sync[1] & ~tck_last;

    // divide by four
    always_ff @(posedge ring_clk or negedge ring_clear_n)
        if (!ring_clear_n) divider <= 2'd0;
        else             divider <= divider_next;

    // The tck synchroniser and edge register preset to 1, so a test started
    // while tck is high waits for a real low-to-high transition to arm.
    always_ff @(posedge ring_clk or negedge ring_clear_n)
        if (!ring_clear_n) begin
            tck_sync <= 2'b11;
            tck_last <= 1'b1;
        end else begin
            tck_sync <= {tck_sync[0], tck};
            tck_last <= tck_sync[1];
        end

    // arm, close and phase capture
    always_ff @(posedge ring_clk or negedge ring_clear_n)
        if (!ring_clear_n) begin
            armed       <= 1'b0;
            closed      <= 1'b0;
            phase_arm   <= 2'd0;
            phase_close <= 2'd0;
        end else if (tck_rise && !armed) begin
            armed     <= 1'b1;
            phase_arm <= divider_next;
        end else if (tck_rise && !closed) begin
            closed      <= 1'b1;
            phase_close <= divider_next;
        end

    // The gate for the quarter-rate counter only moves on the edge where
    // divider wraps to 0, two ring periods away from every rising edge of
    // divider[1], which gives the crossing setup and hold margin both ways.
    always_ff @(posedge ring_clk or negedge ring_clear_n)
        if (!ring_clear_n) begin
            gate <= 1'b0;
            done <= 1'b0;
        end else if (divider == 2'd3) begin
            gate <= armed & ~closed;
            done <= closed;
        end

    // -------------------------------------------------------------------------
    // Quarter-rate counter
    // -------------------------------------------------------------------------

    logic        quarter_clk;
    logic [14:0] quarters;

    assign quarter_clk = divider[1];

    always_ff @(posedge quarter_clk or negedge ring_clear_n)
        if (!ring_clear_n)           quarters <= '0;
        else if (gate && ~&quarters) quarters <= quarters + 15'd1;

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    // Four ring periods per counted quarter_clk edge plus the phase
    // difference. The difference can be negative, and 17-bit modular
    // arithmetic still gives the exact total, which is always positive.
    logic [16:0] total;
    logic        overflow;

    assign total    = {quarters, 2'b00} + {15'd0, phase_close} - {15'd0, phase_arm};
    assign overflow = total[16];

    // -------------------------------------------------------------------------
    // tck domain
    // -------------------------------------------------------------------------

    // The result registers are static once done is set, so only done needs
    // a synchroniser and the 16-bit capture is a false path. The release of
    // clear_n needs no synchroniser here because done is still low then and
    // every register below already holds the value it would load.
    // valid rises on the third tck edge after done, which is set at most
    // seven ring periods after the closing tck edge.
    logic [1:0] done_sync;

    always_ff @(posedge tck or negedge clear_n)
        if (!clear_n) begin
            done_sync <= 2'b00;
            valid     <= 1'b0;
            count     <= 16'd0;
            saturated <= 1'b0;
        end else begin
            done_sync <= {done_sync[0], done};
            valid     <= done_sync[1];
            if (done_sync[1] && !valid) begin
                count     <= overflow ? 16'hffff : total[15:0];
                saturated <= overflow;
            end
        end

endmodule

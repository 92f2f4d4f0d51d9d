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

    // At the ring rate only flop-to-flop paths and single inverting gates
    // fit the slow corner. Only the divider runs there. tck is sampled in
    // the four quarter-rate phases that the divider's two outputs give on
    // their two edges, and every decision is taken once per four ring
    // periods from the four samples.

    // -------------------------------------------------------------------------
    // Clear and divide by four
    // -------------------------------------------------------------------------

    // test_en clears every register asynchronously, because ring_clk can stop
    // as soon as the delay line is no longer closed into a ring. The divider
    // is released through its data input, three stages later, so the release
    // of clear_n itself changes no register at any ring_clk edge, and a late
    // synchroniser stage cannot cut a short pulse on a divider output. The
    // quarter-rate registers have no clock until then.
    logic       clear_n;
    logic [2:0] release_sync;
    logic [1:0] divider;

    assign clear_n = rst_n & test_en;

    always_ff @(posedge ring_clk or negedge clear_n)
        if (!clear_n) release_sync <= 3'b000;
        else          release_sync <= {release_sync[1:0], 1'b1};

    // Johnson counter: divider[0] rises one ring period after the release,
    // divider[1] one period later, and they fall in the same order, so the
    // four edges fall on four consecutive ring periods.
    always_ff @(posedge ring_clk or negedge clear_n)
        if (!clear_n) divider <= 2'b00;
        else          divider <= {divider[0], ~divider[1] & release_sync[2]};

    // -------------------------------------------------------------------------
    // tck samples, one synchroniser for each phase
    // -------------------------------------------------------------------------

    // Each sample travels with a flag that marks it as taken after the
    // release, and a rise counts only between two such samples. The sample
    // before the first is therefore taken as high, so a test started while
    // tck is high waits for a real low-to-high transition.
    logic [1:0] sample_a, taken_a;  // divider[0] rising
    logic [1:0] sample_b, taken_b;  // divider[1] rising
    logic [1:0] sample_c, taken_c;  // divider[0] falling
    logic [1:0] sample_d, taken_d;  // divider[1] falling

    always_ff @(posedge divider[0] or negedge clear_n)
        if (!clear_n) {sample_a, taken_a} <= 4'b0000;
        else          {sample_a, taken_a} <= {sample_a[0], tck, taken_a[0], 1'b1};

    always_ff @(posedge divider[1] or negedge clear_n)
        if (!clear_n) {sample_b, taken_b} <= 4'b0000;
        else          {sample_b, taken_b} <= {sample_b[0], tck, taken_b[0], 1'b1};

    always_ff @(negedge divider[0] or negedge clear_n)
        if (!clear_n) {sample_c, taken_c} <= 4'b0000;
        else          {sample_c, taken_c} <= {sample_c[0], tck, taken_c[0], 1'b1};

    always_ff @(negedge divider[1] or negedge clear_n)
        if (!clear_n) {sample_d, taken_d} <= 4'b0000;
        else          {sample_d, taken_d} <= {sample_d[0], tck, taken_d[0], 1'b1};

    // -------------------------------------------------------------------------
    // Window logic, divider[1] rising
    // -------------------------------------------------------------------------

    // At a rising edge of divider[1], the second stages hold four samples
    // taken on consecutive ring periods, oldest first b, c, d, a. window[3]
    // is the oldest and position 0.
    logic [3:0]  window;
    logic [3:0]  window_taken;
    logic        last_sample;
    logic        last_taken;
    logic [3:0]  history;
    logic [3:0]  history_taken;
    logic [3:0]  rises;
    logic        rise;
    logic [1:0]  position;
    logic        armed;
    logic        closed;
    logic [1:0]  phase_arm;
    logic [1:0]  phase_close;
    logic [14:0] quarters;

    always_ff @(posedge divider[1] or negedge clear_n)
        if (!clear_n) begin
            window       <= 4'b0000;
            window_taken <= 4'b0000;
            last_sample  <= 1'b0;
            last_taken   <= 1'b0;
        end else begin
            window       <= {sample_b[1], sample_c[1], sample_d[1], sample_a[1]};
            window_taken <= {taken_b[1], taken_c[1], taken_d[1], taken_a[1]};
            last_sample  <= window[0];
            last_taken   <= window_taken[0];
        end

    // A window is at least 64 ring periods long, so four ring periods hold
    // at most one rising tck edge that counts.
    assign history       = {last_sample, window[3:1]};
    assign history_taken = {last_taken, window_taken[3:1]};
    assign rises         = window & ~history & window_taken & history_taken;
    assign rise          = |rises;

    always_comb
        casez (rises)
            4'b1???: position = 2'd0;
            4'b01??: position = 2'd1;
            4'b001?: position = 2'd2;
            default: position = 2'd3;
        endcase

    // The first rise arms and the next closes. Each window seen while armed
    // and not yet closed adds four ring periods.
    always_ff @(posedge divider[1] or negedge clear_n)
        if (!clear_n) begin
            armed       <= 1'b0;
            closed      <= 1'b0;
            phase_arm   <= 2'd0;
            phase_close <= 2'd0;
            quarters    <= '0;
        end else begin
            if (armed && !closed && ~&quarters)
                quarters <= quarters + 15'd1;
            if (rise && !armed) begin
                armed     <= 1'b1;
                phase_arm <= position;
            end else if (rise && !closed) begin
                closed      <= 1'b1;
                phase_close <= position;
            end
        end

    // -------------------------------------------------------------------------
    // Result
    // -------------------------------------------------------------------------

    // Four ring periods per window plus the difference of the positions.
    // The difference can be negative, and 17-bit modular arithmetic still
    // gives the exact total, which is always positive.
    logic [16:0] total;
    logic        overflow;

    assign total    = {quarters, 2'b00} + {15'd0, phase_close} - {15'd0, phase_arm};
    assign overflow = total[16];

    // -------------------------------------------------------------------------
    // tck domain
    // -------------------------------------------------------------------------

    // The result registers are static once closed is set, so only closed
    // needs a synchroniser and the 16-bit capture is a false path. The
    // release of clear_n needs no synchroniser here because closed is still
    // low then and every register below already holds the value it would
    // load. closed is set nine to twelve ring periods after the rising
    // ring_clk edge that first samples the closing tck edge, and valid rises
    // on the third tck edge after that.
    logic [1:0] done_sync;

    always_ff @(posedge tck or negedge clear_n)
        if (!clear_n) begin
            done_sync <= 2'b00;
            valid     <= 1'b0;
            count     <= 16'd0;
            saturated <= 1'b0;
        end else begin
            done_sync <= {done_sync[0], closed};
            valid     <= done_sync[1];
            if (done_sync[1] && !valid) begin
                count     <= overflow ? 16'hffff : total[15:0];
                saturated <= overflow;
            end
        end

endmodule

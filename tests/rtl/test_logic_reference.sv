// =============================================================================
// test_logic_reference.sv  reference model of the sequencer and ring count
// =============================================================================

`timescale 1ns/1ps

module test_logic_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        ring_clk,
    input  logic        tck,
    input  logic        counter_enable,
    output logic        sel,
    output logic        hold,
    output logic        valid,
    output logic        valid_either,
    output logic [15:0] result_count,
    output logic        result_saturated
);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {PULSE_MODE, PAIRS_HELD, RING_MODE} mode_type;

    mode_type   mode;
    logic [1:0] test_en_samples;
    logic       request;

    // test_en is sampled at every falling clk edge, and the sample taken at
    // one edge decides the step two falling edges later. PAIRS_HELD is passed through in
    // both directions, so hold leads sel by one edge on entry and trails it
    // by one edge on exit. A request that drops while the pairs are held
    // returns to pulse mode without closing the ring.
    always @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            mode            = PULSE_MODE;
            test_en_samples = 2'b00;
        end else begin
            request         = test_en_samples[1];
            test_en_samples = {test_en_samples[0], test_en};
            case (mode)
                PULSE_MODE: if (request) mode = PAIRS_HELD;
                PAIRS_HELD: if (request) mode = RING_MODE;
                            else         mode = PULSE_MODE;
                RING_MODE:  if (!request) mode = PAIRS_HELD;
            endcase
        end

    assign hold = (mode != PULSE_MODE);
    assign sel  = (mode == RING_MODE);

    // -------------------------------------------------------------------------
    // Ring count
    // -------------------------------------------------------------------------

    // How the counter sees tck. While counter_enable and rst_n are high,
    // tck is sampled at every rising ring_clk edge from the fourth one after
    // the enable rose, because the first three pass the release of the
    // clear through its synchroniser. The sample before the first is taken as
    // high, so a test that starts with tck high waits for tck to fall and
    // rise again. A low sample followed by a high one is a rising tck edge,
    // seen at the rising ring_clk edge that takes the high sample, which is
    // the first one after the tck edge. The first such edge arms the window
    // and the second closes it. The count is the number of rising ring_clk
    // edges from the one that sees the arming edge (excluded) to the one
    // that sees the closing edge (included). The count saturates at 65535
    // and raises saturated from 65536 periods on.
    //
    // The close is set at one of the ninth to twelfth rising ring_clk edges
    // after the one that sees the closing tck edge, and reaches the tck
    // domain through two flops. valid, count and saturated are therefore
    // loaded by the third rising tck edge that comes twelve ring edges or
    // more after the close, and not before the third that comes nine or
    // more after it. They hold until the enable falls.

    int  release_edges;
    int  sample_index;
    bit  last_sample;
    bit  armed;
    bit  closed;
    int  arm_index;
    int  window_periods;
    int  edges_after_close;
    int  done_maybe_rises;
    int  done_sure_rises;

    // Stimulus that puts two related edges in one time step leaves the
    // outcome to the simulator's event order, so it is counted here and
    // fails the case. Each pair is checked by whichever of its two blocks
    // runs second. A falling enable clears everything whatever the order,
    // so only its rising edge is watched.
    int  conflicts;
    real last_ring_rise      = -1.0;
    real last_tck_change     = -1.0;
    real last_clk_fall       = -1.0;
    real last_enable_rise    = -1.0;
    real last_control_change = -1.0;

    logic enabled;

    assign enabled = rst_n & counter_enable;

    task automatic clear_count();
        release_edges         = 0;
        sample_index          = 0;
        last_sample           = 1'b1;
        armed                 = 1'b0;
        closed                = 1'b0;
        arm_index             = 0;
        window_periods        = 0;
        edges_after_close     = 0;
        done_maybe_rises      = 0;
        done_sure_rises       = 0;
        valid                 = 1'b0;
        valid_either          = 1'b0;
        result_count          = 16'd0;
        result_saturated      = 1'b0;
    endtask

    initial begin
        conflicts = 0;
        clear_count();
    end

    always @(enabled)
        if (enabled === 1'b1) begin
            if ($realtime == last_ring_rise) conflicts++;
            last_enable_rise = $realtime;
        end else begin
            clear_count();
        end

    always @(tck) begin
        if ($realtime == last_ring_rise) conflicts++;
        last_tck_change = $realtime;
    end

    always @(test_en or rst_n) begin
        if ($realtime == last_clk_fall) conflicts++;
        last_control_change = $realtime;
    end

    always @(negedge clk) begin
        if ($realtime == last_control_change) conflicts++;
        last_clk_fall = $realtime;
    end

    // sampling edges
    always @(posedge ring_clk) begin
        if ($realtime == last_tck_change || $realtime == last_enable_rise) conflicts++;
        last_ring_rise = $realtime;

        if (enabled === 1'b1) begin
            release_edges++;
            if (closed) edges_after_close++;

            if (release_edges > 3) begin
                sample_index++;
                if (tck === 1'b1 && !last_sample) begin
                    if (!armed) begin
                        armed     = 1'b1;
                        arm_index = sample_index;
                    end else if (!closed) begin
                        closed            = 1'b1;
                        window_periods    = sample_index - arm_index;
                        edges_after_close = 1;
                        result_saturated  = (window_periods > 65535);
                        result_count      = result_saturated ? 16'hffff
                                                             : 16'(window_periods);
                    end
                end
                last_sample = (tck === 1'b1);
            end
        end
    end

    // result in the tck domain
    always @(posedge tck)
        if (enabled === 1'b1 && closed && !valid) begin
            if (edges_after_close >= 10) done_maybe_rises++;
            if (edges_after_close >= 13) done_sure_rises++;

            if (done_sure_rises == 3) begin
                valid        = 1'b1;
                valid_either = 1'b0;
            end else if (done_maybe_rises >= 3) begin
                valid_either = 1'b1;
            end
        end

endmodule

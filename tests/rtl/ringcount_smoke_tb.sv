// =============================================================================
// ringcount_smoke_tb.sv    short self-checking run of ringcount
// =============================================================================

`timescale 1ns/1ps

module ringcount_smoke_tb;

    // -------------------------------------------------------------------------
    // Stimulus timing
    // -------------------------------------------------------------------------

    localparam real RING_PERIOD = 1.666;
    localparam real TCK_OFFSET  = 0.4;      // keeps tck edges off ring edges
    localparam real SHORT_HALF  = 20.0;     // tck half period after closing
    localparam real FREE_PERIOD = 256 * RING_PERIOD;
    localparam int  VALID_EDGES = 6;        // tck edges allowed for valid

    // Inputs start unknown and are driven after time 0, so the first reset
    // is a real edge rather than a race with the start of the processes.
    logic        ring_clk;
    logic        tck;
    logic        rst_n;
    logic        test_en;
    logic [15:0] count;
    logic        valid;
    logic        saturated;

    int passed = 0;
    int failed = 0;
    int negative_phases = 0;
    bit ring_on  = 1'b0;
    bit free_tck = 1'b0;

    ringcount dut (
        .ring_clk  (ring_clk),
        .tck       (tck),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .count     (count),
        .valid     (valid),
        .saturated (saturated)
    );

    always #(RING_PERIOD / 2.0) if (ring_on) ring_clk = ~ring_clk;

    // free-running tester clock, 256 ring periods
    initial forever begin
        wait (free_tck);
        tck = 1'b1;
        #(FREE_PERIOD / 2.0);
        tck = 1'b0;
        #(FREE_PERIOD / 2.0);
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic check(input string name, input bit condition);
        if (condition) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s (count=%0d valid=%b saturated=%b)",
                     name, count, valid, saturated);
        end
    endtask

    task automatic stop_test();
        test_en = 1'b0;
        #(10 * RING_PERIOD);
    endtask

    task automatic start_test(input int delay_periods);
        test_en = 1'b1;
        repeat (4 + delay_periods) @(posedge ring_clk);
        #(TCK_OFFSET);
    endtask

    // One window of exactly `periods` ring periods, then short tck periods.
    task automatic shaped_window(input string name, input int periods,
                                 input int delay_periods, input int expected,
                                 input bit expect_saturated);
        int difference;

        stop_test();
        tck = 1'b0;
        start_test(delay_periods);

        tck = 1'b1;
        #(periods * RING_PERIOD / 2.0);
        tck = 1'b0;
        #(periods * RING_PERIOD / 2.0 - 1.0);
        check({name, ": valid low before close"}, valid === 1'b0);
        #(1.0);
        tck = 1'b1;

        repeat (VALID_EDGES) begin
            #(SHORT_HALF) tck = 1'b0;
            #(SHORT_HALF) tck = 1'b1;
            if (valid === 1'b1) break;
        end
        #(SHORT_HALF) tck = 1'b0;

        difference = int'(dut.phase_close) - int'(dut.phase_arm);
        if (difference < 0) negative_phases++;
        check($sformatf("%s: count %0d (phase difference %0d)",
                        name, expected, difference),
              valid === 1'b1 && count === 16'(expected) &&
              saturated === expect_saturated);
    endtask

    // Free-running tck, test_en raised `delay` ns after a rising tck edge.
    task automatic free_window(input string name, input string figure, input real delay);
        stop_test();
        @(posedge tck);
        #(delay);
        test_en = 1'b1;
        repeat (4) @(posedge tck);
        if (valid !== 1'b1)
            repeat (VALID_EDGES) @(posedge tck);
        #1;
        check($sformatf("%s: count 256", name),
              valid === 1'b1 && count === 16'd256 && saturated === 1'b0);
        $display("%s = %0d", figure, count);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #(1.0);
        rst_n   = 1'b0;
        test_en = 1'b0;
        #(1.0);
        check("outputs known in reset, clocks unknown",
              !$isunknown({count, valid, saturated}) && valid === 1'b0);

        ring_clk = 1'b0;
        tck      = 1'b0;
        ring_on  = 1'b1;
        #(10 * RING_PERIOD);
        rst_n = 1'b1;
        #(10 * RING_PERIOD);

        shaped_window("window of 256", 256, 0, 256, 1'b0);
        check("valid held while test_en high", valid === 1'b1);
        test_en = 1'b0;
        #(1.0);
        check("valid cleared by test_en", valid === 1'b0 && count === 16'd0);

        shaped_window("window of 64", 64, 1, 64, 1'b0);

        for (int periods = 256; periods < 260; periods++)
            for (int delay = 0; delay < 4; delay++)
                shaped_window($sformatf("window of %0d, start %0d",
                                        periods, delay),
                              periods, delay, periods, 1'b0);
        check("negative phase difference exercised", negative_phases > 0);

        shaped_window("window of 65535", 65535, 2, 65535, 1'b0);
        shaped_window("window of 65536", 65536, 3, 65535, 1'b1);

        // test started with tck high, then with tck low
        tck = 1'b0;
        stop_test();
        @(posedge ring_clk);
        #(TCK_OFFSET);
        free_tck = 1'b1;
        free_window("start with tck high", "start_tck_high_count", 100.0);
        free_window("start with tck low", "start_tck_low_count", 100.0 + FREE_PERIOD / 2.0);

        $display("smoke_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "ringcount smoke run failed");
        $finish;
    end

endmodule

// =============================================================================
// test_logic_reset_tb.sv  unknown outputs of the test logic
// =============================================================================

`timescale 1ns/1ps

module test_logic_reset_tb;

    localparam real CLK_HALF    = 50.0;
    localparam real TCK_SHORT   = 20.0;
    localparam real CHECK_DELAY = 0.001;
    localparam real TIME_LIMIT  = 1.0e6;      // simulated ns

    // Every input starts unknown, so the first reset must bring the
    // outputs out of x on its own.
    logic        clk;
    logic        rst_n;
    logic        test_en;
    logic        tck;
    wire         ring_clk;
    logic        sel;
    logic        hold;
    logic [15:0] count;
    logic        valid;
    logic        saturated;

    test_logic dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_en   (test_en),
        .ring_clk  (ring_clk),
        .tck       (tck),
        .sel       (sel),
        .hold      (hold),
        .count     (count),
        .valid     (valid),
        .saturated (saturated)
    );

    delay_line_model line (
        .clk      (clk),
        .sel      (sel),
        .ring_clk (ring_clk)
    );

    bit clk_run = 1'b0;

    initial forever begin
        #(CLK_HALF);
        if (clk_run) clk = ~clk;
    end

    initial begin
        #(TIME_LIMIT);
        $display("FAIL  reset test stopped at its simulated time limit");
        $fatal(1, "time limit");
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;

    task automatic check_known(input string step);
        logic [19:0] outputs;
        int          unknown;

        outputs = {sel, hold, count, valid, saturated};
        unknown = 0;
        for (int bit_index = 0; bit_index < 20; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
        unknown_outputs += unknown;

        if (unknown == 0)
            $display("PASS  %s: outputs known", step);
        else
            $display("FAIL  %s: %0d output bits unknown (sel %b hold %b count %b valid %b saturated %b)",
                     step, unknown, sel, hold, count, valid, saturated);
    endtask

    task automatic falling_edges(input string step, input int edges);
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            @(negedge clk);
            #(CHECK_DELAY);
            check_known($sformatf("%s, falling clk edge %0d", step, edge_index));
        end
    endtask

    task automatic ring_edges(input string step, input int edges);
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            @(posedge ring_clk);
            #(CHECK_DELAY);
            check_known($sformatf("%s, ring edge %0d", step, edge_index));
        end
    endtask

    task automatic tck_edge(input string step, input logic level, input real after);
        #(after);
        tck = level;
        #(CHECK_DELAY);
        check_known(step);
    endtask

    // A window of periods ring periods, then short tck periods up to valid.
    task automatic window(input string step, input int periods);
        real period;

        period = line.ring_period;
        @(posedge ring_clk);
        tck_edge({step, ", arming tck edge"}, 1'b1, 0.27 * period);
        tck_edge({step, ", tck low"}, 1'b0, (periods / 2) * period);
        tck_edge({step, ", closing tck edge"}, 1'b1, (periods - periods / 2) * period);
        for (int rise = 1; rise <= 5; rise++) begin
            tck_edge($sformatf("%s, tck low %0d after the close", step, rise), 1'b0, TCK_SHORT);
            tck_edge($sformatf("%s, tck edge %0d after the close", step, rise), 1'b1, TCK_SHORT);
        end
        tck_edge({step, ", tck low after the result"}, 1'b0, TCK_SHORT);
    endtask

    task automatic set_test_en(input logic level);
        @(negedge clk);
        #(23.0);
        test_en = level;
        #(CHECK_DELAY);
        check_known($sformatf("test_en set to %b", level));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(CHECK_DELAY);
        check_known("reset with every other input unknown");

        #(10.0);
        clk     = 1'b0;
        test_en = 1'b0;
        tck     = 1'b0;
        clk_run = 1'b1;
        #(CHECK_DELAY);
        check_known("reset with inputs driven");
        falling_edges("reset with clk running", 2);

        #(17.0);
        rst_n = 1'b1;
        #(CHECK_DELAY);
        check_known("reset released");
        falling_edges("pulse mode", 3);

        // first test, with tck left unknown until the ring runs
        tck = 1'bx;
        set_test_en(1'b1);
        falling_edges("entering test mode with tck unknown", 5);
        ring_edges("ring running with tck unknown", 6);
        #(0.3);
        tck = 1'b0;
        #(CHECK_DELAY);
        check_known("tck driven low in test mode");
        window("window of 64", 64);

        set_test_en(1'b0);
        falling_edges("leaving test mode", 5);
        ring_edges("pulse mode after the first test", 2);

        // saturating test
        set_test_en(1'b1);
        falling_edges("entering test mode again", 5);
        window("window of 65536", 65536);
        set_test_en(1'b0);
        falling_edges("leaving test mode after saturation", 5);

        // reset inside a window, with test_en kept high
        set_test_en(1'b1);
        falling_edges("entering test mode before a reset", 5);
        @(posedge ring_clk);
        tck_edge("arming tck edge before a reset", 1'b1, 0.4);
        #(40.0);
        rst_n = 1'b0;
        #(CHECK_DELAY);
        check_known("reset inside the window");
        tck_edge("tck low in reset", 1'b0, 30.0);
        #(21.0);
        rst_n = 1'b1;
        #(CHECK_DELAY);
        check_known("reset released in test mode");
        falling_edges("entering test mode after the reset", 5);
        window("window of 96 after the reset", 96);

        // reset between sel and hold on exit
        set_test_en(1'b0);
        for (int edge_index = 0; edge_index < 6 && sel !== 1'b0; edge_index++) begin
            @(negedge clk);
            #(CHECK_DELAY);
        end
        #(13.0);
        rst_n = 1'b0;
        #(CHECK_DELAY);
        check_known("reset between sel and hold");
        #(30.0);
        rst_n = 1'b1;
        #(CHECK_DELAY);
        check_known("reset released in pulse mode");
        falling_edges("pulse mode after the last reset", 3);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

// =============================================================================
// test_logic_tb.sv    self-checking testbench of the test logic
// =============================================================================

`timescale 1ns/1ps

module test_logic_tb;

    // -------------------------------------------------------------------------
    // Timing
    // -------------------------------------------------------------------------

    localparam real CLK_HALF    = 50.0;       // 10 MHz
    localparam real TCK_SHORT   = 20.0;       // tck half period after a close
    localparam real CHECK_DELAY = 0.001;
    localparam real TIME_LIMIT  = 3.0e6;      // simulated ns
    localparam real NOMINAL     = 1.55;       // ring period, ns

    // Edges of clk, test_en and rst_n lie on a 25 ps grid, and so do the
    // ring's at 1.45, 1.55 and 1.70 ns. A free-running tck is kept 7 ps off
    // that grid so that it never meets a ring edge.
    localparam int  GRID_PS       = 25;
    localparam int  TCK_OFFSET_PS = 7;

    // -------------------------------------------------------------------------
    // Circuit
    // -------------------------------------------------------------------------

    logic        clk     = 1'b0;
    logic        rst_n;
    logic        test_en = 1'b0;
    logic        tck     = 1'b0;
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

    logic        model_sel;
    logic        model_hold;
    logic        model_valid;
    logic        model_valid_either;
    logic [15:0] model_count;
    logic        model_saturated;

    test_logic_reference reference (
        .clk              (clk),
        .rst_n            (rst_n),
        .test_en          (test_en),
        .ring_clk         (ring_clk),
        .tck              (tck),
        .counter_enable   (sel),
        .sel              (model_sel),
        .hold             (model_hold),
        .valid            (model_valid),
        .valid_either     (model_valid_either),
        .result_count     (model_count),
        .result_saturated (model_saturated)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    // clk stops at clk_stop_level and restarts on the same 50 ns grid
    bit   clk_run        = 1'b1;
    logic clk_stop_level = 1'b0;

    initial forever begin
        #(CLK_HALF);
        if (clk_run || clk !== clk_stop_level) clk = ~clk;
    end

    bit  tck_free      = 1'b0;
    real tck_free_half = 50 * NOMINAL;

    initial forever begin
        wait (tck_free);
        while (tck_free) begin
            tck = 1'b1;
            #(tck_free_half);
            tck = 1'b0;
            #(tck_free_half);
        end
    end

    initial begin
        #(TIME_LIMIT);
        $display("FAIL  testbench stopped at its simulated time limit");
        $fatal(1, "time limit");
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    int  failures                = 0;
    int  sequencer_mismatches    = 0;
    int  sequencer_timing_errors = 0;
    int  order_errors            = 0;
    int  output_mismatches       = 0;
    int  output_timing_errors    = 0;

    string sequencer_message;
    string sequencer_timing_message;
    string order_message;
    string output_message;
    string output_timing_message;

    int  falling_edges   = 0;
    real last_clk_fall   = -1.0;
    real last_reset      = -1.0;
    real last_tck_rise   = -1.0;
    real last_clear      = -1.0;
    int  hold_rise_edge  = -1;
    int  hold_fall_edge  = -1;
    int  sel_rise_edge   = -1;
    int  sel_fall_edge   = -1;
    int  hold_rises      = 0;
    int  sel_rises       = 0;
    real sel_rise_time   = -1.0;
    real tck_before_sel  = -1.0;

    wire counter_enable = rst_n & sel;

    task automatic compare_sequencer(input string where);
        if (sel !== model_sel || hold !== model_hold) begin
            sequencer_mismatches++;
            if (sequencer_message == "")
                sequencer_message = $sformatf("%s at %.3f ns: sel %b hold %b, model %b %b",
                                              where, $realtime, sel, hold, model_sel, model_hold);
        end
    endtask

    task automatic compare_outputs(input string where);
        bit    agrees;
        string expected;

        if (valid === 1'b1)
            agrees = (model_valid || model_valid_either) && count === model_count &&
                      saturated === model_saturated;
        else if (valid === 1'b0)
            agrees = !model_valid && count === 16'd0 && saturated === 1'b0;
        else
            agrees = 1'b0;

        if (!agrees) begin
            output_mismatches++;
            if (output_message == "") begin
                if (model_valid_either) expected = "valid 0 or 1";
                else                    expected = $sformatf("valid %b", model_valid);
                output_message = $sformatf({"%s at %.3f ns: valid %b count %0d saturated %b, ",
                                            "model %s count %0d saturated %b"},
                                           where, $realtime, valid, count, saturated,
                                           expected, model_count, model_saturated);
            end
        end
    endtask

    always @(negedge clk) begin
        falling_edges++;
        last_clk_fall = $realtime;
        #(CHECK_DELAY);
        compare_sequencer("falling clk edge");
    end

    always @(rst_n) begin
        if (rst_n !== 1'b1) last_reset = $realtime;
        #(CHECK_DELAY);
        compare_sequencer("reset");
    end

    always @(posedge tck) begin
        last_tck_rise = $realtime;
        #(CHECK_DELAY);
        compare_outputs("rising tck edge");
    end

    always @(counter_enable) begin
        if (counter_enable !== 1'b1) last_clear = $realtime;
        #(CHECK_DELAY);
        compare_outputs("counter enable change");
    end

    // Reset may move sel and hold at any time. Otherwise they may change
    // only in the time step of a falling clk edge.
    always @(sel or hold)
        if (rst_n === 1'b1 && $realtime != last_reset &&
            ($realtime != last_clk_fall || clk !== 1'b0)) begin
            sequencer_timing_errors++;
            if (sequencer_timing_message == "")
                sequencer_timing_message = $sformatf("sel %b hold %b changed at %.3f ns, clk %b",
                                                     sel, hold, $realtime, clk);
        end

    always @(count or valid or saturated)
        if ($realtime != last_tck_rise && $realtime != last_clear) begin
            output_timing_errors++;
            if (output_timing_message == "")
                output_timing_message = $sformatf("valid %b count %0d changed at %.3f ns",
                                                  valid, count, $realtime);
        end

    // mode order, judged without the model
    task automatic order_error(input string message);
        order_errors++;
        if (order_message == "")
            order_message = $sformatf("%s at %.3f ns", message, $realtime);
    endtask

    always @(posedge hold) begin
        hold_rise_edge = falling_edges;
        hold_rises++;
    end

    always @(posedge sel)
        if (rst_n === 1'b1) begin
            sel_rise_edge  = falling_edges;
            sel_rise_time  = $realtime;
            tck_before_sel = last_tck_rise;
            sel_rises++;
            if (hold !== 1'b1 || hold_rise_edge >= falling_edges)
                order_error("sel rose without hold high from an earlier edge");
        end

    always @(negedge sel)
        if (rst_n === 1'b1) begin
            sel_fall_edge = falling_edges;
            if (hold !== 1'b1) order_error("sel fell together with hold");
        end

    always @(negedge hold)
        if (rst_n === 1'b1) begin
            hold_fall_edge = falling_edges;
            if (sel !== 1'b0 || sel_fall_edge >= falling_edges)
                order_error("hold fell without sel low from an earlier edge");
        end

    // -------------------------------------------------------------------------
    // Cases and checks
    // -------------------------------------------------------------------------

    string case_name;
    int    case_sequencer;
    int    case_sequencer_timing;
    int    case_order;
    int    case_output;
    int    case_output_timing;
    int    case_conflicts;

    task automatic check(input string name, input bit condition, input string detail = "");
        if (condition) begin
            $display("PASS  %s: %s", case_name, name);
        end else begin
            failures++;
            if (detail == "") $display("FAIL  %s: %s", case_name, name);
            else              $display("FAIL  %s: %s (%s)", case_name, name, detail);
        end
    endtask

    task automatic begin_case(input string name);
        case_name                = name;
        case_sequencer           = sequencer_mismatches;
        case_sequencer_timing    = sequencer_timing_errors;
        case_order               = order_errors;
        case_output              = output_mismatches;
        case_output_timing       = output_timing_errors;
        case_conflicts           = reference.conflicts;
        sequencer_message        = "";
        sequencer_timing_message = "";
        order_message            = "";
        output_message           = "";
        output_timing_message    = "";
    endtask

    task automatic end_case();
        compare_sequencer("end of case");
        compare_outputs("end of case");
        check("sel and hold follow the model",
              sequencer_mismatches == case_sequencer, sequencer_message);
        check("sel and hold change only just after a falling clk edge",
              sequencer_timing_errors == case_sequencer_timing, sequencer_timing_message);
        check("hold leads sel on entry and trails it on exit",
              order_errors == case_order, order_message);
        check("count, valid and saturated follow the model",
              output_mismatches == case_output, output_message);
        check("count, valid and saturated change only on tck or a clear",
              output_timing_errors == case_output_timing, output_timing_message);
        check("no stimulus edge shares a time step with the edge that samples it",
              reference.conflicts == case_conflicts,
              $sformatf("%0d such steps", reference.conflicts - case_conflicts));
    endtask

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    // next time that lies offset_ns after a multiple of the clk half period
    task automatic at_clk_offset(input real offset_ns);
        longint half_ps;
        longint offset_ps;
        longint wait_ps;

        half_ps   = longint'(CLK_HALF * 1000.0);
        offset_ps = longint'(offset_ns * 1000.0 + 0.5);
        wait_ps   = (offset_ps - now_ps() % half_ps + half_ps) % half_ps;
        if (wait_ps == 0) wait_ps = half_ps;
        #(wait_ps / 1000.0);
    endtask

    task automatic at_tck_grid();
        longint wait_ps;

        wait_ps = (TCK_OFFSET_PS - now_ps() % GRID_PS + GRID_PS) % GRID_PS;
        #(wait_ps / 1000.0);
    endtask

    task automatic wait_falling_edges(input int edges);
        repeat (edges) @(negedge clk);
        #(2 * CHECK_DELAY);
    endtask

    task automatic set_test_en(input logic level);
        at_clk_offset(23.0);
        test_en = level;
    endtask

    // Both wait a bounded number of falling clk edges, so clk must run.
    task automatic enter_test_mode();
        set_test_en(1'b1);
        for (int edge_index = 0; edge_index < 6 && sel !== 1'b1; edge_index++)
            wait_falling_edges(1);
    endtask

    task automatic leave_test_mode();
        set_test_en(1'b0);
        for (int edge_index = 0; edge_index < 6 && hold !== 1'b0; edge_index++)
            wait_falling_edges(1);
    endtask

    task automatic stop_clk(input logic level);
        clk_stop_level = level;
        clk_run        = 1'b0;
        #(4 * CLK_HALF);
    endtask

    task automatic start_clk();
        at_clk_offset(37.0);
        clk_run = 1'b1;
    endtask

    task automatic start_free_tck(input real half_period);
        tck_free_half = half_period;
        at_tck_grid();
        tck_free = 1'b1;
    endtask

    task automatic stop_free_tck();
        tck_free = 1'b0;
        #(2 * tck_free_half + 1.0);
    endtask

    task automatic wait_tck_rises(input int rises);
        repeat (rises) @(posedge tck);
        #(2 * CHECK_DELAY);
    endtask

    task automatic wait_for_valid(input int rises);
        for (int rise = 0; rise < rises && valid !== 1'b1; rise++)
            wait_tck_rises(1);
    endtask

    // Short tck periods after a close, enough to raise valid.
    task automatic clock_out_result(input real half_period);
        #(half_period);
        tck = 1'b0;
        repeat (6) begin
            #(half_period);
            tck = 1'b1;
            #(half_period);
            tck = 1'b0;
        end
        #(2 * CHECK_DELAY);
    endtask

    task automatic check_result(input int periods);
        bit          expect_saturated;
        logic [15:0] expect_count;
        string       name;

        expect_saturated = (periods > 65535);
        expect_count     = expect_saturated ? 16'hffff : 16'(periods);
        check($sformatf("model reads %0d periods", periods),
              reference.window_periods == periods,
              $sformatf("model reads %0d", reference.window_periods));
        if (expect_saturated) name = "count 65535 with saturated";
        else                  name = $sformatf("count %0d", periods);
        check(name, valid === 1'b1 && count === expect_count && saturated === expect_saturated,
              $sformatf("valid %b count %0d saturated %b", valid, count, saturated));
    endtask

    // -------------------------------------------------------------------------
    // Counting windows shaped on the ring
    // -------------------------------------------------------------------------

    // tck arms arm_phase of a ring period after a rising ring_clk edge and
    // closes exactly periods ring periods later, at close_phase. The edges
    // are placed by time, so the expected count follows from the period alone.
    task automatic shaped_window(input string name, input real period, input int periods,
                                 input int start_edges, input real arm_phase,
                                 input real close_phase, input bit tck_start_high,
                                 input real result_half = TCK_SHORT);
        begin_case(name);
        line.ring_period = period;
        at_clk_offset(11.0);
        tck = tck_start_high;
        enter_test_mode();
        check("sel raised", sel === 1'b1);
        if (sel !== 1'b1) begin
            leave_test_mode();
            end_case();
            return;
        end

        repeat (4) @(posedge ring_clk);
        if (tck_start_high) #(0.4 * period) tck = 1'b0;

        repeat (start_edges + 1) @(posedge ring_clk);
        #(arm_phase * period);
        tck = 1'b1;
        #((periods / 2) * period);
        tck = 1'b0;
        #((periods - periods / 2) * period + (close_phase - arm_phase) * period);
        check("valid low before the close", valid === 1'b0);
        tck = 1'b1;

        clock_out_result(result_half);
        check_result(periods);
        leave_test_mode();
        check("valid cleared with sel", valid === 1'b0 && count === 16'd0);
        end_case();
    endtask

    // The period moves by step every ring period, and the window is placed
    // by counting ring edges, so its answer is periods however the ring drifts.
    task automatic drifting_window(input string name, input real first_period,
                                   input real last_period, input int periods);
        real step;

        begin_case(name);
        step             = (last_period - first_period) / periods;
        line.ring_period = first_period;
        at_clk_offset(11.0);
        tck = 1'b0;
        enter_test_mode();
        check("sel raised", sel === 1'b1);
        if (sel !== 1'b1) begin
            leave_test_mode();
            line.ring_period = NOMINAL;
            end_case();
            return;
        end

        repeat (6) @(posedge ring_clk);
        #(0.27 * line.ring_period);
        tck = 1'b1;
        for (int period_index = 0; period_index < periods; period_index++) begin
            @(posedge ring_clk);
            line.ring_period = line.ring_period + step;
            if (period_index == periods / 2) #(0.4 * line.ring_period) tck = 1'b0;
        end
        #(0.61 * line.ring_period);
        tck = 1'b1;

        clock_out_result(TCK_SHORT);
        check_result(periods);
        leave_test_mode();
        line.ring_period = NOMINAL;
        end_case();
    endtask

    // tck rises after the given rising ring_clk edge since sel rose. A rise
    // that comes before the counter's second sample must not arm, and the
    // window then runs from the next rise.
    task automatic rise_after_release(input string name, input int ring_edge,
                                      input bit seen, input int periods);
        real period;

        begin_case(name);
        period = line.ring_period;
        at_clk_offset(11.0);
        tck = 1'b0;
        enter_test_mode();
        check("sel raised", sel === 1'b1);

        if (sel === 1'b1) begin
            repeat (ring_edge) @(posedge ring_clk);
            #(0.27 * period);
            tck = 1'b1;
            if (!seen) begin
                repeat (8) @(posedge ring_clk);
                #(0.61 * period);
                tck = 1'b0;
                repeat (8) @(posedge ring_clk);
                #(0.27 * period);
                tck = 1'b1;
            end
            #((periods / 2) * period);
            tck = 1'b0;
            #((periods - periods / 2) * period);
            tck = 1'b1;

            clock_out_result(TCK_SHORT);
            check_result(periods);
        end
        leave_test_mode();
        end_case();
    endtask

    // -------------------------------------------------------------------------
    // Mode changes of the sequencer
    // -------------------------------------------------------------------------

    task automatic entry_and_exit();
        int start_edge;

        begin_case("entry and exit with clk running");
        set_test_en(1'b1);
        start_edge = falling_edges;
        wait_falling_edges(6);
        check("hold rose on the third falling edge after test_en",
              hold_rise_edge - start_edge == 3,
              $sformatf("edge %0d", hold_rise_edge - start_edge));
        check("sel rose on the fourth falling edge after test_en",
              sel_rise_edge - start_edge == 4,
              $sformatf("edge %0d", sel_rise_edge - start_edge));

        set_test_en(1'b0);
        start_edge = falling_edges;
        wait_falling_edges(6);
        check("sel fell on the third falling edge after test_en",
              sel_fall_edge - start_edge == 3,
              $sformatf("edge %0d", sel_fall_edge - start_edge));
        check("hold fell on the fourth falling edge after test_en",
              hold_fall_edge - start_edge == 4,
              $sformatf("edge %0d", hold_fall_edge - start_edge));
        end_case();
    endtask

    // A pulse seen by one falling edge holds the pairs for one clk period
    // and never closes the ring. One seen by none changes nothing.
    task automatic short_request(input string name, input bit across_falling_edge,
                                 input logic level_inside);
        int hold_rises_before;
        int sel_rises_before;

        begin_case(name);
        hold_rises_before = hold_rises;
        sel_rises_before  = sel_rises;
        if (across_falling_edge) begin
            @(negedge clk);
            #(2 * CLK_HALF - 10.0);
            test_en = 1'b1;
            #(20.0);
            test_en = 1'b0;
        end else begin
            @(clk);
            while (clk !== level_inside) @(clk);
            #(10.0);
            test_en = 1'b1;
            #(30.0);
            test_en = 1'b0;
        end
        wait_falling_edges(8);

        check(across_falling_edge ? "hold raised once" : "hold kept low",
              hold_rises - hold_rises_before == (across_falling_edge ? 1 : 0),
              $sformatf("%0d rises", hold_rises - hold_rises_before));
        check("sel stayed low", sel_rises == sel_rises_before,
              $sformatf("%0d rises", sel_rises - sel_rises_before));
        if (across_falling_edge)
            check("hold held for one falling edge", hold_fall_edge - hold_rise_edge == 1,
                  $sformatf("%0d edges", hold_fall_edge - hold_rise_edge));
        end_case();
    endtask

    task automatic two_edge_request();
        begin_case("test_en seen by two falling clk edges");
        @(negedge clk);
        #(2 * CLK_HALF - 10.0);
        test_en = 1'b1;
        #(2 * CLK_HALF + 20.0);
        test_en = 1'b0;
        wait_falling_edges(8);
        check("sel raised for one falling edge", sel_fall_edge - sel_rise_edge == 1,
              $sformatf("%0d edges", sel_fall_edge - sel_rise_edge));
        check("pulse mode again", sel === 1'b0 && hold === 1'b0);
        end_case();
    endtask

    // test_en changes while clk is stopped, so nothing may move until clk
    // runs again. Then the usual order must follow.
    task automatic stopped_entry(input string name, input logic level);
        begin_case(name);
        stop_clk(level);
        set_test_en(1'b1);
        #(20 * CLK_HALF);
        check("sel and hold low while clk is stopped", sel === 1'b0 && hold === 1'b0);
        start_clk();
        wait_falling_edges(6);
        check("hold leads sel by one falling edge", sel_rise_edge - hold_rise_edge == 1,
              $sformatf("%0d edges", sel_rise_edge - hold_rise_edge));
        check("sel raised", sel === 1'b1);

        stop_clk(level);
        set_test_en(1'b0);
        #(20 * CLK_HALF);
        check("sel and hold high while clk is stopped", sel === 1'b1 && hold === 1'b1);
        start_clk();
        wait_falling_edges(6);
        check("sel leads hold by one falling edge", hold_fall_edge - sel_fall_edge == 1,
              $sformatf("%0d edges", hold_fall_edge - sel_fall_edge));
        check("pulse mode again", sel === 1'b0 && hold === 1'b0);
        end_case();
    endtask

    // -------------------------------------------------------------------------
    // Windows of a free-running tck
    // -------------------------------------------------------------------------

    // tck runs at periods ring periods, so every window reads periods. It
    // starts tck_offset after a falling clk edge, and test_en follows 23 ns
    // and extra_edges clk periods later, so sel rises a known time after
    // the start of tck. test_en stays 7 ps off the clk grid.
    task automatic free_window(input string name, input int periods, input real tck_offset,
                               input int extra_edges, input real sel_phase);
        real tck_period;
        real phase;

        begin_case(name);
        tck_period = periods * NOMINAL;
        @(negedge clk);
        #(tck_offset);
        start_free_tck(tck_period / 2.0);
        #(23.0 + extra_edges * 2 * CLK_HALF);
        test_en = 1'b1;
        for (int edge_index = 0; edge_index < 6 && sel !== 1'b1; edge_index++)
            wait_falling_edges(1);
        phase = (sel_rise_time - tck_before_sel) / tck_period;
        check($sformatf("sel rose %.2f tck periods after a rising tck edge", sel_phase),
              phase > sel_phase - 0.01 && phase < sel_phase + 0.01,
              $sformatf("%.3f", phase));
        wait_for_valid(8);
        check_result(periods);
        wait_tck_rises(2);
        check("result held while tck runs on", valid === 1'b1 && count === 16'(periods));
        leave_test_mode();
        stop_free_tck();
        end_case();
    endtask

    task automatic clk_stopped_before(input string name, input logic level);
        begin_case(name);
        start_free_tck(50 * NOMINAL);
        wait_tck_rises(1);
        stop_clk(level);
        set_test_en(1'b1);
        wait_tck_rises(6);
        check("no count while clk is stopped",
              sel === 1'b0 && hold === 1'b0 && valid === 1'b0 && count === 16'd0);
        start_clk();
        wait_falling_edges(5);
        wait_for_valid(8);
        check_result(100);
        leave_test_mode();
        stop_free_tck();
        end_case();
    endtask

    task automatic clk_stopped_during(input string name, input logic level);
        begin_case(name);
        start_free_tck(50 * NOMINAL);
        wait_tck_rises(1);
        enter_test_mode();
        stop_clk(level);
        wait_for_valid(8);
        check_result(100);

        set_test_en(1'b0);
        wait_tck_rises(3);
        check("result held while clk is stopped", sel === 1'b1 && valid === 1'b1);
        start_clk();
        wait_falling_edges(6);
        check("sel leads hold by one falling edge", hold_fall_edge - sel_fall_edge == 1,
              $sformatf("%0d edges", hold_fall_edge - sel_fall_edge));
        check("result cleared", valid === 1'b0 && count === 16'd0);
        stop_free_tck();
        end_case();
    endtask

    // test_en drops after the arming edge and before the close, which must
    // leave no result. The next test must start from a clean counter.
    task automatic dropped_in_window(input string name);
        begin_case(name);
        start_free_tck(500 * NOMINAL);
        wait_tck_rises(1);
        enter_test_mode();
        @(posedge tck);
        #(100.0);
        set_test_en(1'b0);
        wait_falling_edges(6);
        check("sel fell inside the window", sel === 1'b0 && tck === 1'b1);
        wait_tck_rises(4);
        check("no result after the window", valid === 1'b0 && count === 16'd0);

        enter_test_mode();
        wait_for_valid(8);
        check_result(1000);
        leave_test_mode();
        stop_free_tck();
        end_case();
    endtask

    // test_en low across one falling edge: sel drops for one clk period,
    // which clears the counter, and the window starts again.
    task automatic request_gap_in_window(input string name);
        begin_case(name);
        start_free_tck(50 * NOMINAL);
        wait_tck_rises(1);
        enter_test_mode();
        @(posedge tck);
        #(30.0);
        @(negedge clk);
        #(2 * CLK_HALF - 10.0);
        test_en = 1'b0;
        #(20.0);
        test_en = 1'b1;
        wait_falling_edges(6);
        check("sel dropped for one falling edge", sel_rise_edge - sel_fall_edge == 1,
              $sformatf("%0d edges", sel_rise_edge - sel_fall_edge));
        check("hold stayed high", hold === 1'b1 && hold_fall_edge < sel_fall_edge);
        wait_for_valid(8);
        check_result(100);
        leave_test_mode();
        stop_free_tck();
        end_case();
    endtask

    // Reset in the window clears everything at once. test_en is still high,
    // so the logic enters test mode again and counts a clean window.
    task automatic reset_in_window(input string name);
        begin_case(name);
        start_free_tck(50 * NOMINAL);
        wait_tck_rises(1);
        enter_test_mode();
        @(posedge tck);
        #(40.0);
        at_clk_offset(31.0);
        rst_n = 1'b0;
        #(2 * CHECK_DELAY);
        check("reset clears every output",
              sel === 1'b0 && hold === 1'b0 && valid === 1'b0 && count === 16'd0 &&
              saturated === 1'b0);
        #(30.0);
        at_clk_offset(31.0);
        rst_n = 1'b1;
        wait_falling_edges(6);
        check("test mode entered again", sel === 1'b1);
        wait_for_valid(8);
        check_result(100);
        leave_test_mode();
        stop_free_tck();
        end_case();
    endtask

    task automatic reset_during_exit(input string name);
        begin_case(name);
        enter_test_mode();
        set_test_en(1'b0);
        for (int edge_index = 0; edge_index < 6 && sel !== 1'b0; edge_index++)
            wait_falling_edges(1);
        at_clk_offset(31.0);
        rst_n = 1'b0;
        #(2 * CHECK_DELAY);
        check("reset drops hold", hold === 1'b0 && sel === 1'b0);
        #(30.0);
        at_clk_offset(31.0);
        rst_n = 1'b1;
        wait_falling_edges(6);
        check("pulse mode after reset", sel === 1'b0 && hold === 1'b0);
        end_case();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    real arm_phases[4]   = '{0.03, 0.27, 0.61, 0.97};
    real close_phases[4] = '{0.97, 0.61, 0.27, 0.03};

    initial begin
        #(1.0);
        rst_n = 1'b0;
        #(3 * CLK_HALF + 17.0);
        rst_n = 1'b1;
        wait_falling_edges(2);

        // sequencer
        entry_and_exit();
        short_request("test_en pulse across a falling clk edge", 1'b1, 1'b0);
        short_request("test_en pulse inside clk low", 1'b0, 1'b0);
        short_request("test_en pulse inside clk high", 1'b0, 1'b1);
        two_edge_request();
        stopped_entry("test_en raised and dropped with clk stopped low", 1'b0);
        stopped_entry("test_en raised and dropped with clk stopped high", 1'b1);
        reset_during_exit("reset between sel and hold on exit");

        // every pair of divider phases at the two tck edges
        for (int periods = 64; periods < 68; periods++)
            for (int start = 0; start < 4; start++)
                shaped_window($sformatf("window of %0d, start %0d", periods, start),
                              NOMINAL, periods, start, arm_phases[(periods + start) % 4],
                              close_phases[start], 1'b0);

        shaped_window("window of 96",    NOMINAL, 96,    1, 0.27, 0.61, 1'b0);
        shaped_window("window of 256",   NOMINAL, 256,   2, 0.97, 0.03, 1'b0);
        shaped_window("window of 1000",  NOMINAL, 1000,  3, 0.03, 0.97, 1'b0);
        shaped_window("window of 4097",  NOMINAL, 4097,  0, 0.61, 0.27, 1'b0);
        shaped_window("window of 65535", NOMINAL, 65535, 1, 0.27, 0.97, 1'b0);
        shaped_window("window of 65536", NOMINAL, 65536, 2, 0.61, 0.03, 1'b0);
        shaped_window("window of 65537", NOMINAL, 65537, 3, 0.97, 0.27, 1'b0);
        shaped_window("window of 140000, beyond the quarter count",
                      NOMINAL, 140000, 0, 0.03, 0.61, 1'b0);

        shaped_window("window of 64 with tck high at the start",  NOMINAL, 64,  0, 0.27, 0.61, 1'b1);
        shaped_window("window of 257 with tck high at the start", NOMINAL, 257, 2, 0.97, 0.03, 1'b1);
        rise_after_release("tck rising after the first ring edge is not seen",  1, 1'b0, 100);
        rise_after_release("tck rising after the second ring edge is not seen", 2, 1'b0, 100);
        rise_after_release("tck rising after the third ring edge is not seen",  3, 1'b0, 100);
        rise_after_release("tck rising after the fourth ring edge arms",        4, 1'b1, 100);
        shaped_window("window of 64 with a 6 ns tck after the close",
                      NOMINAL, 64, 1, 0.61, 0.97, 1'b0, 3.0);
        shaped_window("window of 65 with a 6 ns tck after the close",
                      NOMINAL, 65, 2, 0.03, 0.27, 1'b0, 3.0);

        // ring periods over corners
        shaped_window("ring 1.45 ns, window of 64",    1.45, 64,    0, 0.97, 0.27, 1'b0);
        shaped_window("ring 1.45 ns, window of 97",    1.45, 97,    1, 0.03, 0.61, 1'b0);
        shaped_window("ring 1.45 ns, window of 65535", 1.45, 65535, 2, 0.61, 0.97, 1'b0);
        shaped_window("ring 1.45 ns, window of 65536", 1.45, 65536, 3, 0.27, 0.03, 1'b0);
        shaped_window("ring 1.70 ns, window of 64",    1.70, 64,    3, 0.03, 0.27, 1'b0);
        shaped_window("ring 1.70 ns, window of 97",    1.70, 97,    2, 0.97, 0.61, 1'b0);
        shaped_window("ring 1.70 ns, window of 65535", 1.70, 65535, 1, 0.27, 0.97, 1'b0);
        shaped_window("ring 1.70 ns, window of 65536", 1.70, 65536, 0, 0.61, 0.03, 1'b0);
        drifting_window("ring drifting from 1.45 to 1.70 ns, window of 4096", 1.45, 1.70, 4096);
        drifting_window("ring drifting from 1.70 to 1.45 ns, window of 4096", 1.70, 1.45, 4096);

        // test_en against a free-running tck
        free_window("test started with tck high, early",  100, 74.5,  0, 0.10);
        free_window("test started with tck high, late",   100, 35.75, 0, 0.35);
        free_window("test started with tck low, early",   100, 42.0,  2, 0.60);
        free_window("test started with tck low, late",    100, 58.25, 1, 0.85);
        free_window("window of 64 on a free-running tck", 64,  20.0,  0, 0.83);
        clk_stopped_before("clk stopped low before the window", 1'b0);
        clk_stopped_before("clk stopped high before the window", 1'b1);
        clk_stopped_during("clk stopped low during the window", 1'b0);
        clk_stopped_during("clk stopped high during the window", 1'b1);
        dropped_in_window("test_en dropped inside the window");
        request_gap_in_window("test_en low for one falling clk edge inside the window");
        reset_in_window("reset inside the window");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

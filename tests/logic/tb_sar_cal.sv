// =============================================================================
// tb_sar_cal.sv
// Self-checking testbench for the trim search sequencer
// =============================================================================

`timescale 1ns / 1ps

module tb_sar_cal;

    // -------------------------------------------------------------------------
    // Stimulus and device under test
    // -------------------------------------------------------------------------

    localparam realtime PERIOD     = 1000.0;
    localparam realtime CLOCK_SKEW = 50.0;
    localparam realtime TOLERANCE  = 20.0;

    logic       clk     = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       cmp     = 1'b0;
    logic       cal;
    logic       eq;
    logic       strobe;
    logic       ssrel;
    logic       ready;
    logic [4:0] trim;

    int target = 0;

    sar_cal dut (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .cmp     (cmp),
        .cal     (cal),
        .eq      (eq),
        .strobe  (strobe),
        .ssrel   (ssrel),
        .ready   (ready),
        .trim    (trim)
    );

    // Rising edges at CLOCK_SKEW past every whole microsecond
    initial begin
        #(CLOCK_SKEW);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Comparator with its SR latch, which says eo is high while the trial
    // code is below the target and holds that decision until the next strobe
    always @(posedge strobe) cmp <= (trim < target);

    // -------------------------------------------------------------------------
    // Edge times
    // -------------------------------------------------------------------------

    realtime cal_fall;
    realtime ssrel_rise;
    realtime ready_rise;

    always @(negedge cal)   cal_fall   = $realtime;
    always @(posedge ssrel) ssrel_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int passed     = 0;
    int failed     = 0;
    int case_fails = 0;

    task automatic expect_outputs(string label, logic [9:0] expected);
        logic [9:0] seen;

        seen = {cal, eq, strobe, ssrel, ready, trim};
        if ($isunknown(seen) || seen !== expected) begin
            if (case_fails < 8)
                $display("  MISMATCH %s at %0.3f us: cal eq strobe ssrel ready = %b %b %b %b %b, trim %b; expected %b %b %b %b %b, trim %b",
                         label, $realtime / 1000.0, cal, eq, strobe, ssrel,
                         ready, trim, expected[9], expected[8], expected[7],
                         expected[6], expected[5], expected[4:0]);
            case_fails++;
        end
    endtask

    task automatic expect_time(string label, realtime seen, realtime expected);
        if (seen < expected || seen > expected + TOLERANCE) begin
            $display("  MISMATCH %s at %0.3f us, expected %0.3f us",
                     label, seen / 1000.0, expected / 1000.0);
            case_fails++;
        end
    endtask

    task automatic close_case(string name);
        if (case_fails == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (%0d mismatches)", name, case_fails);
        end
        case_fails = 0;
    endtask

    localparam logic [9:0] RESET_OUTPUTS = {5'b11000, 5'd16};

    // -------------------------------------------------------------------------
    // Expected outputs in half-period h after the first rising edge R
    // -------------------------------------------------------------------------

    // Bit b of the search occupies half-periods 4 + 3b to 6 + 3b, with the
    // trial code made of the bits of the final code above bit 4 - b, then a
    // one, then zeros.
    function automatic logic [9:0] expected_at(int h, logic [4:0] final_code);
        logic       cal_level;
        logic       eq_level;
        logic       strobe_level;
        logic [4:0] code;
        int         b;
        int         phase;

        cal_level    = (h < 20);
        eq_level     = (h < 4);
        strobe_level = 1'b0;
        code         = 5'd16;

        if (h >= 4 && h < 19) begin
            b            = (h - 4) / 3;
            phase        = (h - 4) % 3;
            eq_level     = (phase == 0);
            strobe_level = (phase == 2);
            code         = ((final_code >> (5 - b)) << (5 - b)) | (5'd1 << (4 - b));
        end else if (h >= 19) begin
            code = final_code;
        end

        return {cal_level, eq_level, strobe_level, 1'(h >= 21), 1'(h >= 46), code};
    endfunction

    // -------------------------------------------------------------------------
    // Procedures
    // -------------------------------------------------------------------------

    // Third rising edge after start, the first one that runs the sequence
    // once both synchroniser stages have passed the control
    function automatic realtime first_edge_after(realtime start);
        realtime edge_time;

        edge_time = $floor((start - CLOCK_SKEW) / PERIOD) * PERIOD + CLOCK_SKEW;
        if (edge_time <= start) edge_time += PERIOD;
        return edge_time + 2 * PERIOD;
    endfunction

    task automatic hold_off(realtime duration);
        en      = 1'b0;
        bias_ok = 1'b0;
        #(duration);
        expect_outputs("in reset", RESET_OUTPUTS);
    endtask

    // Raise EN at offset past a whole microsecond, BIAS_OK bias_delay later,
    // then follow the whole sequence half-period by half-period.
    task automatic run_search(string name, int chosen, realtime offset,
                              realtime bias_delay);
        realtime    t_en;
        realtime    t_first;
        logic [4:0] final_code;

        // A bit is kept only while its trial code is below the target, so the
        // search lands on target - 1, the highest code at which the comparator
        // still says eo is high. Target 0 never sees cmp high and ends at 0,
        // and code 31 would need a target of 32.
        target     = chosen;
        final_code = (chosen == 0) ? 5'd0 : 5'(chosen - 1);
        cal_fall   = -1.0;
        ssrel_rise = -1.0;
        ready_rise = -1.0;

        hold_off(3 * PERIOD);
        #($ceil($realtime / PERIOD) * PERIOD + offset - $realtime);

        t_en = $realtime;
        en   = 1'b1;
        if (bias_delay > 0.0) begin
            #(bias_delay);
            expect_outputs("waiting for bias_ok", RESET_OUTPUTS);
        end
        bias_ok = 1'b1;

        t_first = first_edge_after($realtime);
        #(t_first - $realtime - PERIOD / 4);
        expect_outputs("before the first edge", RESET_OUTPUTS);

        for (int h = 0; h < 52; h++) begin
            #(PERIOD / 2);
            expect_outputs($sformatf("half-period %0d", h), expected_at(h, final_code));
        end

        expect_time("cal falling",  cal_fall,   t_first + 10.0 * PERIOD);
        expect_time("ssrel rising", ssrel_rise, t_first + 10.5 * PERIOD);
        expect_time("ready rising", ready_rise, t_first + 23.0 * PERIOD);

        $display("%-24s target %2d  trim %2d (expected %2d)  from EN: cal falls %6.3f us, ssrel rises %6.3f us, ready rises %6.3f us",
                 name, chosen, trim, final_code, (cal_fall - t_en) / 1000.0,
                 (ssrel_rise - t_en) / 1000.0, (ready_rise - t_en) / 1000.0);
        close_case(name);
    endtask

    // Drop a control at after past the first edge and expect every output
    // back at its reset value before any clk edge, held there while low.
    task automatic abort_search(string name, bit drop_bias, realtime after);
        realtime t_first;

        target = 9;
        hold_off(3 * PERIOD);
        #($ceil($realtime / PERIOD) * PERIOD - $realtime);
        en      = 1'b1;
        bias_ok = 1'b1;
        t_first = first_edge_after($realtime);
        #(t_first - $realtime + after);

        if (drop_bias) bias_ok = 1'b0;
        else           en      = 1'b0;
        #1;
        expect_outputs("1 ns after the drop", RESET_OUTPUTS);
        repeat (6) begin
            #(PERIOD / 2);
            expect_outputs("held in reset", RESET_OUTPUTS);
        end
        close_case(name);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        // Controls start unknown, so their fall is a real reset event
        #0.5;
        en      = 1'b0;
        bias_ok = 1'b0;
        #0.5;
        expect_outputs("0.5 ns after en falls", RESET_OUTPUTS);
        #(3 * PERIOD);
        expect_outputs("3 us of clock with en low", RESET_OUTPUTS);
        close_case("reset values without unknowns");

        run_search("target 0",  0,  0.0, 0.0);
        run_search("target 1",  1,  0.0, 0.0);
        run_search("target 15", 15, 0.0, 0.0);
        run_search("target 16", 16, 0.0, 0.0);
        run_search("target 17", 17, 0.0, 0.0);
        run_search("target 30", 30, 0.0, 0.0);
        run_search("target 31", 31, 0.0, 0.0);

        run_search("en mid-period",       21, 600.0, 0.0);
        run_search("bias_ok 3.3 us late", 5,  0.0,   3300.0);

        abort_search("en low in the fourth bit", 1'b0, 6.6 * PERIOD);
        run_search("search after en abort",   12, 0.0, 0.0);
        abort_search("bias_ok low in the first bit", 1'b1, 2.2 * PERIOD);
        abort_search("en low after ready",    1'b0, 24.3 * PERIOD);
        run_search("search after bias abort", 26, 0.0, 0.0);

        $display("tb_sar_cal: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_sar_cal failed");
        $finish(0);
    end

endmodule

// -----------------------------------------------------------------------------
// logic_tb.sv  Counter testbench around the oscillator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter, so the table
// path comes in as a macro.
`ifndef MODEL_TABLE
`define MODEL_TABLE "tests/cases/model_typical.txt"
`endif

module logic_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real CLOCK_NS       = 10.0;
    localparam int  LONG           = 256;
    localparam int  SHORT          = 16;
    localparam int  HOLDOFF_CYCLES = 3000;
    localparam int  QUIET_CYCLES   = 512;
    localparam int  LONGEST_CYCLES = 150;
    localparam int  SYNC_CYCLES    = 4;
    localparam int  SAMPLES        = 8;

    // Each end of a conversion is an asynchronous edge quantised to the clock,
    // which leaves less than one count of error in simulation. In silicon a
    // metastable first flop can move either end by one more cycle, so the
    // bench allows two counts rather than one.
    localparam real TOLERANCE = 2.0;

    // Settling after a restart, 1 % reached at 20 us, the longest that the
    // startup row allows
    localparam real SETTLE_ERROR = 0.10;
    localparam real SETTLE_TAU_S = 8.7e-6;

    // A period of 164 cycles is legal for the edge watchdog but makes both
    // conversion lengths overrun (41 984 and 2 624 cycles).
    localparam real OVERRUN_ERROR = 1.6;
    localparam real OVERRUN_TAU_S = 1.0;

    // -------------------------------------------------------------------------
    // Counter and model
    // -------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n;
    logic        run = 1'b0;
    logic        short_conv = 1'b0;
    logic        osc;
    logic [15:0] code;
    logic        valid;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    logic sen_model  = 1'b0;
    logic vsel_model = 1'b0;
    real  vdd        = 1.8;

    jonosc_model #(.PARAMETER_FILE(`MODEL_TABLE)) model (
        .run  (run),
        .sen  (sen_model),
        .vsel (vsel_model),
        .vdd  (vdd),
        .osc  (osc)
    );

    logic        vsense = 1'b0;
    logic        sen;
    logic        vsel;
    logic [15:0] vcode;
    logic        vvalid;

    jonosc_counter counter (
        .clk        (clk),
        .rst_n      (rst_n),
        .osc        (osc),
        .short_conv (short_conv),
        .vsense     (vsense),
        .code       (code),
        .valid      (valid),
        .sen        (sen),
        .vsel       (vsel),
        .vcode      (vcode),
        .vvalid     (vvalid)
    );

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int failures            = 0;
    int conversions         = 0;
    int conversions_long    = 0;
    int conversions_short   = 0;
    int unknown_after_reset = 0;

    task automatic report(input string name, input bit passed, input string detail);
        if (passed) begin
            $display("PASS %s: %s", name, detail);
        end else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real period_ns();
        return 2.0 * model.half_period_s * 1.0e9;
    endfunction

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    realtime last_rise_ns  = 0.0;
    realtime first_rise_ns = 0.0;
    realtime valid_rise_ns = 0.0;
    realtime valid_fall_ns = 0.0;
    bit      awaiting_rise = 1'b0;
    int      valid_rises   = 0;
    int      valid_falls   = 0;
    bit      reset_seen    = 1'b0;

    realtime rises_ns[$];
    realtime code_change_ns = 0.0;

    always @(code)
        code_change_ns = $realtime;

    always @(posedge osc) begin
        rises_ns.push_back($realtime);
        last_rise_ns = $realtime;
        if (awaiting_rise) begin
            first_rise_ns = $realtime;
            awaiting_rise = 1'b0;
        end
    end

    always @(posedge valid) begin
        valid_rise_ns = $realtime;
        valid_rises++;
    end

    always @(negedge valid) begin
        valid_fall_ns = $realtime;
        valid_falls++;
    end

    // Outputs are sampled mid-cycle, where every register has settled. The
    // reduction XOR is used because Icarus misreads $isunknown of a
    // concatenation inside a logical AND.
    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(negedge clk)
        if (reset_seen && ^{code, valid} === 1'bx)
            unknown_after_reset++;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // The expected count is the time between the model's own edges that
    // opened and closed the conversion, so a settling period is included.
    // The closing edge is the last rise at least the synchroniser before the
    // code changed.
    task automatic check_code(input string name, input int periods);
        real expected;
        real error;
        int  last;
        last = rises_ns.size() - 1;
        while (last >= 0 && rises_ns[last] > code_change_ns - 2 * CLOCK_NS)
            last--;
        if (last < periods) begin
            report(name, 1'b0, "too few model edges before the code changed");
            return;
        end
        expected = (rises_ns[last] - rises_ns[last - periods]) / CLOCK_NS;
        error    = real'(code) - expected;
        conversions++;
        if (periods == LONG)
            conversions_long++;
        else
            conversions_short++;
        report(name,
               valid === 1'b1 && ^code !== 1'bx && error <= TOLERANCE && error >= -TOLERANCE,
               $sformatf("code %0d, valid %b, %.1f expected from the model's edges (%.3f ns period)",
                         code, valid, expected, period_ns()));
    endtask

    // The wait is bounded by the longest legal start, in clock cycles
    task automatic await_valid(input int periods, output bit risen);
        int cycles;
        int limit;
        cycles = 0;
        limit  = HOLDOFF_CYCLES + (periods + 2) * LONGEST_CYCLES + QUIET_CYCLES;
        while (valid !== 1'b1 && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        risen = valid === 1'b1;
    endtask

    // valid must rise one conversion after origin plus delay, and at most
    // one more period (stretched by slack) and the synchroniser later. The
    // code it flags is then checked.
    task automatic check_rise(input string name, input string what, input realtime origin,
                              input real delay_ns, input real slack, input int periods);
        bit  risen;
        real period;
        real earliest;
        real latest;
        await_valid(periods, risen);
        if (!risen) begin
            report(name, 1'b0, {"valid never rose after ", what});
            return;
        end
        period   = period_ns();
        earliest = origin + delay_ns + periods * period;
        latest   = origin + delay_ns + (periods + 1) * period * slack
                 + (SYNC_CYCLES + 4) * CLOCK_NS;
        report(name, valid_rise_ns >= earliest && valid_rise_ns <= latest,
               $sformatf("valid rose %.3f us after %s, allowed %.3f to %.3f us",
                         (valid_rise_ns - origin) / 1.0e3, what,
                         (earliest - origin) / 1.0e3, (latest - origin) / 1.0e3));
        check_code({name, "_code"}, periods);
    endtask

    // The first conversion starts at the first edge after the hold-off, so
    // valid rises at least one conversion after the hold-off ends and at most
    // one period plus the synchroniser later.
    task automatic check_first_conversion(input string name, input int periods);
        int cycles;
        cycles = 0;
        while (awaiting_rise && cycles < QUIET_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        if (awaiting_rise) begin
            report(name, 1'b0, "the model gave no rising edge");
            return;
        end
        check_rise(name, "the first edge", first_rise_ns, HOLDOFF_CYCLES * CLOCK_NS, 1.001,
                   periods);
    endtask

    // Samples fall mid-conversion, one a conversion, counted from the last
    // rise of valid
    task automatic check_conversions(input string name, input int periods, input int count);
        realtime start;
        real     conversion_ns;
        int      falls;
        start         = valid_rise_ns;
        conversion_ns = periods * period_ns();
        falls         = valid_falls;
        for (int sample = 1; sample <= count; sample++) begin
            if (start + (sample + 0.5) * conversion_ns > $realtime)
                #(start + (sample + 0.5) * conversion_ns - $realtime);
            check_code(name, periods);
        end
        report({name, "_steady"}, valid_falls == falls,
               $sformatf("valid fell %0d times over %0d conversions", valid_falls - falls, count));
    endtask

    // The change is made mid-conversion. valid must fall within the
    // synchroniser, and the next code has the new length.
    task automatic check_length_change(input string name, input bit level, input int periods);
        realtime changed;
        #(0.5 * (level ? LONG : SHORT) * period_ns());
        if (valid !== 1'b1)
            report({name, "_valid_before"}, 1'b0, "valid was low before the change");
        short_conv = level;
        changed    = $realtime;
        repeat (SYNC_CYCLES + 1) @(negedge clk);
        report({name, "_drop"},
               valid === 1'b0 && valid_fall_ns >= changed
               && valid_fall_ns <= changed + SYNC_CYCLES * CLOCK_NS,
               $sformatf("valid %b, last fall %.0f ns after the change", valid,
                         valid_fall_ns - changed));

        check_rise(name, "the change", changed, 0.0, 1.0, periods);
    endtask

    // The watchdog counts from the last synchronised rising edge
    task automatic check_watchdog(input string name);
        realtime stopped;
        real     delay_ns;
        int      cycles;
        bit      held;
        if (valid !== 1'b1)
            report({name, "_valid_before"}, 1'b0, "valid was low before the stop");
        run     = 1'b0;
        stopped = $realtime;
        cycles  = 0;
        while (valid !== 1'b0 && cycles < QUIET_CYCLES + 4 * SYNC_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        delay_ns = valid_fall_ns - last_rise_ns;
        report({name, "_time"},
               valid === 1'b0 && valid_fall_ns >= stopped
               && delay_ns >= QUIET_CYCLES * CLOCK_NS
               && delay_ns <= (QUIET_CYCLES + SYNC_CYCLES) * CLOCK_NS,
               $sformatf("valid %b, fell %.0f cycles after the last rising edge",
                         valid, delay_ns / CLOCK_NS));
        report({name, "_code"}, code === 16'hFFFF, $sformatf("code %h", code));

        held = 1'b1;
        repeat (2 * QUIET_CYCLES) begin
            @(negedge clk);
            if (valid !== 1'b0 || code !== 16'hFFFF)
                held = 1'b0;
        end
        report({name, "_hold"}, held, "valid low and code FFFF while stopped");
    endtask

    // valid must stay low and code must read FFFF over the hold-off and two
    // conversions of the slow oscillator
    task automatic check_overrun(input string name, input int periods);
        int  rises;
        bit  held;
        real slow_cycles;
        rises = valid_rises;
        held  = 1'b1;
        repeat (HOLDOFF_CYCLES + 2 * periods * LONGEST_CYCLES * 11 / 10) begin
            @(negedge clk);
            if (valid !== 1'b0 || code !== 16'hFFFF)
                held = 1'b0;
        end
        slow_cycles = period_ns() / CLOCK_NS;
        report(name, held && valid_rises == rises,
               $sformatf("valid rose %0d times with a %.0f cycle period", valid_rises - rises,
                         slow_cycles));
    endtask

    task automatic apply_reset(input string name);
        rst_n = 1'b0;
        #1;
        report(name, valid === 1'b0 && ^code !== 1'bx,
               $sformatf("valid %b, code %h one ns into reset", valid, code));
    endtask

    task automatic release_reset();
        rst_n         = 1'b1;
        awaiting_rise = 1'b1;
    endtask

    task automatic restart(input real error, input real tau_s);
        model.settle_error = error;
        model.settle_tau_s = tau_s;
        awaiting_rise      = 1'b1;
        run                = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        model.temperature_c = 27.0;
        model.settle_error  = 0.0;

        // Reset before the oscillator starts
        #2;
        apply_reset("reset_idle");
        #(2000.0 - $realtime);
        release_reset();
        #4000.0;
        run = 1'b1;
        check_first_conversion("holdoff_release_before_edge", LONG);
        check_conversions("code_long", LONG, SAMPLES);

        // Length change during a conversion
        check_length_change("change_to_short", 1'b1, SHORT);
        check_conversions("code_short", SHORT, SAMPLES);

        // Watchdog and settling restart with short_conv held high
        check_watchdog("watchdog_short");
        restart(SETTLE_ERROR, SETTLE_TAU_S);
        check_first_conversion("restart_short_settling", SHORT);

        // Back to long conversions, then watchdog and restart at -40 C
        check_length_change("change_to_long", 1'b0, LONG);
        check_watchdog("watchdog_long");
        model.temperature_c = -40.0;
        restart(SETTLE_ERROR, SETTLE_TAU_S);
        check_first_conversion("restart_long_settling", LONG);

        // Reset with the oscillator running at 125 C
        model.temperature_c = 125.0;
        apply_reset("reset_running");
        #5000.0;
        release_reset();
        check_first_conversion("holdoff_release_after_edge", LONG);

        // Length change during the hold-off
        apply_reset("reset_running_again");
        #5000.0;
        release_reset();
        #10000.0;
        short_conv = 1'b1;
        check_first_conversion("short_change_in_holdoff", SHORT);

        // Overrun of a slow oscillator in both lengths
        run = 1'b0;
        repeat (QUIET_CYCLES + 4 * SYNC_CYCLES) @(negedge clk);
        model.temperature_c = 27.0;
        short_conv = 1'b0;
        restart(OVERRUN_ERROR, OVERRUN_TAU_S);
        check_overrun("overrun_long", LONG);
        short_conv = 1'b1;
        check_overrun("overrun_short", SHORT);

        // Totals
        report("conversions_long", conversions_long >= SAMPLES,
               $sformatf("%0d long conversions checked", conversions_long));
        report("conversions_short", conversions_short >= SAMPLES,
               $sformatf("%0d short conversions checked", conversions_short));
        report("reset_outputs_known", unknown_after_reset == 0,
               $sformatf("%0d cycles with X or Z on code or valid", unknown_after_reset));

        $display("result conversions %0d", conversions);
        $display("result unknown_after_reset %0d", unknown_after_reset);
        $display("result failures %0d", failures);
        $display("logic_tb done");
        $finish;
    end

endmodule

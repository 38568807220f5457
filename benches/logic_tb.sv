// -----------------------------------------------------------------------------
// logic_tb.sv  Counter testbench around the oscillator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter, so the table
// path comes in as a macro.
`ifndef MODEL_TABLE
`define MODEL_TABLE "tests/cases/model_typical.txt"
`endif
`ifndef MODEL_SUPPLY_TABLE
`define MODEL_SUPPLY_TABLE "tests/cases/model_typical_supply.txt"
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

    // Supply pairs
    real supply_temperatures [3] = '{-40.0, 27.0, 125.0};
    real supply_voltages     [3] = '{1.62, 1.80, 1.98};

    // Each end of a conversion is an asynchronous edge quantised to the clock,
    // which leaves less than one count of error in simulation. In silicon a
    // metastable first flop can move either end by one more cycle, so the
    // bench allows two counts rather than one.
    localparam real TOLERANCE = 2.0;

    // Settling after a restart, 1 % reached at 20 us, the longest that the
    // startup row allows
    localparam real SETTLE_ERROR = 0.10;
    localparam real SETTLE_TAU_S = 8.7e-6;

    // Combined-mode codes are held to one count, the quantisation of a
    // whole-period count where no flop goes metastable, as in simulation.
    localparam real PAIR_TOLERANCE = 1.0;

    // VS starts 5 % low when sen rises and reaches 0.05 % after 27.6 us,
    // just inside the 30 us that vs_settle allows (DR-17). Without the
    // hold-off restart the first B would start about 11 us after sen rises,
    // with VS still 0.8 % low.
    localparam real VS_SETTLE_ERROR = 0.05;
    localparam real VS_SETTLE_TAU_S = 6.0e-6;
    localparam real VS_SETTLED      = 5.0e-4;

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
    logic        vsense = 1'b0;
    logic        sen;
    logic        vsel;
    logic [15:0] vcode;
    logic        vvalid;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // The trim points are measured with sen and vsel held by the bench while
    // the counter is in reset.
    logic held      = 1'b0;
    logic held_vsel = 1'b0;
    logic sen_model;
    logic vsel_model;
    real  vdd       = 1.8;

    assign sen_model  = held ? 1'b1 : sen;
    assign vsel_model = held ? held_vsel : vsel;

    jonosc_model #(
        .PARAMETER_FILE (`MODEL_TABLE),
        .SUPPLY_FILE    (`MODEL_SUPPLY_TABLE)
    ) model (
        .run  (run),
        .sen  (sen_model),
        .vsel (vsel_model),
        .vdd  (vdd),
        .osc  (osc)
    );

    jonosc_counter #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) counter (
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
    int pairs               = 0;
    int select_moves        = 0;
    int vvalid_alone        = 0;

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

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Bench events
    // -------------------------------------------------------------------------

    // event_ns is the last change of short_conv or vsense, reset or stop of
    // the model, and holdoff_ns the last of those that restart the hold-off.
    realtime event_ns      = 0.0;
    realtime holdoff_ns    = 0.0;
    bit      trip_expected = 1'b0;
    bit      settled_check = 1'b0;
    int      periods_now   = LONG;

    task automatic set_short(input bit level);
        short_conv  = level;
        periods_now = level ? SHORT : LONG;
        event_ns    = $realtime;
    endtask

    task automatic set_vsense(input bit level);
        vsense     = level;
        event_ns   = $realtime;
        holdoff_ns = $realtime;
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    realtime last_rise_ns  = 0.0;
    realtime last_fall_ns  = 0.0;
    realtime first_rise_ns = 0.0;
    realtime valid_rise_ns = 0.0;
    realtime valid_fall_ns = 0.0;
    bit      awaiting_rise = 1'b0;
    int      valid_rises   = 0;
    int      valid_falls   = 0;
    bit      reset_seen    = 1'b0;
    bit      reset_pulse   = 1'b0;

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

    always @(negedge osc)
        last_fall_ns = $realtime;

    always @(posedge valid) begin
        valid_rise_ns = $realtime;
        valid_rises++;
    end

    always @(negedge valid) begin
        valid_fall_ns = $realtime;
        valid_falls++;
    end

    always @(negedge rst_n) begin
        reset_seen  = 1'b1;
        reset_pulse = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Combined-mode monitor
    // -------------------------------------------------------------------------

    // The model edge that closed a conversion loaded at the given time is the
    // last rise at least the synchroniser before the load.
    function automatic int closing_edge(input realtime loaded_ns);
        int index;
        index = rises_ns.size() - 1;
        while (index >= 0 && rises_ns[index] > loaded_ns - 2 * CLOCK_NS)
            index--;
        return index;
    endfunction

    function automatic real window_cycles(input int last, input int periods);
        return (rises_ns[last] - rises_ns[last - periods]) / CLOCK_NS;
    endfunction

    bit          sen_seen      = 1'b0;
    bit          vsel_seen     = 1'b0;
    bit          vvalid_seen   = 1'b0;
    int          select_edge   = -1;
    realtime     select_ns     = 0.0;
    realtime     sen_change_ns = 0.0;
    realtime     sen_edge_ns   = 0.0;
    bit          a_held        = 1'b0;
    int          a_edge        = 0;
    int          a_periods     = 0;
    logic [15:0] a_code        = '0;
    real         a_cycles      = 0.0;

    // A move is in phase 1 when OUT is high and the move follows its rise by
    // no more than the synchroniser. Trips are exempt, since the oscillator
    // may have stopped.
    task automatic check_phase(input string name);
        bit in_phase;
        if (trip_expected)
            return;
        select_moves++;
        in_phase = osc === 1'b1 && last_rise_ns > last_fall_ns
                   && $realtime - last_rise_ns <= (SYNC_CYCLES + 0.5) * CLOCK_NS;
        if (!in_phase)
            report(name, 1'b0, $sformatf("moved at %.0f ns with OUT %b, %.0f ns after its rise",
                                         $realtime, osc, $realtime - last_rise_ns));
    endtask

    // With every period alike, the whole window equals N times its last period
    task automatic check_settled(input string name, input logic [15:0] value, input int last,
                                 input int periods);
        real settled;
        settled = periods * (rises_ns[last] - rises_ns[last - 1]) / CLOCK_NS;
        report(name, magnitude(real'(value) - settled) <= PAIR_TOLERANCE,
               $sformatf("%0d against %.2f from settled periods", value, settled));
    endtask

    // The model's VS shortfall where B starts, the same exponential that
    // the model applies from its sen rise
    task automatic check_vs_settled(input string name, input int last, input int periods);
        real since_s;
        real shortfall;
        since_s   = (rises_ns[last - periods] - model.sen_rise_ps / 1.0e3) * 1.0e-9;
        shortfall = model.vs_settle_error * $exp(-since_s / model.vs_settle_tau_s);
        report(name, model.sen_rise_ps > 0.0 && shortfall <= VS_SETTLED,
               $sformatf("B started %.2f us after sen rose, VS %.4f %% low", since_s * 1.0e6,
                         100.0 * shortfall));
    endtask

    // Two periods pass uncounted after every vsel move. After an event the
    // conversion may start further on.
    task automatic check_guard(input string name, input int last, input int periods);
        int uncounted;
        uncounted = last - periods - select_edge;
        if (select_edge < 0)
            return;
        if (select_ns > event_ns)
            report(name, uncounted == 2,
                   $sformatf("%0d periods uncounted after the vsel move", uncounted));
        else
            report(name, uncounted >= 2,
                   $sformatf("%0d periods uncounted after the last vsel move, an event between",
                             uncounted));
    endtask

    task automatic count_conversion(input int periods);
        conversions++;
        if (periods == LONG)
            conversions_long++;
        else
            conversions_short++;
    endtask

    // End of A at the rise of vsel
    task automatic a_ended(input int last);
        int  periods;
        real cycles;
        periods = periods_now;
        if (last < periods) begin
            report("combined_code", 1'b0, "too few model edges before vsel rose");
            return;
        end
        cycles = window_cycles(last, periods);
        count_conversion(periods);
        report("combined_code",
               valid === 1'b1 && vvalid === 1'b0 && ^code !== 1'bx
               && magnitude(real'(code) - cycles) <= PAIR_TOLERANCE
               && rises_ns[last - periods] > event_ns,
               $sformatf("code %0d, valid %b, vvalid %b, %.2f from the model's %0d periods",
                         code, valid, vvalid, cycles, periods));
        check_guard("guard_before_a", last, periods);
        if (settled_check)
            check_settled("settled_code", code, last, periods);
        a_held    = 1'b1;
        a_edge    = last;
        a_periods = periods;
        a_code    = code;
        a_cycles  = cycles;
    endtask

    // End of B at the rise of vvalid
    task automatic b_ended(input int last);
        int  periods;
        real cycles;
        bit  paired;
        periods = periods_now;
        if (last < periods) begin
            report("combined_vcode", 1'b0, "too few model edges before vsel fell");
            return;
        end
        cycles = window_cycles(last, periods);
        count_conversion(periods);
        report("combined_vcode",
               ^vcode !== 1'bx && magnitude(real'(vcode) - cycles) <= PAIR_TOLERANCE
               && rises_ns[last - periods] > event_ns,
               $sformatf("vcode %0d, %.2f from the model's %0d periods", vcode, cycles, periods));
        check_guard("guard_before_b", last, periods);
        if (settled_check) begin
            check_settled("settled_vcode", vcode, last, periods);
            check_vs_settled("settled_vs", last, periods);
        end

        // code and vcode must be one A and the B right after it
        pairs++;
        paired = a_held && valid === 1'b1 && code === a_code && a_periods == periods
                 && last - periods - 2 == a_edge
                 && rises_ns[a_edge - a_periods] > event_ns;
        report("pair", paired,
               $sformatf("code %0d over edges %0d to %0d, vcode %0d over edges %0d to %0d, N %0d and %0d",
                         code, a_edge - a_periods, a_edge, vcode, last - periods, last,
                         a_periods, periods));
        if (paired)
            $display("pair %0d %0d %0d %.6f %.6f %.2f %.4f", periods, code, vcode, a_cycles,
                     cycles, model.temperature_c, vdd);
        a_held = 1'b0;
    endtask

    // Outputs are sampled mid-cycle, where every register has settled. The
    // reduction XOR is used because Icarus misreads $isunknown of a
    // concatenation inside a logical AND.
    always @(negedge clk) begin : combined_monitor
        int last;
        bit pair_closed;

        if (reset_seen && ^{code, valid, sen, vsel, vcode, vvalid} === 1'bx)
            unknown_after_reset++;
        if (vvalid === 1'b1 && (valid !== 1'b1 || vsel !== 1'b0))
            vvalid_alone++;

        if (rst_n !== 1'b1 || reset_pulse) begin
            reset_pulse = 1'b0;
            a_held      = 1'b0;
        end else begin
            if (sen !== sen_seen) begin
                check_phase("sen_phase_1");
                sen_change_ns = $realtime;
                sen_edge_ns   = last_rise_ns;
            end
            // The B end is judged before the vsel move that marks it, so
            // its guard periods are counted from the A end.
            pair_closed = vvalid === 1'b1 && vvalid_seen !== 1'b1;
            if (pair_closed) begin
                if (vsel !== 1'b0 || vsel_seen !== 1'b1)
                    report("vsel_at_b_end", 1'b0, "vvalid rose without vsel falling");
                b_ended(closing_edge($realtime));
            end
            if (vsel !== vsel_seen) begin
                check_phase("vsel_phase_1");
                last = closing_edge($realtime);
                if (vsel === 1'b1)
                    a_ended(last);
                else if (!pair_closed && !trip_expected && event_ns < select_ns)
                    report("vsel_fall", 1'b0, "vsel fell with no B end and no event since it rose");
                if (trip_expected) begin
                    event_ns   = $realtime;
                    holdoff_ns = $realtime;
                    a_held     = 1'b0;
                end
                select_edge = last;
                select_ns   = $realtime;
            end
        end

        sen_seen    = sen;
        vsel_seen   = vsel;
        vvalid_seen = vvalid;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // The expected count is the time between the model's own edges that
    // opened and closed the conversion, so a settling period is included.
    // The closing edge is the last rise at least the synchroniser before the
    // code was loaded.
    task automatic check_code(input string name, input int periods, input realtime loaded_ns);
        real expected;
        real error;
        int  last;
        last = closing_edge(loaded_ns);
        if (last < periods) begin
            report(name, 1'b0, "too few model edges before the code changed");
            return;
        end
        expected = window_cycles(last, periods);
        error    = real'(code) - expected;
        count_conversion(periods);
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
        check_code({name, "_code"}, periods, valid_rise_ns);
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
            check_code(name, periods, code_change_ns);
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
        set_short(level);
        changed = $realtime;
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
        bit      held_low;
        if (valid !== 1'b1)
            report({name, "_valid_before"}, 1'b0, "valid was low before the stop");
        trip_expected = 1'b1;
        run           = 1'b0;
        stopped       = $realtime;
        event_ns      = $realtime;
        holdoff_ns    = $realtime;
        cycles        = 0;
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
        report({name, "_supply_outputs"},
               sen === 1'b0 && vsel === 1'b0 && vvalid === 1'b0 && vcode === 16'hFFFF,
               $sformatf("sen %b, vsel %b, vvalid %b, vcode %h", sen, vsel, vvalid, vcode));

        held_low = 1'b1;
        repeat (2 * QUIET_CYCLES) begin
            @(negedge clk);
            if (valid !== 1'b0 || code !== 16'hFFFF || vvalid !== 1'b0 || sen !== 1'b0)
                held_low = 1'b0;
        end
        report({name, "_hold"}, held_low, "valid, vvalid and sen low and code FFFF while stopped");
    endtask

    // valid must stay low and code must read FFFF over the hold-off and two
    // conversions of the slow oscillator
    task automatic check_overrun(input string name, input int periods);
        int  rises;
        bit  held_low;
        real slow_cycles;
        rises    = valid_rises;
        held_low = 1'b1;
        repeat (HOLDOFF_CYCLES + 2 * periods * LONGEST_CYCLES * 11 / 10) begin
            @(negedge clk);
            if (valid !== 1'b0 || code !== 16'hFFFF)
                held_low = 1'b0;
        end
        slow_cycles = period_ns() / CLOCK_NS;
        report(name, held_low && valid_rises == rises,
               $sformatf("valid rose %0d times with a %.0f cycle period", valid_rises - rises,
                         slow_cycles));
    endtask

    task automatic apply_reset(input string name);
        rst_n      = 1'b0;
        event_ns   = $realtime;
        holdoff_ns = $realtime;
        #1;
        report(name,
               valid === 1'b0 && ^code !== 1'bx && sen === 1'b0 && vsel === 1'b0
               && vvalid === 1'b0 && ^vcode !== 1'bx,
               $sformatf("valid %b, code %h, sen %b, vsel %b, vvalid %b, vcode %h one ns into reset",
                         valid, code, sen, vsel, vvalid, vcode));
    endtask

    task automatic release_reset();
        rst_n         = 1'b1;
        awaiting_rise = 1'b1;
    endtask

    task automatic restart(input real error, input real tau_s);
        model.settle_error = error;
        model.settle_tau_s = tau_s;
        awaiting_rise      = 1'b1;
        trip_expected      = 1'b0;
        run                = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Combined-mode steps
    // -------------------------------------------------------------------------

    task automatic await_pairs(input string name, input int count);
        int target;
        int cycles;
        int limit;
        target = pairs + count;
        limit  = HOLDOFF_CYCLES + count * 2 * (periods_now + 3) * LONGEST_CYCLES;
        cycles = 0;
        while (pairs < target && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        report(name, pairs >= target,
               $sformatf("%0d of %0d pairs checked", count - (target - pairs), count));
    endtask

    task automatic await_select(input logic level);
        int cycles;
        cycles = 0;
        while (vsel !== level && cycles < (periods_now + 3) * LONGEST_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    // Places in the cycle, each reached from the end of a pair
    localparam int IN_A       = 0;
    localparam int IN_GUARD_A = 1;
    localparam int IN_B       = 2;
    localparam int IN_GUARD_B = 3;

    task automatic await_place(input string name, input int place);
        await_pairs({name, "_pair_before"}, 1);
        case (place)
            IN_A: begin
                repeat (2 + periods_now / 2) @(posedge osc);
                #100.0;
            end
            IN_GUARD_A: begin
                await_select(1'b1);
                @(posedge osc);
                #100.0;
            end
            IN_B: begin
                await_select(1'b1);
                repeat (2 + periods_now / 2) @(posedge osc);
                @(negedge osc);
                #100.0;
            end
            default: #100.0;
        endcase
    endtask

    task automatic await_drop(input string name, input realtime changed);
        repeat (SYNC_CYCLES + 1) @(negedge clk);
        report({name, "_drop"}, valid === 1'b0 && vvalid === 1'b0 && valid_fall_ns >= changed,
               $sformatf("valid %b, vvalid %b, last fall of valid %.0f ns after the change",
                         valid, vvalid, valid_fall_ns - changed));
    endtask

    task automatic change_short_at(input string name, input int place, input bit level);
        await_place(name, place);
        set_short(level);
        await_drop(name, $realtime);
        await_pairs({name, "_pairs_after"}, 2);
    endtask

    // The hold-off restarts from the edge at which sen moves, so the first
    // conversion is judged from that edge. A place below zero is the middle
    // of a temperature conversion.
    task automatic change_vsense_at(input string name, input int place, input bit level);
        realtime changed;
        int      cycles;
        bit      risen;
        if (place < 0) begin
            await_valid(periods_now, risen);
            #(0.5 * periods_now * period_ns());
        end else begin
            await_place(name, place);
        end
        set_vsense(level);
        changed = $realtime;
        await_drop(name, changed);

        cycles = 0;
        while (sen !== level && cycles < QUIET_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        @(negedge clk);
        #1;
        report({name, "_sen"}, sen === level && sen_change_ns > changed && vsel === 1'b0,
               $sformatf("sen %b, vsel %b, %.0f ns after the change", sen, vsel,
                         sen_change_ns - changed));
        check_rise({name, "_holdoff"}, "the edge that moved sen", sen_edge_ns,
                   HOLDOFF_CYCLES * CLOCK_NS, 1.001, periods_now);
        if (level)
            await_pairs({name, "_pairs_after"}, 2);
    endtask

    // The change is made in the guard periods after a B, so the pair that
    // follows lies wholly at the new point.
    task automatic supply_pair(input real temperature, input real supply);
        await_place($sformatf("supply_%0d_%.2f", periods_now, supply), IN_GUARD_B);
        model.temperature_c = temperature;
        vdd                 = supply;
        await_pairs($sformatf("supply_pair_%0d_%0.f_%.2f", periods_now, temperature, supply), 1);
    endtask

    // -------------------------------------------------------------------------
    // Trim points
    // -------------------------------------------------------------------------

    task automatic measure_periods(output real cycles);
        realtime start;
        repeat (3) @(posedge osc);
        start = $realtime;
        repeat (SAMPLES) @(posedge osc);
        cycles = ($realtime - start) / SAMPLES / CLOCK_NS;
    endtask

    task automatic measure_point(input real temperature, input real supply);
        real cycles_a;
        real cycles_b;
        model.temperature_c = temperature;
        vdd                 = supply;
        held_vsel           = 1'b0;
        measure_periods(cycles_a);
        held_vsel = 1'b1;
        measure_periods(cycles_b);
        $display("trim_point %.1f %.3f %.6f %.6f", temperature, supply, cycles_a, cycles_b);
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
        set_short(1'b1);
        check_first_conversion("short_change_in_holdoff", SHORT);

        // Combined mode with VS settling slowly after sen rises
        model.temperature_c    = 27.0;
        model.settle_error     = 0.0;
        model.vs_settle_error  = VS_SETTLE_ERROR;
        model.vs_settle_tau_s  = VS_SETTLE_TAU_S;
        settled_check          = 1'b1;
        change_vsense_at("vsense_rise_short", -1, 1'b1);

        // Length changes in each place of the cycle
        change_short_at("short_in_b", IN_B, 1'b0);
        change_short_at("short_in_guard_a", IN_GUARD_A, 1'b1);
        change_short_at("short_in_a", IN_A, 1'b0);
        change_short_at("short_in_guard_b", IN_GUARD_B, 1'b1);

        // vsense changes in each place, and back
        change_vsense_at("vsense_fall_in_a", IN_A, 1'b0);
        change_vsense_at("vsense_rise", -1, 1'b1);
        change_vsense_at("vsense_fall_in_guard_a", IN_GUARD_A, 1'b0);
        change_vsense_at("vsense_rise_again", -1, 1'b1);
        change_vsense_at("vsense_fall_in_b", IN_B, 1'b0);
        change_vsense_at("vsense_rise_long", -1, 1'b1);
        change_short_at("short_in_guard_b_long", IN_GUARD_B, 1'b0);
        change_vsense_at("vsense_fall_in_b_long", IN_B, 1'b0);
        change_vsense_at("vsense_rise_long_again", -1, 1'b1);

        // Watchdog during B
        await_place("watchdog_combined", IN_B);
        check_watchdog("watchdog_combined");
        restart(0.0, SETTLE_TAU_S);
        check_first_conversion("restart_combined", LONG);
        await_pairs("restart_combined_pairs", 1);
        settled_check = 1'b0;

        // Supply pairs over temperature and supply in both lengths
        foreach (supply_temperatures[t])
            foreach (supply_voltages[v])
                supply_pair(supply_temperatures[t], supply_voltages[v]);
        change_short_at("short_for_supply", IN_GUARD_B, 1'b1);
        foreach (supply_temperatures[t])
            foreach (supply_voltages[v])
                supply_pair(supply_temperatures[t], supply_voltages[v]);
        vdd = 1.8;
        change_vsense_at("vsense_fall_after_supply", IN_GUARD_A, 1'b0);

        // Overrun of a slow oscillator in both lengths
        run = 1'b0;
        repeat (QUIET_CYCLES + 4 * SYNC_CYCLES) @(negedge clk);
        model.temperature_c = 27.0;
        set_short(1'b0);
        restart(OVERRUN_ERROR, OVERRUN_TAU_S);
        check_overrun("overrun_long", LONG);
        set_short(1'b1);
        check_overrun("overrun_short", SHORT);

        // Trim points on the model with the counter held in reset
        run = 1'b0;
        apply_reset("reset_for_trim");
        model.settle_error    = 0.0;
        model.vs_settle_error = 0.0;
        held                  = 1'b1;
        run                   = 1'b1;
        measure_point(-40.0, 1.80);
        measure_point(125.0, 1.80);
        measure_point(27.0, 1.62);
        measure_point(27.0, 1.98);
        held = 1'b0;

        // Totals
        report("conversions_long", conversions_long >= SAMPLES,
               $sformatf("%0d long conversions checked", conversions_long));
        report("conversions_short", conversions_short >= SAMPLES,
               $sformatf("%0d short conversions checked", conversions_short));
        report("reset_outputs_known", unknown_after_reset == 0,
               $sformatf("%0d cycles with X or Z on an output", unknown_after_reset));
        report("select_moves", select_moves > 0,
               $sformatf("%0d moves of sen and vsel checked for phase 1", select_moves));
        report("vvalid_alone", vvalid_alone == 0,
               $sformatf("%0d cycles with vvalid high and valid low or vsel high", vvalid_alone));
        report("vsel_without_sen", model.vsel_without_sen == 0,
               $sformatf("%0d phases on VS with sen low", model.vsel_without_sen));

        $display("result conversions %0d", conversions);
        $display("result pairs %0d", pairs);
        $display("result unknown_after_reset %0d", unknown_after_reset);
        $display("result failures %0d", failures);
        $display("logic_tb done");
        $finish;
    end

endmodule

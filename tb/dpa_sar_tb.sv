// Self-checking bench of the trim logic in the loop model, for Icarus and Verilator.
`timescale 1ns / 1ps

module dpa_sar_tb #(
    parameter real DECIDE_NS = 10.0    // the comparator's decision time in the model
);

    localparam real CLK_PERIOD_NS = 125.0;
    localparam real CLK_DELAY_NS  = 5.0;       // first rising cal_clk edge
    localparam real EN_PHASE_NS   = 25.0;      // en rises this long after a rising edge
    localparam real DONE_LIMIT_NS = 1100.0;    // from en to done
    localparam real HOLD_NS       = 500.0;     // watched after done
    localparam real OFF_NS        = 300.0;     // en low between two runs
    localparam real TINY_NS       = 0.001;     // lets the zero-delay logic settle
    localparam real DUTY_TOL      = 1.0e-6;    // %, rounding only
    localparam int  STROBES       = 6;         // sign and five magnitude bits
    localparam int  STARTS        = 16;        // random starts, Icarus only

    // LOOP
    logic       cal_clk = 1'b0;
    logic       en = 1'b1;
    logic       done, sign, half;
    logic [4:0] mag;
    real        duty, pout;

    real duty_code0;
    real duty_up [0:4];      // at codes +4, +8, +16, +24, +31
    real duty_down [0:4];    // at codes -4, -8, -16, -24, -31
    real offset;
    real gap;
    real pout_code0 = -1.0;

    // Slopes differ up and down and from segment to segment, so a swapped
    // sign or knot moves the code.
    task automatic main_set();
        duty_code0 = 52.6;
        duty_up    = '{54.28, 55.92, 59.12, 62.24, 64.93};
        duty_down  = '{51.04, 49.52, 46.56, 43.68, 41.16};
        offset     = 0.0;
        gap        = 0.1;
    endtask

    initial main_set();

    dpa_model #(.DECIDE_NS(DECIDE_NS)) loop (.*);

    logic cmp_en, valid;

    assign cmp_en = loop.cmp_en;
    assign valid  = loop.valid;

    initial begin
        #(CLK_DELAY_NS);
        forever #(CLK_PERIOD_NS / 2) cal_clk = ~cal_clk;
    end

    // CHECK COUNTS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end
    endtask

    // WATCHERS
    int  strobes = 0;         // valid rises since en
    int  late_strobes = 0;    // valid rises after done
    int  hold_changes = 0;
    int  low_changes = 0;
    bit  hold_watch = 1'b0;
    bit  low_watch = 1'b0;
    real en_at = 0.0;
    real done_duty = 0.0;     // model duty when done was checked

    // Strobes are counted at the comparator's clock, because a decision
    // under way when en drops can raise valid after en has returned.
    always @(posedge loop.analog.cmp_clk) begin
        strobes = strobes + 1;
        if (hold_watch) late_strobes = late_strobes + 1;
    end

    always @(sign or mag or half or done)
        if (hold_watch) hold_changes = hold_changes + 1;

    always @(sign or mag or half or done or cmp_en)
        if (low_watch) low_changes = low_changes + 1;

    // DUTY LAW AND REFERENCE
    function automatic real knot(input int index);
        case (index)
            0:       return 0.0;
            1:       return 4.0;
            2:       return 8.0;
            3:       return 16.0;
            4:       return 24.0;
            default: return 31.0;
        endcase
    endfunction

    function automatic real knot_duty(input bit down, input int index);
        if (index == 0) return duty_code0;
        return down ? duty_down[index - 1] : duty_up[index - 1];
    endfunction

    // Straight between knots, and on along the last segment beyond code 31.
    function automatic real duty_law(input bit down, input real units);
        int segment;
        segment = 0;
        for (int index = 1; index < 5; index++)
            if (units > knot(index)) segment = index;
        return knot_duty(down, segment) + (units - knot(segment))
               * (knot_duty(down, segment + 1) - knot_duty(down, segment)) / (knot(segment + 1) - knot(segment));
    endfunction

    // In half units. The search must end on the largest magnitude whose duty
    // has not yet crossed the flip point, in the direction that closes the
    // error, and then add the half unit.
    function automatic int expected_code(input real flip);
        bit down;
        int reach;
        down  = duty_code0 > flip;
        reach = 0;
        for (int m = 1; m <= 31; m++)
            if (down ? duty_law(1'b1, real'(m)) > flip : duty_law(1'b0, real'(m)) <= flip)
                reach = m;
        return down ? -(2 * reach + 1) : 2 * reach + 1;
    endfunction

    function automatic int code_now();
        int units;
        units = 2 * int'(mag) + (half ? 1 : 0);
        return sign ? -units : units;
    endfunction

    function automatic string code_text(input int code);
        return $sformatf("%0.1f", real'(code) / 2.0);
    endfunction

    // Flip point at a share of the step above magnitude m, on one side.
    function automatic real flip_in_step(input bit down, input int m, input real share);
        real low;
        low = duty_law(down, real'(m));
        return low + share * (duty_law(down, real'(m + 1)) - low);
    endfunction

    function automatic bit cleared();
        return sign === 1'b0 && mag === 5'd0 && half === 1'b0 && done === 1'b0 && cmp_en === 1'b0;
    endfunction

    // ONE CALIBRATION
    task automatic set_flip(input real flip);
        offset = flip - 50.0 - gap;
    endtask

    task automatic raise_en();
        @(posedge cal_clk);
        #(EN_PHASE_NS);
        en = 1'b1;
        en_at = $realtime;
        strobes = 0;
    endtask

    // Waits for done from the last en rise, checks the code and the hold, and drops en.
    task automatic finish_run(input string name, input real flip, input int want, output int got);
        bit  finished;
        real took;
        bit  in_range;
        int  reach;
        real bound;

        finished = 1'b0;
        took = -1.0;
        fork
            begin
                wait (done === 1'b1);
                finished = 1'b1;
            end
            #(DONE_LIMIT_NS - ($realtime - en_at));
        join_any
        disable fork;
        if (finished) took = $realtime - en_at;
        #(TINY_NS);
        got = code_now();
        done_duty = duty;

        // Past the half unit of code 31 the flip point is out of reach, so only the code is checked.
        in_range = flip >= duty_law(1'b1, 31.5) && flip <= duty_law(1'b0, 31.5);

        // A run without done counts every check after done as failed.
        if (!finished) begin
            check(1'b0, $sformatf("%s: no done within %0.0f ns of en, code %s, %0d strobes",
                                  name, DONE_LIMIT_NS, code_text(got), strobes));
            checks = checks + 5 + int'(in_range);
            failures = failures + 5 + int'(in_range);
            #(HOLD_NS);
        end else begin
            check(took <= DONE_LIMIT_NS, $sformatf("%s: done %0.1f ns after en", name, took));
            check(strobes == STROBES,
                  $sformatf("%s: %0d comparator strobes before done, expected %0d", name, strobes, STROBES));
            check(got == want, $sformatf("%s: code %s, expected %s", name, code_text(got), code_text(want)));
            check(cmp_en === 1'b0, $sformatf("%s: cmp_en still high at done", name));

            if (in_range) begin
                reach = ((want < 0 ? -want : want) - 1) / 2;
                bound = (duty_law(want < 0, real'(reach + 1)) - duty_law(want < 0, real'(reach))) / 2.0;
                bound = (bound < 0.0 ? -bound : bound) + DUTY_TOL;
                check(duty - flip <= bound && flip - duty <= bound,
                      $sformatf("%s: duty %0.4f%% lies %0.4f%% from the flip point %0.4f%%, more than %0.4f%%",
                                name, duty, duty - flip, flip, bound));
            end

            hold_changes = 0;
            late_strobes = 0;
            hold_watch = 1'b1;
            #(HOLD_NS);
            hold_watch = 1'b0;
            check(hold_changes == 0 && code_now() == got,
                  $sformatf("%s: code or done changed %0d times after done", name, hold_changes));
            check(late_strobes == 0, $sformatf("%s: %0d comparator strobes after done", name, late_strobes));
        end

        en = 1'b0;
        #(OFF_NS);
    endtask

    task automatic calibrate(input string name, input real flip, output int got);
        set_flip(flip);
        raise_en();
        finish_run(name, flip, expected_code(flip), got);
    endtask

    // EN DROPPED DURING THE MAGNITUDE BITS
    // The drop starts at a phase after the clock edge of the second magnitude strobe.
    task automatic drop_run(input real flip, input int undisturbed, input real phase, input real length);
        string name;
        int    got;

        name = $sformatf("en low %0.0f ns at phase %0.0f ns, flip for %s", length, phase, code_text(undisturbed));
        set_flip(flip);
        raise_en();
        repeat (5) @(posedge cal_clk);
        #(phase);
        en = 1'b0;

        #(TINY_NS);
        check(cleared(), $sformatf("%s: not cleared at once (code %s, done %b, cmp_en %b)",
                                   name, code_text(code_now()), done, cmp_en));
        low_changes = 0;
        low_watch = 1'b1;
        #(length - 2.0 * TINY_NS);
        low_watch = 1'b0;
        check(cleared() && low_changes == 0, $sformatf("%s: outputs moved while en was low", name));

        #(TINY_NS);
        en = 1'b1;
        en_at = $realtime;
        strobes = 0;
        finish_run(name, flip, undisturbed, got);
    endtask

    // KNOWN ANSWERS
    // Runs the parameter set already placed in the loop's inputs, and checks
    // the code and the model's duty there against the values worked out by hand.
    task automatic known_run(input string name, input int want, input real want_duty);
        int got;

        raise_en();
        finish_run(name, 50.0 + offset + gap, want, got);
        check(done_duty - want_duty <= DUTY_TOL && want_duty - done_duty <= DUTY_TOL,
              $sformatf("%s: duty %0.6f%% at the final code, worked out as %0.6f%%", name, done_duty, want_duty));
    endtask

    // START WITH EN LOW
    task automatic start_run(input string name, input real flip);
        int got;

        #(3 * CLK_PERIOD_NS);
        check(cleared(), $sformatf("%s: with en low, code %s, done %b, cmp_en %b",
                                   name, code_text(code_now()), done, cmp_en));
        calibrate(name, flip, got);
    endtask

    // SEQUENCE
    int     seed = 20261;
    int     sweep_failures, drop_failures, known_failures, start_failures;
    int     magnitudes[7] = '{0, 1, 7, 15, 16, 24, 31};
    real    lengths[3] = '{20.0, 80.0, 130.0};
    int     got, undisturbed;
    real    flip;
    real    drop_flips[2];
    bit     down;
    int     magnitude;

    initial begin
        // Power-up, from unknown flops in Icarus and random ones in Verilator
        // The clear pins act as the supply ramps with en low. An event-driven
        // simulator applies an asynchronous clear only on an edge, so en
        // starts high and falls 1 ns later, before the first clock edge.
        #1 en = 1'b0;
        start_run("power-up", flip_in_step(1'b1, 9, 0.4));
        start_failures = failures;
        if ($test$plusargs("power_up_only")) begin
            $display("%0d checks, %0d failed (power-up %0d)", checks, failures, start_failures);
            $display("failures = %0d", failures);
            $finish;
        end

        // Flip point swept across one step
        for (int side = 0; side < 2; side++)
            foreach (magnitudes[index])
                for (int tenth = 0; tenth < 10; tenth++) begin
                    flip = flip_in_step(side == 1, magnitudes[index], 0.05 + 0.1 * tenth);
                    calibrate($sformatf("sweep %s%0d at %0.2f of the step",
                                        side == 1 ? "-" : "+", magnitudes[index], 0.05 + 0.1 * tenth),
                              flip, got);
                end
        sweep_failures = failures - start_failures;

        // en dropped at eight phases
        drop_flips[0] = flip_in_step(1'b0, 21, 0.3);
        drop_flips[1] = flip_in_step(1'b1, 10, 0.7);
        foreach (drop_flips[index]) begin
            calibrate($sformatf("undisturbed %s", code_text(expected_code(drop_flips[index]))),
                      drop_flips[index], undisturbed);
            foreach (lengths[length])
                for (int phase = 0; phase < 8; phase++)
                    drop_run(drop_flips[index], undisturbed, 4.0 + 16.0 * phase, lengths[length]);
        end
        drop_failures = failures - start_failures - sweep_failures;

        // Known answers
        // Flip point = 50 + offset + gap. The sign strobe compares the duty at
        // code 0 with it (above: sign 1, trim down), each magnitude strobe
        // keeps its bit while the duty at the trial code stays on the same
        // side, and the half unit then goes on in the sign's direction.
        // Straight lines between the knots at 0, 4, 8, 16, 24 and 31.

        // Down to -6.5: flip 50 + 0.35 + 0.15 = 50.50, code 0 at 53.10 above,
        // sign 1. -16 46.70 below, cleared. -8 49.82 below, cleared. -4 51.50
        // above, kept. Slope 0.42 from -4 to -8, so -6 50.66 kept and -7 50.24
        // cleared. Duty at -6.5 = 51.50 - 2.5 x 0.42 = 50.45.
        duty_code0 = 53.10;
        duty_up    = '{54.50, 55.95, 58.70, 61.50, 63.90};
        duty_down  = '{51.50, 49.82, 46.70, 43.50, 40.84};
        offset     = 0.35;
        gap        = 0.15;
        known_run("known answer -6.5", -13, 50.45);

        // Up to +24.5: flip 50 - 0.45 + 0.25 = 49.80, code 0 at 41.20 below,
        // sign 0. +16 46.92 and +24 49.60 below, kept. Slope 0.32 from 24 to
        // 31, so +28 50.88, +26 50.24 and +25 49.92 above, cleared. Duty at
        // +24.5 = 49.60 + 0.5 x 0.32 = 49.76.
        duty_code0 = 41.20;
        duty_up    = '{42.60, 44.04, 46.92, 49.60, 51.84};
        duty_down  = '{39.90, 38.50, 35.80, 33.10, 30.80};
        offset     = -0.45;
        gap        = 0.25;
        known_run("known answer +24.5", 49, 49.76);

        // Up to +9.5: flip 50 + 0.95 - 0.30 = 50.65, code 0 at 48.00 below,
        // sign 0. +16 52.70 above, cleared. +8 50.20 below, kept. Slope 0.3125
        // from 8 to 16, so +12 51.45 and +10 50.825 cleared, +9 50.5125 kept.
        // Duty at +9.5 = 50.20 + 1.5 x 0.3125 = 50.66875.
        duty_code0 = 48.00;
        duty_up    = '{49.10, 50.20, 52.70, 55.00, 57.10};
        duty_down  = '{46.60, 45.30, 42.50, 39.90, 37.60};
        offset     = 0.95;
        gap        = -0.30;
        known_run("known answer +9.5", 19, 50.66875);

        // Down to -0.5: flip 50 + 0.20 - 0.10 = 50.10, code 0 at 50.30 above,
        // sign 1. -16, -8 and -4 (48.90) below, cleared. Slope 0.35 from 0 to
        // -4, so -2 49.60 and -1 49.95 cleared. Duty at -0.5 = 50.30 - 0.175
        // = 50.125.
        duty_code0 = 50.30;
        duty_up    = '{51.80, 53.20, 56.10, 58.90, 61.40};
        duty_down  = '{48.90, 47.60, 44.90, 42.30, 40.00};
        offset     = 0.20;
        gap        = -0.10;
        known_run("known answer -0.5", -1, 50.125);

        main_set();
        known_failures = failures - start_failures - sweep_failures - drop_failures;

`ifndef VERILATOR
        // Random states, then en low
        // The registers are written while en is high during a search, and en
        // then falls, which must clear every one of them at once.
        for (int run = 1; run <= STARTS; run++) begin
            set_flip(flip_in_step(1'b0, 3, 0.5));
            raise_en();
            repeat (3) @(posedge cal_clk);
            #(CLK_PERIOD_NS / 4);
            loop.sar.sync = $random(seed);
            loop.sar.step = $random(seed);
            loop.sar.sign = $random(seed);
            loop.sar.mag  = $random(seed);
            loop.sar.half = $random(seed);
            loop.sar.done = $random(seed);
            down      = $random(seed);
            magnitude = $unsigned($random(seed)) % 32;
            #(TINY_NS);
            en = 1'b0;
            start_run($sformatf("random start %0d", run), flip_in_step(down, magnitude, 0.5));
        end
`endif
        start_failures = failures - sweep_failures - drop_failures - known_failures;

        $display("%0d checks, %0d failed (sweep %0d, en drops %0d, known answers %0d, starts %0d)",
                 checks, failures, sweep_failures, drop_failures, known_failures, start_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

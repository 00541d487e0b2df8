`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 10000.0;
    localparam real VCM = 0.9;
    localparam int PHASES = 20;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic skip_pulse = 1'b0;
    logic pd = 1'bx;
    logic range_pin = 1'b0;
    real input_current = 0.0;
    real out;
    real vo;
    logic clock_lost;
    logic biasok;
    logic over;
    logic ready;
    logic ovr;
    logic core_range;

    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;

    picoamp_model analog (
        .clk(clk), .range_select(core_range), .pd(pd), .input_current(input_current), .vcm(VCM),
        .out(out), .vo(vo), .clock_lost(clock_lost), .biasok(biasok), .over(over)
    );

    ctrl logic_block (
        .clk(clk), .pd(pd), .biasok(biasok), .range_select(range_pin), .clock_lost(clock_lost),
        .over(over), .ready(ready), .ovr(ovr), .core_range(core_range)
    );

    // a second channel powered with PD low from time 0; its clock runs a quarter period behind,
    // so that BIASOK's rise, bias_start after time 0, falls between clock edges
    logic powerup_clk;
    logic powerup_pd = 1'b0;
    real powerup_current = 3e-9;
    real powerup_out;
    real powerup_vo;
    logic powerup_lost;
    logic powerup_biasok;
    logic powerup_over;
    logic powerup_ready;
    logic powerup_ovr;
    logic powerup_range;

    assign #(PERIOD / 4) powerup_clk = clk;

    picoamp_model powerup_analog (
        .clk(powerup_clk), .range_select(powerup_range), .pd(powerup_pd), .input_current(powerup_current),
        .vcm(VCM), .out(powerup_out), .vo(powerup_vo), .clock_lost(powerup_lost), .biasok(powerup_biasok),
        .over(powerup_over)
    );

    ctrl powerup_logic (
        .clk(powerup_clk), .pd(powerup_pd), .biasok(powerup_biasok), .range_select(1'b0),
        .clock_lost(powerup_lost), .over(powerup_over), .ready(powerup_ready), .ovr(powerup_ovr),
        .core_range(powerup_range)
    );

    // bench clock, 100 kHz with T1 half the period; it stops low, or high with stop_high, and
    // skip_pulse leaves out one high pulse
    logic stop_high = 1'b0;

    initial begin
        #(PERIOD / 2);
        forever begin
            if (skip_pulse) skip_pulse = 1'b0;
            else if (clock_running) clk = 1'b1;
            #(PERIOD / 2);
            if (clock_running || !stop_high) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    always @(posedge clk) edges++;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // reset test: every output known from the first step of power-down, or of power-up with PD low
    task automatic check_known(input string where);
        if ($isunknown(ready) || $isunknown(ovr) || $isunknown(core_range) || $isunknown(clock_lost)
            || $isunknown(powerup_ready) || $isunknown(powerup_ovr) || $isunknown(powerup_range)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): ready=%b ovr=%b core_range=%b clock_lost=%b, powered up: ready=%b ovr=%b core_range=%b",
                     $time, where, ready, ovr, core_range, clock_lost, powerup_ready, powerup_ovr, powerup_range);
        end
    endtask

    always @(ready or ovr or core_range or clock_lost or powerup_ready or powerup_ovr or powerup_range)
        if ($time > 0) check_known("output change");

    // ready must never be high while a flag is up or while powered down
    always @(posedge ready) begin
        if (clock_lost) fail("ready rose while clock_lost is high");
        if (ovr) fail("ready rose while ovr is high");
        if (pd) fail("ready rose while powered down");
    end
    always @(posedge clock_lost) #1 if (ready) fail("ready still high 1 ns after clock_lost rose");
    always @(posedge ovr) #1 if (ready) fail("ready still high 1 ns after ovr rose");

    // the comparators' result, out some nanoseconds after a clock rise, is taken at the fall
    always @(negedge clk)
        #1 if (pd === 1'b0 && biasok === 1'b1 && clock_lost === 1'b0 && ovr !== over)
            fail("ovr did not take the comparators' result at the clock fall");

    // ctrl's gated clock: no rising edge while PD is high or BIASOK low, and no pulse shorter
    // than CLK's own
    realtime gated_rise = 0.0;

    always @(posedge logic_block.gated_clock) begin
        gated_rise = $realtime;
        if (pd !== 1'b0 || biasok !== 1'b1) fail("ctrl's gated clock rose while cleared");
    end
    always @(negedge logic_block.gated_clock)
        if ($realtime - gated_rise < PERIOD / 2 - 0.001) fail("ctrl's gated clock gave a short pulse");
    always @(posedge powerup_logic.gated_clock)
        if (powerup_biasok !== 1'b1) fail("power-up: ctrl's gated clock rose while BIASOK is low");

    // a sample that the filter took with VO at its swing limit must not reach OUT while ready is
    // high. OUT shows the sample of one clock fall from one gap after the next rise. Well beyond
    // full scale on 1 GOhm the loop's creep can take VO to its limit at the end of a t1 while the
    // end of the t2 before it was still inside the thresholds; the comparators then flag the rise
    // at which OUT takes that sample, and ready must be low by the clock fall after it.
    logic sample_clipped = 1'b0;
    logic out_clipped = 1'b0;

    always @(negedge clk) begin
        #1;
        if (ready === 1'b1 && out_clipped) fail("ready high at a clock fall while OUT shows a sample taken at VO's limit");
        sample_clipped = analog.sampled
                         && (analog.vo_sample <= analog.vo_low || analog.vo_sample >= analog.vo_high);
    end
    always @(posedge clk) begin
        #(analog.nonoverlap * 1e9 + 1.0);
        out_clipped = sample_clipped;
        if (ready === 1'b1 && out_clipped && over !== 1'b1)
            fail("ready high while OUT shows a sample taken at VO's limit, and the comparators did not flag it");
    end

    // ready may only be high while OUT lies within 1% of the value that it settles to: from
    // begin_watch on, every value that OUT shows while ready is high is kept, and check_watch
    // compares them with the final value once the case has settled. Both are read 1 ps after a
    // change, because the model's hold moves OUT in the same step in which LOST drops ready.
    logic watching = 1'b0;
    real watched[$];
    realtime watched_at[$];

    always @(out or posedge ready)
        if (watching) begin
            #0.001;
            if (ready === 1'b1) begin
                watched.push_back(out);
                watched_at.push_back($realtime);
            end
        end

    task automatic begin_watch();
        watched.delete();
        watched_at.delete();
        watching = 1'b1;
    endtask

    task automatic check_watch(input string what);
        real final_value;
        real band;
        final_value = out;
        band = 0.01 * magnitude(final_value - VCM);
        foreach (watched[index])
            if (magnitude(watched[index] - final_value) > band) begin
                fail($sformatf("%s: ready high at %0t ns with out %.4f V, %.4f V final, outside 1%%", what,
                               watched_at[index], watched[index], final_value));
                break;
            end
        watching = 1'b0;
    endtask

    // wait for ready and count the rising edges since start; out at that moment is kept
    task automatic expect_ready(input int start, input int expected_edges, input string what,
                                output real out_at_ready);
        int waited;
        waited = 0;
        while (ready !== 1'b1 && waited < 200) begin
            @(posedge clk or posedge ready);
            if (ready !== 1'b1) waited = edges - start;
        end
        #1;
        out_at_ready = out;
        if (ready !== 1'b1) fail({what, ": ready never rose"});
        else if (edges - start != expected_edges)
            fail($sformatf("%s: ready rose after %0d clock edges, expected %0d", what, edges - start, expected_edges));
    endtask

    // out at ready's rise must lie within 1% of the signal from its final value
    task automatic expect_settled(input real out_at_ready, input string what);
        real final_value;
        real band;
        final_value = out;
        band = 0.01 * magnitude(final_value - VCM);
        if (band == 0.0) fail({what, ": no signal at out"});
        else if (magnitude(out_at_ready - final_value) > band)
            fail($sformatf("%s: out %.4f V at ready, %.4f V final, outside 1%%", what, out_at_ready, final_value));
    endtask

    task automatic expect_ready_since(input int start, input int expected_edges, input string what,
                                      input int settle_periods);
        real out_at_ready;
        expect_ready(start, expected_edges, what, out_at_ready);
        #(settle_periods * PERIOD);
        expect_settled(out_at_ready, what);
        if (watching) check_watch(what);
    endtask

    task automatic expect_ready_settled(input int expected_edges, input string what, input int settle_periods);
        expect_ready_since(edges, expected_edges, what, settle_periods);
    endtask

    int core_range_changes = 0;

    always @(analog.range_latched) core_range_changes++;

    // power down for three clocks, then wake with the given current; returns once BIASOK is up,
    // since ctrl's release counts from there
    task automatic wake(input real current);
        pd = 1'b1;
        #(3 * PERIOD);
        input_current = current;
        #(1000.0) pd = 1'b0;
        begin_watch();
        wait (biasok === 1'b1);
    endtask

    // clock stopped for 1 ms in t2 (low) or in t1 (high): the flag clears ready, which stays low,
    // and the core keeps its range
    task automatic stop_clock(input logic high, input string what);
        int changes;
        changes = core_range_changes;
        stop_high = high;
        if (high) @(posedge clk);
        else @(negedge clk);
        clock_running = 1'b0;
        begin_watch();
        #(5 * PERIOD);
        if (clock_lost !== 1'b1) fail({what, ": clock_lost not raised five periods after the clock stopped"});
        if (ready !== 1'b0) fail({what, ": ready high five periods after the clock stopped"});
        #(95 * PERIOD);
        if (ready !== 1'b0) fail({what, ": ready high while the clock is stopped"});
        if (core_range_changes != changes) fail({what, ": the core's range moved while the clock is stopped"});
        clock_running = 1'b1;
    endtask

    // wait up to a number of rising edges for a flag to reach a level
    task automatic expect_flag(input logic level, input int limit, input string what);
        int start;
        start = edges;
        while (ovr !== level && edges - start <= limit)
            @(posedge clk or ovr);
        if (ovr !== level) fail($sformatf("%s: ovr not %b within %0d clock edges", what, level, limit));
    endtask

    // over-range: the current steps from a normal level to beyond full scale at one of PHASES
    // points of the period, stays for some cycles and returns. Until OVR rises OUT follows the
    // current as it should; from then on ready must stay low until OUT is within 1% of its final
    // value, and it rises after a whole count from OVR's fall.
    task automatic over_range(input real normal, input real high, input int phase, input int rise_limit,
                              input int fall_limit, input int expected_edges, input string what);
        string name;
        name = $sformatf("%s, step at %0d/%0d of the period", what, phase, PHASES);
        input_current = normal;
        @(posedge clk) #(phase * PERIOD / PHASES);
        input_current = high;
        expect_flag(1'b1, rise_limit, name);
        begin_watch();
        repeat (5) @(posedge clk);
        #(PERIOD / 3) input_current = normal;
        expect_flag(1'b0, fall_limit, name);
        expect_ready_settled(expected_edges, name, 20);
    endtask

    // RANGE held high for a while from a given moment: the core takes it only if a clock fall lies
    // inside, and then ready stays low through a whole count
    task automatic range_pulse(input realtime length, input logic holds_fall, input int expected_edges,
                               input string what);
        int changes;
        int start;
        changes = core_range_changes;
        start = edges;
        begin_watch();
        range_pin = 1'b1;
        #1 if (ready !== 1'b0) fail({what, ": ready did not drop at once"});
        #(length - 1) range_pin = 1'b0;
        if (holds_fall) begin
            if (core_range_changes == changes) fail({what, ": the core never took the pulse"});
            #1 if (ready !== 1'b0) fail({what, ": ready high at the end of the pulse"});
            expect_ready_since(start, expected_edges, what, 40);
        end else begin
            #1 if (ready !== 1'b1) fail({what, ": ready not high again at the end of the pulse"});
            #(20 * PERIOD);
            if (core_range_changes != changes) fail({what, ": the core took a pulse that held no clock fall"});
            if (ready !== 1'b1) fail({what, ": ready fell after the pulse"});
            check_watch(what);
        end
    endtask

    initial begin
        // PD is unknown at power-up and then asserted: ready known and low at once
        #1 pd = 1'b1;
        #1 check_known("power-down at start");
        if (ready !== 1'b0) fail("ready not low in power-down");
        #(3 * PERIOD);
        check_known("power-down after three clocks");

        // wake on 100 MOhm at +3 nA, PD released 4 us before a clock rise
        input_current = 3e-9;
        #(1000.0) pd = 1'b0;
        begin_watch();
        wait (biasok === 1'b1);
        expect_ready_settled(17, "wake on 100 MOhm", 40);

        // 1 GOhm at 0.3 nA, RANGE raised in the middle of a t1
        input_current = 0.3e-9;
        @(posedge clk) #(PERIOD / 4) range_pin = 1'b1;
        begin_watch();
        #1 if (ready !== 1'b0) fail("ready did not drop at once on a RANGE change");
        expect_ready_settled(62, "RANGE to 1 GOhm", 80);

        // back to 100 MOhm at -3 nA, RANGE lowered in the middle of a t2
        input_current = -3e-9;
        @(negedge clk) #(PERIOD / 4) range_pin = 1'b0;
        begin_watch();
        #1 if (ready !== 1'b0) fail("ready did not drop at once on a RANGE change");
        expect_ready_settled(18, "RANGE to 100 MOhm", 40);

        // clock stopped low at +3 nA
        input_current = 3e-9;
        #(20 * PERIOD);
        stop_clock(1'b0, "clock stopped low");
        expect_ready_settled(18, "clock restarted", 40);

        // 1 GOhm while the 100 MOhm count runs: the count starts again on the new range
        wake(0.3e-9);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) range_pin = 1'b1;
        expect_ready_settled(62, "RANGE to 1 GOhm while counting", 80);

        // clock stopped low on 1 GOhm
        #(20 * PERIOD);
        stop_clock(1'b0, "clock stopped low on 1 GOhm");
        expect_ready_settled(63, "clock restarted on 1 GOhm", 80);

        // wake on 1 GOhm, then 100 MOhm while the next 1 GOhm count runs
        wake(0.3e-9);
        expect_ready_settled(63, "wake on 1 GOhm", 80);
        wake(-0.3e-9);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) range_pin = 1'b0;
        expect_ready_settled(17, "RANGE to 100 MOhm while counting", 40);

        // the same at -3 nA, ten times the 1 GOhm full scale: OVR holds the count at zero until
        // the core has come back from its limit on 100 MOhm, and a whole count follows OVR's fall
        range_pin = 1'b1;
        wake(-3e-9);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) range_pin = 1'b0;
        if (ovr !== 1'b1) fail("RANGE to 100 MOhm in an over-range: ovr not high at the RANGE change");
        expect_flag(1'b0, 40, "RANGE to 100 MOhm in an over-range");
        expect_ready_settled(15, "RANGE to 100 MOhm in an over-range", 40);

        // clock stopped high: the restart's first edge falls, and the count starts at the rise after it
        stop_clock(1'b1, "clock stopped high");
        expect_ready_settled(17, "clock restarted from high", 40);

        // one clock period missing at +3 nA: VO leaves its range in the long t2, and OVR and a low
        // ready come before the disturbed sample reaches OUT
        input_current = 3e-9;
        #(20 * PERIOD);
        @(negedge clk) skip_pulse = 1'b1;
        begin_watch();
        expect_flag(1'b1, 2, "missing clock period");
        expect_flag(1'b0, 8, "missing clock period");
        expect_ready_settled(15, "missing clock period", 40);

        // RANGE pulses at +1 nA on 100 MOhm: a period and half a period holding a clock fall, then
        // one inside a t1 and one inside a t2, which hold no fall
        input_current = 1e-9;
        #(40 * PERIOD);
        @(posedge clk) #(PERIOD / 4);
        range_pulse(PERIOD, 1'b1, 18, "RANGE pulse of one period");
        @(posedge clk) #(PERIOD / 4);
        range_pulse(0.5 * PERIOD, 1'b1, 18, "RANGE pulse of half a period");
        @(posedge clk) #(PERIOD / 10);
        range_pulse(0.3 * PERIOD, 1'b0, 0, "RANGE pulse inside a t1");
        @(negedge clk) #(PERIOD / 10);
        range_pulse(0.3 * PERIOD, 1'b0, 0, "RANGE pulse inside a t2");

        // over-range at each phase, twice full scale on 100 MOhm and four times on 1 GOhm, where
        // VO ends a t2 at twice full scale still 0.07 V inside the thresholds at tt
        input_current = 3e-9;
        #(40 * PERIOD);
        for (int phase = 0; phase < PHASES; phase++)
            over_range(3e-9, 6e-9, phase, 3, 8, 15, "over-range on 100 MOhm");
        input_current = 0.3e-9;
        @(posedge clk) #(PERIOD / 4) range_pin = 1'b1;
        begin_watch();
        #1 if (ready !== 1'b0) fail("ready did not drop at once on a RANGE change");
        expect_ready_settled(62, "RANGE to 1 GOhm for the over-range", 80);
        for (int phase = 0; phase < PHASES; phase++)
            over_range(0.3e-9, 1.2e-9, phase, 10, 30, 60, "over-range on 1 GOhm");

        // power-down drops ready at once
        pd = 1'b1;
        #1 if (ready !== 1'b0) fail("ready did not drop at once on PD");
        check_known("power-down at the end");
        #(3 * PERIOD);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // power-up with PD low: BIASOK clears ctrl, and ready rises only once OUT has settled
    int powerup_edges = 0;

    always @(posedge powerup_clk) powerup_edges++;

    initial begin : power_up
        real out_at_ready;
        real final_value;
        int start;
        #1 check_known("power-up with PD low");
        if (powerup_ready !== 1'b0) fail("power-up: ready not low");
        wait (powerup_biasok === 1'b1);
        start = powerup_edges;
        while (powerup_ready !== 1'b1 && powerup_edges - start < 200)
            @(posedge powerup_clk or posedge powerup_ready);
        #1;
        out_at_ready = powerup_out;
        if (powerup_ready !== 1'b1) fail("power-up: ready never rose");
        else if (powerup_edges - start != 17)
            fail($sformatf("power-up: ready rose after %0d clock edges, expected 17", powerup_edges - start));
        #(40 * PERIOD);
        final_value = powerup_out;
        if (magnitude(out_at_ready - final_value) > 0.01 * magnitude(final_value - VCM))
            fail($sformatf("power-up: out %.4f V at ready, %.4f V final, outside 1%%", out_at_ready, final_value));
        powerup_pd = 1'b1;
    end

    initial begin
        #(1e8);
        $display("FAIL: the testbench did not finish");
        $fatal(1, "time-out");
    end

endmodule

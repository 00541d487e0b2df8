`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 10000.0;
    localparam real VCM = 0.9;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic pd = 1'bx;
    logic range_select = 1'b0;
    real input_current = 0.0;
    real out;
    real vo;
    logic clock_lost;
    logic ready;

    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;

    picoamp_model analog (
        .clk(clk), .range_select(range_select), .pd(pd), .input_current(input_current), .vcm(VCM),
        .out(out), .vo(vo), .clock_lost(clock_lost)
    );

    ctrl logic_block (
        .clk(clk), .pd(pd), .range_select(range_select), .clock_lost(clock_lost), .ready(ready)
    );

    // bench clock, 100 kHz with T1 half the period; it stops low, or high with stop_high
    logic stop_high = 1'b0;

    initial begin
        #(PERIOD / 2);
        forever begin
            if (clock_running) clk = 1'b1;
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

    // reset test: every output known from the first step of power-down on
    task automatic check_known(input string where);
        if ($isunknown(ready) || $isunknown(clock_lost)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): ready=%b clock_lost=%b", $time, where, ready, clock_lost);
        end
    endtask

    always @(ready or clock_lost) if ($time > 0) check_known("output change");

    // ready must never be high while the flag is up or while powered down
    always @(posedge ready) begin
        if (clock_lost) fail("ready rose while clock_lost is high");
        if (pd) fail("ready rose while powered down");
    end
    always @(posedge clock_lost) #1 if (ready) fail("ready still high 1 ps after clock_lost rose");

    // wait for ready and count the rising edges since the event; out at that moment is kept
    task automatic expect_ready(input int expected_edges, input string what, output real out_at_ready);
        int start;
        int waited;
        start = edges;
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

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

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

    task automatic expect_ready_settled(input int expected_edges, input string what, input int settle_periods);
        real out_at_ready;
        expect_ready(expected_edges, what, out_at_ready);
        #(settle_periods * PERIOD);
        expect_settled(out_at_ready, what);
    endtask

    // power down for three clocks, then wake 4 us before a clock edge with the given current
    task automatic wake(input real current);
        pd = 1'b1;
        #(3 * PERIOD);
        input_current = current;
        #(1000.0) pd = 1'b0;
    endtask

    // clock stopped for 1 ms in t2 (low) or in t1 (high): the flag clears ready, which stays low
    task automatic stop_clock(input logic high, input string what);
        stop_high = high;
        if (high) @(posedge clk);
        else @(negedge clk);
        clock_running = 1'b0;
        #(5 * PERIOD);
        if (clock_lost !== 1'b1) fail({what, ": clock_lost not raised five periods after the clock stopped"});
        if (ready !== 1'b0) fail({what, ": ready high five periods after the clock stopped"});
        #(95 * PERIOD);
        if (ready !== 1'b0) fail({what, ": ready high while the clock is stopped"});
        clock_running = 1'b1;
    endtask

    initial begin
        // PD is unknown at power-up and then asserted: ready known and low at once
        #1 pd = 1'b1;
        #1 check_known("power-down at start");
        if (ready !== 1'b0) fail("ready not low in power-down");
        #(3 * PERIOD);
        check_known("power-down after three clocks");

        // wake on 100 MOhm at +3 nA, released 4 us before a clock edge
        input_current = 3e-9;
        #(1000.0) pd = 1'b0;
        expect_ready_settled(17, "wake on 100 MOhm", 40);

        // 1 GOhm at 0.3 nA, RANGE raised in the middle of a t1
        input_current = 0.3e-9;
        @(posedge clk) #(PERIOD / 4) range_select = 1'b1;
        #1 if (ready !== 1'b0) fail("ready did not drop at once on a RANGE change");
        expect_ready_settled(64, "RANGE to 1 GOhm", 80);

        // back to 100 MOhm at -3 nA, RANGE lowered in the middle of a t2
        input_current = -3e-9;
        @(negedge clk) #(PERIOD / 4) range_select = 1'b0;
        #1 if (ready !== 1'b0) fail("ready did not drop at once on a RANGE change");
        expect_ready_settled(19, "RANGE to 100 MOhm", 40);

        // clock stopped low at +3 nA
        input_current = 3e-9;
        #(20 * PERIOD);
        stop_clock(1'b0, "clock stopped low");
        expect_ready_settled(18, "clock restarted", 40);

        // 1 GOhm while the 100 MOhm count runs: the count starts again on the new range
        wake(0.3e-9);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) range_select = 1'b1;
        expect_ready_settled(63, "RANGE to 1 GOhm while counting", 80);

        // clock stopped low on 1 GOhm
        #(20 * PERIOD);
        stop_clock(1'b0, "clock stopped low on 1 GOhm");
        expect_ready_settled(64, "clock restarted on 1 GOhm", 80);

        // wake on 1 GOhm, then 100 MOhm while the next 1 GOhm count runs
        wake(0.3e-9);
        expect_ready_settled(63, "wake on 1 GOhm", 80);
        wake(-3e-9);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) range_select = 1'b0;
        expect_ready_settled(18, "RANGE to 100 MOhm while counting", 40);

        // clock stopped high: the restart's first edge falls, and the count starts at the rise after it
        stop_clock(1'b1, "clock stopped high");
        expect_ready_settled(17, "clock restarted from high", 40);

        // power-down drops ready at once
        pd = 1'b1;
        #1 if (ready !== 1'b0) fail("ready did not drop at once on PD");
        check_known("power-down at the end");
        #(3 * PERIOD);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(3e7);
        $display("FAIL: the testbench did not finish");
        $fatal(1, "time-out");
    end

endmodule

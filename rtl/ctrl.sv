`timescale 1ns / 1ps

module ctrl (
    input  logic clk,
    input  logic pd,
    input  logic biasok,
    input  logic range_select,
    input  logic clock_lost,
    input  logic over,
    output logic ready,
    output logic ovr,
    output logic core_range
);

    localparam int unsigned CYCLES_100M = 15;
    localparam int unsigned CYCLES_1G = 60;

    // power-on clear; a lost clock stops everything but the core's range
    logic clear;
    logic stop;

    assign clear = pd | ~biasok;
    assign stop = clear | clock_lost;

    // clock gate, closed while clear is high so that the flops draw no switching current in
    // power-down; the enable latch only moves while clk is low, so the gated clock never glitches
    logic clock_enable;
    logic gated_clock;

    always_latch
        if (!clk) clock_enable <= ~clear;

    assign gated_clock = clk & clock_enable;

    // release, taken on two clock edges as clkgen's release latches take it
    logic run_meta;
    logic run;

    always_ff @(posedge gated_clock or posedge stop) begin
        if (stop) begin
            run_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run <= run_meta;
        end
    end

    // range for the core, sampled at the start of t2 where the core's latch is transparent, so the
    // core only ever takes a range that ctrl has seen; it is the synchroniser's first stage
    always_ff @(negedge gated_clock or posedge clear) begin
        if (clear) core_range <= 1'b0;
        else core_range <= range_select;
    end

    logic range_sync;

    always_ff @(posedge gated_clock or posedge stop) begin
        if (stop) range_sync <= 1'b0;
        else range_sync <= core_range;
    end

    // over-range, decided after the clock rise and stable by the fall
    logic ovr_q;

    always_ff @(negedge gated_clock or posedge stop) begin
        if (stop) ovr_q <= 1'b0;
        else ovr_q <= over;
    end

    assign ovr = ovr_q;

    // cycle counter, restarted by a range change and held at zero through an over-range
    logic [5:0] count;
    logic counted_range;
    logic settled;
    logic [5:0] target;
    logic restart;

    assign target = counted_range ? 6'(CYCLES_1G - 1) : 6'(CYCLES_100M - 1);
    assign restart = !run || ovr_q || core_range != counted_range || range_sync != counted_range;

    always_ff @(posedge gated_clock or posedge stop) begin
        if (stop) begin
            count <= '0;
            counted_range <= 1'b0;
            settled <= 1'b0;
        end else if (restart) begin
            // settled falls one edge before counted_range follows, so that ready can't glitch
            // high while both change
            count <= '0;
            settled <= 1'b0;
            if (!settled) counted_range <= range_sync;
        end else if (count == target) begin
            settled <= 1'b1;
        end else begin
            count <= count + 6'd1;
        end
    end

    // a range pin that differs from the counted range drops ready before the core can take it
    assign ready = settled & ~ovr_q & (range_select == counted_range) & (core_range == counted_range)
                   & (range_sync == counted_range);

endmodule

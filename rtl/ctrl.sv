`timescale 1ns / 1ps

module ctrl (
    input  logic clk,
    input  logic pd,
    input  logic range_select,
    input  logic clock_lost,
    output logic ready
);

    localparam int unsigned CYCLES_100M = 15;
    localparam int unsigned CYCLES_1G = 60;

    // power-down and a lost clock clear everything at once; the release is taken on two
    // clock edges, as the analog release latches in clkgen take it
    logic stop;
    logic run_meta;
    logic run;

    assign stop = pd | clock_lost;

    always_ff @(posedge clk or posedge stop) begin
        if (stop) begin
            run_meta <= 1'b0;
            run <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run <= run_meta;
        end
    end

    // range synchroniser
    logic range_meta;
    logic range_sync;

    always_ff @(posedge clk or posedge stop) begin
        if (stop) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else begin
            range_meta <= range_select;
            range_sync <= range_meta;
        end
    end

    // cycle counter, restarted by a range change
    logic [5:0] count;
    logic counted_range;
    logic settled;
    logic [5:0] target;

    assign target = counted_range ? 6'(CYCLES_1G - 1) : 6'(CYCLES_100M - 1);

    always_ff @(posedge clk or posedge stop) begin
        if (stop) begin
            count <= '0;
            counted_range <= 1'b0;
            settled <= 1'b0;
        end else if (!run || range_sync != counted_range) begin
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

    // a range pin that differs from the counted range drops ready before the synchroniser sees it
    assign ready = settled & (range_select == counted_range);

endmodule

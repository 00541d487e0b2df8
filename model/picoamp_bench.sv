`timescale 1ns / 1ps

module picoamp_bench;

    logic clk = 1'b0;
    logic range_select = 1'b0;
    logic pd = 1'b1;
    real input_current = 0.0;
    real vcm = 0.9;
    real out;
    real vo;
    logic clock_lost;
    logic biasok;
    logic over;

    picoamp_model dut (
        .clk(clk),
        .range_select(range_select),
        .pd(pd),
        .input_current(input_current),
        .vcm(vcm),
        .out(out),
        .vo(vo),
        .clock_lost(clock_lost),
        .biasok(biasok),
        .over(over)
    );

    // stimulus, times in seconds
    real period = 10e-6;
    real duty = 0.5;
    real clock_start = -1.0;
    real clock_stop = -1.0;
    real clock_restart = -1.0;
    real current = 0.0;
    real step_current = 0.0;
    real step_time = -1.0;
    real pd_fall = 1e-6;
    real pd_rise = -1.0;
    real range_edge = -1.0;
    real window = -1.0;
    real stop_time = 1e-3;
    int range_start = 0;
    string trace_name;
    int trace = 0;

    function automatic real ns(input real seconds);
        return seconds * 1e9;
    endfunction

    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("clock_start=%f", clock_start));
        void'($value$plusargs("clock_stop=%f", clock_stop));
        void'($value$plusargs("clock_restart=%f", clock_restart));
        void'($value$plusargs("current=%f", current));
        void'($value$plusargs("step_current=%f", step_current));
        void'($value$plusargs("step_time=%f", step_time));
        void'($value$plusargs("pd_fall=%f", pd_fall));
        void'($value$plusargs("pd_rise=%f", pd_rise));
        void'($value$plusargs("range=%d", range_start));
        void'($value$plusargs("range_edge=%f", range_edge));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("window=%f", window));
        void'($value$plusargs("stop=%f", stop_time));
        if (!(period > 0.0 && duty > 0.0 && duty < 1.0))
            $fatal(1, "picoamp_bench: period must be positive and duty within (0, 1)");
        if (clock_start < 0.0)
            clock_start = period;
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0)
                $fatal(1, "picoamp_bench: cannot write %s", trace_name);
        end
        range_select = range_start != 0;
        input_current = current;
    end

    // power-down
    initial begin
        #0;
        #(ns(pd_fall)) pd = 1'b0;
        if (pd_rise > pd_fall) begin
            #(ns(pd_rise - pd_fall)) pd = 1'b1;
        end
    end

    // input current step
    initial begin
        #0;
        if (step_time >= 0.0) begin
            #(ns(step_time)) input_current = step_current;
        end
    end

    // range edge
    initial begin
        #0;
        if (range_edge >= 0.0) begin
            #(ns(range_edge)) range_select = !range_select;
        end
    end

    // clock, held low from the first cycle at clock_stop until the first cycle at clock_restart
    initial begin
        real rise;
        int cycle;
        #0;
        cycle = 0;
        forever begin
            rise = clock_start + cycle * period;
            if (rise >= stop_time)
                break;
            #(ns(rise) - $realtime);
            if (clock_stop < 0.0 || rise < clock_stop || (clock_restart >= 0.0 && rise >= clock_restart)) begin
                clk = 1'b1;
                #(ns(duty * period)) clk = 1'b0;
            end
            cycle++;
        end
    end

    // trace rows: kind, time, VO, OUT, IN, then the flags lost, clipped, biasok and over; VO, OUT
    // and IN relative to VCM
    // the model is brought up to the row's time first, so that VO and IN are exact there
    task automatic record(input string kind);
        dut.advance($realtime * 1e-9);
        if (trace != 0)
            $fwrite(trace, "%s %.12e %.12e %.12e %.12e %0d %0d %0d %0d\n", kind, $realtime * 1e-9, vo - vcm,
                    out - vcm, dut.ui, clock_lost, dut.clipped, biasok === 1'b1, over === 1'b1);
    endtask

    always @(posedge clk) #0.001 record("rise");
    always @(negedge clk) #0.001 record("fall");
    always @(out) record("out");
    always @(clock_lost) record("lost");
    always @(biasok) record("biasok");
    always @(over) record("over");
    always @(dut.phase1) record(dut.phase1 ? "t1" : "t1end");
    always @(dut.range_latched) record(dut.range_latched ? "range1" : "range0");

    // VO's extremes and clipping after the start of the window
    real vo_min = 1e9;
    real vo_max = -1e9;
    logic window_clipped = 1'b0;

    initial begin
        #0;
        if (window >= 0.0) begin
            #(ns(window));
            vo_min = vo - vcm;
            vo_max = vo - vcm;
            window_clipped = dut.clipped;
        end
    end

    always @(vo)
        if (window >= 0.0 && $realtime * 1e-9 >= window) begin
            if (vo - vcm < vo_min) vo_min = vo - vcm;
            if (vo - vcm > vo_max) vo_max = vo - vcm;
            if (dut.clipped) window_clipped = 1'b1;
        end

    initial begin
        #0;
        #(ns(stop_time));
        record("end");
        if (trace != 0)
            $fclose(trace);
        $display("model x = %.9e", dut.x);
        $display("model r_feq = %.9e", dut.r_feq);
        $display("model pole = %.9e", dut.pole);
        $display("model period = %.9e", dut.period);
        $display("model t1 = %.9e", dut.t1_time);
        $display("model range = %0d", dut.range_latched);
        if (window >= 0.0) begin
            $display("window vo_min = %.9e", vo_min);
            $display("window vo_max = %.9e", vo_max);
            $display("window clipped = %0d", window_clipped);
        end
        $finish;
    end

endmodule

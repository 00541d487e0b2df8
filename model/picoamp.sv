`timescale 1ns / 1ps

module picoamp_model (
    input  logic clk,
    input  logic range_select,
    input  logic pd,
    input  real  input_current,
    input  real  vcm,
    output real  out,
    output real  vo,
    output logic clock_lost,
    output logic biasok,
    output logic over
);

    // characterised parameters, SI units
    real k;
    real c1;
    real cf;
    real c2_100m;
    real c3_100m;
    real c2_1g;
    real c3_1g;
    real c_in;
    real tau_t1;
    real q_inj;
    real vos_main;
    real vos_buffer;
    real filter_gain;
    real filter_pole;
    real filter_injection;
    real vo_low;
    real vo_high;
    real nonoverlap;
    real clock_loss;
    real bias_start;
    real over_low;
    real over_high;

    string params_file;
    logic loaded = 1'b0;

    // parameter file

    localparam int NAMES = 22;

    function automatic string name_of(input int index);
        case (index)
            0: return "k";
            1: return "c1";
            2: return "cf";
            3: return "c2_100m";
            4: return "c3_100m";
            5: return "c2_1g";
            6: return "c3_1g";
            7: return "c_in";
            8: return "tau_t1";
            9: return "q_inj";
            10: return "vos_main";
            11: return "vos_buffer";
            12: return "filter_gain";
            13: return "filter_pole";
            14: return "filter_injection";
            15: return "vo_low";
            16: return "vo_high";
            17: return "nonoverlap";
            18: return "clock_loss";
            19: return "bias_start";
            20: return "over_low";
            21: return "over_high";
            default: return "";
        endcase
    endfunction

    task automatic set_param(input int index, input real value);
        case (index)
            0: k = value;
            1: c1 = value;
            2: cf = value;
            3: c2_100m = value;
            4: c3_100m = value;
            5: c2_1g = value;
            6: c3_1g = value;
            7: c_in = value;
            8: tau_t1 = value;
            9: q_inj = value;
            10: vos_main = value;
            11: vos_buffer = value;
            12: filter_gain = value;
            13: filter_pole = value;
            14: filter_injection = value;
            15: vo_low = value;
            16: vo_high = value;
            17: nonoverlap = value;
            18: clock_loss = value;
            19: bias_start = value;
            20: over_low = value;
            21: over_high = value;
            default: ;
        endcase
    endtask

    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd13 || character == 8'd10;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trim(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // a plain decimal number with an optional exponent; unit suffixes, nan and inf are refused
    function automatic bit is_number(input string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    task automatic load_params();
        int file;
        int number;
        int split;
        int index;
        string line;
        string name;
        string value;
        bit [NAMES-1:0] seen;

        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "picoamp_model: no parameter file, give +params=FILE");
        file = $fopen(params_file, "r");
        if (file == 0)
            $fatal(1, "picoamp_model: cannot open parameter file %s", params_file);

        seen = '0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#") begin
                    if (position == 0)
                        line = "";
                    else
                        line = line.substr(0, position - 1);
                    break;
                end
            line = trim(line);
            if (line.len() == 0)
                continue;

            split = -1;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "=") begin
                    split = position;
                    break;
                end
            if (split <= 0)
                $fatal(1, "picoamp_model: %s line %0d: expected name = value, read '%s'",
                       params_file, number, line);
            name = trim(line.substr(0, split - 1));
            if (split == line.len() - 1)
                value = "";
            else
                value = trim(line.substr(split + 1, line.len() - 1));

            index = -1;
            for (int candidate = 0; candidate < NAMES; candidate++)
                if (name == name_of(candidate))
                    index = candidate;
            if (index < 0)
                $fatal(1, "picoamp_model: %s line %0d: unknown parameter %s", params_file, number, name);
            if (seen[index])
                $fatal(1, "picoamp_model: %s line %0d: parameter %s given twice", params_file, number, name);
            if (!is_number(value))
                $fatal(1, "picoamp_model: %s line %0d: parameter %s is not a number: '%s'",
                       params_file, number, name, value);
            set_param(index, value.atoreal());
            seen[index] = 1'b1;
        end
        $fclose(file);

        for (int candidate = 0; candidate < NAMES; candidate++)
            if (!seen[candidate])
                $fatal(1, "picoamp_model: %s: missing parameter %s", params_file, name_of(candidate));

        // values the equations cannot take
        if (!(k > 1.0)) $fatal(1, "picoamp_model: %s: parameter k must exceed 1", params_file);
        if (!(c1 > 0.0)) $fatal(1, "picoamp_model: %s: parameter c1 must be positive", params_file);
        if (!(cf > 0.0)) $fatal(1, "picoamp_model: %s: parameter cf must be positive", params_file);
        if (!(c2_100m >= 0.0)) $fatal(1, "picoamp_model: %s: parameter c2_100m must not be negative", params_file);
        if (!(c3_100m > 0.0)) $fatal(1, "picoamp_model: %s: parameter c3_100m must be positive", params_file);
        if (!(c2_1g >= 0.0)) $fatal(1, "picoamp_model: %s: parameter c2_1g must not be negative", params_file);
        if (!(c3_1g > 0.0)) $fatal(1, "picoamp_model: %s: parameter c3_1g must be positive", params_file);
        if (!(c_in >= 0.0)) $fatal(1, "picoamp_model: %s: parameter c_in must not be negative", params_file);
        if (!(tau_t1 >= 0.0)) $fatal(1, "picoamp_model: %s: parameter tau_t1 must not be negative", params_file);
        if (!(filter_pole >= 0.0 && filter_pole < 1.0))
            $fatal(1, "picoamp_model: %s: parameter filter_pole must lie in [0, 1)", params_file);
        if (!(vo_low < 0.0)) $fatal(1, "picoamp_model: %s: parameter vo_low must be negative", params_file);
        if (!(vo_high > 0.0)) $fatal(1, "picoamp_model: %s: parameter vo_high must be positive", params_file);
        if (!(nonoverlap >= 0.0)) $fatal(1, "picoamp_model: %s: parameter nonoverlap must not be negative", params_file);
        if (!(clock_loss > 0.0)) $fatal(1, "picoamp_model: %s: parameter clock_loss must be positive", params_file);
        if (!(bias_start >= 0.0)) $fatal(1, "picoamp_model: %s: parameter bias_start must not be negative", params_file);
        if (!(over_low > 0.0)) $fatal(1, "picoamp_model: %s: parameter over_low must be positive", params_file);
        if (!(over_high > 0.0)) $fatal(1, "picoamp_model: %s: parameter over_high must be positive", params_file);
    endtask

    // divider of the latched range, and the attenuation x of the model's form
    logic range_latched = 1'b0;

    function real c2_of(input logic select);
        return select ? c2_1g : c2_100m;
    endfunction

    function real c3_of(input logic select);
        return select ? c3_1g : c3_100m;
    endfunction

    function real attenuation(input logic select);
        real c2;
        real c3;
        c2 = c2_of(select);
        c3 = c3_of(select);
        return (k * c3 + c2 + c3) / (k * (c1 + c2 + c3));
    endfunction

    // measured clock and the figures that follow from it
    real period = 0.0;
    real t1_time = 0.0;
    real fs = 0.0;
    real x = 0.0;
    real r_feq = 0.0;
    real pole = 0.0;
    real last_rise = -1.0;

    // state, every voltage as u = V - VCM
    typedef enum logic [1:0] {OFF, HELD, RUNNING} mode_t;
    mode_t mode = OFF;
    logic phase1 = 1'b0;
    logic phase2 = 1'b0;
    logic clipped = 1'b0;

    real q = 0.0;
    real uo = 0.0;
    real uo_free = 0.0;
    real ui = 0.0;
    real y = 0.0;
    real y_out = 0.0;
    real vo_sample = 0.0;
    logic sampled = 1'b0;

    real current = 0.0;
    real last_time = 0.0;
    real step = 100e-9;

    assign vo = vcm + uo;
    assign out = vcm + y_out;

    function real now();
        return $realtime * 1e-9;
    endfunction

    // capacitances seen from the input node: C1 adds its series path through b in T1, where the
    // charge on b gives ub = (C1 ui + C3 uo)/(C1 + C2 + C3). They change only with the phase and
    // the range, so they are kept rather than computed at every step.
    real c_input = 0.0;
    real c_coupling = 0.0;
    real c_loop = 0.0;

    task network();
        real c2;
        real c3;
        c2 = c2_of(range_latched);
        c3 = c3_of(range_latched);
        c_input = c_in + cf + (phase1 ? c1 * (c2 + c3) / (c1 + c2 + c3) : 0.0);
        c_coupling = cf + (phase1 ? c1 * c3 / (c1 + c2 + c3) : 0.0);
        c_loop = c_coupling + c_input / k;
    endtask

    // q = Cin ui - Cout uo at the virtual ground ui = vos_main - uo/K gives the charge balance
    // uo = (Cin vos_main - q)/(Cout + Cin/K); in T1 Cout + Cin/K = Cf + x C1 + (c_in + Cf)/K
    task settle_input();
        ui = (q + c_coupling * uo) / c_input;
        clipped = uo <= vo_low || uo >= vo_high;
    endtask

    // charge balance from last_time to t with the input current held
    task advance(input real t);
        real span;
        real h;
        real target;
        real slope;

        span = t - last_time;
        last_time = t;
        if (mode != RUNNING || span <= 0.0)
            return;

        if (!phase1) begin
            // C1 is off the input: the current charges Cf and VO ramps at -I/Cf
            q += current * span;
            uo_free -= current * span / c_loop;
            uo = uo_free < vo_low ? vo_low : (uo_free > vo_high ? vo_high : uo_free);
        end else begin
            // T1: VO approaches the charge balance with tau_t1, exactly for a ramp within each step
            slope = -current / c_loop;
            while (span > 0.0) begin
                h = span > step ? step : span;
                span -= h;
                target = (c_input * vos_main - q) / c_loop;
                q += current * h;
                if (tau_t1 <= 0.0)
                    uo = target + slope * h;
                else
                    uo = target + slope * (h - tau_t1) + (uo - target + slope * tau_t1) * $exp(-h / tau_t1);
                uo = uo < vo_low ? vo_low : (uo > vo_high ? vo_high : uo);
            end
        end
        settle_input();
    endtask

    // power-down, wake-up hold and release
    int rises_held = 0;
    int bias_starts = 0;

    task automatic power_down();
        mode = OFF;
        phase1 = 1'b0;
        phase2 = 1'b0;
        q = 0.0;
        uo = 0.0;
        uo_free = 0.0;
        ui = 0.0;
        y = 0.0;
        y_out = 0.0;
        sampled = 1'b0;
        clipped = 1'b0;
        over = 1'b0;
        range_latched = range_select;
        network();
        bias_starts++;
        biasok <= 1'b0;
    endtask

    // the amplifiers are followers with Cf and the filter empty, the clocks sit in T2
    task automatic hold();
        mode = HELD;
        phase1 = 1'b0;
        phase2 = 1'b0;
        uo = vos_main;
        uo_free = uo;
        ui = vos_main;
        q = c_in * vos_main;
        y = 0.0;
        y_out = 0.0;
        sampled = 1'b0;
        clipped = 1'b0;
        over = 1'b0;
        rises_held = 0;
        range_latched = range_select;
        network();
    endtask

    // bias start-up: BIASOK rises bias_start after PD falls, and the release counts from there
    int bias_event = 0;

    task automatic start_bias();
        bias_starts++;
        bias_event <= #(bias_start * 1e9) bias_starts;
    endtask

    always @(bias_event)
        if (loaded && bias_event == bias_starts && pd === 1'b0) begin
            biasok = 1'b1;
            rises_held = 0;
        end

    // clock loss timer: every edge, and the fall of PD, re-arms it
    int edges = 0;
    int timer_edge = 0;

    task automatic arm_timer();
        edges++;
        timer_edge <= #(clock_loss * 1e9) edges;
    endtask

    always @(timer_edge)
        if (loaded && timer_edge == edges && pd === 1'b0 && !clock_lost) begin
            advance(now());
            clock_lost = 1'b1;
            hold();
        end

    // non-overlap: T2 opens at the rising edge and T1 closes one gap later, T1 opens at the
    // falling edge and T2 closes one gap later
    int t1_closing = 0;
    int t2_closing = 0;

    task open_t2();
        phase2 = 1'b0;
        t1_closing <= #(nonoverlap * 1e9) edges;
    endtask

    task open_t1();
        real c2;
        real c3;
        real ub;

        if (phase1) begin
            // the filter samples VO, and S11 opens with C1's charge: settled, this is
            // C1 vos_main (C2 + C3)/(C1 + C2 + C3) - x C1 uo taken from the input node
            vo_sample = uo;
            sampled = 1'b1;
            c2 = c2_of(range_latched);
            c3 = c3_of(range_latched);
            ub = (c1 * ui + c3 * uo) / (c1 + c2 + c3);
            q -= c1 * (ui - ub);
            phase1 = 1'b0;
            network();

            // the switches' charge goes onto Cf with the input current
            q += q_inj;
            uo_free = uo - q_inj / c_loop;
            uo = uo_free < vo_low ? vo_low : (uo_free > vo_high ? vo_high : uo_free);
            settle_input();
        end
        t2_closing <= #(nonoverlap * 1e9) edges;
    endtask

    // over-range comparators at the end of t2, their result out one gap later. VO is compared
    // before the amplifier's swing limit, and a VO held at the limit counts as past the threshold,
    // because in silicon the charge left on IN drives it on toward the rail.
    logic decision = 1'b0;
    int decided = 0;

    task compare();
        real level;
        level = vcm + uo_free;
        decision = clipped || level <= over_low || level >= 2.0 * vcm - over_high;
        decided <= #(nonoverlap * 1e9) edges;
    endtask

    always @(decided)
        if (mode == RUNNING && decided == edges)
            over = decision;

    task figures();
        x = attenuation(range_latched);
        r_feq = fs > 0.0 ? 1.0 / (x * c1 * fs) : 0.0;
        pole = cf / (cf + x * c1);
    endtask

    // C1 joins IN and b, the C3 group joins VO, OUT joins the buffer
    always @(t1_closing)
        if (mode == RUNNING && t1_closing == edges && clk === 1'b1) begin
            advance(now());
            phase1 = 1'b1;
            network();
            settle_input();
            figures();
            y_out = y;
        end

    // the range latch is transparent in T2; the filter moves Cs onto its summing node
    always @(t2_closing)
        if (mode == RUNNING && t2_closing == edges && clk === 1'b0) begin
            advance(now());
            phase2 = 1'b1;
            range_latched = range_select;
            network();
            if (sampled) begin
                y = filter_pole * y + (1.0 - filter_pole)
                    * (filter_gain * vo_sample + (1.0 - filter_gain) * vos_buffer + filter_injection);
                sampled = 1'b0;
            end
        end

    always @(range_select)
        if (mode != RUNNING || phase2) begin
            range_latched = range_select;
            network();
        end

    // clock edges, each one measured
    logic clk_level = 1'bx;

    always @(clk) begin
        if (loaded && (clk === 1'b0 || clk === 1'b1) && clk_level !== clk && clk_level !== 1'bx) begin
            advance(now());
            if (clk === 1'b1) begin
                if (last_rise >= 0.0) begin
                    period = now() - last_rise;
                    fs = 1.0 / period;
                end
                last_rise = now();
                figures();
            end else if (last_rise >= 0.0)
                t1_time = now() - last_rise;

            if (pd === 1'b0) begin
                arm_timer();
                if (clock_lost) begin
                    // the first edge after a loss clears the flag, and the release counts from here;
                    // cleared after the edge, as clkgen clears LOST some nanoseconds after it, so
                    // that logic clocked by this edge sees it still set whatever the process order
                    clock_lost <= 1'b0;
                    hold();
                end else if (mode == HELD) begin
                    if (clk === 1'b1 && biasok) begin
                        rises_held++;
                        if (rises_held == 2) begin
                            mode = RUNNING;
                            open_t2();
                        end
                    end
                end else if (mode == RUNNING) begin
                    if (clk === 1'b1) begin
                        compare();
                        open_t2();
                    end else
                        open_t1();
                end
            end
        end
        if (clk === 1'b0 || clk === 1'b1)
            clk_level = clk;
    end

    always @(pd)
        if (loaded) begin
            advance(now());
            if (pd === 1'b0) begin
                hold();
                arm_timer();
                start_bias();
            end else begin
                power_down();
                clock_lost = 1'b0;
            end
        end

    always @(input_current) begin
        advance(now());
        current = input_current;
    end

    // VO as a waveform between the events
    always #(step * 1e9)
        if (loaded)
            advance(now());

    initial begin
        real resolution;
        clock_lost = 1'b0;
        // BIASOK is scheduled, here and at power-down, so that logic cleared by it sees its
        // edge at time 0 whatever the order in which the processes start
        biasok <= 1'b0;
        over = 1'b0;
        load_params();
        if ($value$plusargs("model_step=%f", resolution)) begin
            if (!(resolution > 0.0))
                $fatal(1, "picoamp_model: +model_step must be positive");
            step = resolution;
        end
        current = input_current;
        last_time = now();
        clk_level = clk;
        loaded = 1'b1;
        if (pd === 1'b0) begin
            hold();
            arm_timer();
            start_bias();
        end else
            power_down();
    end

endmodule

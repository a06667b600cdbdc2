// Odic analog macro, real-number model

`timescale 1ns/1ps

module odic_adc_model (
    input  real        VDDA,
    input  real        VSSA,
    input  real        VREFP,
    input  real        VREFN,
    input  real        VCM,
    input  real        VINP,
    input  real        VINN,
    input  real        IBIAS,
    input  logic       trk,
    input  logic       top_cm,
    input  logic       top_short,
    input  logic       cal_a,
    input  logic       cal_fb,
    input  logic       fire,
    input  logic       mode8,
    input  logic [9:0] dac,
    output logic       cmp_p,
    output logic       cmp_n
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979323846;

    // Input at the latch that latch_delay_s is given for
    localparam real LATCH_REFERENCE_V = 1.0e-3;

    // An input updated twice in a row within this time is taken as a sampled
    // waveform and extrapolated along its last slope, for at most this long.
    // Any other update is a step with no slope, so that a DC step is never
    // stretched into a ramp.
    localparam real INPUT_SLOPE_WINDOW_S = 1.0e-6;

    // The preamplifier input counts as settled once the DAC's remaining step,
    // times the gain, is below this.
    localparam real SETTLED_V = 1.0e-6;

    // Bounds of gain*vd/clip where the preamplifier's tanh counts as flat
    // (within 4e-9 of its limit) or as linear (within 3e-4 of its slope)
    localparam real TANH_FLAT   = 10.0;
    localparam real TANH_LINEAR = 0.03;

    localparam int P = 0;
    localparam int N = 1;
    localparam int SAMPLE_UNIT = 10;
    localparam int TERM_UNIT   = 11;
    localparam int GROUPS      = 12;

    // Every file holds the first REQUIRED_NAMES; the 8-bit path's group is
    // given whole or not at all.
    localparam int REQUIRED_NAMES = 39;
    localparam int PATH8_NAMES    = 7;
    localparam int NAMES          = REQUIRED_NAMES + PATH8_NAMES;
    localparam int TRACK_ROWS     = 64;

    localparam int PATH10 = 0;
    localparam int PATH8  = 1;

    // Supplies and bias are ports for the macro's pinout only, and cal_a has
    // no effect that the model keeps.
    /* verilator lint_off UNUSEDSIGNAL */
    real  unused_supply;
    logic unused_cal_a;
    assign unused_supply = VDDA + VSSA + IBIAS;
    assign unused_cal_a  = cal_a;
    /* verilator lint_on UNUSEDSIGNAL */

    // ---------------------------------------------------------------------
    // Parameter file
    // ---------------------------------------------------------------------

    string param_names [NAMES];
    real   param_values[NAMES];
    bit    param_seen  [NAMES];

    real track_volts[TRACK_ROWS];
    real track_tau  [TRACK_ROWS];
    int  track_rows;

    longint unsigned seed;

    real temperature_k;
    real weight[2][GROUPS];
    real cap_top[2];
    real tau_dac;
    real latch_delay_min;
    real latch_delay;
    real latch_tau;
    bit  has_path8;

    // Preamplifier and latch terms of each path
    real path_gain          [2];
    real path_tau           [2];
    real path_clip          [2];
    real path_slew          [2];
    real path_offset        [2];
    real path_noise_decision[2];
    real path_noise_stored  [2];

    // Terms of the path that the mode selects
    int  active_path;
    real preamp_gain;
    real preamp_tau;
    real preamp_clip;
    real preamp_slew;
    real offset;
    real noise_decision;
    real noise_stored;

    function automatic string side_name(input int side);
        return side == P ? "p" : "n";
    endfunction

    // Terms of the preamplifier and comparator, by their 10-bit names
    localparam int PATH_TERMS = 7;

    function automatic string path_term(input int term);
        case (term)
            0:       return "preamp_gain";
            1:       return "preamp_tau_s";
            2:       return "preamp_clip_v";
            3:       return "preamp_slew_v_per_s";
            4:       return "offset_v";
            5:       return "noise_decision_v";
            default: return "noise_stored_v";
        endcase
    endfunction

    // The 8-bit path's name of a term carries an 8 after its first word (offset8_v)
    function automatic string path_name(input int term, input int path);
        string name;
        name = path_term(term);
        if (path == PATH10)
            return name;
        for (int i = 0; i < name.len(); i++)
            if (name[i] == "_")
                return {name.substr(0, i - 1), "8", name.substr(i, name.len() - 1)};
        return {name, "8"};
    endfunction

    function automatic string weight_name(input int side, input int group);
        if (group == SAMPLE_UNIT)
            return $sformatf("weight_%s_sample", side_name(side));
        if (group == TERM_UNIT)
            return $sformatf("weight_%s_term", side_name(side));
        return $sformatf("weight_%s_bit%0d", side_name(side), group);
    endfunction

    int name_count;

    task automatic add_name(input string name);
        param_names[name_count] = name;
        param_seen[name_count]  = 1'b0;
        name_count++;
    endtask

    task automatic declare_names();
        name_count = 0;
        add_name("temperature_c");
        add_name("seed");
        for (int side = P; side <= N; side++) begin
            for (int bit_index = 9; bit_index >= 0; bit_index--)
                add_name(weight_name(side, bit_index));
            add_name(weight_name(side, SAMPLE_UNIT));
            add_name(weight_name(side, TERM_UNIT));
        end
        add_name("cap_top_p_f");
        add_name("cap_top_n_f");
        add_name("tau_dac_s");
        for (int term = 0; term < PATH_TERMS; term++)
            add_name(path_name(term, PATH10));
        add_name("latch_delay_min_s");
        add_name("latch_delay_s");
        add_name("latch_tau_s");
        if (name_count != REQUIRED_NAMES)
            $fatal(1, "odic_adc_model: %0d required parameter names declared, %0d expected",
                   name_count, REQUIRED_NAMES);
        for (int term = 0; term < PATH_TERMS; term++)
            add_name(path_name(term, PATH8));
        if (name_count != NAMES)
            $fatal(1, "odic_adc_model: %0d parameter names declared, %0d expected", name_count, NAMES);
    endtask

    function automatic int name_index(input string name);
        for (int i = 0; i < NAMES; i++)
            if (param_names[i] == name)
                return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return param_values[name_index(name)];
    endfunction

    function automatic bit is_space(input byte c);
        return c == " " || c == "\t" || c == 8'd13 || c == "\n";
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    // [+-] digits [. digits] [(e|E) [+-] digits], at least one mantissa digit
    function automatic bit is_number(input string text);
        int position;
        int mantissa_digits;
        int exponent_digits;
        position = 0;
        mantissa_digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            mantissa_digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                mantissa_digits++;
            end
        end
        if (mantissa_digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            exponent_digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // Icarus fails on a method call on an array element, so tokens convert here.
    function automatic real real_of(input string text);
        return text.atoreal();
    endfunction

    function automatic bit is_whole_number(input string text);
        if (text.len() == 0 || text.len() > 19)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic longint unsigned whole_number(input string text);
        longint unsigned value;
        value = 0;
        for (int i = 0; i < text.len(); i++)
            value = value * 10 + longint'(text[i]) - 48;
        return value;
    endfunction

    task automatic read_params(input string path);
        int    file;
        int    line_number;
        string line;
        string tokens[4];
        int    count;
        int    start;
        int    index;
        bit    has_tokens;
        int    path8_given;
        int    path8_missing;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "odic_adc_model: cannot open parameter file %s", path);
        declare_names();
        track_rows = 0;
        line_number = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number++;

            // Split into tokens up to a comment
            count = 0;
            start = -1;
            has_tokens = 1'b0;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || is_space(line[i]) || line[i] == "#") begin
                    if (start >= 0) begin
                        if (count < 4)
                            tokens[count] = line.substr(start, i - 1);
                        count++;
                        start = -1;
                    end
                    if (i < line.len() && line[i] == "#")
                        break;
                end else if (start < 0) begin
                    start = i;
                    has_tokens = 1'b1;
                end
            end
            if (!has_tokens)
                continue;

            // Table rows of the track switch
            if (tokens[0] == "track_tau_s") begin
                if (count != 3 || !is_number(tokens[1]) || !is_number(tokens[2]))
                    $fatal(1, "odic_adc_model: %s line %0d: expected 'track_tau_s <volts> <seconds>'",
                           path, line_number);
                if (track_rows == TRACK_ROWS)
                    $fatal(1, "odic_adc_model: %s line %0d: more than %0d track_tau_s rows",
                           path, line_number, TRACK_ROWS);
                track_volts[track_rows] = real_of(tokens[1]);
                track_tau[track_rows]   = real_of(tokens[2]);
                if (track_rows > 0 && track_volts[track_rows] <= track_volts[track_rows - 1])
                    $fatal(1, "odic_adc_model: %s line %0d: track_tau_s volts must increase",
                           path, line_number);
                if (track_tau[track_rows] < 0.0)
                    $fatal(1, "odic_adc_model: %s line %0d: negative track_tau_s", path, line_number);
                track_rows++;
                continue;
            end

            // Named values
            index = name_index(tokens[0]);
            if (index < 0)
                $fatal(1, "odic_adc_model: %s line %0d: unknown name '%s'", path, line_number, tokens[0]);
            if (count != 2)
                $fatal(1, "odic_adc_model: %s line %0d: expected '%s <value>'", path, line_number, tokens[0]);
            if (param_seen[index])
                $fatal(1, "odic_adc_model: %s line %0d: '%s' given twice", path, line_number, tokens[0]);
            if (tokens[0] == "seed") begin
                if (!is_whole_number(tokens[1]))
                    $fatal(1, "odic_adc_model: %s line %0d: seed '%s' is not a whole number",
                           path, line_number, tokens[1]);
                seed = whole_number(tokens[1]);
                param_values[index] = 0.0;
            end else begin
                if (!is_number(tokens[1]))
                    $fatal(1, "odic_adc_model: %s line %0d: '%s' is not a number", path, line_number, tokens[1]);
                param_values[index] = real_of(tokens[1]);
            end
            param_seen[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < REQUIRED_NAMES; i++)
            if (!param_seen[i])
                $fatal(1, "odic_adc_model: %s: '%s' is missing", path, param_names[i]);
        path8_given   = 0;
        path8_missing = -1;
        for (int i = REQUIRED_NAMES; i < NAMES; i++) begin
            if (param_seen[i])
                path8_given++;
            else if (path8_missing < 0)
                path8_missing = i;
        end
        if (path8_given != 0 && path8_given != PATH8_NAMES)
            $fatal(1, "odic_adc_model: %s: the 8-bit group is partial, '%s' is missing",
                   path, param_names[path8_missing]);
        has_path8 = path8_given == PATH8_NAMES;
        if (track_rows < 2)
            $fatal(1, "odic_adc_model: %s: at least 2 track_tau_s rows are needed, %0d given", path, track_rows);

        temperature_k  = value_of("temperature_c") + 273.15;
        for (int side = P; side <= N; side++)
            for (int group = 0; group < GROUPS; group++)
                weight[side][group] = value_of(weight_name(side, group));
        cap_top[P]     = value_of("cap_top_p_f");
        cap_top[N]     = value_of("cap_top_n_f");
        tau_dac        = value_of("tau_dac_s");

        latch_delay_min = value_of("latch_delay_min_s");
        latch_delay     = value_of("latch_delay_s");
        latch_tau       = value_of("latch_tau_s");

        for (int which = PATH10; which <= (has_path8 ? PATH8 : PATH10); which++) begin
            path_gain[which]           = value_of(path_name(0, which));
            path_tau[which]            = value_of(path_name(1, which));
            path_clip[which]           = value_of(path_name(2, which));
            path_slew[which]           = value_of(path_name(3, which));
            path_offset[which]         = value_of(path_name(4, which));
            path_noise_decision[which] = value_of(path_name(5, which));
            path_noise_stored[which]   = value_of(path_name(6, which));
        end

        if (temperature_k <= 0.0)
            $fatal(1, "odic_adc_model: %s: temperature_c is below absolute zero", path);
        if (cap_top[P] <= 0.0 || cap_top[N] <= 0.0)
            $fatal(1, "odic_adc_model: %s: cap_top_p_f and cap_top_n_f must be positive", path);
        if (tau_dac <= 0.0)
            $fatal(1, "odic_adc_model: %s: tau_dac_s must be positive", path);
        for (int each = PATH10; each <= (has_path8 ? PATH8 : PATH10); each++) begin
            if (path_gain[each] <= 0.0 || path_tau[each] <= 0.0 || path_clip[each] <= 0.0 || path_slew[each] <= 0.0)
                $fatal(1, "odic_adc_model: %s: the %s preamplifier's gain, pole, clip and slew must be positive",
                       path, each == PATH8 ? "8-bit" : "10-bit");
            if (path_noise_decision[each] < 0.0 || path_noise_stored[each] < 0.0)
                $fatal(1, "odic_adc_model: %s: the %s path's noise terms must not be negative",
                       path, each == PATH8 ? "8-bit" : "10-bit");
        end
        if (latch_delay_min <= 0.0 || latch_delay <= 0.0 || latch_tau <= 0.0)
            $fatal(1, "odic_adc_model: %s: latch_delay_min_s, latch_delay_s and latch_tau_s must be positive", path);
    endtask

    // Loads the terms of one path; an 8-bit mode without its parameters stops the run.
    task automatic select_path(input int selected);
        if (selected == PATH8 && !has_path8)
            $fatal(1, "odic_adc_model: mode8 is high, but the parameter file holds no 8-bit group (preamp8_gain ...)");
        active_path    = selected;
        preamp_gain    = path_gain[selected];
        preamp_tau     = path_tau[selected];
        preamp_clip    = path_clip[selected];
        preamp_slew    = path_slew[selected];
        offset         = path_offset[selected];
        noise_decision = path_noise_decision[selected];
        noise_stored   = path_noise_stored[selected];
    endtask

    // ---------------------------------------------------------------------
    // Random numbers
    // ---------------------------------------------------------------------

    // splitmix64 and Box-Muller in the model itself, so that every simulator
    // draws the same sequence from the same seed

    longint unsigned random_state;
    real             spare_gaussian;
    bit              spare_valid;

    function automatic longint unsigned next_random();
        longint unsigned mixed;
        random_state = random_state + 64'h9E37_79B9_7F4A_7C15;
        mixed = random_state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
        return mixed ^ (mixed >> 31);
    endfunction

    // Uniform on (0, 1), never 0 so that its log is finite
    function automatic real next_uniform();
        return (real'(next_random() >> 11) + 0.5) * (2.0 ** -53);
    endfunction

    function automatic real next_gaussian();
        real radius;
        real angle;
        if (spare_valid) begin
            spare_valid = 1'b0;
            return spare_gaussian;
        end
        radius = $sqrt(-2.0 * $ln(next_uniform()));
        angle  = 2.0 * PI * next_uniform();
        spare_gaussian = radius * $sin(angle);
        spare_valid    = 1'b1;
        return radius * $cos(angle);
    endfunction

    // ---------------------------------------------------------------------
    // References and controls as last seen
    // ---------------------------------------------------------------------

    real        vrefp_now;
    real        vrefn_now;
    real        vcm_now;
    logic       trk_now;
    logic       cal_fb_now;
    logic       fire_now;
    logic [9:0] dac_now;

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // ---------------------------------------------------------------------
    // Sampler
    // ---------------------------------------------------------------------

    real input_value[2];
    real input_time [2];
    real input_slope[2];
    real input_interval[2];

    // A side only indexes two-entry arrays here, so lint finds its upper bits unused.
    /* verilator lint_off UNUSEDSIGNAL */

    function automatic real track_tau_at(input real volts);
        if (volts <= track_volts[0])
            return track_tau[0];
        for (int row = 1; row < track_rows; row++)
            if (volts <= track_volts[row])
                return track_tau[row - 1] + (track_tau[row] - track_tau[row - 1])
                       * (volts - track_volts[row - 1]) / (track_volts[row] - track_volts[row - 1]);
        return track_tau[track_rows - 1];
    endfunction

    function automatic real slope_at(input int side, input real t);
        return (t - input_time[side] < INPUT_SLOPE_WINDOW_S) ? input_slope[side] : 0.0;
    endfunction

    function automatic real input_at(input int side, input real t);
        real elapsed;
        elapsed = t - input_time[side];
        if (elapsed > INPUT_SLOPE_WINDOW_S)
            elapsed = INPUT_SLOPE_WINDOW_S;
        return input_value[side] + input_slope[side] * elapsed;
    endfunction

    // Bottom plate behind a closed track switch
    function automatic real tracked_at(input int side, input real t);
        real volts;
        volts = input_at(side, t);
        return volts - track_tau_at(volts) * slope_at(side, t);
    endfunction

    task automatic update_input(input int side, input real value, input real t);
        real interval;
        interval = t - input_time[side];
        if (interval > 0.0 && interval <= INPUT_SLOPE_WINDOW_S && input_interval[side] <= INPUT_SLOPE_WINDOW_S)
            input_slope[side] = (value - input_value[side]) / interval;
        else
            input_slope[side] = 0.0;
        input_value[side]    = value;
        input_time[side]     = t;
        input_interval[side] = interval;
    endtask

    function automatic real ktc_sigma(input int side);
        return $sqrt(BOLTZMANN * temperature_k / cap_top[side]);
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    // ---------------------------------------------------------------------
    // DAC halves
    // ---------------------------------------------------------------------

    // Sum of w_k * V_k over the groups of one half. N takes the complement
    // bits and VREFP on its terminating unit.
    function automatic real weighted_bottoms(input int side, input real t);
        real tracked;
        real sum;
        logic bit_on;
        tracked = trk_now ? tracked_at(side, t) : 0.0;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            bit_on = (side == P) ? dac_now[bit_index] : !dac_now[bit_index];
            if (trk_now)
                sum += weight[side][bit_index] * (bit_index >= 4 ? tracked : vcm_now);
            else
                sum += weight[side][bit_index] * (bit_on ? vrefp_now : vrefn_now);
        end
        sum += weight[side][SAMPLE_UNIT] * (trk_now ? tracked : vcm_now);
        if (trk_now)
            sum += weight[side][TERM_UNIT] * vcm_now;
        else
            sum += weight[side][TERM_UNIT] * (side == P ? vrefn_now : vrefp_now);
        return sum;
    endfunction

    // ---------------------------------------------------------------------
    // Top plates
    // ---------------------------------------------------------------------

    typedef enum logic [1:0] {CLAMPED, SHORTED, FLOATING} top_mode_t;

    top_mode_t top_mode;

    function automatic top_mode_t mode_of(input logic clamped, input logic shorted);
        if (clamped)
            return CLAMPED;
        if (shorted)
            return SHORTED;
        return FLOATING;
    endfunction

    // A floating top plate is top_charge + sum w_k V_k(t) - bottoms_at_release.
    real top_charge        [2];
    real bottoms_at_release[2];

    // What the bottom plates still owe each top plate, in volts on the top
    // plate, decaying with tau_dac
    real settling     [2];
    real settling_time;

    /* verilator lint_off UNUSEDSIGNAL */
    function automatic real settling_at(input int side, input real t);
        return settling[side] * $exp(-(t - settling_time) / tau_dac);
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    function automatic real floating_top(input int side, input real t);
        return top_charge[side] + weighted_bottoms(side, t) - bottoms_at_release[side] + settling_at(side, t);
    endfunction

    function automatic real shorted_top(input real t);
        return (cap_top[P] * floating_top(P, t) + cap_top[N] * floating_top(N, t)) / (cap_top[P] + cap_top[N]);
    endfunction

    function automatic real top_voltage(input int side, input real t);
        case (top_mode)
            CLAMPED: return vcm_now;
            SHORTED: return shorted_top(t);
            default: return floating_top(side, t);
        endcase
    endfunction

    function automatic real top_difference(input real t);
        if (top_mode != FLOATING)
            return 0.0;
        return floating_top(P, t) - floating_top(N, t);
    endfunction

    // The top plates' difference moves between events only through the
    // settling term, or while a floating top still sees a tracking input.
    function automatic bit tracking_moves(input real t);
        return top_mode == FLOATING && trk_now && (slope_at(P, t) != 0.0 || slope_at(N, t) != 0.0);
    endfunction

    // ---------------------------------------------------------------------
    // Preamplifier
    // ---------------------------------------------------------------------

    real preamp_out;
    real preamp_time;

    function automatic real preamp_target(input real difference);
        return preamp_clip * $tanh(preamp_gain * difference / preamp_clip);
    endfunction

    // Exact for a constant target. The output slews until it is within
    // slew*tau of the target and then follows the pole.
    function automatic real preamp_step(input real start, input real target, input real dt);
        real band;
        real gap;
        real slew_time;
        real remaining;
        real value;
        band = preamp_slew * preamp_tau;
        gap = target - start;
        value = start;
        remaining = dt;
        if (gap > band || gap < -band) begin
            slew_time = ((gap > 0.0 ? gap : -gap) - band) / preamp_slew;
            if (remaining <= slew_time)
                return start + (gap > 0.0 ? preamp_slew : -preamp_slew) * remaining;
            value = target - (gap > 0.0 ? band : -band);
            remaining -= slew_time;
        end
        return target + (value - target) * $exp(-remaining / preamp_tau);
    endfunction

    // Exact in the linear region without slew, for a target of
    // gain*(settled + residual*exp(-t/tau_dac))
    function automatic real preamp_linear(input real start, input real settled, input real residual,
                                          input real dt);
        real final_value;
        real dac_part;
        real pre_decay;
        pre_decay   = $exp(-dt / preamp_tau);
        final_value = preamp_gain * settled;
        if (tau_dac > preamp_tau * (1.0 - 1.0e-6) && tau_dac < preamp_tau * (1.0 + 1.0e-6))
            return final_value + (start - final_value + preamp_gain * residual * dt / preamp_tau) * pre_decay;
        dac_part = preamp_gain * residual * tau_dac / (tau_dac - preamp_tau);
        return final_value + dac_part * $exp(-dt / tau_dac) + (start - final_value - dac_part) * pre_decay;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // While a floating top still tracks a moving input, every step evaluates
    // the plates again. Steps follow tau_dac only while a DAC step is still
    // settling, since the input itself moves slowly against tau_pre.
    task automatic advance_preamp_tracking(input real t);
        real step;
        real target_start;
        real target_middle;
        real target_end;
        while (preamp_time < t) begin
            step = preamp_tau / 8.0;
            if (step > tau_dac
                    && magnitude(preamp_gain * (settling_at(P, preamp_time) - settling_at(N, preamp_time))) >= SETTLED_V)
                step = tau_dac;
            if (step >= t - preamp_time)
                step = t - preamp_time;
            target_start  = preamp_target(top_difference(preamp_time));
            target_middle = preamp_target(top_difference(preamp_time + step / 2.0));
            target_end    = preamp_target(top_difference(preamp_time + step));
            preamp_out    = preamp_step(preamp_out, (target_start + 4.0 * target_middle + target_end) / 6.0, step);
            preamp_time   = (step == t - preamp_time) ? t : preamp_time + step;
        end
    endtask

    // Between events the difference is settled + residual*exp(-t/tau_dac).
    // Closed forms apply once the residual is spent, while the tanh is flat
    // over the whole settling, or while it is linear and nothing slews.
    // Otherwise exponential steps of at most tau_pre/8 and tau_dac take the
    // Simpson mean of the target over each step.
    task automatic advance_preamp(input real t);
        real settled;
        real residual;
        real step;
        real full_decay;
        real half_decay;
        real start_x;
        real end_x;
        real largest;
        real target_start;
        real target_middle;
        real target_end;

        if (preamp_time >= t)
            return;
        if (top_mode != FLOATING) begin
            preamp_out  = preamp_step(preamp_out, 0.0, t - preamp_time);
            preamp_time = t;
            return;
        end
        if (tracking_moves(preamp_time)) begin
            advance_preamp_tracking(t);
            return;
        end

        residual = settling_at(P, preamp_time) - settling_at(N, preamp_time);
        settled  = top_difference(preamp_time) - residual;
        step = preamp_tau / 8.0;
        if (step > tau_dac)
            step = tau_dac;
        full_decay   = $exp(-step / tau_dac);
        half_decay   = $exp(-step / (2.0 * tau_dac));
        target_start = preamp_target(settled + residual);

        while (preamp_time < t) begin
            start_x = preamp_gain * (settled + residual) / preamp_clip;
            end_x   = preamp_gain * settled / preamp_clip;
            largest = magnitude(start_x) > magnitude(end_x) ? magnitude(start_x) : magnitude(end_x);
            if (magnitude(preamp_gain * residual) < SETTLED_V
                    || (start_x * end_x > 0.0 && magnitude(start_x) > TANH_FLAT && magnitude(end_x) > TANH_FLAT)) begin
                preamp_out  = preamp_step(preamp_out, preamp_target(settled), t - preamp_time);
                preamp_time = t;
            end else if (largest < TANH_LINEAR
                    && largest * preamp_clip + (magnitude(preamp_out) > largest * preamp_clip
                                                ? magnitude(preamp_out) : largest * preamp_clip)
                       < preamp_slew * preamp_tau) begin
                preamp_out  = preamp_linear(preamp_out, settled, residual, t - preamp_time);
                preamp_time = t;
            end else begin
                if (step >= t - preamp_time) begin
                    step       = t - preamp_time;
                    full_decay = $exp(-step / tau_dac);
                    half_decay = $exp(-step / (2.0 * tau_dac));
                end
                target_middle = preamp_target(settled + residual * half_decay);
                target_end    = preamp_target(settled + residual * full_decay);
                preamp_out    = preamp_step(preamp_out, (target_start + 4.0 * target_middle + target_end) / 6.0, step);
                residual     *= full_decay;
                target_start  = target_end;
                preamp_time   = (step == t - preamp_time) ? t : preamp_time + step;
            end
        end
    endtask

    // ---------------------------------------------------------------------
    // Latch
    // ---------------------------------------------------------------------

    real  stored_term;
    bit   decided_top_p_high;
    real  decision_delay;
    bit   decides;
    event fired;

    // The offset and noise terms are input-referred, so they reach the latch
    // through the preamplifier's gain. The latch regenerates from v_latch and
    // decides after max(latch_delay_min, latch_delay + latch_tau*ln(1 mV/|v_latch|)).
    task automatic decide();
        real v_latch;
        v_latch = preamp_out + preamp_gain * (-offset + stored_term + noise_decision * next_gaussian());
        decided_top_p_high = v_latch > 0.0;
        decides = v_latch != 0.0;
        if (decides) begin
            decision_delay = latch_delay + latch_tau * $ln(LATCH_REFERENCE_V / magnitude(v_latch));
            if (decision_delay < latch_delay_min)
                decision_delay = latch_delay_min;
        end
        -> fired;
    endtask

    // A latch that has not decided when fire falls keeps both outputs high.
    initial begin
        cmp_p = 1'b1;
        cmp_n = 1'b1;
        forever begin
            @(fired);
            if (decides) begin
                // The delay is at least latch_delay_min, which must be positive.
                /* verilator lint_off ZERODLY */
                fork
                    #(decision_delay * 1.0e9);
                    @(negedge fire);
                join_any
                /* verilator lint_on ZERODLY */
                disable fork;
                if (fire) begin
                    if (decided_top_p_high)
                        cmp_p = 1'b0;
                    else
                        cmp_n = 1'b0;
                end
            end
            if (fire)
                @(negedge fire);
            cmp_p = 1'b1;
            cmp_n = 1'b1;
        end
    end

    // ---------------------------------------------------------------------
    // Events
    // ---------------------------------------------------------------------

    task automatic handle_event();
        real       t;
        real       top_before[2];
        real       bottoms_before[2];
        real       shared;
        top_mode_t next_mode;

        t = now_s();
        advance_preamp(t);

        // Path of the mode. The newly selected preamplifier had its tail off,
        // so its output starts from zero.
        if ((mode8 === 1'b1 ? PATH8 : PATH10) != active_path) begin
            select_path(mode8 === 1'b1 ? PATH8 : PATH10);
            preamp_out = 0.0;
        end

        // Settling terms brought to now
        for (int side = P; side <= N; side++)
            settling[side] = settling_at(side, t);
        settling_time = t;

        // Inputs are samples of a continuous waveform, so a tracking plate
        // takes their new value at once.
        if (VINP != input_value[P])
            update_input(P, VINP, t);
        if (VINN != input_value[N])
            update_input(N, VINN, t);

        // Top plate switches act on the bottom plates as they stand
        next_mode = mode_of(top_cm, top_short);
        if (next_mode != top_mode) begin
            for (int side = P; side <= N; side++) begin
                top_before[side]     = top_voltage(side, t);
                bottoms_before[side] = weighted_bottoms(side, t);
            end
            if (next_mode == SHORTED) begin
                shared = (top_mode == FLOATING) ? shorted_top(t) : vcm_now;
                for (int side = P; side <= N; side++) begin
                    top_charge[side]         = shared - settling[side];
                    bottoms_at_release[side] = bottoms_before[side];
                end
            end else if (next_mode == FLOATING) begin
                // Sampling instant: each top plate keeps its charge and its kT/C
                for (int side = P; side <= N; side++) begin
                    top_charge[side]         = top_before[side] - settling[side] + ktc_sigma(side) * next_gaussian();
                    bottoms_at_release[side] = bottoms_before[side];
                end
            end
            top_mode = next_mode;
        end

        // Bottom plate drivers and references: a step that the top plate
        // follows with tau_dac
        if (trk !== trk_now || dac !== dac_now || VREFP != vrefp_now || VREFN != vrefn_now || VCM != vcm_now) begin
            for (int side = P; side <= N; side++)
                bottoms_before[side] = weighted_bottoms(side, t);
            trk_now   = trk;
            dac_now   = dac;
            vrefp_now = VREFP;
            vrefn_now = VREFN;
            vcm_now   = VCM;
            for (int side = P; side <= N; side++)
                settling[side] -= weighted_bottoms(side, t) - bottoms_before[side];
        end

        // End of calibration stores one noise sample for the conversion
        if (cal_fb_now && !cal_fb)
            stored_term = noise_stored * next_gaussian();
        cal_fb_now = cal_fb;

        if (!fire_now && fire)
            decide();
        fire_now = fire;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "odic_adc_model: no parameter file, give +params=FILE");
        read_params(path);

        random_state = seed;
        spare_valid  = 1'b0;
        select_path(mode8 === 1'b1 ? PATH8 : PATH10);

        vrefp_now     = VREFP;
        vrefn_now     = VREFN;
        vcm_now       = VCM;
        trk_now       = trk;
        dac_now       = dac;
        cal_fb_now    = cal_fb;
        fire_now      = fire;
        for (int side = P; side <= N; side++) begin
            input_value[side]        = side == P ? VINP : VINN;
            input_time[side]         = now_s();
            input_slope[side]        = 0.0;
            input_interval[side]     = INPUT_SLOPE_WINDOW_S * 2.0;
            top_charge[side]         = VCM;
            bottoms_at_release[side] = weighted_bottoms(side, now_s());
            settling[side]           = 0.0;
        end
        settling_time = now_s();
        top_mode      = mode_of(top_cm, top_short);
        preamp_out    = 0.0;
        preamp_time   = now_s();
        stored_term   = 0.0;
        decided_top_p_high = 1'b0;

        // Any change of a control, a reference or an input is an event. The
        // wait is armed in the same process as the snapshot above, so that no
        // change in between is lost.
        forever begin
            @(trk, top_cm, top_short, cal_fb, fire, mode8, dac, VINP, VINN, VREFP, VREFN, VCM);
            handle_event();
        end
    end

endmodule

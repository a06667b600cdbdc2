// Self-checking sequencer bench: the RTL sequencer around the analog macro's model

`timescale 1ns/1ps

module seq_bench;

    localparam real CLOCK_HALF_NS = 62.5;
    localparam real REFERENCE     = 1.5;
    localparam real COMMON_MODE   = 0.75;
    localparam real LSB           = 2.0 * REFERENCE / 1024.0;
    localparam real LSB8          = 2.0 * REFERENCE / 256.0;

    localparam int CYCLES       = 40;
    localparam int IDLE_CYCLE   = 35;
    localparam int SAMPLE_CYCLE = 12;
    localparam int FIRST_BIT    = 13;
    localparam int DONE_CYCLE   = 33;
    localparam int CLAMP_CYCLE  = 34;

    // Cycles a control is high in one conversion (cycle 35 to cycle 34) and fire pulses in it
    localparam int TRK_CYCLES       = 18;
    localparam int TOP_CM_CYCLES    = 17;
    localparam int TOP_SHORT_CYCLES = 18;
    localparam int CAL_A_CYCLES     = 9;
    localparam int CAL_FB_CYCLES    = 15;
    localparam int FIRE_PULSES      = 10;
    localparam int FIRE_PULSES8     = 8;

    logic       clk;
    logic       rst_n;
    logic       en;
    logic       res8;
    real        VDDA  = 1.8;
    real        VSSA  = 0.0;
    real        VREFP = REFERENCE;
    real        VREFN = 0.0;
    real        VCM   = COMMON_MODE;
    real        VINP  = COMMON_MODE;
    real        VINN  = COMMON_MODE;
    real        IBIAS = 1.0e-6;

    logic       trk;
    logic       top_cm;
    logic       top_short;
    logic       cal_a;
    logic       cal_fb;
    logic       fire;
    logic [9:0] dac;
    logic [9:0] code;
    logic       done;
    logic       unresolved;
    logic       mode8;

    // The sequencer sees the model's latch outputs, or both high where the bench stalls a bit.
    logic model_cmp_p;
    logic model_cmp_n;
    logic stall;
    logic cmp_p;
    logic cmp_n;
    assign cmp_p = model_cmp_p | stall;
    assign cmp_n = model_cmp_n | stall;

    odic_sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .res8      (res8),
        .cmp_p     (cmp_p),
        .cmp_n     (cmp_n),
        .trk       (trk),
        .top_cm    (top_cm),
        .top_short (top_short),
        .cal_a     (cal_a),
        .cal_fb    (cal_fb),
        .fire      (fire),
        .dac       (dac),
        .code      (code),
        .done      (done),
        .unresolved(unresolved),
        .mode8     (mode8)
    );

    odic_adc_model macro (
        .VDDA      (VDDA),
        .VSSA      (VSSA),
        .VREFP     (VREFP),
        .VREFN     (VREFN),
        .VCM       (VCM),
        .VINP      (VINP),
        .VINN      (VINN),
        .IBIAS     (IBIAS),
        .trk       (trk),
        .top_cm    (top_cm),
        .top_short (top_short),
        .cal_a     (cal_a),
        .cal_fb    (cal_fb),
        .fire      (fire),
        .mode8     (mode8),
        .dac       (dac),
        .cmp_p     (model_cmp_p),
        .cmp_n     (model_cmp_n)
    );

    // ---------------------------------------------------------------------
    // Conversion plan
    // ---------------------------------------------------------------------

    // {trk, top_cm, top_short, cal_a, cal_fb, fire} in each cycle of a mode
    function automatic logic [5:0] plan(input int c, input bit eight);
        if (c >= IDLE_CYCLE || c <= 3)
            return 6'b111110;
        if (c <= 9)
            return 6'b111010;
        if (c == 10)
            return 6'b111000;
        if (c == 11)
            return 6'b101000;
        if (c == SAMPLE_CYCLE)
            return 6'b100000;
        if (c == CLAMP_CYCLE)
            return 6'b011000;
        if (is_phase_b(c, eight))
            return 6'b000001;
        return 6'b000000;
    endfunction

    function automatic bit is_bit_cycle(input int c);
        return c >= FIRST_BIT && c < DONE_CYCLE;
    endfunction

    function automatic int bit_under_test(input int c);
        return 9 - (c - FIRST_BIT) / 2;
    endfunction

    function automatic int lowest_bit(input bit eight);
        return eight ? 2 : 0;
    endfunction

    // A and B phases of the bits that the mode tries
    function automatic bit is_trial(input int c, input bit eight);
        return is_bit_cycle(c) && bit_under_test(c) >= lowest_bit(eight);
    endfunction

    function automatic bit is_phase_b(input int c, input bit eight);
        return is_trial(c, eight) && c % 2 == 0;
    endfunction

    function automatic int clamped(input int value, input int top);
        if (value < 0)
            return 0;
        if (value > top)
            return top;
        return value;
    endfunction

    function automatic int ideal_code(input real vin);
        return clamped($rtoi($floor((vin + REFERENCE) / LSB)), 1023);
    endfunction

    // code8 = floor((vin + 1.5 V)/LSB8), on code[9:2]
    function automatic int ideal_code8(input real vin);
        return clamped($rtoi($floor((vin + REFERENCE) / LSB8)), 255);
    endfunction

    // Successive approximation over the mode's bits with the stalled bits read as 1
    function automatic logic [9:0] expected_code(input real vin, input logic [9:0] stalls, input bit eight);
        int ideal;
        int result;
        int trial;
        ideal  = eight ? ideal_code8(vin) << 2 : ideal_code(vin);
        result = 0;
        for (int index = 9; index >= lowest_bit(eight); index--) begin
            trial = result | (1 << index);
            if (stalls[index] || trial <= ideal)
                result = trial;
        end
        return 10'(result);
    endfunction

    // Trial code on dac[9:0] while a bit is under test: the decided bits above it, the bit itself set
    function automatic logic [9:0] trial_of(input logic [9:0] final_code, input int index);
        int value;
        value = int'(final_code);
        return 10'(((value >> (index + 1)) << (index + 1)) | (1 << index));
    endfunction

    function automatic real centre_of(input int code_value);
        return (real'(code_value) + 0.5) * LSB - REFERENCE;
    endfunction

    function automatic real centre8_of(input int code_value);
        return (real'(code_value) + 0.5) * LSB8 - REFERENCE;
    endfunction

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------

    // One failure is one check kind failing once: in one clock cycle for the
    // per-cycle checks, in one conversion for the per-conversion ones.
    typedef enum int {
        PLAN, DAC, HOLD, DONE, CODE, TRACK_START, RELEASE, TRACK_END,
        CALIBRATION, FIRE, COUNTS, RESET, SCENARIO, MODE, KINDS
    } kind_t;

    int checks_of  [KINDS];
    int failures_of[KINDS];

    function automatic string kind_name(input kind_t kind);
        case (kind)
            PLAN:        return "plan";
            DAC:         return "dac";
            HOLD:        return "hold";
            DONE:        return "done";
            CODE:        return "code";
            TRACK_START: return "track_start";
            RELEASE:     return "release";
            TRACK_END:   return "track_end";
            CALIBRATION: return "calibration";
            FIRE:        return "fire";
            COUNTS:      return "counts";
            RESET:       return "reset";
            SCENARIO:    return "scenario";
            MODE:        return "mode";
            default:     return "unknown";
        endcase
    endfunction

    int cycle;
    int conversion;

    task automatic check(input kind_t kind, input bit passed, input string reason);
        checks_of[kind]++;
        if (!passed) begin
            failures_of[kind]++;
            $display("seq_bench: FAIL %s at %0.1f ns, conversion %0d, cycle %0d: %s",
                     kind_name(kind), $realtime, conversion, cycle, reason);
        end
    endtask

    function automatic int total(input int counts[KINDS]);
        int sum;
        sum = 0;
        for (int kind = 0; kind < KINDS; kind++)
            sum += counts[kind];
        return sum;
    endfunction

    function automatic string levels(input logic [5:0] value);
        return $sformatf("trk %b top_cm %b top_short %b cal_a %b cal_fb %b fire %b",
                         value[5], value[4], value[3], value[2], value[1], value[0]);
    endfunction

    // ---------------------------------------------------------------------
    // The bench's own cycle count
    // ---------------------------------------------------------------------

    // Reset and a low en at an edge hold cycle 35; every other edge counts on.
    // The mode follows res8 on the edges that leave cycle 34 or 35 and
    // clears in reset.
    bit mode;
    bit reset_seen;

    initial begin
        cycle = IDLE_CYCLE;
        mode  = 1'b0;
        forever begin
            @(posedge clk or negedge rst_n);
            if (!rst_n) begin
                mode       = 1'b0;
                reset_seen = 1'b1;
            end
            else if (cycle == CLAMP_CYCLE || cycle == IDLE_CYCLE)
                mode = res8;
            if (!rst_n || !en)
                cycle = IDLE_CYCLE;
            else
                cycle = (cycle + 1) % CYCLES;
        end
    end

    initial begin
        clk = 1'b0;
        forever #(CLOCK_HALF_NS) clk = ~clk;
    end

    // ---------------------------------------------------------------------
    // Sampling in the middle of every cycle
    // ---------------------------------------------------------------------

    // Requests of the scenario for the conversion it has started
    real        vin;
    logic [9:0] stall_request;

    int         last_cycle;
    logic [5:0] last_levels;
    logic [9:0] last_dac;
    logic [9:0] last_code;
    logic       last_unresolved;
    bit         first_sample;

    // The open conversion, from cycle 35 to cycle 34
    bit         window_open;
    bit         window_sampled;
    bit         window_mode;
    real        window_vin;
    logic [9:0] window_stalls;
    logic [9:0] window_code;
    int         high_trk;
    int         high_top_cm;
    int         high_top_short;
    int         high_cal_a;
    int         high_cal_fb;
    int         fire_pulses;
    int         done_pulses;

    int         completed;
    int         aborted;

    task automatic open_window();
        if (window_open) begin
            aborted++;
            $display("seq_bench: conversion %0d stopped after cycle %0d, seen at %0.1f ns", conversion, last_cycle,
                     $realtime);
        end
        if (!first_sample)
            conversion++;
        window_open    = 1'b1;
        window_sampled = 1'b0;
        high_trk       = 0;
        high_top_cm    = 0;
        high_top_short = 0;
        high_cal_a     = 0;
        high_cal_fb    = 0;
        fire_pulses    = 0;
        done_pulses    = 0;
    endtask

    task automatic count_cycles(input int got, input int expected, input string name);
        check(COUNTS, got == expected, $sformatf("%s high for %0d cycles, %0d expected", name, got, expected));
    endtask

    task automatic close_window();
        count_cycles(high_trk, TRK_CYCLES, "trk");
        count_cycles(high_top_cm, TOP_CM_CYCLES, "top_cm");
        count_cycles(high_top_short, TOP_SHORT_CYCLES, "top_short");
        count_cycles(high_cal_a, CAL_A_CYCLES, "cal_a");
        count_cycles(high_cal_fb, CAL_FB_CYCLES, "cal_fb");
        check(COUNTS, fire_pulses == (window_mode ? FIRE_PULSES8 : FIRE_PULSES),
              $sformatf("%0d fire pulses, %0d expected", fire_pulses, window_mode ? FIRE_PULSES8 : FIRE_PULSES));
        check(COUNTS, done_pulses == 1, $sformatf("%0d done pulses, 1 expected", done_pulses));
        window_open = 1'b0;
        completed++;
    endtask

    task automatic sample();
        logic [5:0] now;
        bit         advanced;
        bit         in_order;

        now      = {trk, top_cm, top_short, cal_a, cal_fb, fire};
        advanced = first_sample || cycle != last_cycle;
        in_order = !first_sample && cycle == (last_cycle + 1) % CYCLES;

        // A conversion starts in cycle 35, however it got there
        if (advanced && cycle == IDLE_CYCLE)
            open_window();

        if (advanced && cycle == SAMPLE_CYCLE) begin
            window_vin     = vin;
            window_stalls  = stall_request;
            window_mode    = mode;
            window_code    = expected_code(vin, stall_request, mode);
            window_sampled = 1'b1;
        end

        // Mode, and the levels of the plan's table in it
        check(MODE, mode8 == mode, $sformatf("mode8 %b, %b expected", mode8, mode));
        check(PLAN, now == plan(cycle, mode), $sformatf("%s, plan %s in %0d-bit mode", levels(now),
                                                        levels(plan(cycle, mode)), mode ? 8 : 10));
        check(DONE, done == (cycle == DONE_CYCLE), $sformatf("done %b", done));

        // DAC: zero while tracking, the SAR trial through the bits, the final code after them
        if (cycle >= IDLE_CYCLE || cycle < FIRST_BIT)
            check(DAC, dac == '0, $sformatf("dac %0d while tracking", dac));
        else if (window_sampled && is_trial(cycle, window_mode))
            check(DAC, dac == trial_of(window_code, bit_under_test(cycle)),
                  $sformatf("dac %0d testing bit %0d, %0d expected", dac, bit_under_test(cycle),
                            trial_of(window_code, bit_under_test(cycle))));
        else if (window_sampled)
            check(DAC, dac == window_code, $sformatf("dac %0d after the last bit, %0d expected", dac, window_code));
        if (mode)
            check(DAC, dac[1:0] == 2'b00, $sformatf("dac[1:0] %b in 8-bit mode", dac[1:0]));

        // The final code stays on dac[9:0] until the clamp has held a cycle
        if (cycle == DONE_CYCLE || cycle == CLAMP_CYCLE)
            check(HOLD, dac == code, $sformatf("dac %0d against code %0d", dac, code));
        if (in_order && cycle == CLAMP_CYCLE)
            check(HOLD, dac == last_dac, $sformatf("dac moved from %0d to %0d in the clamp", last_dac, dac));

        // Code and flag change only on the edge into cycle 33, or in reset
        if (!first_sample && !reset_seen && cycle != DONE_CYCLE)
            check(HOLD, code == last_code && unresolved == last_unresolved,
                  $sformatf("code %0d, unresolved %b moved from %0d, %b outside cycle 33", code, unresolved,
                            last_code, last_unresolved));

        // Code and flag at done
        if (advanced && cycle == DONE_CYCLE && window_sampled) begin
            $display("seq_bench: conversion %0d, %0d-bit: vin %.6f V, stalled bits %b, code %0d, unresolved %b",
                     conversion, window_mode ? 8 : 10, window_vin, window_stalls, code, unresolved);
            check(CODE, code == window_code,
                  $sformatf("code %0d for %.6f V, %0d expected", code, window_vin, window_code));
            check(CODE, unresolved == (window_stalls != '0),
                  $sformatf("unresolved %b with stalled bits %b", unresolved, window_stalls));
        end

        // Edge order, between cycles that follow each other
        if (in_order) begin
            if (!last_levels[5] && trk)
                check(TRACK_START, last_levels[4] && last_levels[3] && top_cm && top_short,
                      $sformatf("trk rose after %s", levels(last_levels)));
            if (last_levels[3] && !top_short)
                check(RELEASE, !last_levels[4] && trk,
                      $sformatf("top_short opened after %s, now %s", levels(last_levels), levels(now)));
            if (last_levels[5] && !trk)
                check(TRACK_END, !last_levels[3],
                      $sformatf("trk fell after %s", levels(last_levels)));
            if (!last_levels[1] && cal_fb)
                check(CALIBRATION, cal_a && !last_levels[2], "cal_fb rose without cal_a");
            if (last_levels[1] && !cal_fb)
                check(CALIBRATION, !last_levels[2], "cal_fb fell before cal_a or with it");
            if (last_levels[4] && !top_cm)
                check(CALIBRATION, !last_levels[1], "top_cm released with cal_fb high in the cycle before");
            if (fire)
                check(FIRE, !last_levels[0], "fire high for more than one clock");
        end

        // Calibration only while tracking with the top plates at VCM, cal_a only with cal_fb
        if (cal_a || cal_fb)
            check(CALIBRATION, trk && top_cm && top_short, $sformatf("calibrating with %s", levels(now)));
        if (cal_a)
            check(CALIBRATION, cal_fb, "cal_a high with cal_fb low");

        // Fire only in the B phases of the mode, with the top plates floating and no calibration
        if (fire)
            check(FIRE, is_phase_b(cycle, mode) && !trk && !top_cm && !top_short && !cal_a && !cal_fb,
                  $sformatf("fire with %s", levels(now)));

        // Cycle counts of the conversion; a held cycle 35 counts once
        if (advanced && window_open) begin
            high_trk       += int'(trk);
            high_top_cm    += int'(top_cm);
            high_top_short += int'(top_short);
            high_cal_a     += int'(cal_a);
            high_cal_fb    += int'(cal_fb);
            done_pulses    += int'(done);
            if (fire && !(in_order && last_levels[0]))
                fire_pulses++;
        end
        if (advanced && cycle == CLAMP_CYCLE && window_open)
            close_window();

        // Stall through the A and B phases of every stalled bit, set half a cycle ahead of the edge that reads it
        if (window_sampled && is_trial(cycle, window_mode))
            stall = window_stalls[bit_under_test(cycle)];
        else
            stall = 1'b0;

        last_cycle   = cycle;
        last_levels  = now;
        last_dac        = dac;
        last_code       = code;
        last_unresolved = unresolved;
        reset_seen      = 1'b0;
        first_sample    = 1'b0;
    endtask

    initial begin
        first_sample = 1'b1;
        window_open  = 1'b0;
        conversion   = 0;
        completed    = 0;
        aborted      = 0;
        stall        = 1'b0;
        forever begin
            @(negedge clk);
            sample();
        end
    end

    // ---------------------------------------------------------------------
    // Scenario
    // ---------------------------------------------------------------------

    int planned;
    int planned_stops;

    task automatic apply(input real value, input logic [9:0] stalls);
        vin           = value;
        stall_request = stalls;
        VINP          = COMMON_MODE + value / 2.0;
        VINN          = COMMON_MODE - value / 2.0;
    endtask

    task automatic wait_cycle(input int c);
        do
            @(negedge clk);
        while (cycle != c);
    endtask

    // One conversion, its input applied in cycle 0 while the input is tracked
    task automatic convert(input real value, input logic [9:0] stalls);
        wait_cycle(0);
        apply(value, stalls);
        planned++;
        wait_cycle(CLAMP_CYCLE);
    endtask

    task automatic check_idle(input string when);
        check(RESET, {trk, top_cm, top_short, cal_a, cal_fb, fire} == plan(IDLE_CYCLE, 1'b0) && dac == '0 && !done
                     && !mode8,
              $sformatf("%s: %s, dac %0d, done %b, mode8 %b", when,
                        levels({trk, top_cm, top_short, cal_a, cal_fb, fire}), dac, done, mode8));
    endtask

    // A conversion stopped by en low from a given cycle, then the conversion
    // after it, with res8 set to a level while en is low
    task automatic stop_with_en(input real stopped, input int from_cycle, input int low_cycles, input real next,
                                input logic res8_while_low);
        wait_cycle(0);
        apply(stopped, '0);
        wait_cycle(from_cycle);
        en = 1'b0;
        planned_stops++;
        repeat (low_cycles / 2) @(negedge clk);
        res8 = res8_while_low;
        repeat (low_cycles - low_cycles / 2) @(negedge clk);
        en = 1'b1;
        convert(next, '0);
    endtask

    // A reset pulse away from a clock edge, the idle state checked inside it, then a conversion
    task automatic reset_pulse(input string where, input int cycles, input real next);
        #(CLOCK_HALF_NS / 2.0);
        rst_n = 1'b0;
        #1;
        check_idle(where);
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
        convert(next, '0);
    endtask

    // Reset in the B phase of a bit cycle, then a conversion
    task automatic reset_in_conversion(input real stopped, input int from_cycle, input real next);
        wait_cycle(0);
        apply(stopped, '0);
        wait_cycle(from_cycle);
        planned_stops++;
        reset_pulse("1 ns into reset", 3, next);
    endtask

    // Reset between conversions, as at power-up, with res8 already at its level
    task automatic power_up(input logic level, input real next);
        res8 = level;
        reset_pulse("1 ns into power-up reset", 4, next);
    endtask

    // One conversion with res8 inverted in the middle of a given cycle of it;
    // cycles 35-39 come ahead of the input, which is applied in cycle 0
    task automatic toggle_in(input int toggle_cycle, input real value);
        if (toggle_cycle >= IDLE_CYCLE) begin
            wait_cycle(toggle_cycle);
            res8 = !res8;
        end
        wait_cycle(0);
        apply(value, '0);
        planned++;
        if (toggle_cycle < IDLE_CYCLE) begin
            if (toggle_cycle != 0)
                wait_cycle(toggle_cycle);
            res8 = !res8;
        end
        if (toggle_cycle != CLAMP_CYCLE)
            wait_cycle(CLAMP_CYCLE);
    endtask

    initial begin
        int centres[10];

        vin           = 0.0;
        stall_request = '0;
        res8          = 1'b0;
        planned       = 0;
        planned_stops = 0;
        rst_n         = 1'b0;
        en            = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // DC inputs at code centres: both ends, mid-scale, the 15/16 and 1007/1008 edges
        centres = '{0, 1023, 511, 512, 15, 16, 1007, 1008, 341, 682};
        foreach (centres[index])
            convert(centre_of(centres[index]), '0);

        // Both over-ranges
        convert(-REFERENCE - 8.0 * LSB, '0);
        convert(REFERENCE + 8.0 * LSB, '0);

        // Stalled comparator: every bit, then one bit that would resolve to 0; a normal conversion clears the flag
        convert(centre_of(200), 10'h3FF);
        convert(centre_of(700), '0);
        convert(centre_of(600), 10'b00_0010_0000);
        convert(centre_of(16), '0);

        // Reset in the B phase of a bit cycle, away from a clock edge
        reset_in_conversion(centre_of(900), 20, centre_of(300));

        // en low through the bit cycles for longer than a conversion
        stop_with_en(centre_of(450), 18, 50, centre_of(800), 1'b0);

        // en low in the last B phase, the edge that would register the code
        stop_with_en(centre_of(100), 32, 3, centre_of(101), 1'b0);

        // 8-bit mode from the next conversion on: 8-bit code centres at both ends, mid-scale and the
        // 3/4 and 251/252 edges, then 10-bit centres on either side of an 8-bit edge and between edges
        res8 = 1'b1;
        convert(centre_of(700), '0);
        centres = '{0, 255, 127, 128, 3, 4, 251, 252, 85, 170};
        foreach (centres[index])
            convert(centre8_of(centres[index]), '0);
        convert(centre_of(511), '0);
        convert(centre_of(512), '0);
        convert(centre_of(514), '0);
        convert(centre_of(1019), '0);
        convert(-REFERENCE - 8.0 * LSB, '0);
        convert(REFERENCE + 8.0 * LSB, '0);

        // Stalls in 8-bit mode: every tried bit, then bit 2 alone, which would resolve to 0
        convert(centre8_of(50), 10'h3FC);
        convert(centre8_of(201), '0);
        convert(centre8_of(200), 10'b00_0000_0100);
        convert(centre8_of(60), '0);

        // en low and rising in 8-bit mode, then a change of mode each way while en is low
        stop_with_en(centre8_of(90), 22, 50, centre8_of(91), 1'b1);
        stop_with_en(centre8_of(30), 31, 5, centre_of(123), 1'b0);
        stop_with_en(centre_of(456), 16, 7, centre8_of(222), 1'b1);

        // Reset in a bit cycle and in the cycles without a trial, with res8 high
        reset_in_conversion(centre8_of(33), 20, centre8_of(180));
        reset_in_conversion(centre8_of(34), 30, centre8_of(181));

        // Power-up in each mode
        power_up(1'b1, centre8_of(17));
        power_up(1'b0, centre_of(977));

        // res8 inverted in every cycle of a conversion in turn, from cycle 35 to cycle 34; each
        // change reaches mode8 on the next edge that leaves cycle 34 or 35
        for (int step = 0; step < CYCLES; step++)
            toggle_in((IDLE_CYCLE + step) % CYCLES, centre_of((step * 397 + 61) % 1024));
        convert(centre_of(640), '0);

        // One more cycle so that the last conversion's clamp has been sampled
        @(negedge clk);

        check(SCENARIO, completed == planned, $sformatf("%0d conversions completed, %0d planned", completed, planned));
        check(SCENARIO, aborted == planned_stops, $sformatf("%0d conversions stopped, %0d planned", aborted,
                                                            planned_stops));

        for (int kind = 0; kind < KINDS; kind++)
            $display("seq_bench: kind %s: %0d checks, %0d failed", kind_name(kind_t'(kind)), checks_of[kind],
                     failures_of[kind]);
        $display("seq_bench: conversions = %0d", completed);
        $display("seq_bench: checks = %0d", total(checks_of));
        $display("seq_bench: failures = %0d", total(failures_of));
        $display("seq_bench: end");
        $finish;
    end

endmodule

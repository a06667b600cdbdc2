// Odic SAR sequencer.
//
// One conversion takes 40 clock cycles, counted by `cycle`. The latch
// calibrates while the input is tracked (cycles 35-39 and 0-10), the top
// plates are sampled in cycles 11-12, and bit cycles of two clocks follow from
// cycle 13, in which phase A resets the latch while the DAC settles and phase B
// fires it. In 8-bit mode only bits 9 to 2 are tried (cycles 13-28) and cycles
// 29-32 pass without a trial, and mode8 takes res8 only on the edges that leave
// cycle 34 or 35, so a whole conversion, calibration included, runs in one mode.
// Every control is a flop, and reset or a low `en` holds the state of cycle 35,
// so the first conversion after either gets its full calibration.

module odic_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       res8,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       trk,
    output logic       top_cm,
    output logic       top_short,
    output logic       cal_a,
    output logic       cal_fb,
    output logic       fire,
    output logic [9:0] dac,
    output logic [9:0] code,
    output logic       done,
    output logic       unresolved,
    output logic       mode8
);

    localparam int unsigned CYCLES      = 40;
    localparam int unsigned IDLE_CYCLE  = 35;
    localparam int unsigned FIRST_BIT   = 13;
    localparam int unsigned DONE_CYCLE  = 33;
    localparam int unsigned CLAMP_CYCLE = 34;

    logic [5:0] cycle;
    logic [5:0] cycle_next;
    logic       timed_out;

    // Decision of the bit being fired: cmp_p falls when top_p is above
    // top_n, which means the trial code was too high. A latch that has not
    // resolved by the end of B reads as a 1 and is flagged.
    logic decision;
    logic stalled;
    assign decision = cmp_p;
    assign stalled  = cmp_p & cmp_n;

    // Cycle count
    always_comb begin
        if (!en)
            cycle_next = 6'(IDLE_CYCLE);
        else if (cycle == 6'(CYCLES - 1))
            cycle_next = '0;
        else
            cycle_next = cycle + 6'd1;
    end

    // Bit under test in a bit cycle (A phases are odd cycles 13-31, B phases even 14-32)
    function automatic int unsigned bit_of(input logic [5:0] c);
        return 9 - ((int'(c) - FIRST_BIT) >> 1);
    endfunction

    // Cycles of a bit that the mode tries
    function automatic logic is_trial(input logic [5:0] c, input logic eight);
        return c >= 6'(FIRST_BIT) && c < 6'(DONE_CYCLE) && bit_of(c) >= (eight ? 2 : 0);
    endfunction

    // Controls of the cycle being entered
    function automatic logic [5:0] controls(input logic [5:0] c, input logic eight);
        // {trk, top_cm, top_short, cal_a, cal_fb, fire}
        if (c >= 6'(IDLE_CYCLE) || c <= 6'd3)
            return 6'b111110;
        else if (c <= 6'd9)
            return 6'b111010;
        else if (c == 6'd10)
            return 6'b111000;
        else if (c == 6'd11)
            return 6'b101000;
        else if (c == 6'd12)
            return 6'b100000;
        else if (c == 6'(CLAMP_CYCLE))
            return 6'b011000;
        else
            return {5'b00000, is_trial(c, eight) && c[0] == 1'b0};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= 6'(IDLE_CYCLE);
            {trk, top_cm, top_short, cal_a, cal_fb, fire} <= controls(6'(IDLE_CYCLE), 1'b0);
            dac        <= '0;
            code       <= '0;
            done       <= 1'b0;
            unresolved <= 1'b0;
            timed_out  <= 1'b0;
            mode8      <= 1'b0;
        end else begin
            cycle <= cycle_next;
            {trk, top_cm, top_short, cal_a, cal_fb, fire} <= controls(cycle_next, mode8);
            done <= en && (cycle_next == 6'(DONE_CYCLE));

            // The mode changes only between conversions, and on every edge
            // that holds cycle 35, so that reset or en low never leave a
            // stale mode for the next conversion.
            if (cycle == 6'(CLAMP_CYCLE) || cycle == 6'(IDLE_CYCLE))
                mode8 <= res8;

            if (!en) begin
                dac       <= '0;
                timed_out <= 1'b0;
            end else if (cycle_next == 6'(FIRST_BIT)) begin
                dac       <= 10'b10_0000_0000;
                timed_out <= 1'b0;
            end else if (is_trial(cycle, mode8) && cycle[0] == 1'b0) begin
                // End of a B phase: keep or drop the bit, try the next one
                dac[bit_of(cycle)] <= decision;
                if (bit_of(cycle) != (mode8 ? 2 : 0))
                    dac[bit_of(cycle) - 1] <= 1'b1;
                timed_out <= timed_out | stalled;
            end else if (cycle_next == 6'(IDLE_CYCLE)) begin
                dac <= '0;
            end

            // Result on the edge that ends cycle 32
            if (en && cycle == 6'(DONE_CYCLE - 1)) begin
                if (mode8) begin
                    code       <= {dac[9:2], 2'b00};
                    unresolved <= timed_out;
                end else begin
                    code       <= {dac[9:1], decision};
                    unresolved <= timed_out | stalled;
                end
            end
        end
    end

endmodule

// Reset test of the sequencer in Icarus: no output may be x or z from reset on, with res8 at +res8=0|1

`timescale 1ns/1ps

module odic_seq_reset;

    localparam real PERIOD_NS    = 125.0;
    localparam int  RESET_CYCLES = 3;
    // One conversion of 40 cycles from cycle 35, and a few cycles into the next
    localparam int  RUN_CYCLES   = 48;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b1;
    logic       res8;
    logic       cmp_p = 1'b1;
    logic       cmp_n = 1'b1;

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

    odic_sequencer dut (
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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Comparator: both outputs high in reset, one falls 20 ns into a fire phase. The
    // decisions alternate, so the code register takes both values.
    logic decide_high = 1'b0;
    always @(posedge fire) begin
        decide_high = ~decide_high;
        #20;
        if (decide_high) cmp_n = 1'b0;
        else cmp_p = 1'b0;
    end
    always @(negedge fire) begin
        cmp_p = 1'b1;
        cmp_n = 1'b1;
    end

    // Output bits as one vector; bit_name gives each its port name
    localparam int OUTPUT_BITS = 29;
    wire [OUTPUT_BITS-1:0] outputs = {mode8, trk, top_cm, top_short, cal_a, cal_fb, fire, dac, code, done,
                                      unresolved};

    function automatic string bit_name(input int index);
        string controls[6] = '{"fire", "cal_fb", "cal_a", "top_short", "top_cm", "trk"};
        if (index == 28) return "mode8";
        if (index >= 22) return controls[index - 22];
        if (index >= 12) return $sformatf("dac[%0d]", index - 12);
        if (index >= 2) return $sformatf("code[%0d]", index - 2);
        return index == 1 ? "done" : "unresolved";
    endfunction

    // Sampled on each falling edge, half a period after the controls change
    logic [OUTPUT_BITS-1:0] seen_unknown = '0;
    int checked = 0;
    int conversions = 0;
    int mode8_cycles = 0;
    task automatic check_outputs(input string phase);
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!seen_unknown[index])
                    $display("seq_reset: %s is %b in %s at %0.1f ns", bit_name(index), outputs[index],
                             phase, $realtime);
                seen_unknown[index] = 1'b1;
            end
        end
        checked++;
    endtask

    initial begin
        if (!$value$plusargs("res8=%b", res8))
            $fatal(1, "seq_reset: give +res8=0 or +res8=1");

        // Reset from time zero, the clock already running
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            check_outputs("reset");
        end
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            check_outputs("conversion");
            if (done === 1'b1) conversions++;
            if (mode8 === 1'b1) mode8_cycles++;
        end

        $display("checked_cycles = %0d", checked);
        $display("conversions = %0d", conversions);
        $display("mode8_cycles = %0d", mode8_cycles);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("seq_reset: end");
        $finish;
    end

endmodule

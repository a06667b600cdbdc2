// Switching activity of the routed sequencer for the power figure
`timescale 1ns / 1ps

module activity_tb;

    localparam int CONVERSIONS = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic res8 = 1'b0;
    logic cmp_p = 1'b1;
    logic cmp_n = 1'b1;
    wire trk, top_cm, top_short, cal_a, cal_fb, fire, done, unresolved, mode8;
    wire [9:0] dac, code;
    int conversions = 0;

    odic_sequencer dut (.*);

    always #62.5 clk = ~clk;

    // Comparator: both outputs high while the latch is reset, one falls 20 ns
    // after fire rises, and the decision alternates from bit to bit
    logic keep = 1'b0;
    always @(posedge fire) begin
        keep = ~keep;
        if (keep)
            cmp_p <= #20 1'b0;
        else
            cmp_n <= #20 1'b0;
    end
    always @(negedge fire) begin
        cmp_p <= 1'b1;
        cmp_n <= 1'b1;
    end

    always @(posedge clk)
        if (done) begin
            conversions++;
            if (code !== 10'b01_0101_0101 || unresolved !== 1'b0)
                $fatal(1, "activity: conversion %0d gave code %b, unresolved %b", conversions, code, unresolved);
        end

    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "activity: no +vcd=FILE");
        $dumpfile(vcd);
        $dumpvars(2, dut);
        #300 rst_n = 1'b1;
        #250 en = 1'b1;
        repeat (CONVERSIONS * 40 + 10) @(posedge clk);
        #10;
        // $isunknown of a concatenation is always 1 in Icarus 13, so the bits are reduced instead
        if (^{trk, top_cm, top_short, cal_a, cal_fb, fire, mode8, dac, code, done, unresolved} === 1'bx)
            $fatal(1, "activity: unknown output");
        $display("activity: %0d conversions", conversions);
        $finish;
    end

endmodule

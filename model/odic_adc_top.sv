// Odic converter: RTL sequencer around the analog macro's model

`timescale 1ns/1ps

module odic_adc_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       res8,
    input  real        VDDA,
    input  real        VSSA,
    input  real        VREFP,
    input  real        VREFN,
    input  real        VCM,
    input  real        VINP,
    input  real        VINN,
    input  real        IBIAS,
    output logic [9:0] code,
    output logic       done,
    output logic       unresolved
);

    logic       trk;
    logic       top_cm;
    logic       top_short;
    logic       cal_a;
    logic       cal_fb;
    logic       fire;
    logic       mode8;
    logic [9:0] dac;
    logic       cmp_p;
    logic       cmp_n;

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
        .cmp_p     (cmp_p),
        .cmp_n     (cmp_n)
    );

endmodule

// d_cosim wrapper: one input vector, one output vector, because vlnggen
// reorders single ports.

module odic_sequencer_cosim (
    input  logic [5:0]  in_vec,   // {res8, cmp_n, cmp_p, en, rst_n, clk}
    output logic [28:0] out_vec   // {mode8, unresolved, done, code, dac, fire, cal_fb, cal_a, top_short, top_cm, trk}
);

    odic_sequencer sequencer (
        .clk       (in_vec[0]),
        .rst_n     (in_vec[1]),
        .en        (in_vec[2]),
        .cmp_p     (in_vec[3]),
        .cmp_n     (in_vec[4]),
        .res8      (in_vec[5]),
        .trk       (out_vec[0]),
        .top_cm    (out_vec[1]),
        .top_short (out_vec[2]),
        .cal_a     (out_vec[3]),
        .cal_fb    (out_vec[4]),
        .fire      (out_vec[5]),
        .dac       (out_vec[15:6]),
        .code      (out_vec[25:16]),
        .done      (out_vec[26]),
        .unresolved(out_vec[27]),
        .mode8     (out_vec[28])
    );

endmodule

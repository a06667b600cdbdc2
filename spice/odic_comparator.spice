* Odic comparator: preamplifier and offset compensating latch
.subckt odic_comparator inp inn outp outn vbp vbn_casc cal_a cal_fb fire VDDA VSSA
xpre inp inn pre_p pre_n vbp VDDA VSSA odic_preamp
xlat pre_p pre_n outp outn vbp vbn_casc cal_a cal_fb fire VDDA VSSA odic_latch
.ends odic_comparator

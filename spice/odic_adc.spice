* Odic analog macro
.subckt odic_adc VDDA VSSA VREFP VREFN VCM VINP VINN IBIAS
+ trk top_cm top_short cal_a cal_fb fire mode8
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_p cmp_n

* Control input buffers
xbtrk trk trk_i trk_ib VDDA VSSA odic_inbuf
xbcm top_cm top_cm_i top_cm_ib VDDA VSSA odic_inbuf
xbsh top_short top_short_i top_short_ib VDDA VSSA odic_inbuf
xbca cal_a cal_a_i cal_a_ib VDDA VSSA odic_inbuf
xbcf cal_fb cal_fb_i cal_fb_ib VDDA VSSA odic_inbuf
xbfi fire fire_i fire_ib VDDA VSSA odic_inbuf
xbm8 mode8 mode8_i mode8_ib VDDA VSSA odic_inbuf
xbd9 dac9 d9 d9b VDDA VSSA odic_inbuf
xbd8 dac8 d8 d8b VDDA VSSA odic_inbuf
xbd7 dac7 d7 d7b VDDA VSSA odic_inbuf
xbd6 dac6 d6 d6b VDDA VSSA odic_inbuf
xbd5 dac5 d5 d5b VDDA VSSA odic_inbuf
xbd4 dac4 d4 d4b VDDA VSSA odic_inbuf
xbd3 dac3 d3 d3b VDDA VSSA odic_inbuf
xbd2 dac2 d2 d2b VDDA VSSA odic_inbuf
xbd1 dac1 d1 d1b VDDA VSSA odic_inbuf
xbd0 dac0 d0 d0b VDDA VSSA odic_inbuf

* DAC halves: true bits and VREFN termination on P, complements and VREFP on N
xdacp top_p sub_p VINP VCM VREFP VREFN VREFN trk_i top_cm_i
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 VDDA VSSA odic_cdac
xdacn top_n sub_n VINN VCM VREFP VREFN VREFP trk_i top_cm_i
+ d9b d8b d7b d6b d5b d4b d3b d2b d1b d0b VDDA VSSA odic_cdac

* Sampling switches between the halves; their opening is the sampling instant
* top: regular Vt for low leakage, 15 um for about 5 kOhm at ss cold with the body effect at VCM
xsht top_p top_short_i top_n VSSA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* sub: LVT keeps the sub-node load inside the 0.2 unit that the bridge absorbs
xshs sub_p top_short_i sub_n VSSA sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Comparator and bias
xcmp top_p top_n cmp_p cmp_n vbp vbn_casc cal_a_i cal_fb_i fire_i mode8_i VDDA VSSA odic_comparator
xbias IBIAS vbp vbn_casc VDDA VSSA odic_bias
.ends odic_adc

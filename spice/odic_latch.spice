* odic_latch: offset compensating latch with pfet inputs for a low input common mode
.subckt odic_latch inp inn outp outn vbp vbn_casc cal_a cal_fb fire VDDA VSSA

* current sources, two vbp units a side for 1 uA
xm3a src1 g3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b src1 g3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a src2 g4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b src2 g4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, regular Vt with the well on the source to keep SRC below VDDA - 0.2 V at ss cold
* and the decided HG above the output trip at ff hot
xm1 hg1 inp src1 src1 sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 hg2 inn src2 src2 sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S_DIFFMD, LVT so that one device of each pair conducts over the whole SRC range. The
* wide pair closes only in calibration, where its drop carries the offset current and is left
* as offset; the narrow pair closes at every decision, where a wide one would pull SRC down
* and upset the held loads. Each pair has one device on the layout's axis, and the other is
* split into two halves, one either side of it, so both stay mirror-symmetric.
xsdc_n1 src1 a_late src2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdc_n2 src1 a_late src2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdc_p src1 a_late_n src2 VDDA sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsdf_n src1 f_late src2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdf_p1 src1 f_late_n src2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdf_p2 src1 f_late_n src2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* regenerative loads M5-M6, LVT so that the reset HG sits 0.15 V under the output trip at ss cold
xm5 hg1 g5 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 hg2 g6 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1 g5 hg2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr2 g6 hg1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* reset diodes M7-M8, same size as M5-M6
xm7 hg1 g7 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 hg2 g8 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset level for the M5/M6 gates: one vbp unit (0.5 uA) into a copy of M5
xmr_p vbn_reset vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr_n vbn_reset vbn_reset VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches S_R, S_AUX, S_SC
* S_AUX is two minimum switches in series, one in each half of the layout, so each side takes
* the charge of one switch as they open; in series their R_on is twice that of one, and the
* reset window still equalises g5 and g6 (latch_char)
xsr1 g5 srst vbn_reset VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr2 g6 srst vbn_reset VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsaux1 g5 saux aux_m VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsaux2 aux_m saux g6 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssc1 g7 srst hg1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xssc2 g8 srst hg2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* M7/M8 hold unequal currents after calibration, so any common step on their gates at fire
* turns into a differential current. Half-size dummies and 4 x 4 um hold capacitors keep
* that step to a few mV.
xssd1 g7 srst_n g7 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xssd2 g8 srst_n g8 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xch7 g7 VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xch8 g8 VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* loads off during calibration
xoff5 g5 cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff6 g6 cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff7 g7 cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff8 g8 cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* calibration cascode M9-M12; HG = V_GS of M11 leaves 0.2 V across M11 and more across M9
xm9 hg1 casc x1 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 hg2 casc x2 VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 x1 g11 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 x2 g12 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 x 10 um holds: the calibration must settle to one state from C_FB forced to either rail;
* HG, SRC and FB end up to 0.19 V apart between those starts, and they couple into these gates
* through about 0.5 fF of wiring while the gates hold
xch11 g11 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch12 g12 VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* S_CSCD, LVT for headroom at ss cold, L=0.35 against leakage while the gates hold
xscs1 hg1 a_d g11 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscs2 hg2 a_d g12 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode on only in calibration; an LVT gate pair because vbn_casc sits near 0.9 V at ss cold
xcon_n casc cal vbn_casc VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcon_p casc cal_n vbn_casc VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcoff casc cal_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff11 g11 cal_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff12 g12 cal_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* feedback capacitors C_FB, 14 x 14 um so that the M3 gate capacitance is under a tenth of it
* and the loop can settle from storage nodes forced to either rail
xcfb1 g3 fb1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcfb2 g4 fb2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* S_FB, LVT with L=0.5: low R_on at ss cold for the loop pole, low leakage while held
xsfb1 hg1 sfb fb1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfb2 hg2 sfb fb2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S_BIAS, nfet alone: vbp stays under VDDA - 1 V at every corner
xsb1 g3 a_late vbp VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb2 g4 a_late vbp VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage: a pfet from vbp pulls up against a long regular nfet, so the trip is V_GS of
* that nfet at the pfet's current; the pfet at L=1.5 (about 4/3 of a vbp unit) keeps the trip 0.16 V
* above the reset HG at ss cold and 0.154 V at ff cold 1.62 V, where L=2 left 0.137 V; a
* higher trip or a longer nfet on HG slows the decision
xo1p_p o1p vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p_n o1p hg2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1n_p o1n vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n_n o1n hg1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HG rests near the trip in calibration, so the first stage is held low there to keep the
* inverters after it out of their crossover current
xo1p_c o1p cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1n_c o1n cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2p_p o2p o1p VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo2p_n o2p o1p VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2n_p o2n o1n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo2n_n o2n o1n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs held high while the loads are in calibration
xo3p_pa outp o2p VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3p_pb outp en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3p_na outp o2p o3p VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3p_nb o3p en VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3n_pa outn o2n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3n_pb outn en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3n_na outn o2n o3n VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xo3n_nb o3n en VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cal_a: S_CSCD at once, S_BIAS and S_DIFFMD two slow stages later
xia1p a_n cal_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xia1n a_n cal_a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia2p a_d a_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xia2n a_d a_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia3p a_s a_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia3n a_s a_d VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia4p a_late a_s VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xia4n a_late a_s VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cal_fb: S_FB at once, load changeover two slow stages later, outputs enabled three more
xif1p fb_n cal_fb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xif1n fb_n cal_fb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif2p fb_d fb_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xif2n fb_d fb_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif2bp sfb fb_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xif2bn sfb fb_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif3p cal_n fb_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif3n cal_n fb_d VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif4p cal cal_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif4n cal cal_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif5p en_a cal VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif5n en_a cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif6p en_b en_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif6n en_b en_a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif7p en en_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xif7n en en_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fire: S_R and S_SC open at once, S_AUX about 1 ns later, S_DIFFMD about 1 ns after that;
* kept short because the held loads drift apart while the latch waits for S_DIFFMD
xir1p f_n fire VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir1n f_n fire VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir2p f_d f_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir2n f_d f_n VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir3p saux f_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir3n saux f_d VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir4p f_late saux VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir4n f_late saux VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* srst = nor(f_d, cal)
xnr_pa nr_m f_d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr_pb srst cal nr_m VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr_na srst f_d VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr_nb srst cal VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xisr_p srst_n srst VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xisr_n srst_n srst VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* complements for the S_DIFFMD pfets
xial_p a_late_n a_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xial_n a_late_n a_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl_p f_late_n f_late VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xifl_n f_late_n f_late VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends odic_latch

* Odic comparator: the 10-bit and 8-bit preamplifiers and the offset compensating latch
.subckt odic_comparator inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 VDDA VSSA

* mode select; mode8 is static through a conversion
xim_p mode10 mode8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xim_n mode10 mode8 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tail gates: the unselected path's tail is turned off at its own gate, so vbp and the
* selected tail never see it
xtg10_n vbt10 mode10 vbp VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg10_p vbt10 mode8 vbp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoff10 vbt10 mode10 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg8_n vbt8 mode8 vbp VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg8_p vbt8 mode10 vbp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtoff8 vbt8 mode8 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preamplifiers
xpre inp inn pre_p pre_n vbt10 VDDA VSSA odic_preamp
xpre8 inp inn pre8_p pre8_n vbt8 VDDA VSSA odic_preamp8

* Path switches into the latch. Each C_L stays on its preamplifier's side, so the latch
* inputs carry only the junctions of the unselected switches. The inputs sit at 0.1-0.3 V,
* where an nfet with VDDA on its gate is near 3 kOhm.
xsw10p lat_p mode10 pre_p VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw10n lat_n mode10 pre_n VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8p lat_p mode8 pre8_p VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8n lat_n mode8 pre8_n VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xlat lat_p lat_n outp outn vbp vbn_casc cal_a cal_fb fire VDDA VSSA odic_latch
.ends odic_comparator

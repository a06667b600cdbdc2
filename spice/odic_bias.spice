* odic_bias: gate biases for the preamplifier and the latch from a 1 uA bench current
.subckt odic_bias ibias vbp vbn_casc VDDA VSSA

* input mirror, long L for matching at 1 uA
xmn0 ibias ibias VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 vbp ibias VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp: two pfet units share 1 uA, so one unit at vbp carries 0.5 uA
xmp0a vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0b vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbn_casc: a narrow long nfet diode at 0.5 uA sits 0.2 V above V_GS of the latch cascode devices
xmp1 vbn_casc vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 vbn_casc vbn_casc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends odic_bias

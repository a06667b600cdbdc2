* Odic control input buffer
.subckt odic_inbuf in out out_b VDDA VSSA
* first stage: its output also serves as the complement for the N-side DAC bits
xp1 out_b in VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 out_b in VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage drives the switch gates of one block, a few hundred fF at most
xp2 out out_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out out_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends odic_inbuf

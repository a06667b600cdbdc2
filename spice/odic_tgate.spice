* Odic track switch: LVT transmission gate, on while en is high
.subckt odic_tgate a b en VDDA VSSA wn=0.42 wp=0.84

* enable inverter, drives the pfet gate of the largest gate (16 um) in well under 1 ns
xpi enb en VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xni enb en VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch pair; LVT because regular-Vt gates leave a gap near 0.9 V at ss, -40 C, 1.62 V
* pfet twice the nfet width to balance the two halves over the input range
xn a en b VSSA sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends odic_tgate

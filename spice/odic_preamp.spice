* odic_preamp: pfet pair, poly loads to VSSA, band-limiting output caps

.subckt odic_preamp inp inn outp outn vbp VDDA VSSA

* tail, 6 bias units
* Each unit is the bias generator's reference device, so vbp sets exactly 0.5 uA a unit.
xt1 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, four fingers a side, bulk on the tail
* 4 x 16/0.65 a side: 41.6 um2 keeps the pair offset near 2.4 mV sigma, and L = 0.65
* keeps |Vth| low enough for 0.12 V of tail headroom at ss, -40 C, 1.62 V.
xp1 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp4 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn4 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the layout's end dummies of each row, held off with gate and source on the tail
xdn1 outn tail tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn2 outn tail tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdp1 outp tail tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdp2 outp tail tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.65 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads, four segments a side
* 4 x 0.35/30 is about 120 kOhm: 0.18 V output CM and a gain of 3.2 at tt, centred
* between 2.4 and 4.0 over the corners.
xrp1 outp rp1 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp2 rp1 rp2 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp3 rp2 rp3 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp4 rp3 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn1 outn rn1 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn2 rn1 rn2 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn3 rn2 rn3 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn4 rn3 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=30

* C_L
* 5 x 5 um MIM: with the drawn wiring (about 38 fF on each output) tau is about 17 ns
* at ss cold, so the preamplifier recovers from its clipped first comparison within
* the A phase. The noise stays under 200 uV rms at every corner.
xcp outp VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn VSSA sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends odic_preamp

* odic_preamp8: the 8-bit path's pfet pair, poly loads to VSSA, band-limiting output caps

.subckt odic_preamp8 inp inn outp outn vbp VDDA VSSA

* tail, three bias units at L = 2.1 um for about 1.4 uA
* With 1 uA the path took 60.5 ns to decide at ss, 85 C, 1.62 V and its output CM fell to 0.097 V
* with low passives. L = 2.1 um puts the drains on the pair's tail straps in the layout.
xt1 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 tail vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2.1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, four fingers a side, bulk on VDDA
* 4 x 8/0.65 a side near weak inversion, so the gain is set by the load's drop. The well stays
* on VDDA: on the tail, its 33 fF to the substrate had to slew 0.7 V on the tail current after
* every full-scale decision, which put the small decision after it past the B phase.
xp1 outn inp tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 outn inp tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 outn inp tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 outn inp tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 outp inn tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 outp inn tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 outp inn tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 outp inn tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the layout's end dummies of each row, held off with gate and source on the tail
xdn1 outn tail tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2 outn tail tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp1 outp tail tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp2 outp tail tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.65 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads, six segments a side
* 6 x 0.35/30 is about 185 kOhm: 0.7 uA a side puts the output CM near 0.13 V, inside the
* latch's 0.1-0.3 V window at every crossing, with a gain of 2.1 at ff_hot and a pole near
* 12 ns at ss_cold
xrp1 outp rp1 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp2 rp1 rp2 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp3 rp2 rp3 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp4 rp3 rp4 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp5 rp4 rp5 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrp6 rp5 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn1 outn rn1 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn2 rn1 rn2 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn3 rn2 rn3 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn4 rn3 rn4 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn5 rn4 rn5 VSSA sky130_fd_pr__res_high_po_0p35 l=30
xrn6 rn5 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=30

* C_L, small: the latch's gates, the switches and the wiring carry most of the pole
xcp outp VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn outn VSSA sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends odic_preamp8

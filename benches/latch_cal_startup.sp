* latch_cal_startup: the calibration loop forgets storage nodes forced to the rails
.include ../spice/odic_bias.spice
.include ../spice/odic_latch.spice

.param force1=1 force2=0
.param t_half=1125n t_end=1875n t_force=1140n

* supplies and bias
vdd vdda 0 {vdd}
vss vssa 0 0
ib vdda ibias 1u
xbias ibias vbp vbn_casc vdda vssa odic_bias

* preamplifier stand-in, both sides at 0.2 V
vcm cm 0 0.2
rinp cm inp 100k
cinp inp 0 150f
rinn cm inn 100k
cinn inn 0 150f

* sequencer from cycle 35 to the end of cycle 9
va cal_a 0 pwl(0 {vdd} {t_half} {vdd} {t_half+1n} 0)
vb cal_fb 0 pwl(0 {vdd} {t_end} {vdd} {t_end+1n} 0)
vc fire 0 0

xdut inp inn outp outn vbp vbn_casc cal_a cal_fb fire vdda vssa odic_latch

* next stage
xlp_p outp_b outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp_n outp_b outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln_p outn_b outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln_n outn_b outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* forcing switches: M3/M4 gates and both C_FB plates to a rail for 5 ns once S_BIAS is open
vrail1 rail1 0 {force1*vdd}
vrail2 rail2 0 {force2*vdd}
vforce force 0 pwl(0 0 {t_force} 0 {t_force+1n} 1 {t_force+6n} 1 {t_force+7n} 0)
sg3 xdut.g3 rail1 force 0 swforce
sfb1 xdut.fb1 rail1 force 0 swforce
sg4 xdut.g4 rail2 force 0 swforce
sfb2 xdut.fb2 rail2 force 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
save v(xdut.g3) v(xdut.g4) v(xdut.hg1) v(xdut.hg2)

* forced rails of side 1 and side 2: high-low, low-high, both high, both low
set g3_list = ( )
set g4_list = ( )
foreach rails 10 01 11 00
  let rails_code = $rails
  let rail1_high = floor(rails_code/10)
  let rail2_high = rails_code - 10*rail1_high
  alterparam force1 = $&rail1_high
  alterparam force2 = $&rail2_high
  reset
  tran 0.5n 1880n 0 1n
  unlet g3
  unlet g4
  meas tran g3 find v(xdut.g3) at=1874n
  meas tran g4 find v(xdut.g4) at=1874n
  set g3_list = ( $g3_list $&g3 )
  set g4_list = ( $g4_list $&g4 )
end

echo "held M3 gates (V): $g3_list"
echo "held M4 gates (V): $g4_list"
compose g3_all values $g3_list
compose g4_all values $g4_list
let spread3 = 1000*(vecmax(g3_all) - vecmin(g3_all))
let spread4 = 1000*(vecmax(g4_all) - vecmin(g4_all))
let cal_spread_mv = spread3
if spread4 > spread3
  let cal_spread_mv = spread4
end
echo "g3_spread_mv = $&spread3"
echo "g4_spread_mv = $&spread4"
echo "cal_spread_mv = $&cal_spread_mv"
.endc
.end

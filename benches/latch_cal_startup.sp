* latch_cal_startup: the calibration loop forgets storage nodes forced to the rails
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

.param force1=1 force2=0
.param t_half=1125n t_end=1875n t_force=1140n

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Top-plate stand-ins, shorted at VCM through calibration
vinp_src inp_src 0 {vcm}
vinn_src inn_src 0 {vcm}
rinp inp_src inp 2k
rinn inn_src inn 2k
ctopp inp 0 2.5p
ctopn inn 0 2.5p

* Sequencer from cycle 35 to the end of cycle 9, through the macro's buffers
vcal_a cal_a_pin 0 pwl(0 {vdd} {t_half} {vdd} {t_half+1n} 0)
vcal_fb cal_fb_pin 0 pwl(0 {vdd} {t_end} {vdd} {t_end+1n} 0)
vfire fire_pin 0 0
xbca cal_a_pin cal_a cal_a_b vdda 0 odic_inbuf
xbcf cal_fb_pin cal_fb cal_fb_b vdda 0 odic_inbuf
xbfi fire_pin fire fire_b vdda 0 odic_inbuf

* path select: 0 for the 10-bit preamplifier, 1 for the 8-bit one
.param mode8 = 0
vmode8 mode8 0 {mode8*vdd}
xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 vdda 0 odic_comparator
* sequencer input pins
coutp outp 0 5f
coutn outn 0 5f

* forcing switches: M3/M4 gates and both C_FB plates to a rail for 5 ns once S_BIAS is open
vrail1 rail1 0 {force1*vdd}
vrail2 rail2 0 {force2*vdd}
vforce force 0 pwl(0 0 {t_force} 0 {t_force+1n} 1 {t_force+6n} 1 {t_force+7n} 0)
sg3 xcmp.xlat.g3 rail1 force 0 swforce
sfb1 xcmp.xlat.fb1 rail1 force 0 swforce
sg4 xcmp.xlat.g4 rail2 force 0 swforce
sfb2 xcmp.xlat.fb2 rail2 force 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
save v(xcmp.xlat.g3) v(xcmp.xlat.g4) v(xcmp.xlat.hg1) v(xcmp.xlat.hg2)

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
  meas tran g3 find v(xcmp.xlat.g3) at=1874n
  meas tran g4 find v(xcmp.xlat.g4) at=1874n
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

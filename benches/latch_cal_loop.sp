* latch_cal_loop: calibration loop gain in its second half, double injection at S_FB of side 1
* Run by benches/latch_cal_loop.py, which puts the corner's header and the cells in front of
* this text and opens the loop's one wire between S_FB and C_FB as the node inj_s.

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

* Controls through the macro's buffers, first half of calibration to start
vcal_a cal_a_pin 0 {vdd}
vcal_fb cal_fb_pin 0 {vdd}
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

* Injection between the S_FB channel (inj_s) and the C_FB plate of side 1 (fb1). The voltage
* source carries the loop's current, so i(vinj) is the current towards S_FB.
vinj xcmp.xlat.fb1 xcmp.xlat.inj_s dc 0 ac 0
iinj 0 xcmp.xlat.fb1 dc 0 ac 0

* Holds for the nodes that float once S_CSCD and S_BIAS open: 1 GOhm to the stored voltage,
* far above the junction gmin. The M3/M4 gates follow HG with the first-half voltage across
* C_FB, which closes the loop at DC only (its pole is near 1 kHz with C_FB), so the operating
* point stays on the high-gain HG node. Until the second half the ties are open.
vh_g3 off_g3 0 0
vh_g4 off_g4 0 0
eh_g3 h_g3 off_g3 xcmp.xlat.hg1 0 1
eh_g4 h_g4 off_g4 xcmp.xlat.hg2 0 1
vh_g11 h_g11 0 0
vh_g12 h_g12 0 0
rh_g3 xcmp.xlat.g3 h_g3 1e15
rh_g4 xcmp.xlat.g4 h_g4 1e15
rh_g11 xcmp.xlat.g11 h_g11 1e15
rh_g12 xcmp.xlat.g12 h_g12 1e15

.control
set num_threads=1

* First half: S_BIAS holds the M3/M4 gates, S_CSCD makes M11/M12 diodes
op
let off3 = v(xcmp.xlat.g3) - v(xcmp.xlat.hg1)
let off4 = v(xcmp.xlat.g4) - v(xcmp.xlat.hg2)
let g11_op = v(xcmp.xlat.g11)
let g12_op = v(xcmp.xlat.g12)
let hg1_op = v(xcmp.xlat.hg1)
set hg1_first = "$&hg1_op"

* Second half: S_CSCD and S_BIAS open, the loop through C_FB closed
alter vh_g3 dc = $&off3
alter vh_g4 dc = $&off4
alter vh_g11 dc = $&g11_op
alter vh_g12 dc = $&g12_op
alter rh_g3 1e9
alter rh_g4 1e9
alter rh_g11 1e9
alter rh_g12 1e9
alter vcal_a dc = 0
op
let hg1_shift_mv = 1000*(v(xcmp.xlat.hg1) - $hg1_first)
echo "hg1_shift_mv = $&hg1_shift_mv"
if abs(hg1_shift_mv) > 50
  echo "latch_cal_loop: the second-half operating point has moved HG1 by more than 50 mV"
  let hg1_shift_mv = unknown_vector_to_void_the_run
end

* Voltage injection, then current injection
set wr_singlescale
set wr_vecnames
alter @vinj[acmag] = 1
ac dec 50 100k 10g
wrdata inject_voltage.txt v(xcmp.xlat.fb1) v(xcmp.xlat.inj_s)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100k 10g
wrdata inject_current.txt i(vinj)
.endc
.end

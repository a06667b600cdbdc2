* Odic comparator noise: decision noise and the stored calibration term, estimated from .noise
.include ../spice/odic_comparator.spice

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Top-plate stand-ins at VCM. Their resistors are noiseless because the top-plate kT/C is
* budgeted apart from the comparator.
vin inp_src inp_cm dc 0 ac 1
vcm_src inp_cm 0 {vcm}
vcm_n inn_src 0 {vcm}
rinp inp_src inp 2k noisy=0
rinn inn_src inn 2k noisy=0
ctopp inp 0 2.5p
ctopn inn 0 2.5p

* Controls through the macro's buffers, first half of calibration to start
vcal_a cal_a_pin 0 {vdd}
vcal_fb cal_fb_pin 0 {vdd}
vfire fire_pin 0 0
xbca cal_a_pin cal_a cal_a_b vdda 0 odic_inbuf
xbcf cal_fb_pin cal_fb cal_fb_b vdda 0 odic_inbuf
xbfi fire_pin fire fire_b vdda 0 odic_inbuf

xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire vdda 0 odic_comparator
coutp outp 0 5f
coutn outn 0 5f

* Holds for the nodes that float once S_BIAS, S_CSCD or S_FB open. A DC operating point has
* no history, so each is tied through a noiseless 1 GOhm to the voltage it stored; the pole
* of that tie sits near 1 Hz, far below the band.
vh_g3 off_g3 0 0
vh_g4 off_g4 0 0
eh_g3 h_g3 off_g3 xcmp.xlat.hg1 0 1
eh_g4 h_g4 off_g4 xcmp.xlat.hg2 0 1
rh_g3 xcmp.xlat.g3 h_g3 1e9 noisy=0
rh_g4 xcmp.xlat.g4 h_g4 1e9 noisy=0
vh_g11 h_g11 0 0
vh_g12 h_g12 0 0
rh_g11 xcmp.xlat.g11 h_g11 1e9 noisy=0
rh_g12 xcmp.xlat.g12 h_g12 1e9 noisy=0
vh_fb1 off_fb1 0 0
vh_fb2 off_fb2 0 0
eh_fb1 h_fb1 off_fb1 xcmp.xlat.hg1 0 1
eh_fb2 h_fb2 off_fb2 xcmp.xlat.hg2 0 1
rh_fb1 xcmp.xlat.fb1 h_fb1 1e9 noisy=0
rh_fb2 xcmp.xlat.fb2 h_fb2 1e9 noisy=0

.control
set num_threads=1

* First half: C_FB charges to HG - vbp, the cascode gates to their diode level
op
let off3 = v(xcmp.xlat.g3) - v(xcmp.xlat.hg1)
let off4 = v(xcmp.xlat.g4) - v(xcmp.xlat.hg2)
let g11_a = v(xcmp.xlat.g11)
let g12_a = v(xcmp.xlat.g12)
let hg1_a = v(xcmp.xlat.hg1)
set off3_s = "$&off3"
set off4_s = "$&off4"
set g11_s = "$&g11_a"
set g12_s = "$&g12_a"
set hg1_a_s = "$&hg1_a"

* Second half: the loop is closed through C_FB
alter vh_g3 dc = $off3_s
alter vh_g4 dc = $off4_s
alter vh_g11 dc = $g11_s
alter vh_g12 dc = $g12_s
alter vcal_a dc = 0
op
let g3_b = v(xcmp.xlat.g3)
let g4_b = v(xcmp.xlat.g4)
let hg1_b = v(xcmp.xlat.hg1)
let hg2_b = v(xcmp.xlat.hg2)
set g3_s = "$&g3_b"
set g4_s = "$&g4_b"
set hg1_s = "$&hg1_b"
set hg2_s = "$&hg2_b"
let shift_mv = 1000*(hg1_b - $hg1_a_s)
echo "second-half HG1 moved by $&shift_mv mV"

* Stored term: the differential M3/M4 gate voltage that S_FB leaves, over its DC gain from
* the input, which is the offset that the loop stores for an input step
ac lin 1 1k 1k
let a_store = mag(v(xcmp.xlat.g3) - v(xcmp.xlat.g4))
set a_store_s = "$&a_store"
noise v(xcmp.xlat.g3, xcmp.xlat.g4) vin dec 20 1k 10g
let stored_uv = 1e6*onoise_total/$a_store_s
set stored_s = "$&stored_uv"

* Decision: reset state before fire, loads M5-M8, the calibrated gates held
alter vh_g3 dc = $g3_s
alter vh_g4 dc = $g4_s
alter eh_g3 gain = 0
alter eh_g4 gain = 0
alter vh_fb1 dc = $hg1_s
alter vh_fb2 dc = $hg2_s
alter eh_fb1 gain = 0
alter eh_fb2 gain = 0
alter vcal_fb dc = 0
op
ac lin 1 1k 1k
let a_dec = mag(v(xcmp.xlat.hg1) - v(xcmp.xlat.hg2))
set a_dec_s = "$&a_dec"
noise v(xcmp.xlat.hg1, xcmp.xlat.hg2) vin dec 20 1k 10g
let decision_uv = 1e6*onoise_total/$a_dec_s
set decision_s = "$&decision_uv"

let vn_in_uv = sqrt($decision_s^2 + $stored_s^2)
echo "gain_to_stored = $a_store_s"
echo "gain_to_hg = $a_dec_s"
echo "vn_stored_uv = $stored_s"
echo "vn_decision_uv = $decision_s"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end

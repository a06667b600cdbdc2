* Odic comparator noise: decision noise and the stored calibration term, estimated from .noise
* ngspice has no periodic noise analysis, so both parts are estimates at operating points:
* the stored term from the closed calibration loop in each half, the decision term at the
* start of a decision. The figure is their rms sum, referred to the comparator input.
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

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

* path select: 0 for the 10-bit preamplifier, 1 for the 8-bit one
.param mode8 = 0
vmode8 mode8 0 {mode8*vdd}
xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 vdda 0 odic_comparator
coutp outp 0 5f
coutn outn 0 5f

* Holds for the nodes that float once S_CSCD, S_BIAS or S_FB open. A DC operating point has
* no history, so each is tied through a noiseless 1 GOhm to the voltage it stored (g3 and g4
* follow HG as C_FB makes them do while S_FB is closed). With about 0.4 pF on a held node the
* tie's pole sits near 400 Hz; the sweeps start at 10 kHz, and noise below the conversion rate
* is taken out by the calibration at every conversion anyway.
vh_g3 off_g3 0 0
vh_g4 off_g4 0 0
eh_g3 h_g3 off_g3 xcmp.xlat.hg1 0 0
eh_g4 h_g4 off_g4 xcmp.xlat.hg2 0 0
rh_g3 xcmp.xlat.g3 h_g3 1e9 noisy=0
rh_g4 xcmp.xlat.g4 h_g4 1e9 noisy=0
vh_g11 h_g11 0 0
vh_g12 h_g12 0 0
rh_g11 xcmp.xlat.g11 h_g11 1e15 noisy=0
rh_g12 xcmp.xlat.g12 h_g12 1e15 noisy=0
vh_fb1 h_fb1 0 0
vh_fb2 h_fb2 0 0
rh_fb1 xcmp.xlat.fb1 h_fb1 1e15 noisy=0
rh_fb2 xcmp.xlat.fb2 h_fb2 1e15 noisy=0

* At the start of a decision S_R and S_SC still hold the loads as diodes while the narrow
* S_DIFFMD has closed; no DC control produces that state, so this source holds f_late high
* through a noiseless 1 kOhm for the decision term only (a 1e15 Ohm tie until then).
vfl fl_src 0 {vdd}
rfl xcmp.xlat.f_late fl_src 1e15 noisy=0

.control
set num_threads=1

* First half: S_CSCD makes M11/M12 diodes, S_BIAS holds g3/g4 at vbp, S_FB charges C_FB
op
let g11_a = v(xcmp.xlat.g11)
let g12_a = v(xcmp.xlat.g12)
set g11_s = "$&g11_a"
set g12_s = "$&g12_a"
let off3 = v(xcmp.xlat.g3) - v(xcmp.xlat.hg1)
let off4 = v(xcmp.xlat.g4) - v(xcmp.xlat.hg2)
set off3_s = "$&off3"
set off4_s = "$&off4"
* gain from the input to the stored M11/M12 gates
ac lin 1 10k 10k
let a1 = mag(v(xcmp.xlat.g11) - v(xcmp.xlat.g12))
set a1_s = "$&a1"
noise v(xcmp.xlat.g11, xcmp.xlat.g12) vin dec 20 10k 10g
setplot noise2
let n1 = onoise_total
set n1_s = "$&n1"

* Second half: the loop through C_FB with the M11/M12 gates held
alter vh_g11 dc = $g11_s
alter vh_g12 dc = $g12_s
alter vh_g3 dc = $off3_s
alter vh_g4 dc = $off4_s
alter eh_g3 gain = 1
alter eh_g4 gain = 1
alter rh_g11 1e9
alter rh_g12 1e9
alter vcal_a dc = 0
op
let g3_b = v(xcmp.xlat.g3)
let g4_b = v(xcmp.xlat.g4)
let hg1_b = v(xcmp.xlat.hg1)
let hg2_b = v(xcmp.xlat.hg2)
let d34_b = g3_b - g4_b
set g3_s = "$&g3_b"
set g4_s = "$&g4_b"
set hg1_s = "$&hg1_b"
set hg2_s = "$&hg2_b"
set d34_s = "$&d34_b"
noise v(xcmp.xlat.g3, xcmp.xlat.g4) vin dec 20 10k 10g
setplot noise2
let n2 = onoise_total
set n2_s = "$&n2"
* how far an error held on M11/M12 moves the stored M3/M4 gates
let g11_p = $g11_s + 0.5e-3
let g12_m = $g12_s - 0.5e-3
alter vh_g11 dc = $&g11_p
alter vh_g12 dc = $&g12_m
op
let t_11_34 = abs((v(xcmp.xlat.g3) - v(xcmp.xlat.g4) - $d34_s)/1e-3)
set t_s = "$&t_11_34"

* Decision: loads as diodes under S_R and S_SC, narrow S_DIFFMD closed, gates held
alter vh_g11 dc = $g11_s
alter vh_g12 dc = $g12_s
alter eh_g3 gain = 0
alter eh_g4 gain = 0
alter vh_g3 dc = $g3_s
alter vh_g4 dc = $g4_s
alter vh_fb1 dc = $hg1_s
alter vh_fb2 dc = $hg2_s
alter rh_fb1 1e9
alter rh_fb2 1e9
alter rfl 1k
alter vcal_fb dc = 0
op
ac lin 1 10k 10k
let a_dec = mag(v(xcmp.xlat.hg1) - v(xcmp.xlat.hg2))
set a_dec_s = "$&a_dec"
noise v(xcmp.xlat.hg1, xcmp.xlat.hg2) vin dec 20 10k 10g
setplot noise2
let n3 = onoise_total
set n3_s = "$&n3"

* The stored terms are referred to the input through the calibration itself: an input offset
* v leaves a1*v on the M11/M12 gates and a1*t*v on the M3/M4 gates, and that is what cancels it.
let stored_11_uv = 1e6*$n1_s/$a1_s
let stored_34_uv = 1e6*$n2_s/($a1_s*$t_s)
let vn_stored_uv = sqrt(stored_34_uv^2 + stored_11_uv^2)
let vn_decision_uv = 1e6*$n3_s/$a_dec_s
let vn_in_uv = sqrt(vn_stored_uv^2 + vn_decision_uv^2)
echo "gain_to_g11 = $a1_s"
echo "g11_to_g3_transfer = $t_s"
echo "gain_to_hg = $a_dec_s"
echo "stored_g11_uv = $&stored_11_uv"
echo "stored_g3_uv = $&stored_34_uv"
echo "vn_stored_uv = $&vn_stored_uv"
echo "vn_decision_uv = $&vn_decision_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end

* model_preamp: the preamplifier's gain, pole, clip level and slew rate inside the comparator
* Run by benches/model.py, which puts the corner's header and the cells in front of this text.
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

* Input steps after calibration: 1 mV for the small-signal gain and pole, then -0.7 V and
* +0.7 V, the size of the first comparison, for the clip level and the slew between them
.param vsmall = 1m
.param vlarge = 0.7

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Inputs from stiff sources, as the DAC drivers hold the top plates
vinp inp 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm+vsmall/2} 2750n {vcm+vsmall/2}
+ 2751n {vcm-vlarge/2} 3250n {vcm-vlarge/2} 3251n {vcm+vlarge/2})
vinn inn 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm-vsmall/2} 2750n {vcm-vsmall/2}
+ 2751n {vcm+vlarge/2} 3250n {vcm+vlarge/2} 3251n {vcm-vlarge/2})

* Calibration as in a conversion, then the latch held in reset as in an A phase
vcal_a cal_a_pin 0 pwl(0 {vdd} 1125n {vdd} 1126n 0)
vcal_fb cal_fb_pin 0 pwl(0 {vdd} 1875n {vdd} 1876n 0)
vfire fire_pin 0 0
xbca cal_a_pin cal_a cal_a_b vdda 0 odic_inbuf
xbcf cal_fb_pin cal_fb cal_fb_b vdda 0 odic_inbuf
xbfi fire_pin fire fire_b vdda 0 odic_inbuf

xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire vdda 0 odic_comparator
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save xcmp.pre_p xcmp.pre_n
tran 1n 3750n 0 1n
let out = v(xcmp.pre_p) - v(xcmp.pre_n)

* Small signal: gain from the settled step, pole from its 63 % point
meas tran out_zero avg out from=2150n to=2250n
meas tran out_small avg out from=2650n to=2750n
let step_small = out_small - out_zero
let gain = step_small/1m
let out_63 = out_zero + 0.632*step_small
meas tran t_63 when out=out_63 cross=1 from=2251n to=2750n
let tau = t_63 - 2251n

* Clip levels, settled at each end of the large swing
meas tran out_low avg out from=3150n to=3250n
meas tran out_high avg out from=3650n to=3750n
let clip = (out_high - out_low)/2

* Slew: the steepest rise from the low clip to the high one
let slope = deriv(out)
meas tran slew max slope from=3251n to=3750n

echo "preamp_gain = $&gain"
echo "preamp_tau_s = $&tau"
echo "preamp_clip_v = $&clip"
echo "preamp_clip_low_v = $&out_low"
echo "preamp_clip_high_v = $&out_high"
echo "preamp_slew_v_per_s = $&slew"
echo "preamp_zero_v = $&out_zero"
.endc
.end

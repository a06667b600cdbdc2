* model_preamp: the preamplifier's gain, pole, clip level and slew, and the latch's decision time
* Run by benches/model.py, which puts the corner's header and the cells in front of this text.
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

* Input steps after calibration: 1 mV for the small-signal gain and pole, then -0.7 V and
* +0.7 V, the size of the first comparison, for the clip level and the slew between them
.param vsmall = 1m
.param vlarge = 0.7

* Then five decisions: 0.2 mV and 1.6 mV either side of the comparator's own offset, which
* the bench sets from comparator_offset, and +0.7 V. Averaging the two signs cancels most of
* what is left of the offset.
.param vd_offset = 0
.param vdec_small = 0.2m
.param vdec_mid = 1.6m

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Inputs from stiff sources, as the DAC drivers hold the top plates
vinp inp 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm+vsmall/2} 2750n {vcm+vsmall/2}
+ 2751n {vcm-vlarge/2} 3250n {vcm-vlarge/2} 3251n {vcm+vlarge/2}
+ 3750n {vcm+vlarge/2} 3751n {vcm+(vd_offset+vdec_small)/2}
+ 4250n {vcm+(vd_offset+vdec_small)/2} 4251n {vcm+(vd_offset-vdec_small)/2}
+ 4500n {vcm+(vd_offset-vdec_small)/2} 4501n {vcm+(vd_offset+vdec_mid)/2}
+ 4750n {vcm+(vd_offset+vdec_mid)/2} 4751n {vcm+(vd_offset-vdec_mid)/2}
+ 5000n {vcm+(vd_offset-vdec_mid)/2} 5001n {vcm+vlarge/2})
vinn inn 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm-vsmall/2} 2750n {vcm-vsmall/2}
+ 2751n {vcm+vlarge/2} 3250n {vcm+vlarge/2} 3251n {vcm-vlarge/2}
+ 3750n {vcm-vlarge/2} 3751n {vcm-(vd_offset+vdec_small)/2}
+ 4250n {vcm-(vd_offset+vdec_small)/2} 4251n {vcm-(vd_offset-vdec_small)/2}
+ 4500n {vcm-(vd_offset-vdec_small)/2} 4501n {vcm-(vd_offset+vdec_mid)/2}
+ 4750n {vcm-(vd_offset+vdec_mid)/2} 4751n {vcm-(vd_offset-vdec_mid)/2}
+ 5000n {vcm-(vd_offset-vdec_mid)/2} 5001n {vcm-vlarge/2})

* Calibration as in a conversion, the latch held in reset as in an A phase through the
* preamplifier's steps, then five bit cycles; the first A phase is long enough for the
* preamplifier to recover from its clip
vcal_a cal_a_pin 0 pwl(0 {vdd} 1125n {vdd} 1126n 0)
vcal_fb cal_fb_pin 0 pwl(0 {vdd} 1875n {vdd} 1876n 0)
vfire fire_pin 0 pwl(0 0 4125n 0 4126n {vdd} 4250n {vdd} 4251n 0
+ 4375n 0 4376n {vdd} 4500n {vdd} 4501n 0
+ 4625n 0 4626n {vdd} 4750n {vdd} 4751n 0
+ 4875n 0 4876n {vdd} 5000n {vdd} 5001n 0
+ 5125n 0 5126n {vdd} 5250n {vdd})
xbca cal_a_pin cal_a cal_a_b vdda 0 odic_inbuf
xbcf cal_fb_pin cal_fb cal_fb_b vdda 0 odic_inbuf
xbfi fire_pin fire fire_b vdda 0 odic_inbuf

* path select: 0 for the 10-bit preamplifier, 1 for the 8-bit one
.param mode8 = 0
vmode8 mode8 0 {mode8*vdd}
xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 vdda 0 odic_comparator
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save xcmp.pre_p xcmp.pre_n v(outp) v(outn) v(fire_pin) v(vdda)
tran 1n 5250n 0 1n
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

* Decision time from the fire pin, as the sequencer drives it, to the output that falls.
* A decision that misses its B phase or falls on the wrong side voids the run.
let half = v(vdda)[0]/2
let decision = 0
foreach name small_pos small_neg mid_pos mid_neg large_pos
  let fire_at = 4125n + 250n*decision
  let end_at = fire_at + 120n
  set fire_at = "$&fire_at"
  set end_at = "$&end_at"
  if decision % 2 = 0
    set falls = outp
    set stays = outn
  else
    set falls = outn
    set stays = outp
  end
  unlet t_decision
  meas tran t_decision trig v(fire_pin) val=$&half td=$fire_at rise=1 targ v($falls) val=$&half td=$fire_at fall=1
  meas tran stays_at find v($stays) at=$end_at
  meas tran falls_at find v($falls) at=$end_at
  * a failed meas leaves t_decision undefined, and this line then stops the run with an error
  let seconds = t_decision
  if seconds > 120n
    echo "model_preamp: the $name decision came after its B phase had ended"
    let seconds = unknown_vector_to_void_the_run
  end
  if stays_at < half
    echo "model_preamp: the $name decision fell on the wrong side"
    let seconds = unknown_vector_to_void_the_run
  end
  if falls_at > half
    echo "model_preamp: the $name decision did not hold to the end of its B phase"
    let seconds = unknown_vector_to_void_the_run
  end
  echo "latch_t_{$name}_s = $&seconds"
  let decision = decision + 1
end
.endc
.end

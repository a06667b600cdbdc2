* Odic latch calibration share: the part of an offset at the latch input that calibration keeps
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

* Differential input of the decision, set by the search
.param vd = 0
* Differential input at the operating point, for the preamplifier's own offset
.param vdo = 0
* Search bound and steps: 14 steps over 10 mV give 1.2 uV
.csparam search_mv = 10
.csparam search_steps = 14
* Test offset: a current drawn from the 10-bit preamplifier's P output
.param probe_na = 0
.csparam probe_on_na = 100

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Top-plate stand-ins: shorted at VCM through calibration, then the decision input
vinp_src inp_src 0 pwl(0 {vcm+vdo/2} 2250n {vcm+vdo/2} 2251n {vcm+vd/2})
vinn_src inn_src 0 pwl(0 {vcm-vdo/2} 2250n {vcm-vdo/2} 2251n {vcm-vd/2})
rinp inp_src inp 2k
rinn inn_src inn 2k
ctopp inp 0 2.5p
ctopn inn 0 2.5p

* Sequencer timing: calibration halves in cycles 35-3 and 4-9, one bit cycle from 13
vcal_a cal_a_pin 0 pwl(0 {vdd} 1125n {vdd} 1126n 0)
vcal_fb cal_fb_pin 0 pwl(0 {vdd} 1875n {vdd} 1876n 0)
vfire fire_pin 0 pwl(0 0 2375n 0 2376n {vdd} 2500n {vdd} 2501n 0)
xbca cal_a_pin cal_a cal_a_b vdda 0 odic_inbuf
xbcf cal_fb_pin cal_fb cal_fb_b vdda 0 odic_inbuf
xbfi fire_pin fire fire_b vdda 0 odic_inbuf

* path select: 0 for the 10-bit preamplifier, 1 for the 8-bit one
.param mode8 = 0
vmode8 mode8 0 {mode8*vdd}
xcmp inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 vdda 0 odic_comparator
iprobe xcmp.pre_p 0 {probe_na*1n}
* sequencer input pins
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(vdda)

* Offset search with the probe off, then on. The decision is read 5 ns before fire
* falls, as the sequencer does.
set run_s = 0
let run = 0
while run < 2
  let probe_now = run*probe_on_na
  alterparam probe_na = $&probe_now
  let low = -search_mv*1e-3
  let high = search_mv*1e-3
  let step = 0
  while step < search_steps
    let mid = (low + high)/2
    alterparam vd = $&mid
    reset
    tran 1n 2500n 0 1n
    unlet outp_read
    meas tran outp_read find v(outp) at=2495n
    let outp_v = outp_read
    if outp_read < v(vdda)[0]/2
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let vos_now = (low + high)/2
  if abs(vos_now) > search_mv*1e-3*(1 - 2^(1 - search_steps))
    echo "latch_share: the search ended at its bound of $&search_mv mV"
    let vos_now = 1
  end
  if run < 0.5
    set vos_off_s = "$&vos_now"
  else
    set vos_on_s = "$&vos_now"
  end
  let run = $run_s + 1
  set run_s = "$&run"
end

* The probe's offset at the latch input and the preamplifier's gain, at the operating point
alterparam vd = 0
alterparam vdo = 0
alterparam probe_na = 0
reset
op
let zero_off = v(xcmp.pre_p) - v(xcmp.pre_n)
set zero_off_s = "$&zero_off"
alterparam vdo = 2e-3
reset
op
let zero_off = $zero_off_s
let pre_gain = (v(xcmp.pre_p) - v(xcmp.pre_n) - zero_off)/2e-3
set gain_s = "$&pre_gain"
alterparam vdo = 0
alterparam probe_na = $&probe_on_na
reset
op
let zero_off = $zero_off_s
let pre_gain = $gain_s
let latch_offset = v(xcmp.pre_p) - v(xcmp.pre_n) - zero_off
let vos_off = $vos_off_s
let vos_on = $vos_on_s
* The input that balances the probe, referred to the latch input, over the probe's offset.
* A perfect calibration keeps none of it, and a share kept with the probe's own sign is positive.
let share = -(vos_on - vos_off)*pre_gain/latch_offset
let latch_offset_mv = latch_offset*1e3
let vos_off_mv = vos_off*1e3
let vos_on_mv = vos_on*1e3
let kept_pct = 100*share
echo "latch_offset_mv = $&latch_offset_mv"
echo "pre_gain = $&pre_gain"
echo "vos_off_mv = $&vos_off_mv"
echo "vos_on_mv = $&vos_on_mv"
echo "kept_pct = $&kept_pct"
.endc
.end

* Odic comparator offset after latch calibration, binary search on the input
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

* Differential input of the decision, set by the search
.param vd = 0
* Differential input at the operating point, for the preamplifier's own offset
.param vdo = 0
* Search bound and steps: 12 steps over 40 mV give 20 uV
.csparam search_mv = 40
.csparam search_steps = 12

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
* sequencer input pins
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(vdda)

* The decision is read 5 ns before fire falls, as the sequencer does.
* A latch still undecided there reads as a 1, the converter's own rule.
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
  * a failed meas leaves outp_read undefined, and this line then stops the run with an error
  let outp_v = outp_read
  if outp_read < v(vdda)[0]/2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let vos_mv = 1e3*(low + high)/2
let search_at_bound = 0
if abs(vos_mv) > search_mv*(1 - 2^(1 - search_steps))
  let search_at_bound = 1
  echo "comparator_offset: the search ended at its bound of $&search_mv mV"
end
set vos_s = "$&vos_mv"
set at_bound_s = "$&search_at_bound"

* Preamplifier's own offset: output at zero input over the gain, at the operating point
alterparam vdo = 0
reset
op
let pre_zero = v(xcmp.pre_p) - v(xcmp.pre_n)
set pre_zero_s = "$&pre_zero"
alterparam vdo = 2e-3
reset
op
let pre_zero = $pre_zero_s
let pre_gain = (v(xcmp.pre_p) - v(xcmp.pre_n) - pre_zero)/2e-3
let vos_pre_mv = -1e3*pre_zero/pre_gain

echo "vos_pre_mv = $&vos_pre_mv"
echo "pre_gain = $&pre_gain"
echo "vos_mv = $vos_s"
echo "search_at_bound = $at_bound_s"
.endc
.end

* Odic comparator decision time for 1.5 mV after a full-scale opposite decision
.include ../spice/odic_comparator.spice
.include ../spice/odic_bias.spice
.include ../spice/odic_inbuf.spice

.param vfull = 1.4
.param vsmall = 1.5m

* Supplies and bias
vvdda vdda 0 {vdd}
iibias 0 ibias 1u
xbias ibias vbp vbn_casc vdda 0 odic_bias

* Top-plate stand-ins: VCM through calibration, then -full, +small, +full, -small
vinp_src inp_src 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm-vfull/2} 2500n {vcm-vfull/2}
+ 2501n {vcm+vsmall/2} 2750n {vcm+vsmall/2} 2751n {vcm+vfull/2} 3000n {vcm+vfull/2}
+ 3001n {vcm-vsmall/2})
vinn_src inn_src 0 pwl(0 {vcm} 2250n {vcm} 2251n {vcm+vfull/2} 2500n {vcm+vfull/2}
+ 2501n {vcm-vsmall/2} 2750n {vcm-vsmall/2} 2751n {vcm-vfull/2} 3000n {vcm-vfull/2}
+ 3001n {vcm+vsmall/2})
rinp inp_src inp 2k
rinn inn_src inn 2k
ctopp inp 0 2.5p
ctopn inn 0 2.5p

* Sequencer timing: calibration, then four bit cycles of A and B from cycle 13
vcal_a cal_a_pin 0 pwl(0 {vdd} 1125n {vdd} 1126n 0)
vcal_fb cal_fb_pin 0 pwl(0 {vdd} 1875n {vdd} 1876n 0)
vfire fire_pin 0 pwl(0 0 2375n 0 2376n {vdd} 2500n {vdd} 2501n 0
+ 2625n 0 2626n {vdd} 2750n {vdd} 2751n 0
+ 2875n 0 2876n {vdd} 3000n {vdd} 3001n 0
+ 3125n 0 3126n {vdd} 3250n {vdd} 3251n 0)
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
save v(outp) v(outn) v(fire) v(vdda)
tran 1n 3300n 0 1n
let half = v(vdda)[0]/2

* Fire edge to output, each small decision within its own B phase. A decision that never
* comes keeps the 1 us set here, since a failed meas leaves its vector as it was.
let t_pos = 1e-6
let t_neg = 1e-6
meas tran t_pos trig v(fire) val=$&half td=2600n rise=1 targ v(outp) val=$&half td=2600n fall=1
meas tran t_neg trig v(fire) val=$&half td=3100n rise=1 targ v(outn) val=$&half td=3100n fall=1
let t_resolve_ns = 1e9*max(t_pos, t_neg)
if t_resolve_ns > 125
  echo "comparator_resolve: a decision came after its B phase had ended"
end

* Both full-scale decisions must have landed on their side first
meas tran outn_full find v(outn) at=2495n
meas tran outp_full find v(outp) at=2995n
* a failed meas leaves its vector undefined, and this line then stops the run with an error
let full_read = outn_full + outp_full
if outn_full > half
  echo "comparator_resolve: no decision for the negative full-scale input"
  let t_resolve_ns = 1000
end
if outp_full > half
  echo "comparator_resolve: no decision for the positive full-scale input"
  let t_resolve_ns = 1000
end

let t_pos_ns = 1e9*t_pos
let t_neg_ns = 1e9*t_neg
echo "t_pos_ns = $&t_pos_ns"
echo "t_neg_ns = $&t_neg_ns"
echo "t_resolve_ns = $&t_resolve_ns"
.endc
.end

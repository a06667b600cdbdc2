* Odic DAC and preamplifier settling into the bit-8 trial after a full-scale first comparison
.include ../spice/odic_adc.spice
.include ../spice/odic_cdac.spice
.include ../spice/odic_comparator.spice
.include ../spice/odic_inbuf.spice

* Input exactly on the 256 or the 768 code edge, and the bit-9 decision that it gives
.param edge = 256
.param lsb = {3/1024}
.param vin = {edge*lsb - 1.5}
.param bit9 = {floor(edge/512)}

* Supplies, reference and bias
vvdda vdda 0 {vdd}
vvrefp vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
crefp vrefp 0 100n
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
ccm vcm 0 100n
iibias 0 ibias 1u

* Inputs
vvinp vinp_src 0 {vcm + vin/2}
vvinn vinn_src 0 {vcm - vin/2}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Sequencer timing with cycle 35 at 0 and cycle 0 at 625 ns. Bit 9 takes cycles 13-14 and
* bit 8 cycles 15-16.
vtrk trk 0 pwl(0 {vdd} 2250n {vdd} 2251n 0)
vtop_cm top_cm 0 pwl(0 {vdd} 2000n {vdd} 2001n 0)
vtop_short top_short 0 pwl(0 {vdd} 2125n {vdd} 2126n 0)
vcal_a cal_a 0 pwl(0 {vdd} 1125n {vdd} 1126n 0)
vcal_fb cal_fb 0 pwl(0 {vdd} 1875n {vdd} 1876n 0)
vfire fire 0 pwl(0 0 2375n 0 2376n {vdd} 2500n {vdd} 2501n 0
+ 2625n 0 2626n {vdd} 2750n {vdd} 2751n 0)

* The bit-8 trial code is then held, and dac0 rises 1.5 us after it for one more LSB
vdac9 dac9 0 pwl(0 0 2250n 0 2251n {vdd} 2500n {vdd} 2501n {vdd*bit9})
vdac8 dac8 0 pwl(0 0 2500n 0 2501n {vdd})
vdac0 dac0 0 pwl(0 0 4000n 0 4001n {vdd})

* Converter
* 10-bit path
vmode8 mode8 0 0

xadc vdda 0 vrefp 0 vcm vinp vinn ibias
+ trk top_cm top_short cal_a cal_fb fire mode8
+ dac9 dac8 0 0 0 0 0 0 0 dac0
+ cmp_p cmp_n odic_adc
* sequencer input pins
ccmp_p cmp_p 0 5f
ccmp_n cmp_n 0 5f

.control
set num_threads=1
save v(vdda) v(fire) v(xadc.xcmp.pre_p) v(xadc.xcmp.pre_n)

foreach edge 256 768
  alterparam edge = $edge
  reset
  tran 1n 5000n 0 1n
  let half = v(vdda)[0]/2
  let pre = v(xadc.xcmp.pre_p) - v(xadc.xcmp.pre_n)

  * Fire instants at the macro's pin. Each meas result is cleared first, so one that fails
  * leaves no stale value behind and its use below stops the run with an error.
  unlet t_fire
  meas tran t_fire when v(fire)=$&half rise=2
  unlet pre_bit9
  meas tran pre_bit9 find pre when v(fire)=$&half rise=1
  unlet pre_fire
  meas tran pre_fire find pre when v(fire)=$&half rise=2

  * Settled trial code and one LSB up
  unlet pre_hold1
  meas tran pre_hold1 find pre at=3000n
  unlet pre_hold2
  meas tran pre_hold2 find pre at=3999n
  unlet pre_step
  meas tran pre_step find pre at=5000n

  * The floating top plates leak by about 0.02 LSB a microsecond at ff_hot. The two hold
  * reads give that drift, and each settled value is taken back along it to the instant it
  * stands for, the fire instant or the dac0 step.
  let slope = (pre_hold2 - pre_hold1)/999n
  let pre_settled = pre_hold1 - slope*(3000n - t_fire)
  let lsb_pre = pre_step - pre_hold2 - slope*1001n
  let residue = (pre_fire - pre_settled)/lsb_pre
  let leak = slope*(3000n - t_fire)/lsb_pre
  let pre_bit9_mv = 1e3*pre_bit9
  let pre_fire_mv = 1e3*pre_fire
  let pre_settled_mv = 1e3*pre_settled
  let lsb_pre_mv = 1e3*lsb_pre

  echo "pre_bit9_{$edge}_mv = $&pre_bit9_mv"
  echo "pre_fire_{$edge}_mv = $&pre_fire_mv"
  echo "pre_settled_{$edge}_mv = $&pre_settled_mv"
  echo "lsb_pre_{$edge}_mv = $&lsb_pre_mv"
  echo "leak_{$edge}_lsb = $&leak"
  echo "residue_{$edge}_lsb = $&residue"
  set residue_$edge = "$&residue"
end

* Worse edge
let residue_lsb = max(abs($residue_256), abs($residue_768))
echo "residue_lsb = $&residue_lsb"
.endc
.end

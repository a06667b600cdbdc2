* Odic whole converter: eight DC inputs at code centres, sequencer in d_cosim
.include ../spice/odic_adc.spice
.include ../spice/odic_cdac.spice
.include ../spice/odic_comparator.spice
.include ../spice/odic_inbuf.spice

* Inputs at the centres of codes 34, 171, 307, 444, 579, 716, 852 and 989. The first and
* last codes are parameters so that a run can take the inputs out to the ends of the range.
.param code_first = 34
.param code_last = 989
.param lsb = {3/1024}
.param vin1 = {(code_first + 0.5)*lsb - 1.5}
.param vin2 = {171.5*lsb - 1.5}
.param vin3 = {307.5*lsb - 1.5}
.param vin4 = {444.5*lsb - 1.5}
.param vin5 = {579.5*lsb - 1.5}
.param vin6 = {716.5*lsb - 1.5}
.param vin7 = {852.5*lsb - 1.5}
.param vin8 = {(code_last + 0.5)*lsb - 1.5}
.csparam input1 = {vin1}
.csparam input2 = {vin2}
.csparam input3 = {vin3}
.csparam input4 = {vin4}
.csparam input5 = {vin5}
.csparam input6 = {vin6}
.csparam input7 = {vin7}
.csparam input8 = {vin8}

* Supplies, reference and bias
vvdda vdda 0 {vdd}
vvrefp vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
crefp vrefp 0 100n
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
ccm vcm 0 100n
iibias 0 ibias 1u

* Each input steps 5 ns into the tracking cycle of its conversion
vvinp vinp_src 0 pwl(0 {vcm+vin1/2}
+ 5130n {vcm+vin1/2} 5131n {vcm+vin2/2} 10130n {vcm+vin2/2} 10131n {vcm+vin3/2}
+ 15130n {vcm+vin3/2} 15131n {vcm+vin4/2} 20130n {vcm+vin4/2} 20131n {vcm+vin5/2}
+ 25130n {vcm+vin5/2} 25131n {vcm+vin6/2} 30130n {vcm+vin6/2} 30131n {vcm+vin7/2}
+ 35130n {vcm+vin7/2} 35131n {vcm+vin8/2})
vvinn vinn_src 0 pwl(0 {vcm-vin1/2}
+ 5130n {vcm-vin1/2} 5131n {vcm-vin2/2} 10130n {vcm-vin2/2} 10131n {vcm-vin3/2}
+ 15130n {vcm-vin3/2} 15131n {vcm-vin4/2} 20130n {vcm-vin4/2} 20131n {vcm-vin5/2}
+ 25130n {vcm-vin5/2} 25131n {vcm-vin6/2} 30130n {vcm-vin6/2} 30131n {vcm-vin7/2}
+ 35130n {vcm-vin7/2} 35131n {vcm-vin8/2})
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Clock, reset, enable and 10-bit resolution
vclk clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 180n 0 181n {vdd})
ven en 0 {vdd}
vres8 res8 0 0

* Sequencer in d_cosim; vectors are listed MSB first
abr_in [res8 cmp_n cmp_p en rst_n clk] [d_res8 d_cmp_n d_cmp_p d_en d_rst_n d_clk] to_digital
adut [d_res8 d_cmp_n d_cmp_p d_en d_rst_n d_clk]
+ [d_mode8 d_unres d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_fire d_cal_fb d_cal_a d_top_short d_top_cm d_trk] sequencer
abr_ctl [d_trk d_top_cm d_top_short d_cal_a d_cal_fb d_fire d_mode8
+ d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [trk top_cm top_short cal_a cal_fb fire mode8 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] to_analog
abr_out [d_done d_unres d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done unres c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model sequencer d_cosim simulation="$ROOT/build/cosim/odic_sequencer.so"
.model to_digital adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Converter
xadc vdda 0 vrefp 0 vcm vinp vinn ibias
+ trk top_cm top_short cal_a cal_fb fire mode8
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_p cmp_n odic_adc

.control
set num_threads=1
save v(vdda) v(vrefp_src) v(vcm_src) v(ibias) i(vvdda) i(vvrefp) i(vvcm)
+ v(xadc.top_p) v(xadc.top_n) v(cmp_p) v(cmp_n) v(fire) v(done) v(unres)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 1n 40.2u 0 1n

let vdd_v = v(vdda)[0]
let half = vdd_v/2
let code = (v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/vdd_v
let power = v(vdda)*(-i(vvdda)) + v(vrefp_src)*(-i(vvrefp)) + v(vcm_src)*(-i(vvcm)) + v(ibias)*1e-6

* Codes, read 60 ns after done rises. Each meas result is cleared first, so a meas that
* fails leaves no stale value behind and its use stops the run with an error.
let ideal = vector(8)
let measured = vector(8) - 1
let stalls = 0
let index = 0
while index < 8
  let n = index + 1
  let t_read = 4875e-9 + 60e-9 + index*5e-6
  unlet code_read
  unlet unres_read
  meas tran code_read find code at=$&t_read
  meas tran unres_read find v(unres) at=$&t_read
  let unres_v = unres_read
  if unres_read > half
    let stalls = stalls + 1
  end
  let measured[index] = floor(code_read + 0.5)
  let ideal[index] = floor((input$&n + 1.5)*1024/3)
  let code_now = measured[index]
  let ideal_now = ideal[index]
  let input_now = input$&n
  echo "input_$&n = $&input_now"
  echo "code_$&n = $&code_now"
  echo "ideal_$&n = $&ideal_now"
  let index = index + 1
end

* Latch reset: cmp_p and cmp_n both high where fire rises (ten per conversion)
let reset_fails = 0
let edge = 1
while edge <= 80
  unlet cp_reset
  unlet cn_reset
  meas tran cp_reset find v(cmp_p) when v(fire)=$&half rise=$&edge
  meas tran cn_reset find v(cmp_n) when v(fire)=$&half rise=$&edge
  let reset_read = cp_reset + cn_reset
  if cp_reset < half
    let reset_fails = reset_fails + 1
  end
  if cn_reset < half
    let reset_fails = reset_fails + 1
  end
  let edge = edge + 1
end

* Top plates within -0.2 V and VDDA + 0.2 V over the whole run
meas tran top_p_min min v(xadc.top_p) from=125n to=40.2u
meas tran top_p_max max v(xadc.top_p) from=125n to=40.2u
meas tran top_n_min min v(xadc.top_n) from=125n to=40.2u
meas tran top_n_max max v(xadc.top_n) from=125n to=40.2u
let top_min_v = min(top_p_min, top_n_min)
let top_max_v = max(top_p_max, top_n_max)

* Average power of VDDA, VREFP, VCM and IBIAS over the eight conversions
meas tran power_avg avg power from=125n to=40125n
let power_uw = power_avg*1e6

let code_error_lsb = vecmax(abs(measured - ideal))
let valid = 1
if vecmin(measured) < 0
  let valid = 0
end
if top_min_v < -0.2
  echo "adc_codes: a top plate fell to $&top_min_v V, below -0.2 V"
  let valid = 0
end
if top_max_v > vdd_v + 0.2
  echo "adc_codes: a top plate rose to $&top_max_v V, above VDDA + 0.2 V"
  let valid = 0
end
if reset_fails > 0
  echo "adc_codes: cmp_p or cmp_n low at the end of a latch reset $&reset_fails times"
  let valid = 0
end
* An invalid run counts as a full-scale code error
if valid < 1
  let code_error_lsb = 1024
end

echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "reset_fails = $&reset_fails"
echo "unresolved_conversions = $&stalls"
echo "power_uw = $&power_uw"
echo "code_error_lsb = $&code_error_lsb"
.endc
.end

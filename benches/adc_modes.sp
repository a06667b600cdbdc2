* Odic whole converter in both modes on a -1 dBFS near-Nyquist tone, sequencer in d_cosim
.include ../spice/odic_adc.spice
.include ../spice/odic_cdac.spice
.include ../spice/odic_comparator.spice
.include ../spice/odic_inbuf.spice

* The model bench's tone: 2039/4096 of 200 kHz at -1 dBFS, phase 0 at t = 0
.csparam lsb = {3/1024}
.csparam lsb8 = {3/256}
.param tone_amplitude = {1.5*pwr(10, -1/20)}
.param tone_frequency = {2039/4096*200e3}

* res8 high from the start, low from conversion 4 and high again from conversion 6; each
* change lands in the bit cycles, a conversion before it takes effect
.param res8_low_ns = 12500
.param res8_high_ns = 22500
.csparam conversions = 7
.csparam res8_low_at = {res8_low_ns}
.csparam res8_high_at = {res8_high_ns}

* Supplies, reference and bias
vvdda vdda 0 {vdd}
vvrefp vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
crefp vrefp 0 100n
vvcm vcm_src 0 {vcm}
rcm vcm_src vcm 100
ccm vcm 0 100n
iibias 0 ibias 1u

* Tone from 100 Ohm a side
vvinp vinp_src 0 sin({vcm} {tone_amplitude/2} {tone_frequency} 0 0 0)
vvinn vinn_src 0 sin({vcm} {-tone_amplitude/2} {tone_frequency} 0 0 0)
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Clock, reset, enable and mode pin
vclk clk 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 180n 0 181n {vdd})
ven en 0 {vdd}
vres8 res8 0 pwl(0 {vdd} {res8_low_ns*1n} {vdd} {res8_low_ns*1n + 1n} 0 {res8_high_ns*1n} 0
+ {res8_high_ns*1n + 1n} {vdd})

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
+ v(vinp_src) v(vinn_src) v(xadc.top_short_i) v(mode8)
+ v(xadc.top_p) v(xadc.top_n) v(cmp_p) v(cmp_n) v(fire) v(done) v(unres)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
let t_stop = conversions*5e-6 + 60e-9
tran 1n $&t_stop 0 1n

let vdd_v = v(vdda)[0]
let half = vdd_v/2
let code = (v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/vdd_v
let vin = v(vinp_src) - v(vinn_src)
let power = v(vdda)*(-i(vvdda)) + v(vrefp_src)*(-i(vvrefp)) + v(vcm_src)*(-i(vvcm)) + v(ibias)*1e-6

* Each conversion: its sampling instant (top_short opening inside the macro), the input
* there, its mode and its code, read 60 ns after done rises. Each meas result is cleared
* first, so a meas that fails leaves no stale value and its use stops the run.
let error = vector(conversions)
let mode = vector(conversions)
let stalls = 0
let index = 0
while index < conversions
  let n = index + 1
  let t_read = 4875e-9 + 60e-9 + index*5e-6
  unlet t_sample
  unlet vin_sample
  unlet code_read
  unlet mode_read
  unlet unres_read
  meas tran t_sample when v(xadc.top_short_i)=$&half fall=$&n
  meas tran vin_sample find vin at=$&t_sample
  meas tran code_read find code at=$&t_read
  meas tran mode_read find v(mode8) at=$&t_read
  meas tran unres_read find v(unres) at=$&t_read
  if unres_read > half
    let stalls = stalls + 1
  end
  let code_now = floor(code_read + 0.5)
  let mode_now = 0
  let ideal_now = floor((vin_sample + 1.5)/lsb)
  let ideal_now = min(max(ideal_now, 0), 1023)
  let error_now = abs(code_now - ideal_now)
  if mode_read > half
    let mode_now = 1
    let ideal_now = floor((vin_sample + 1.5)/lsb8)
    let ideal_now = min(max(ideal_now, 0), 255)
    let low_bits = code_now - 4*floor(code_now/4)
    let error_now = abs(floor(code_now/4) - ideal_now)
    * code[1:0] must be zero in 8-bit mode; anything else voids the conversion
    if low_bits > 0
      let error_now = 256
    end
  end
  let error[index] = error_now
  let mode[index] = mode_now
  let t_sample_ns = t_sample*1e9
  echo "t_sample_ns_$&n = $&t_sample_ns"
  echo "input_$&n = $&vin_sample"
  echo "mode8_$&n = $&mode_now"
  echo "code_$&n = $&code_now"
  echo "ideal_$&n = $&ideal_now"
  let index = index + 1
end

* Latch reset: cmp_p and cmp_n both high where fire rises
let reset_fails = 0
let edge = 1
let edges = 0
while index > 0
  let index = index - 1
  let edges = edges + 10 - 2*mode[index]
end
while edge <= edges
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
meas tran top_p_min min v(xadc.top_p) from=125n to=$&t_stop
meas tran top_p_max max v(xadc.top_p) from=125n to=$&t_stop
meas tran top_n_min min v(xadc.top_n) from=125n to=$&t_stop
meas tran top_n_max max v(xadc.top_n) from=125n to=$&t_stop
let top_min_v = min(top_p_min, top_n_min)
let top_max_v = max(top_p_max, top_n_max)

* Power over the 8-bit frames of conversions 2 and 3, from cycle 35 to cycle 34
meas tran power8_avg avg power from=5125n to=15125n
let power8_uw = power8_avg*1e6

* Codes of each mode, and the first conversion after each change of mode
let codes8_error = 0
let codes10_error = 0
let change_error = 0
let index = 0
while index < conversions
  if mode[index] > 0.5
    let codes8_error = max(codes8_error, error[index])
  else
    let codes10_error = max(codes10_error, error[index])
  end
  if index > 0
    if abs(mode[index] - mode[index - 1]) > 0.5
      let change_error = max(change_error, error[index])
    end
  end
  let index = index + 1
end

let valid = 1
if top_min_v < -0.2
  echo "adc_modes: a top plate fell to $&top_min_v V, below -0.2 V"
  let valid = 0
end
if top_max_v > vdd_v + 0.2
  echo "adc_modes: a top plate rose to $&top_max_v V, above VDDA + 0.2 V"
  let valid = 0
end
if reset_fails > 0
  echo "adc_modes: cmp_p or cmp_n low at the end of a latch reset $&reset_fails times"
  let valid = 0
end
* An invalid run counts as a full-scale code error in both modes
if valid < 1
  let codes8_error = 256
  let codes10_error = 1024
  let change_error = 1024
end

echo "conversions = $&conversions"
echo "res8_low_ns = $&res8_low_at"
echo "res8_high_ns = $&res8_high_at"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "reset_fails = $&reset_fails"
echo "unresolved_conversions = $&stalls"
echo "power8_uw = $&power8_uw"
echo "codes8_error_lsb = $&codes8_error"
echo "codes10_error_lsb = $&codes10_error"
echo "mode_change_error_lsb = $&change_error"
.endc
.end

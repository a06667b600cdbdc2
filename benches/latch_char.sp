* latch_char: calibration against a 20 mV input offset, decision time, current and output levels
.include ../spice/odic_bias.spice
.include ../spice/odic_latch.spice

* v_in is the bench input of bit 2, v_full the opposite full-swing input of bit 1.
* A 20 mV source sits in series with inp through calibration and decisions.
.param v_in=0 v_full=-0.3 v_os=20m skip_cal=0
.param t_half=1125n t_end=1875n t_bit1=2250n t_bit2=2500n t_stop=2750n

* supplies and bias; the latch has its own supply for its current
vddl vdda_l 0 {vdd}
vddb vdda 0 {vdd}
vss vssa 0 0
ib vdda ibias 1u
xbias ibias vbp vbn_casc vdda vssa odic_bias

* preamplifier stand-in: 0.2 V common mode, 100 kOhm and 150 fF a side
vinp src_p 0 pwl(0 {0.2+v_os} {t_bit1} {0.2+v_os} {t_bit1+1n} {0.2+v_os+v_full/2}
+ {t_bit2} {0.2+v_os+v_full/2} {t_bit2+1n} {0.2+v_os+v_in/2})
vinn src_n 0 pwl(0 0.2 {t_bit1} 0.2 {t_bit1+1n} {0.2-v_full/2}
+ {t_bit2} {0.2-v_full/2} {t_bit2+1n} {0.2-v_in/2})
rinp src_p inp 100k
cinp inp 0 150f
rinn src_n inn 100k
cinn inn 0 150f

* sequencer: calibration from cycle 35, reset in cycles 10-12, two bit cycles of A and B.
* skip_cal=1 leaves out the second half, so the M3/M4 gates keep vbp.
va cal_a 0 pwl(0 {vdd} {t_half+skip_cal*(t_end-t_half)} {vdd} {t_half+skip_cal*(t_end-t_half)+1n} 0)
vb cal_fb 0 pwl(0 {vdd} {t_end} {vdd} {t_end+1n} 0)
vc fire 0 pwl(0 0 {t_bit1+125n} 0 {t_bit1+126n} {vdd} {t_bit2} {vdd} {t_bit2+1n} 0
+ {t_bit2+125n} 0 {t_bit2+126n} {vdd})

xdut inp inn outp outn vbp vbn_casc cal_a cal_fb fire vdda_l vssa odic_latch

* next stage
xlp_p outp_b outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp_n outp_b outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln_p outn_b outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln_n outn_b outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* copy of the first output stage for its trip point; keep its sizes equal to xo1p_p and xo1p_n
xtrip_p trip_out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip_n trip_out trip_in vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vtrip trip_in 0 0

.control
set num_threads=1
save v(outp) v(outn) v(fire) v(xdut.hg1) v(xdut.hg2) i(vddl) i(vddb) v(vdda) v(trip_in) v(trip_out)

* output trip point
dc vtrip 0.2 1.2 0.002
meas dc trip when v(trip_out)=v(trip_in)
set trip_v = "$&trip"

* offset without the second half (M3/M4 gates at vbp), then with the full calibration;
* each step is a full run, and bit 1 is a full-swing decision opposite to the expected one
alterparam skip_cal = 1
set lo_s = "-40e-3"
set hi_s = "0"
repeat 6
  let mid = ($lo_s + $hi_s)/2
  set mid_s = "$&mid"
  alterparam v_in = $mid_s
  if mid > 0
    alterparam v_full = -0.3
  else
    alterparam v_full = 0.3
  end
  reset
  tran 0.5n 2750n 0 1n
  meas tran vsup find v(vdda) at=10n
  meas tran outp_end find v(outp) at=2749n
  meas tran outn_end find v(outn) at=2749n
  if abs(outp_end - outn_end) < 0.5*vsup
    echo "unresolved decision at v_in = $mid_s"
    let vsup = unknown_vector_to_void_the_run
  end
  if outp_end < outn_end
    set hi_s = "$mid_s"
  else
    set lo_s = "$mid_s"
  end
end
let trip_mv = 1000*($lo_s + $hi_s)/2 + 20
set trip_uncal = "$&trip_mv"

alterparam skip_cal = 0
set lo_s = "-8e-3"
set hi_s = "8e-3"
repeat 7
  let mid = ($lo_s + $hi_s)/2
  set mid_s = "$&mid"
  alterparam v_in = $mid_s
  if mid > 0
    alterparam v_full = -0.3
  else
    alterparam v_full = 0.3
  end
  reset
  tran 0.5n 2750n 0 1n
  meas tran vsup find v(vdda) at=10n
  meas tran outp_end find v(outp) at=2749n
  meas tran outn_end find v(outn) at=2749n
  if abs(outp_end - outn_end) < 0.5*vsup
    echo "unresolved decision at v_in = $mid_s"
    let vsup = unknown_vector_to_void_the_run
  end
  if outp_end < outn_end
    set hi_s = "$mid_s"
  else
    set lo_s = "$mid_s"
  end
end
let trip_mv = 1000*($lo_s + $hi_s)/2 + 20
set trip_cal = "$&trip_mv"

echo "trip_pins_uncal_mv = $trip_uncal"
echo "trip_pins_cal_mv = $trip_cal"
let residual = $trip_cal - 20
echo "residual_offset_mv = $&residual"

* decision time for +-3.6 mV after an opposite full-swing decision, with supply current and HG levels
alterparam skip_cal = 0
alterparam v_in = 3.6e-3
alterparam v_full = -0.3
reset
tran 0.5n 2750n 0 1n
meas tran t_pos trig v(fire) val=0.9 rise=2 targ v(outp) val=0.9 fall=1 td=2620n
meas tran outn_pos find v(outn) at=2749n
meas tran idd_bits avg i(vddl) from=2250n to=2750n
meas tran idd_cal avg i(vddl) from=200n to=1875n
meas tran idd_bias avg i(vddb) from=200n to=1875n
meas tran hg1_reset find v(xdut.hg1) at=2624n
meas tran hg2_reset find v(xdut.hg2) at=2624n
meas tran hg_decided find v(xdut.hg2) at=2749n
let tres_pos = 1e9*t_pos
let idd_bits_ua = -1e6*idd_bits
let idd_cal_ua = -1e6*idd_cal
let idd_bias_ua = -1e6*idd_bias
let hg_reset = hg1_reset
if hg2_reset > hg1_reset
  let hg_reset = hg2_reset
end
let reset_window_mv = 1000*($trip_v - hg_reset)
let decided_window_mv = 1000*(hg_decided - $trip_v)
if outn_pos < 0.9
  echo "outn fell with outp"
  let tres_pos = unknown_vector_to_void_the_run
end
set tres_pos_v = "$&tres_pos"
set extra = ( "$&idd_bits_ua" "$&idd_cal_ua" "$&idd_bias_ua" "$&reset_window_mv" "$&decided_window_mv" "$&hg_reset" "$&hg_decided" )

alterparam v_in = -3.6e-3
alterparam v_full = 0.3
reset
tran 0.5n 2750n 0 1n
meas tran t_neg trig v(fire) val=0.9 rise=2 targ v(outn) val=0.9 fall=1 td=2620n
meas tran outp_neg find v(outp) at=2749n
let tres_neg = 1e9*t_neg
if outp_neg < 0.9
  echo "outp fell with outn"
  let tres_neg = unknown_vector_to_void_the_run
end
let t_resolve_ns = $tres_pos_v
if tres_neg > t_resolve_ns
  let t_resolve_ns = tres_neg
end
echo "t_resolve_pos_ns = $tres_pos_v"
echo "t_resolve_neg_ns = $&tres_neg"
echo "t_resolve_ns = $&t_resolve_ns"
echo "latch_current_bits_ua = $extra[1]"
echo "latch_current_cal_ua = $extra[2]"
echo "bias_current_ua = $extra[3]"
echo "output_trip_v = $trip_v"
echo "hg_reset_v = $extra[6]"
echo "hg_decided_v = $extra[7]"
echo "reset_window_mv = $extra[4]"
echo "decided_window_mv = $extra[5]"
.endc
.end

* cdac_steps: two odic_cdac halves through sampling, the MSB step and codes around the answer

.include ../spice/odic_tgate.spice
.include ../spice/odic_inbuf.spice
.include ../spice/odic_cdac.spice

* input at a code centre, in LSB from zero; the loop below runs +477.5 and -477.5
.param vin_lsb=477.5
.param lsb={3/1024}
.param vin={vin_lsb*lsb}
.param code={floor(vin_lsb + 512)}
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* supplies, reference and inputs
vdda vdda 0 {vdd}
vssa vssa 0 0
vrs vref_s 0 {vref}
rref vref_s vrefp 10
cref vrefp 0 100n
vrn vrefn 0 0
* VCM from the bench through 100 Ohm, decoupled with 100 nF at the macro
vcms vcm_s 0 {vcm}
rcm vcm_s vcm 100
ccm vcm 0 100n
vps inp_s 0 {vcm + vin/2}
vns inn_s 0 {vcm - vin/2}
rinp inp_s vinp 100
rinn inn_s vinn 100

* Control timing: top_cm falls at 500 ns, top_short at 625 ns and trk at 750 ns.
* Codes then change every 250 ns: 512, code, code + 1, 527, 528, and 512 held to the end.
vtcm top_cm_s 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vtsh top_short_s 0 pwl(0 {vdd} 625n {vdd} 626n 0)
vtrk trk_s 0 pwl(0 {vdd} 750n {vdd} 751n 0)

.subckt code_bit out k=0 vdd=1.8
vb out 0 pwl(0 {vdd*bit(512, k)} 1000n {vdd*bit(512, k)}
+ 1001n {vdd*bit(code, k)} 1250n {vdd*bit(code, k)}
+ 1251n {vdd*bit(code + 1, k)} 1500n {vdd*bit(code + 1, k)}
+ 1501n {vdd*bit(527, k)} 1750n {vdd*bit(527, k)}
+ 1751n {vdd*bit(528, k)} 2000n {vdd*bit(528, k)}
+ 2001n {vdd*bit(512, k)})
.ends code_bit

xs9 dac9 code_bit k=9 vdd={vdd}
xs8 dac8 code_bit k=8 vdd={vdd}
xs7 dac7 code_bit k=7 vdd={vdd}
xs6 dac6 code_bit k=6 vdd={vdd}
xs5 dac5 code_bit k=5 vdd={vdd}
xs4 dac4 code_bit k=4 vdd={vdd}
xs3 dac3 code_bit k=3 vdd={vdd}
xs2 dac2 code_bit k=2 vdd={vdd}
xs1 dac1 code_bit k=1 vdd={vdd}
xs0 dac0 code_bit k=0 vdd={vdd}

* control buffers as in the macro; the complement feeds the N half
xbtrk trk_s trk trk_b vdda vssa odic_inbuf
xbcm top_cm_s top_cm top_cm_b vdda vssa odic_inbuf
xbsh top_short_s top_short top_short_b vdda vssa odic_inbuf
xb9 dac9 d9 d9b vdda vssa odic_inbuf
xb8 dac8 d8 d8b vdda vssa odic_inbuf
xb7 dac7 d7 d7b vdda vssa odic_inbuf
xb6 dac6 d6 d6b vdda vssa odic_inbuf
xb5 dac5 d5 d5b vdda vssa odic_inbuf
xb4 dac4 d4 d4b vdda vssa odic_inbuf
xb3 dac3 d3 d3b vdda vssa odic_inbuf
xb2 dac2 d2 d2b vdda vssa odic_inbuf
xb1 dac1 d1 d1b vdda vssa odic_inbuf
xb0 dac0 d0 d0b vdda vssa odic_inbuf

* the two halves
xdacp top_p sub_p vinp vcm vrefp vrefn vrefn trk top_cm
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdda vssa odic_cdac
xdacn top_n sub_n vinn vcm vrefp vrefn vrefp trk top_cm
+ d9b d8b d7b d6b d5b d4b d3b d2b d1b d0b vdda vssa odic_cdac

* switches between the halves, as the clamps inside the DAC
xsht top_p top_short top_n vssa sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xshs sub_p top_short sub_n vssa sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* preamplifier input, estimated
cpp top_p 0 20f
cpn top_n 0 20f

.control
set num_threads=1
save v(top_p) v(top_n) v(sub_p) v(sub_n)

set side = pos
set top_low = 10
foreach value 477.5 -477.5
  alterparam vin_lsb = $value
  reset
  tran 0.1n 4800n 0 1n

  let diff = v(top_p) - v(top_n)
  meas tran d512_$side find diff at=995n
  meas tran dcode_$side find diff at=1245n
  meas tran dnext_$side find diff at=1495n
  meas tran d527_$side find diff at=1745n
  meas tran d528_$side find diff at=1995n
  meas tran tp0_$side find v(top_p) at=2250n
  meas tran tp1_$side find v(top_p) at=4750n
  meas tran tn0_$side find v(top_n) at=2250n
  meas tran tn1_$side find v(top_n) at=4750n
  meas tran tpmin_$side min v(top_p) from=751n to=2250n
  meas tran tpmax_$side max v(top_p) from=751n to=2250n
  meas tran tnmin_$side min v(top_n) from=751n to=2250n
  meas tran tnmax_$side max v(top_n) from=751n to=2250n
  meas tran spmin_$side min v(sub_p) from=751n to=2250n
  meas tran spmax_$side max v(sub_p) from=751n to=2250n
  meas tran snmin_$side min v(sub_n) from=751n to=2250n
  meas tran snmax_$side max v(sub_n) from=751n to=2250n

  * MSB step: last time the differential is off its final value by more than 0.1 LSB
  let lsb_v = (d528_$side - d512_$side)/16
  let settle_error = abs(diff - d512_$side)/abs(lsb_v)
  meas tran tsettle_$side when settle_error=0.1 cross=last from=751n to=995n

  let lsb_mv = lsb_v*1e3
  let atten = lsb_v/(3/1024)
  let err_mv = (dcode_$side + dnext_$side)/2*1e3
  let err_lsb = (dcode_$side + dnext_$side)/2/lsb_v
  let transition_ok = (dcode_$side lt 0) and (dnext_$side gt 0)
  let bridge_dnl_lsb = (d528_$side - d527_$side)/lsb_v - 1
  let settle_ns = (tsettle_$side - 750n)*1e9
  let top_min_v = min(tpmin_$side, tnmin_$side)
  let top_max_v = max(tpmax_$side, tnmax_$side)
  let sub_min_v = min(spmin_$side, snmin_$side)
  let sub_max_v = max(spmax_$side, snmax_$side)
  let leak_mv = max(abs(tp1_$side - tp0_$side), abs(tn1_$side - tn0_$side))*1e3

  echo "lsb_mv_$side = $&lsb_mv"
  echo "atten_$side = $&atten"
  echo "top_diff_err_mv_$side = $&err_mv"
  echo "top_diff_err_lsb_$side = $&err_lsb"
  echo "transition_ok_$side = $&transition_ok"
  echo "bridge_dnl_lsb_$side = $&bridge_dnl_lsb"
  echo "settle_ns_$side = $&settle_ns"
  echo "top_min_v_$side = $&top_min_v"
  echo "top_max_v_$side = $&top_max_v"
  echo "sub_min_v_$side = $&sub_min_v"
  echo "sub_max_v_$side = $&sub_max_v"
  echo "top_leak_mv_$side = $&leak_mv"
  if top_min_v lt $top_low
    set top_low = "$&top_min_v"
  end
  set side = neg
end

* lowest top plate of both input signs
echo "top_low_v = $top_low"
.endc

.end

* tgate_ron: odic_tgate on-resistance over the input range, unit and largest gate

.include ../spice/odic_tgate.spice

.param vdd=1.8

vdda vdda 0 {vdd}
vssa vssa 0 0

* 1 mV across each gate; the gate current comes back through its own source
vin a 0 0
vdu a bu 1m
vdm a bm 1m
xunit a bu vdda vdda vssa odic_tgate wn=0.42 wp=0.84
xmsb a bm vdda vdda vssa odic_tgate wn=8 wp=16

* one MIM unit at this corner, read from its admittance
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1

ac lin 1 1meg 1meg
let cu_f = imag(-i(vcu))/(2*pi*1e6)
let cunit = cu_f
* bottom-plate wiring estimates, as in odic_cdac
let cload_unit = cunit + 2.25e-15
let cload_msb = 32*cunit + 10e-15

dc vin 0 1.5 0.01
let ron_unit = 1m/abs(i(vdu))
let ron_msb = 1m/abs(i(vdm))
meas dc ru_max max ron_unit from=0.05 to=1.45
meas dc ru_at max_at ron_unit from=0.05 to=1.45
meas dc rm_max max ron_msb from=0.05 to=1.45
meas dc rm_at max_at ron_msb from=0.05 to=1.45
meas dc ru_mid find ron_unit at=0.75

let cunit_ff = ac1.cunit*1e15
let ron_max_kohm = ru_max/1e3
let ron_peak_v = ru_at
let tau_max_ns = ru_max*ac1.cload_unit*1e9
let msb_ron_max_kohm = rm_max/1e3
let msb_ron_peak_v = rm_at
let msb_tau_max_ns = rm_max*ac1.cload_msb*1e9
let ron_mid_kohm = ru_mid/1e3

echo "cunit_ff = $&cunit_ff"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_peak_v = $&ron_peak_v"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "tau_max_ns = $&tau_max_ns"
echo "msb_ron_max_kohm = $&msb_ron_max_kohm"
echo "msb_ron_peak_v = $&msb_ron_peak_v"
echo "msb_tau_max_ns = $&msb_tau_max_ns"
.endc

.end

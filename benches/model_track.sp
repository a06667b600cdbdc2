* model_track: R_on of the MSB's track gate over the input range, and its time constant
* Run by benches/model.py, which puts the corner's header and the cells in front of this text.
.include ../spice/odic_tgate.spice

vdda vdda 0 {vdd}

* 1 mV across the gate; its current comes back through its own source
vin a 0 0
vdm a bm 1m
xmsb a bm vdda vdda 0 odic_tgate wn=8 wp=16

* one MIM unit at this corner, read from its admittance
vcu cu 0 dc 0 ac 1
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1

ac lin 1 1meg 1meg
let cap_unit = imag(-i(vcu))/(2*3.14159265358979*1e6)
* the MSB's 32 units and its bottom-plate wiring estimate, as in odic_cdac
let cap_msb = 32*cap_unit + 10e-15
set cap_msb = "$&cap_msb"
echo "cap_unit_f = $&cap_unit"

dc vin 0.05 1.45 0.05
let ron = 1m/abs(i(vdm))
let tau = ron*$cap_msb
let points = length(tau)
echo "track_points = $&points"
let index = 0
while index < points
  let volts = v(a)[index]
  let seconds = tau[index]
  echo "track_v_$&index = $&volts"
  echo "track_tau_s_$&index = $&seconds"
  let index = index + 1
end
.endc
.end

* model_dac: weights of both DAC halves at the top plates, top capacitance and driver poles
* Run by benches/model.py, which puts the corner's header and the cells in front of this text.
.include ../spice/odic_adc.spice
.include ../spice/odic_cdac.spice

* Supplies, references and bias, stiff so that only the macro sets the poles
vvdda vdda 0 {vdd}
vvrefp vrefp 0 {vref}
vvrefn vrefn 0 0
vvcm vcm 0 {vcm}
vvinp vinp 0 {vcm}
vvinn vinn 0 {vcm}
iibias 0 ibias 1u

.csparam vdd_value = {vdd}

* Hold state: top plates floating, latch in reset, code 512 on the bits
vtrk trk 0 0
vtcm top_cm 0 0
vtsh top_short 0 0
vcala cal_a 0 0
vcalf cal_fb 0 0
vfire fire 0 0
vd9 dac9 0 {vdd}
vd8 dac8 0 0
vd7 dac7 0 0
vd6 dac6 0 0
vd5 dac5 0 0
vd4 dac4 0 0
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0

* 10-bit path
vmode8 mode8 0 0

xadc vdda 0 vrefp vrefn vcm vinp vinn ibias
+ trk top_cm top_short cal_a cal_fb fire mode8
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_p cmp_n odic_adc

* The floating top plates and sub nodes are held near VCM through 1 GOhm, where a conversion
* keeps them, so the operating point does not rest on leakage. At 100 kHz the ties move the
* weights by under 1e-6.
rtie_tp xadc.top_p vcm 1g
rtie_tn xadc.top_n vcm 1g
rtie_sp xadc.sub_p vcm 1g
rtie_sn xadc.sub_n vcm 1g

* Test currents into each bottom plate and each top plate
ipb9 0 xadc.xdacp.b9 dc 0
ipb8 0 xadc.xdacp.b8 dc 0
ipb7 0 xadc.xdacp.b7 dc 0
ipb6 0 xadc.xdacp.b6 dc 0
ipb5 0 xadc.xdacp.b5 dc 0
ipb4 0 xadc.xdacp.b4 dc 0
ipbs 0 xadc.xdacp.bs dc 0
ipb3 0 xadc.xdacp.b3 dc 0
ipb2 0 xadc.xdacp.b2 dc 0
ipb1 0 xadc.xdacp.b1 dc 0
ipb0 0 xadc.xdacp.b0 dc 0
ipbz 0 xadc.xdacp.bz dc 0
inb9 0 xadc.xdacn.b9 dc 0
inb8 0 xadc.xdacn.b8 dc 0
inb7 0 xadc.xdacn.b7 dc 0
inb6 0 xadc.xdacn.b6 dc 0
inb5 0 xadc.xdacn.b5 dc 0
inb4 0 xadc.xdacn.b4 dc 0
inbs 0 xadc.xdacn.bs dc 0
inb3 0 xadc.xdacn.b3 dc 0
inb2 0 xadc.xdacn.b2 dc 0
inb1 0 xadc.xdacn.b1 dc 0
inb0 0 xadc.xdacn.b0 dc 0
inbz 0 xadc.xdacn.bz dc 0
itop_p 0 xadc.top_p dc 0
itop_n 0 xadc.top_n dc 0

.control
set num_threads=1
let f_weight = 100e3
let two_pi = 2*3.14159265358979
set f_weight = "$&f_weight"

* Each weight is the top plates' differential share of a test voltage on one bottom plate,
* so the references and the shared drivers take no part in it. About 2 % of a P plate's
* share reaches top_n through the preamplifier's input pair and tail, alike for every plate,
* and the differential share is what the comparator sees.
let polarity_p = 1
let polarity_n = -1
foreach side p n
  foreach plate b9 b8 b7 b6 b5 b4 bs b3 b2 b1 b0 bz
    alter i$side$plate acmag = 1
    ac lin 1 $f_weight $f_weight
    let weight = const.polarity_{$side}*real((v(xadc.top_p) - v(xadc.top_n))/v(xadc.xdac{$side}.$plate))
    echo "weight_{$side}_$plate = $&weight"
    alter i$side$plate acmag = 0
    destroy
  end
end

* Top capacitance from a test current
alter itop_p acmag = 1
alter itop_n acmag = 1
ac lin 1 $f_weight $f_weight
let cap_top_p = -1/(two_pi*$f_weight*imag(v(xadc.top_p)))
let cap_top_n = -1/(two_pi*$f_weight*imag(v(xadc.top_n)))
echo "cap_top_p_f = $&cap_top_p"
echo "cap_top_n_f = $&cap_top_n"
alter itop_p acmag = 0
alter itop_n acmag = 0
destroy

* Driver poles: the P half pulled up through its pfets (code 1023) and down through its
* nfets (code 0), from where the top plate's response falls to 1/sqrt(2)
alter vvrefp acmag = 1
foreach bit 8 7 6 5 4 3 2 1 0
  alter vd$bit dc = $&vdd_value
end
ac dec 20 1meg 100g
let response = mag(v(xadc.top_p))
let edge = response[0]/sqrt(2)
meas ac f_up when response=edge fall=1
let tau_up = 1/(two_pi*f_up)
echo "tau_dac_up_s = $&tau_up"
destroy
alter vvrefp acmag = 0
alter vvrefn acmag = 1
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vd$bit dc = 0
end
ac dec 20 1meg 100g
let response = mag(v(xadc.top_p))
let edge = response[0]/sqrt(2)
meas ac f_down when response=edge fall=1
let tau_down = 1/(two_pi*f_down)
echo "tau_dac_down_s = $&tau_down"
.endc
.end

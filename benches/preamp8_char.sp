* preamp8_char: odic_preamp8 gain, bandwidth, operating point, noise and recovery

.include ../spice/odic_preamp8.spice

* supplies, the bias diode on its own so the DUT supply reads the tail alone
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vssa vssa 0 0

* bench vbp: 1 uA into two bias units in parallel
ibias vbp 0 1u
xb1 vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential drive: vd is the differential input, 1 kOhm a side
vd d 0 dc 0 ac 1
ep srcp 0 vol='{vcm} + 0.5*v(d)'
en srcn 0 vol='{vcm} - 0.5*v(d)'
rsp srcp inp 1k noisy=0
rsn srcn inn 1k noisy=0

xdut inp inn outp outn vbp vdda vssa odic_preamp8

* latch input gates
clp outp 0 35f
cln outn 0 35f

.control
set num_threads=1
save all @m.xdut.xt1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xt1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]

* operating point at balance
op
let out_cm_v = (v(outp) + v(outn))/2
let tail_ua = -i(vdda)*1e6
let tail_headroom_v = v(vdda) - 0.2 - v(xdut.tail)
let tail_vsd_v = v(vdda) - v(xdut.tail)
let out_offset = v(outp) - v(outn)
echo "out_cm_v = $&out_cm_v"
echo "tail_ua = $&tail_ua"
echo "tail_headroom_v = $&tail_headroom_v"
echo "tail_vsd_v = $&tail_vsd_v"
set offset_v = "$&out_offset"
let tail_sat_margin_v = abs(@m.xdut.xt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xt1.msky130_fd_pr__pfet_01v8[vdsat])
let pair_sat_margin_v = abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "tail_sat_margin_v = $&tail_sat_margin_v"
echo "pair_sat_margin_v = $&pair_sat_margin_v"

* gain and bandwidth
ac dec 50 1k 10g
let vod = mag(v(outp) - v(outn))
let cin = imag((v(srcp) - v(inp))/1k/v(inp))/(2*pi*real(frequency))*1e15
meas ac gain_lf find vod at=1k
let g3 = gain_lf/sqrt(2)
meas ac f3db when vod=g3
let tau_ns = 1e9/(2*pi*f3db)
let vos_mv = $offset_v/gain_lf*1e3
echo "gain = $&gain_lf"
echo "tau_ns = $&tau_ns"
echo "vos_mv = $&vos_mv"
meas ac cin_ff find cin at=1meg
let vd_final = 1.5e-3 - vos_mv*1e-3
set vd_final = "$&vd_final"
set gain_v = "$&gain_lf"

* noise over 1 kHz to 10 GHz, referred through the low-frequency gain
noise v(outp,outn) vd dec 20 1k 10g 1
setplot noise2
let vn_in_uv = onoise_total/$gain_v*1e6
echo "vn_in_uv = $&vn_in_uv"

* recovery from a full-scale input of the opposite sign, ending 1.5 mV past the offset
alter @vd[pwl] = [ 0 -1.38 100n -1.38 101n $vd_final 1.1u $vd_final ]
tran 0.1n 1.1u
let vo = v(outp) - v(outn)
meas tran vo_final find vo at=1.09u
let v10 = 0.9*vo_final
meas tran t_sign when vo=0 rise=1 td=100n
meas tran t_10 when vo=v10 rise=1 td=100n
let recover_sign_ns = (t_sign - 100n)*1e9
let recover_10pct_ns = (t_10 - 100n)*1e9
let recover_final_mv = vo_final*1e3
echo "recover_sign_ns = $&recover_sign_ns"
echo "recover_10pct_ns = $&recover_10pct_ns"
echo "recover_final_mv = $&recover_final_mv"
.endc

.end

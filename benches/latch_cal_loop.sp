* latch_cal_loop: loop gain of the calibration loop in its second half, broken at S_FB of side 1
.include ../spice/odic_bias.spice
.include ../spice/odic_latch.spice

* supplies and bias
vdd vdda 0 {vdd}
vss vssa 0 0
ib vdda ibias 1u
xbias ibias vbp vbn_casc vdda vssa odic_bias

* preamplifier stand-in, both sides at 0.2 V
vcm cm 0 0.2
rinp cm inp 100k
cinp inp 0 150f
rinn cm inn 100k
cinn inn 0 150f

* controls, first half of calibration until the .control block changes them
va cal_a 0 {vdd}
vb cal_fb 0 {vdd}
vc fire 0 0

xdut inp inn outp outn vbp vbn_casc cal_a cal_fb fire vdda vssa odic_latch

* next stage
xlp_p outp_b outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlp_n outp_b outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xln_p outn_b outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln_n outn_b outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* held nodes of the second half through 1 GOhm, far above the 1e-12 S junction gmin.
* The M3/M4 gates follow HG with the first-half voltage across C_FB, which closes the loop
* at DC only, so the operating point cannot drift off its high-gain HG node.
vh_g3 off_g3 0 0
vh_g4 off_g4 0 0
eh_g3 h_g3 off_g3 xdut.hg1 0 1
eh_g4 h_g4 off_g4 xdut.hg2 0 1
vh_g11 h_g11 0 0
vh_g12 h_g12 0 0
rh_g3 xdut.g3 h_g3 1e9
rh_g4 xdut.g4 h_g4 1e9
rh_g11 xdut.g11 h_g11 1e9
rh_g12 xdut.g12 h_g12 1e9
eh_fb2 h_fb2 0 xdut.hg2 0 1
rh_fb2 xdut.fb2 h_fb2 1e9

* loop break: S_FB gate pulled low, test source on the C_FB plate of side 1
vbreak brk 0 0
.model swbreak sw vt=0.5 vh=0.1 ron=1 roff=1e15
sbrk xdut.sfb 0 brk 0 swbreak
vt tst 0 dc 0 ac 1
stst xdut.fb1 tst brk 0 swbreak

* HG1 keeps its load: a copy of C_FB in series with two M3 units, and both wire estimates
xrep_c rep hg1_rep sky130_fd_pr__cap_mim_m3_1 w=14 l=14
vrep_hg xdut.hg1 hg1_rep 0
xrep_a d_rep rep vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_b d_rep rep vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrep_d d_rep 0 0
rrep rep h_g3 1e9
crep_g3 rep 0 2f
crep_fb hg1_rep 0 3f

.control
set num_threads=1

* first half
op
let g3_op = v(xdut.g3)
let g4_op = v(xdut.g4)
let g11_op = v(xdut.g11)
let g12_op = v(xdut.g12)
let hg1_op = v(xdut.hg1)
let hg2_op = v(xdut.hg2)
let src1_op = v(xdut.src1)
echo "first half: hg1 $&hg1_op g3 $&g3_op g11 $&g11_op src1 $&src1_op"
set hg1_first = "$&hg1_op"

* second half, loop broken
let off3 = g3_op - hg1_op
let off4 = g4_op - hg2_op
alter vh_g3 dc = $&off3
alter vh_g4 dc = $&off4
alter vh_g11 dc = $&g11_op
alter vh_g12 dc = $&g12_op
alter vt dc = $&hg1_op
alter vrep_d dc = $&src1_op
alter va dc = 0
alter vbreak dc = 1
op
let hg1_shift_mv = 1000*(v(xdut.hg1) - $hg1_first)
echo "hg1_shift_mv = $&hg1_shift_mv"
if abs(hg1_shift_mv) > 50
  echo "second-half operating point has moved: HG1 off by more than 50 mV"
  let hg1_shift_mv = unknown_vector_to_void_the_run
end

ac dec 50 100k 10g
let loop = -v(xdut.hg1)/v(xdut.fb1)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_low_db find loop_db at=100k
meas ac gain_high_db find loop_db at=10g
meas ac f_cross when loop_db=0 cross=1
meas ac phase_cross find loop_deg when loop_db=0 cross=1
* a failed meas leaves its vector undefined, and this line then stops the run with an error
let meas_read = gain_low_db + gain_high_db + f_cross + phase_cross
let phase_margin_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6
echo "crossover_mhz = $&crossover_mhz"
if (gain_low_db < 20) | (gain_high_db > -10)
  echo "loop gain does not cross 0 dB once inside the sweep"
  let phase_margin_deg = -1
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

* known_loop: a two-pole loop with a known gain, opened as latch_cal_loop opens S_FB
* T(s) = gm R1/(1 + s R1 C1) * Z2/(Ro + Z2), with Z2 = R2 || C2 on the load side x

* forward path: transconductor into R1 || C1, buffer, source resistance Ro
g1 n1 0 x 0 1m
r1 n1 0 100k
c1 n1 0 1p
e1 n2 0 n1 0 1
ro n2 y 10k

* load side
r2 x 0 1Meg
c2 x 0 0.1p

* injection as in the bench: x is the load side, y the driving side
vinj x y dc 0 ac 0
iinj 0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
alter @vinj[acmag] = 1
ac dec 50 100k 10g
wrdata inject_voltage.txt v(x) v(y)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 100k 10g
wrdata inject_current.txt i(vinj)
.endc
.end

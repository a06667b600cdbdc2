Design failures
===============

Each entry is a failure met while the first circuit was designed, with its
cause and the fix now in the design. Figures come from the design benches
named, at the corner given.

Bridge capacitor rounded
------------------------

The bridge was first drawn at 4.16 um a side, a rounding of the plate size
that gives (16 + 0.21)/15 units once the kit's dw of 0.15 um is added to
each side, with 0.21 unit of wire and switch load on the sub node.
``cdac_steps`` showed the sub array's weight off by the rounding. The
bridge is now 4.165 x 4.165 um, the value the sizing gives.

LVT sub-node switches leak
--------------------------

The sub-node switches were first LVT for a low R_on. ``cdac_steps`` at
ff_hot showed about seven times the leakage of regular-Vt devices of the
same size. They still pass the 0.25 LSB budget over a conversion, so they
stay LVT for now, and the leakage crossing at ff, 85 C, 1.62 V is on the
pending list.

Top plate dips when tracking stops
----------------------------------

An early ``adc_codes`` run at ss_cold showed the top plates dipping to
-0.13 V at the falling edge of ``trk``, when the bottom plates leave the
inputs. That is inside the -0.2 V bound that the bench checks, so no
change was made for it. The sign-off run of the results table gives
-0.074 V at ss_cold.

Preamplifier tail out of headroom
---------------------------------

With L = 1 to 1.2 um the input pair's |Vth| left the tail pfet too little
V_SD at ss, -40 C, 1.62 V. The pair is now L = 0.65 um, which leaves about
0.12 V of tail headroom there.

Preamplifier offset too large
-----------------------------

A 16 um2 input pair gave a 3.9 mV sigma of preamplifier offset, so three
sigma alone came near the specification's 12 mV. The pair is now 41.6 um2 a
side, four fingers of 16/0.65, for about 2.4 mV sigma.

Sub node below ground
---------------------

At +1.4 V input all 16 sub units tracked 1.45 V, so when their bottom plates
went to 0 V the sub node fell to about -0.65 V and its off nfets conducted.
Only the main array samples now: a 64th main unit tracks the input and goes
to VCM after tracking, and the sub array's bottom plates sit at VCM while
tracking. ``cdac_steps`` shows the lowest sub node at about -15 mV at tt and
ss_cold.

Crossover current in calibration
--------------------------------

At ff_hot the latch drew 11.9 uA in calibration, far over the power budget.
The high-gain nodes sit near the first output stage's trip point while the
loop is closed, so both its devices conducted. The first output stage is
now held low on ``cal``, which leaves the calibration current at 3.69 uA.

Reset window short at ss_cold
-----------------------------

``latch_char`` gave a 119 mV window between the reset level and the output
stage's trip point at ss_cold, under the 150 mV that the design keeps. The
trip nfet is now L = 4 um, which lifts the trip point.

Bench vectors lost between analyses
-----------------------------------

``let`` vectors made after one analysis vanished when the next analysis made
a new plot, so later ``meas`` lines and prints used missing values and the
run was voided. The benches now carry a figure across plots as a string
variable and print from it.

Noise bench without differential gain
-------------------------------------

The first ``comparator_noise`` ran ``.noise`` from 1 kHz in the state before
``fire``. The 1 GOhm resistors that hold the stored nodes put a pole near
400 Hz, which is not negligible at 1 kHz, and before S_DIFFMD closes the
halves of the latch's input pair are source followers with no differential
gain, so the input-referred figure was meaningless. The bench now sweeps from
10 kHz and runs three states: the first half of calibration, the second half
with the stored gates held, and the decision state with S_DIFFMD closed. The
stored terms are referred to the input through the calibration's own gains.

Supply current rings in whole-converter runs
--------------------------------------------

Under ngspice's default trapezoidal integration the supply current of
``adc_codes`` alternates in sign at every time step after each decision.
Averages are unaffected: the deck that ``signoff sim signoff/odic.toml
adc_codes --corner tt`` wrote gives 17.53 uW as it is and 17.51 uW with
``method=gear`` added to its options, with the same codes. The power row
keeps the faster trapezoidal run, but any plot of a current or of a settling
edge is taken from a run with ``method=gear``.

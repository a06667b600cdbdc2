Design failures
===============

Each entry is a failure met while the circuit was designed and the comparator
drawn, with its cause and the fix now in the design. Figures come from the design benches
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
stay LVT. At the leakiest crossing (ff, 85 C, 1.62 V) the drift is 0.06 LSB
and ``adc_codes`` gets all eight codes exact out to codes 3 and 1020 (Crossings
and mismatch, Results).

Top plate dips when tracking stops
----------------------------------

An early ``adc_codes`` run at ss_cold showed the top plates dipping to
-0.13 V at the falling edge of ``trk``, when the bottom plates leave the
inputs. That was inside the -0.2 V bound that the testbench holds, so no
change was made for it then. At the crossing of ss, -40 C and 1.98 V the
same edge took the top plates to -0.295 V in ``cdac_steps`` and to
-0.236 V in ``adc_codes``, which voided that run although its codes were
right. The main bits going low reach VREFN through their nfet drivers
before the 0.125 um a unit pfet drivers can hold the other bits at VREFP,
and the floating top plate undershoots. The main bits' pfet drivers are now
0.25 um a unit (8 um for the MSB, whose NAND gate grew to 1.68 um), which
gives -0.081 V in ``cdac_steps`` and -0.058 V in ``adc_codes`` there. The
cost is a higher rise on the opposite edge, 1.737 V at ss, 85 C, 1.62 V,
83 mV under the VDDA + 0.2 V bound. ``signoff/cdac_crossing.toml`` keeps
the crossing as a row of its own.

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
trip nfet went to L = 4 um, which lifts the trip point. When the comparator
was drawn, that nfet's gate was a large load on the high-gain node, so it is
now L = 2 um; ``latch_char`` gives a 191 mV window at ss_cold and 201 mV at
ff_hot with it.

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
adc_codes --corner tt`` wrote gave 17.53 uW as it is and 17.51 uW with
``method=gear`` added to its options, with the same codes, and on the
present macro ``make gear`` gives 20.55 uW and 20.53 uW (2026-12-25). The
power row keeps the faster trapezoidal run, but any plot of a current or of
a settling edge is taken from a run with ``method=gear``.

Drawn comparator slow and offset
--------------------------------

The first drawing of the comparator passed DRC and LVS, but its extracted
netlist took 274.7 ns and 82.6 ns to resolve 1.5 mV after a full-scale
decision of either sign at ss_cold, against 29.8 ns and 27.8 ns for the
schematic and the 60 ns limit. Two probes on copies of the extracted deck
split the causes. With every coupling capacitor between two signal nets
moved to ground, both signs took about 55 ns, so the unequal coupling of the
two halves left an offset that the 1.5 mV input had to overcome, and the
wire load alone nearly doubled the decision time. Taking away the wiring of
one net pair at a time pointed at the high-gain nodes, which ran 53 um to
the output stages in the far logic row, at src1 and src2, which ran 72 um
side by side with 8.9 fF between them, and at g7 and g8, whose steps at
``fire`` differed between the halves.

The latch is drawn again about its axis: S_DIFFMD stands on the axis, with
the device of each pair that had no mirror image split into two halves
either side of it (the narrow nfet and the wide pfet of S_DIFFMD, and S_AUX
as two switches in series), and each matched switch next to its twin. The
channel tracks that both halves use span both halves alike. Each output
stage's first gate sits under the high-gain drain of S_SC, so the high-gain
node drops to it through the rows instead of running out to the logic, and
that gate is shorter (see the reset window above). ``signoff run
signoff/comparator.toml`` gives 43.3 ns at ss_cold on the extracted cell.

Held cascode gates follow the loop
----------------------------------

With the comparator drawn again, ``latch_cal_startup`` on the extracted
cell gave a 2.23 mV spread of the held M3 and M4 gates at ff_hot, against
the 1 mV limit (0.79 mV at tt and 0.76 mV at ss_cold; the schematic gives
0.15 mV). Which rail C_FB and the M3 gate start from sets the charge on the
floating M3 gate, and so where HG, SRC and FB settle: 0.19 V apart between
the starts, against 0.10 V on the schematic. g11 and g12 hold through that
second half of the calibration, and 0.6 fF of wiring from src1, fb1 and hg1
moved g11 by about 1.2 mV between the starts, which the loop then cancels with
the M3 gate. On a copy of the extracted deck, taking those capacitors away
gave 0.24 mV, and 10 x 10 um holds instead of 6 x 6 um alone gave 1.1 mV.

A narrow VSSA line now runs in the free channel track between the source
tracks and the g11/g12 track, which takes the coupling from src1 from 0.23
to 0.08 fF, and the holds are 10 x 10 um. ``latch_cal_startup`` gives
0.36, 0.37 and 0.82 mV at tt, ss_cold and ff_hot. The bigger holds move the
latch's residual offset against its 20 mV test offset in ``latch_char``
(schematic) at ff_hot from -0.69 mV at 6 x 6 um to -1.06, -1.31 and
-1.44 mV at 8, 10 and 12 um, past the 1 mV latch budget of the
architecture; that miss stays in ``signoff/pending``. The ``comparator_offset``
row, which holds that residual with mismatch, stays at -4.01 to 3.73 mV
against ±12 mV.

Preamplifier noise bench lost its resistor terms
------------------------------------------------

After the preamplifier's loads became the kit's res_high_po_0p35 devices,
``preamp_char`` ended in an ngspice error: it summed the noise of resistor
instances that the kit's subcircuit names differently (``x0.rbody`` and
``x0.rhead`` inside each load), so the vectors did not exist. The bench
now sums those terms, and gives 76.6 uV of the 129.9 uV input-referred
noise at tt from the loads.


Preamplifier slow out of the first comparison
---------------------------------------------

``dac_settling`` on the extracted comparator gave a residue of 0.134 LSB at
the fire instant of the bit-8 trial at ss_cold, against the 0.1 LSB that
the design holds (0.061 at tt, 0.022 at ff_hot). The schematic gives
0.019 LSB there. The bit-9 trial leaves the preamplifier clipped at about
±380 mV, and it has the 125 ns of the next A phase to come back. Extraction
adds about 38 fF of wiring to each preamplifier output (13 fF to VSSA, 12 fF
to the tail and 4 fF between them) on top of the 105 fF that C_L was sized
for, so the output pole went from 15 to 20 ns at ss_cold. The top plates
had settled to within 0.002 LSB by then, so the bit drivers were not the
cause.

C_L is now 5 x 5 um instead of 6 x 6 um, which gives the wiring back.
``dac_settling`` gives 0.047 LSB at ss_cold, ``comparator_noise`` at ff_hot
goes from 193.7 to 195.0 uV rms, and ``comparator_resolve`` from 43.3 to
41.1 ns at ss_cold. A tail of 8 units with shorter loads would have given
more margin for 1 uA more and less tail headroom at ss cold.

DAC weights read one side at a time
-----------------------------------

The model bench first read each bottom plate's weight on its own side's top
plate alone. A test signal on a P-side plate also reaches top_n, at about
2 % of its weight on top_p, through the preamplifier's input pair and its
tail, and the references that the first version drove are shared by both
halves, so the per-side reading mixed the two. ``benches/model_dac.sp`` now
drives one bottom plate at a time with a test current and reads the
differential response of the two top plates, which is what the comparator
decides on.

Model ramp short of a wrong DAC span
------------------------------------

With the planted two-unit bridge the DAC's span grows by about 11 LSB, and
a ramp that ran only 2 LSB past full scale never reached code 1023, so the
model bench stopped with an error and gave no SNDR, which does not count as
catching the fault. The ramp now runs 16 LSB past both ends, and the fault
gives 378 missing codes and 43.9 dB at tt.

Model slow on a moving input
----------------------------

In cycle 12 the top plates float while the bottom plates still track the
input, and the model stepped the preamplifier there with the bit drivers'
65 ps pole, so 4096 conversions of the tone took 5.5 s. The step follows
that pole only while a DAC step is still settling, and the tone takes
0.5 s with the same codes.

Routed sequencer failed Magic's DRC
-----------------------------------

The first routed sequencer gave 52 errors in Magic's full DRC, two of rule
licon.8a in each of the 26 clkdlybuf4s15_1 hold buffers. The flow's platform
merges its own copy of the cells' GDS, which is older than the kit's
(buf_16 has the same fault in it). ``flow/config.mk`` now merges the kit's
``sky130_fd_sc_hd.gds`` instead, and Magic's DRC gives no error and netgen
matches the routed netlist.

Sequencer's setup slack near zero
---------------------------------

With SETUP_SLACK_MARGIN at 0.1 ns the slow corner (ss, -40 C, 1.60 V, 5 %
derate) left 0.16 ns of setup slack, on a path into an output that the flow
had given a clkdlybuf4s15_2 of 0.56 ns. A margin of 0.5 ns made the repair
size that cell to buf_4, and the slack is 0.43 ns. The clock and the derate
are unchanged.

Sequencer power from its ports alone
------------------------------------

The first power figure took its activity from a VCD that dumped only the
block's 33 ports, so OpenSTA gave every inner pin its default activity and
reported 118 uW. ``flow/activity_tb.sv`` dumps every level of the routed
netlist, all 1477 pins are annotated, and the figure is 35 uW.

Waveform copy wrote no data
---------------------------

The first gear copy of ``adc_codes`` for the conversion plot computed its
window from ``let all = length(time)``, and ngspice gave a vector of zeros
without an error, since ``all`` names every vector in its control language.
The index slices came out empty and ``wrdata`` wrote no file. The vector is
now ``time_points``, and ``tools/conversion_waves.py run`` fails when the
data file or its point count is missing.

Latch output window hidden by a stale copy
------------------------------------------

``latch_char`` finds the trip point of the latch's first output stage on a
copy of that stage, and the copy kept the nfet at L = 4 um after the latch
went to L = 2 um. The latch's comment then claimed 0.16 V between the reset
HG and the trip at ss cold, but with the copy corrected the window was
0.137 V at ss_cold, 0.138 V at ff_hot and 0.140 V at tt, against the 0.15 V
that the output stage needs. A higher trip costs decision time, since the
deciding HG must rise further. The first fix, both first-stage nfets at
L = 3 um, gave windows of 0.156 V or more but loaded HG, and the crossings
run put comparator_resolve at 60.4 ns at ss, 85 C, 1.62 V against 60 ns
(52.8 ns before). The pull-up pfets went to L = 1.5 um instead, with the
nfets back at L = 2 um: the reset window is 0.162, 0.173 and 0.170 V at
ss_cold, ff_hot and tt and 0.154 V at the worst crossing (ff, -40 C,
1.62 V), the decided window 0.256 V or more, and comparator_resolve on the
extracted comparator 42.8 ns at ss_cold and 55.7 ns at ss, 85 C, 1.62 V
(a pfet at L = 1 um gave 61.0 ns there). ``tests/run_tests.sh`` now fails
if the copy's sizes differ from the latch's. Runs on copies of the project:
``signoff sim signoff/odic.toml latch_char --corner ss_cold,ff_hot,tt``, the
same on ``sweeps/crossings.toml`` at the six crossings, ``signoff run
signoff/comparator.toml`` and ``signoff sim sweeps/crossings.toml
comparator_resolve --corner ss_hot_1v62,ss_cold_1v98``.

Latch calibration leaves a gain error
-------------------------------------

``latch_char`` leaves -1.31 mV of its 20 mV test offset at ff_hot, and the
residual scales with the offset: -0.69 mV for 10 mV, -2.44 mV for 40 mV and
+1.31 mV for -20 mV. After calibration the two branches carry unequal
currents (0.88 and 1.18 uA at ff_hot for 20 mV), so any step that is alike
on both sides moves SRC1 - SRC2. Copies of the latch with one group of
switches at a time made ideal split it into terms, in mV at the latch input
at ff_hot, ss_cold and ss, -40 C, 1.98 V: the opening of S_FB, which steps
both held M3/M4 gates by -16 to -38 mV and raises the branch currents by
about 40 %, gives -3.0, -2.1 and -3.4; the narrow S_DIFFMD, whose pfets
pull SRC down by about 30 mV at every decision, gives +1.3, +2.4 and +1.9;
every other switch together gives under 0.6, and the loop's finite gain,
M1's output resistance and the change of loads about 0.3. The figure is
two large terms of opposite sign that nearly cancel.

Three changes were tried on copies, none adopted:

1. Half-channel dummies on S_FB (gated by cal_n) and on the narrow S_DIFFMD:
   +0.31, +0.06 and +0.06 mV at those three corners, but -1.06 mV at tt
   and at ss, 85 C, 1.62 V. Drawn, it kept DRC and LVS clean and slowed
   comparator_resolve to 53.4 ns at ss_cold.
2. 10 x 10 um holds from the M3/M4 gates to VDDA, which cut the S_FB step
   about six times, with the S_DIFFMD dummies: -0.69, +0.06 and -1.06 mV.
3. The S_FB dummies with the narrow S_DIFFMD resized so that its nfet and
   pfets inject alike (nfet 1.26 um, pfets 0.42 um): +0.44, +0.56 and
   +0.31 mV, and every comparator row still met when drawn, but +1.94 mV at
   ff, -40 C, 1.62 V.

The bench ``latch_share`` measures how much of an offset at the latch's
input survives calibration: it draws 100 nA from the 10-bit
preamplifier's P output, about 10 mV at the latch input, and searches the
comparator's offset with and without it. On the drawn comparator it keeps
32.8 % at ss_cold and 25.2 % at ff_hot, where the schematic keeps 0.7 % and
8.4 %. ``latch_share_groups`` reruns it on the schematic with the drawn
cell's wiring capacitance added back a group of nets at a time (all but the
64 capacitors on the load resistors' inner nodes, which the schematic does
not have), which gives, at ss_cold and ff_hot:

.. list-table::
   :header-rows: 1

   * - Wiring added to the schematic
     - ss_cold (%)
     - ff_hot (%)
   * - none
     - 0.7
     - 8.4
   * - all of it
     - 34.1
     - 25.9
   * - all but two couplings
     - 4.6
     - 16.2
   * - g11-g3 and g12-g4 alone (2.3 fF a side)
     - 27.3
     - 21.8
   * - g7 and g8 to srst and srst_n alone
     - 15.8
     - 19.9

Two couplings carry most of it. After calibration the two branches hold
unequal currents, so a step that is alike on both sides turns into a
differential error in proportion to the offset being cancelled. The held
cascode gates g11 and g12 fall to VSSA from unequal levels when
calibration ends and step the held M3/M4 gates through about 2.3 fF each.
The held M7/M8 gates see srst through 0.86 fF and srst_n through 0.67 fF,
and the two lines switch in opposite directions at every fire, so the
difference steps both gates alike.

A fourth attempt mended both in the layout: a grounded met4 line between
each held cascode gate and the M3/M4 gate drop (2.40 to 0.25 fF), a
grounded track between srst and the g7/g8 track, and the S_SC dummy's g7
strips joined to S_SC's on met1 at the far end of the diffusion, so that
only one strip rises (0.32 and 0.35 fF to srst and srst_n). The share fell to 4.9 % at ss_cold and 11.6 %
at ff_hot, with DRC and LVS clean, but the decision slowed, since the
unequal step had been pulling the held gates down at every fire:
comparator_resolve went from 44.5 to 49.7 ns at ss_cold and from 58.8 to
73.2 ns at ss, 85 C, 1.62 V, past 60 ns at that crossing. That layout is
not drawn, and the latch's 1 mV budget stays open in ``signoff/pending``.
The comparator's offset row, which includes all of this under mismatch,
holds within a third of its ±12 mV limit. Runs: ``make latch-share``
(extracted and group figures), and ``signoff sim sweeps/crossings.toml
comparator_resolve --corner ss_hot_1v62`` on both layouts, all
2026-12-25.

8-bit pair's well on its tail
-----------------------------

The 8-bit preamplifier was first drawn like the 10-bit one, its input pair's
well tied to its tail. On the extracted comparator at ss_cold,
``comparator_resolve`` in 8-bit mode took the small decision after the
negative full-scale one 264 ns after fire, and the other small decision never
came. After a full-scale input the tail sits about 0.7 V low, and the tail
node carries the well's 33 fF to the substrate, which 1 uA slews at about
5 mV/ns. The schematic has no well capacitance, so ``preamp8_char`` did not
show it. With the bulk and well on VDDA the body effect costs about 0.15 V
of the tail's headroom (0.13 V of saturation margin is left at ss_cold), and
the gain at ff_hot rises from 2.14 to 2.53, so the loads went from ten to
eight segments a side, which brings the pole at ss_cold back near 17 ns on
the bench's 35 fF load. Runs: ``signoff sim signoff/odic.toml
comparator_resolve --corner ss_cold --at mode8=1`` on the extracted cell,
and ``preamp8_char`` at tt, ss_cold and ff_hot.

8-bit path slow and low at two crossings
----------------------------------------

With a 1 uA tail and eight load segments a side, the 8-bit path took 60.5 ns
to decide 1.5 mV at ss, 85 C, 1.62 V, and its output common mode fell to
0.097 V at ss, -40 C, 1.62 V with low passives, under the latch's 0.1 V
window. Both come from the small tail: 0.5 uA a side leaves little drop on
low-corner loads, and little current to recover the outputs. The tail is now three bias units (about 1.4 uA)
and the loads six segments a side: 58.5 ns and 0.103 V at those crossings,
and 17.5 uW over 8-bit frames at tt against 18 uW. Two bias units 1.5 um
wide gave only 1.08 to 1.19 uA. The runs are recorded in the crossings
record, "8-bit path slow and low at two crossings".

Third tail unit beside the pair's strap
---------------------------------------

Three tail units at L = 2 um put the last tail drain 0.45 um from the 8-bit
pair's own tail strap on the same track, and their via pads came 0.13 um
apart (Magic met1.2, KLayout m1.2). At L = 2.1 um the tail's drain pitch is
twice the pair's strip pitch, so both drains land on the pair's straps, and
the layout script places the 8-bit tail without the 10-bit tail's offset.
``signoff run signoff/comparator.toml`` then found no DRC error.

Model bench not built by Icarus
-------------------------------

The model bench's parser of ``+res8_toggles_ns`` chose between a substring and
an empty string in a conditional expression, which Verilator accepts and
Icarus rejects ("Data types string and bool of ternary do not match"), so
the README's Icarus build failed. The choice is an if statement now, and
``tests/run_tests.sh`` builds the bench in Icarus as well as in Verilator.

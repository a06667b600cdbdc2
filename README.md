# Odic

Odic is a 10-bit, 200 kS/s fully differential SAR ADC on SKY130 for the
sensor inputs of a microcontroller. It converts ±1.5 V differential
(1 LSB = 2.93 mV) against a 1.5 V reference from a 1.62 to 1.98 V supply
over -40 to 85 C. It carries the split main/sub DAC and the offset
compensating latch of N. Verma and A. P. Chandrakasan, "An Ultra Low Energy
12-bit Rate-Resolution Scalable SAR ADC for Wireless Sensor Nodes" (IEEE
JSSC, 2007), to this process. The latch cancels its own offset and the
preamplifier's in a calibration phase during tracking, so a single
preamplifier with a gain near 3 replaces the paper's chain of auto-zeroed
stages.

Like the paper's converter, Odic also has a low-power 8-bit mode at the same
200 kS/s. With the pin `res8` high, the sequencer tries bits 9 to 2 only and
the comparator decides through a second, smaller preamplifier while the
10-bit one is switched off, so the analog macro takes about a sixth less
power. The mode is taken between conversions, and the latch calibrates with
the path that the conversion uses.

The analog macro is hand-written transistor-level SPICE on the sky130A kit.
The SAR sequencer is SystemVerilog and runs inside the ngspice transient
through d_cosim and Verilator, driving the macro through the macro's own
input buffers. A real-number SystemVerilog model of the macro, whose
parameters come from block simulations at the same corner, gives the DNL
and SNDR over long records and serves a microcontroller's top-level
simulations.

The [datasheet](doc/datasheet.md) gives the pins, the conversion timing, the
specification's rows with their figures at each corner, the power of each
block and the changes from the published design.

## Block diagram

```
 VINP --[LVT TG, trk]--+                             +-- top_p --+
                       +--> CDAC P  main 6 b ---------+           |
 VREFP, VREFN --[bit switches]   sub 4 b + term.                  +--> PREAMP  --[n, 10-bit]--+--> LATCH --> cmp_p, cmp_n
                                 top_p, sub_p --[n, top_cm]-- VCM |    gain ~3                 |    offset
                      top_p-top_n, sub_p-sub_n --[n, top_short]   +--> PREAMP8 --[n, 8-bit]---+    compensating
 VINN --[LVT TG, trk]--+                                          |    gain ~2.5
                       +--> CDAC N ---------------------+-- top_n-+
 IBIAS --> BIAS mirror --> preamplifier tails (the unselected one off), latch sources and cascodes

 clk, rst_n, en, res8, cmp_p, cmp_n --> SEQUENCER (SystemVerilog, d_cosim)
     --> trk, top_cm, top_short, cal_a, cal_fb, fire, mode8, dac[9:0]; code[9:0], done, unresolved
```

One conversion takes 40 cycles of an 8 MHz clock. The latch calibrates
while the inputs are tracked and both top plates sit at VCM, the sampling
instant is the opening of ``top_short`` in cycle 12, and ten bit cycles of
two clocks follow (latch reset, then ``fire``). The code is registered in
cycle 33 and held on ``dac[9:0]`` until the top plates are clamped again.

In 8-bit mode the frame is the same, but only bits 9 to 2 are tried (cycles
13 to 28, with ``dac[1:0]`` low in every trial) and cycles 29 to 32 pass
without a ``fire``; code[1:0] is then 0. The sequencer loads ``mode8`` from
``res8`` on every edge that leaves cycle 34 or 35, so a whole conversion,
its calibration included, runs in one mode, and the first conversion after
reset, after en rises or after a change of ``res8`` is as good as any other.

## Results

Figures from `signoff run` on `signoff/odic.toml`, `signoff/comparator.toml`
and `signoff/cdac_crossing.toml` (signoff 1.6c), run by `.ci/run` on a clean
clone of commit 5c3b89c on 2026-12-25 with 8 cores; all three ended in
SIGNOFF PASS. All are for nominal devices except the rows
that take 30 fixed-seed mismatch samples (comparator_offset and
model_dnl). Noise figures are estimates from `.noise`, since ngspice
devices are silent in transient.

The comparator is drawn (`layout/odic_comparator.py`), and every bench that
instantiates it, `adc_codes`, `adc_modes` and the model benches included,
simulates the netlist that Magic extracts from its layout, with wire
capacitance and no wire resistance. The other blocks (bias, input buffers,
track switches, DAC) are simulated from their schematics, the DAC with
estimated wire loads. The column "From" says whether a figure comes from
transistors with the extracted comparator, from the DAC's schematic alone,
or from the model. signoff prints these rows as "met on the schematic"
because the decks also hold schematic cells (the bias and the input
buffers); each run's `cells.spice` holds the extracted comparator. CI took
1404 s in all, 1352 s of it for `signoff/odic.toml`.

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| codes_typical, code error (LSB) | ≤ 1 | 0 | | | transistors, extracted comparator | met |
| codes_corners, code error (LSB) | ≤ 1 | 0 | 0 | 0 | transistors, extracted comparator | met |
| power_analog, analog macro power (µW) | ≤ 60 | 20.9 | | | transistors, extracted comparator | met |
| comparator_noise, input-referred (µV rms, estimate) | ≤ 600 (stretch 400) | 142.1 | 103.4 | 195.2 | extracted comparator | met, stretch met |
| comparator_offset, mean ± 3σ of 30 seeds (mV) | ±12 | | -2.79 to 2.52 | -2.62 to 2.39 | extracted comparator | met |
| comparator_resolve, 1.5 mV after full scale (ns) | ≤ 60 | | 44.4 | | extracted comparator, in both configurations | met |
| latch_cal_stability, phase margin (deg) | ≥ 45 | 70.2 | 69.1 | 69.9 | extracted comparator | met |
| latch_cal_startup, spread of the held gates (mV) | ≤ 1 | 0.363 | 0.401 | 0.800 | extracted comparator | met |
| model_dnl, worst DNL of 30 seeds (LSB) | ≤ 0.6 | | 0.203 | 0.203 | model | met |
| model_sndr, -1 dBFS at 99.56 kHz (dB) | ≥ 58 (stretch 59.5) | 60.79 | 60.68 | 60.63 | model | met, stretch met |
| model_agreement, model against transistor codes (LSB) | ≤ 1 | 0 | 0 | 0 | model and transistors | met |
| dac_settling_residue, bit-8 trial at the fire instant (LSB), own row | ≤ 0.1 | 0.027 | 0.062 | 0.010 | transistors, extracted comparator | met |
| sub_node_low_pos, lowest sub node at +1.4 V (V), own row | ≥ -0.1 | 0.004 | 0.006 | 0.006 | DAC schematic | met |
| sub_node_low_neg, lowest sub node at -1.4 V (V), own row | ≥ -0.1 | 0.086 | 0.089 | 0.085 | DAC schematic | met |
| sequencer_bench, failed checks of the bench around the model | 0 | 0 | | | RTL and model | met |
| sequencer_reset, outputs unknown after reset in Icarus | 0 | 0 | | | RTL | met |
| sequencer_route, DRC and routing violations | 0 | 0 | | | routed sequencer | met |
| sequencer_slack_slow, worst setup or hold slack (ns) | ≥ 0 | 0.085 | | | routed sequencer, ss -40 C 1.60 V, 5 % derate | met |
| sequencer_slack_fast, worst setup or hold slack (ns) | ≥ 0 | 0.132 | | | routed sequencer, ff -40 C 1.95 V, 5 % derate | met |
| sequencer_derate, derate at both corners (%) | ≥ 5 | 5 | | | routed sequencer | met |
| sequencer_power, reported (µW) | none | 39.0 | | | routed sequencer, OpenSTA at typical | reported |

The 8-bit mode's rows are the project's own, from the same runs:

| Row | Limit | tt | ss_cold | ff_hot | From | Status |
|---|---|---|---|---|---|---|
| codes8_corners, 8-bit code error on the tone (LSB8) | ≤ 1 | 0 | 0 | 0 | transistors, extracted comparator | met |
| mode_change, first conversion after each change (LSB of its mode) | ≤ 1 | 0 | 0 | 0 | transistors, extracted comparator | met |
| power8_analog, analog macro power over 8-bit frames (µW) | ≤ 18 | 17.5 | | | transistors, extracted comparator | met |
| model8_agreement, model against transistors on the tone (LSB of each mode) | ≤ 1 | 1 | 1 | 1 | model and transistors | met |
| comparator8_noise, input-referred through the 8-bit path (µV rms, estimate) | ≤ 800 | 194.6 | 147.9 | 247.6 | extracted comparator | met |
| comparator8_resolve, 1.5 mV after full scale through the 8-bit path (ns) | ≤ 60 | | 45.4 | | extracted comparator | met |
| model8_sndr, -1 dBFS at 99.56 kHz in 8-bit mode (dB) | ≥ 48.5 | 48.72 | 48.72 | 48.69 | model | met |

The model's other figures from the same runs, all for nominal devices
except the columns of 30 seeds, which give the worst seed:

| Model figure | tt | ss_cold | ff_hot | ss_cold, 30 seeds | ff_hot, 30 seeds |
|---|---|---|---|---|---|
| DNL, worst (LSB) | 0.094 | 0.094 | 0.109 | 0.203 | 0.203 |
| INL, worst, endpoint fit (LSB) | 0.078 | 0.078 | 0.101 | 0.194 | 0.217 |
| SNDR (dB) | 60.79 | 60.68 | 60.63 | 60.53 | 60.41 |
| SFDR (dB) | 79.9 | 76.1 | 80.7 | | |
| ENOB (bits) | 9.81 | 9.79 | 9.78 | | |
| 8-bit DNL, worst (LSB8) | 0.063 | 0.047 | 0.063 | | |
| 8-bit INL, worst (LSB8) | 0.047 | 0.044 | 0.063 | | |
| 8-bit SFDR (dB) | 65.8 | 66.7 | 66.5 | | |
| 8-bit ENOB (bits) | 7.80 | 7.80 | 7.80 | | |

The eight transistor-level codes at each corner are 34, 171, 307, 444, 579,
716, 852 and 989, equal to the ideal codes of the inputs, and the model
gives the same eight codes at every corner. In `adc_modes` every code of
both modes equals the ideal code of the input at its own sampling instant,
at every corner, including the first 8-bit conversion after reset and the
first conversion after each change of mode. The model differs from the
transistors by one code on conversions whose input lies next to a code
edge: the third (8-bit, 0.05 LSB8 above an edge) at every corner, and at
ss_cold also the fourth (10-bit). The model samples at the clock edge and
the transistors 3.4 ns later, after the macro's input buffers, and the
tone moves by about 0.05 LSB8 in that time. Over the same runs the top plates
stayed within 0.053 V and 1.427 V, every latch reset left both comparator
outputs high, and no conversion timed out.

The planted fault `tests/faults/sfb_crossed.patch` crosses S_FB to the
other side's high-gain node in the schematic and in the layout script,
rebuilds the layout, and latch_cal_startup then gives a spread of 1,052 to
1,867 mV. The planted fault `tests/faults/bridge_two_units.patch` draws the
bridge as two units, so the sub array weighs about 1.76 main units instead
of one; the model bench then finds 378 missing codes and 43.9 dB at tt, and
model_sndr fails. The planted fault `tests/faults/sequencer_release.patch`
takes trk low in cycle 11, one cycle before top_short opens, and the
sequencer bench counts 2,073 failed checks, among them every conversion's
code. The planted fault `tests/faults/preamp8_swapped.patch` swaps the 8-bit
pair's inputs in the schematic and the layout script alike, so LVS still
matches; the 8-bit path then decides every input with the wrong sign, both
full-scale decisions of comparator8_resolve land on the wrong output, and
the bench prints 1000 ns.

The three rows marked as own in the first table are the project's, not the
specification's, as are the 8-bit rows.
The sub-node rows keep the sub nodes above ground through the main bits,
where their off switches would otherwise lose the sampled charge.
dac_settling_residue holds the preamplifier's recovery from the full-scale
first comparison: with the input on the 256 or 768 code edge, its output at
the fire instant of the bit-8 trial lies within 0.1 LSB, input-referred, of
its settled value.

### The drawn comparator

![Layout of odic_comparator](doc/odic_comparator_layout.png)

`doc/odic_comparator_layout.png` is rendered by `make layout-png`
(`tools/render_layout.py`) from the GDS that `layout/odic_comparator.py`
draws. The cell is 12,649 µm². The 10-bit preamplifier lies along the top,
its input pair in common centroid with dummies and its load segments
interleaved, with its loads upright under its C_L on the right. The 8-bit
preamplifier sits left of the latch's capacitors and is drawn the same way
from the same functions (its pair of four fingers a side in common centroid,
its twelve load segments interleaved with dummies, its C_L pair side by
side), with its well on VDDA. The four path switches stand as two mirror
pairs, and the latch's inputs lat_p and lat_n take matched channel tracks.
The latch's capacitor pairs stand on its axis, and its rows and channels
below mirror about it. `signoff/comparator.toml` checks the cell with
Magic's full rules and the kit's KLayout deck (no error), matches it against
the schematic of both preamplifiers and the latch with netgen, and extracts
995 fF of wiring, of which pre8_p and pre8_n carry about 17 fF each and
lat_p and lat_n about 9 fF each. The planted layout fault
`tests/faults/layout_finger.patch` leaves one finger of the 10-bit input
pair out and fails LVS.

### The model

`model/odic_adc_model.sv` is the analog macro in real-number
SystemVerilog, port for port with `spice/odic_adc.spice` (`dac[9:0]` as one
vector). Each section is one block: the sampler (kT/C on each top plate,
and the held value lagging the input by the track gate's R_on(v)·C), the
two DAC halves by charge conservation from their weights, the top plates
(clamped, shorted or floating, as the controls set them), the settling left
at each decision (the bit drivers' pole, then the selected preamplifier's
pole with its clip level and slew rate), the latch (offset, decision noise
at every decision and the stored calibration term once a conversion, from a
fixed seed, and a decision time that grows as the log of a small input, so
that an input too small to decide within ``fire`` reads as unresolved) and
the references, taken from the ports. ``mode8`` selects the preamplifier,
offset and noise terms of the 8-bit path. Everything follows the
control signals, not the cycle count, so a sequencer that releases the
bottom plates early gives wrong codes in the model as it would on silicon.

The model bench (`benches/model.py`, the command bench `model`) simulates
the blocks at its run's corner through signoff's header and cells, with the
extracted comparator, and writes `model_params.txt` into its run folder:

| Parameters | Deck |
|---|---|
| differential weight of every bottom plate of both halves, top-plate capacitance, bit-driver pole | `benches/model_dac.sp`, AC test signals on the hold state of `odic_adc` |
| preamplifier gain, pole, clip level and slew rate | `benches/model_preamp.sp`, steps of 1 mV and ±0.7 V after calibration |
| latch decision time: the floor for a large input, the time for 1 mV at the latch's input, the regeneration time constant | `benches/model_preamp.sp`, five decisions after the steps: 0.2 and 1.6 mV either side of the offset, then +0.7 V |
| comparator offset | `benches/comparator_offset.sp`, a 9-step search over ±20 mV |
| decision noise and stored calibration noise | `benches/comparator_noise.sp` |
| track gate time constant from 0.05 to 1.45 V | `benches/model_track.sp`, the MSB's gate and its 32 units |

Under mismatch every parameter is the sample's own. The bench prints every
parameter with the deck that gave it, then runs the model with the RTL
sequencer in Verilator (`build/model/odic_model_bench`). DNL and INL come
from code density: a ramp of 64 steps an LSB from 16 LSB below to 16 LSB
above full scale, one conversion a step with the model's noise on, over
codes 1 to 1022 (the end codes are open). The histogram itself leaves
about 0.1 LSB of scatter in the worst code, which is why nominal devices
show 0.08 to 0.13 LSB. SNDR, SFDR and ENOB come from 4096 conversions of a
coherent 2039/4096 × 200 kHz tone at -1 dBFS with no window. A run takes
about 40 s on one thread, most of it in the offset search. The model
bench's measurements (`benches/adc_metrics.py`) have their own tests in
`tests/test_adc_metrics.py`.

The 8-bit path's parameters (its preamplifier's gain, pole, clip level and
slew rate, its offset and both noise terms) come from the same decks with
``mode8`` high, and only the benches that convert in 8-bit mode simulate
them: `model8` (`benches/model8.py`, at each corner with nominal devices)
and `adc_modes`. The model stops with an error if ``mode8`` rises while its
parameter file lacks them. `model8` prints the 8-bit DNL, INL, SNDR, SFDR
and ENOB, in 8-bit LSB, from a ramp of 16 steps a 10-bit LSB and the same
tone as `model`.

`model_agreement` runs the `adc_codes` deck with its checks and the model on
the eight inputs that the deck printed, at the same corner. Outside CI,
`make model-seeds` gives SNDR and DNL over 30 seeds at tt and ss_cold,
recorded in [doc/model_seeds.rst](doc/model_seeds.rst): SNDR from 60.57 to
60.79 dB at tt and 60.53 to 60.73 dB at ss_cold, worst DNL 0.203 and
0.203 LSB (run of 2026-12-25, after the 8-bit path was drawn).

### The sequencer

`rtl/odic_sequencer.sv` is judged at RTL by two benches and physically by
the stock flow. `seq_bench` (`benches/seq_bench.sv`, built with Verilator
in each run) drives the model with ideal parameters and checks every
control against the conversion plan in every cycle, the edge orders, the
codes of inputs at 0, 15, 16, 341, 511, 512, 682, 1007, 1008 and 1023 and
both over-ranges, done and unresolved, a stalled comparator, a reset in
mid-conversion and en low. In 8-bit mode it checks the same control table
(no fire in cycles 29 to 32, dac[1:0] low in every trial), the codes
against code8 = floor((vin + 1.5 V)/LSB8), a change of res8 in every cycle
of a conversion (it must act at the next edge that leaves cycle 34 or 35
and no sooner), power-up and en rising in each mode, and a reset in
mid-conversion with res8 high; it made 27,196 checks over 88 conversions. `seq_reset`
(`benches/seq_reset.sv`) runs the sequencer in Icarus from reset through
one conversion with every input driven, once with res8 low and once high,
and counts the output bits that were ever x or z.

`flow/seq_flow.sh` takes the sequencer through the stock OpenROAD flow on
sky130hd at 8 MHz (`flow/config.mk`, `flow/constraint.sdc`), repairing
both timing corners (ss at -40 C and 1.60 V, ff at -40 C and 1.95 V, the
kit's nearest views) with a 5 % derate early and late. It then reads the
worst setup and hold slack with one corner's Liberty loaded at a time on
the flow's extracted parasitics, counts the router's DRC and antenna
violations and unrouted nets, runs Magic's full DRC on the GDS and netgen
against the routed netlist, and takes the power from OpenSTA at typical
with the activity of a gate-level Icarus run of five conversions
(`flow/activity_tb.sv`). The flow's own `make lvs` is not run, because it
fails as installed. The block has 628 cells (136 of them taps) on a die of
11,241 µm², about 106 x 106 µm, and the script took 196 s in the CI run
above. res8 is timed like en, as an input from a register on clk.
The reset may be asserted at any time but
must be released by a register on clk, since its recovery and removal are
timed against that clock.

### Crossings and mismatch

Outside CI, `make crossings` runs the block benches at the six crossings
of the specification's ranges (slow devices cold at 1.98 V and hot at
1.62 V, fast devices cold and hot at 1.62 V, and the passives against the
transistors at both ends), the comparator's benches again through the
8-bit path, and `adc_codes` at ff, 85 C, 1.62 V out to codes 3 and 1020;
`make mismatch` runs `adc_codes` at tt over five seeds, of which one reads
three codes one high, within 1 LSB (run of 2026-12-25). The crossings were
run again on 2026-12-25 after the 8-bit path was drawn, and that run, with
the extracted comparator, is recorded in [doc/crossings.rst](doc/crossings.rst)
with the command of each run. Every code is exact, and every figure meets
its limit except the latch's residual offset against its 20 mV test offset
in `latch_char` (schematic latch): -1.44 mV at ss, -40 C, 1.98 V and
-1.31 mV at ff, 85 C, 1.98 V with high passives, as at ff_hot, against the
architecture's 1 mV latch budget. It stays in `signoff/pending`. The
slowest decision is 58.8 ns at ss, 85 C, 1.62 V in 10-bit mode and 58.5 ns
there through the 8-bit path, and the 8-bit preamplifier's output common
mode is 0.103 V at its lowest, at ss, -40 C, 1.62 V with low passives. Two
crossings broke a block. The top plates dipped to -0.295 V at ss, -40 C,
1.98 V, which was mended with stronger main-bit drivers and is kept as the
row top_plate_low of `signoff/cdac_crossing.toml`, which CI runs. The
8-bit path first took 60.5 ns at ss, 85 C, 1.62 V and its output common
mode fell to 0.097 V with low passives, which was mended with a 1.4 µA
tail and six load segments a side.

Items not met or not built stand in `signoff/pending` with their reason,
and `.ci/run` prints that list. A row of a configuration that is pending
ends its run in SIGNOFF OPEN. Only SIGNOFF PASS, the last line of `signoff
run`, is signed off.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off
command, which judges every row, with the Magic, netgen and KLayout that it
runs), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, netgen, make, g++ and
Python 3, a Python with the `klayout` module (`PYTHON_EXE`, by default
`/opt/eda/bin/python3`), and the sky130A kit under `$PDK_ROOT`.

```
make check   # own tests, then signoff run on every configuration in signoff/
make sim     # adc_codes at tt: the 8 codes against the ideal transfer
make model   # the model bench at tt: DNL, INL, SNDR, SFDR and ENOB
make model8  # the same in 8-bit mode, in 8-bit LSB
make flow    # the sequencer through the stock OpenROAD flow in build/flow
```

Records and pictures outside CI have their own targets: `make crossings`,
`make mismatch`, `make model-seeds`, `make model-oldmim` (the DNL with the
older model set's MIM matching), `make gear` (one conversion on transistors
with gear integration, and the power of each block in both modes),
`make latch-share` (the latch's calibration share on the drawn cell and
with its wiring added back to the schematic a group at a time), `make layout-png`,
`make flow-png` and `make plots`. The plot scripts import matplotlib,
which `make plots` installs into a virtual environment in `build/venv`.

`make` alone builds the sequencer's d_cosim library from source with
`ngspice vlnggen`, the model's Verilator bench into `build/model/`, and the
comparator's GDS into `build/gds/` (`make layout` rebuilds the GDS alone).
The GDS is never committed.

### The model in a top-level simulation

`model/odic_adc_top.sv` pairs the model with `rtl/odic_sequencer.sv`, as a
microcontroller's simulation would instantiate the converter.

| Port | Dir | Type | Note |
|---|---|---|---|
| clk, rst_n, en | in | logic | 8 MHz clock; reset and en low hold the tracking state |
| res8 | in | logic | high selects the 8-bit mode from the next conversion |
| VDDA, VSSA, VREFP, VREFN, VCM, VINP, VINN, IBIAS | in | real | volts (IBIAS in amperes); the bench levels are 1.5 V, 0 V and 0.75 V, inputs VCM ± vin/2 |
| code[9:0], done, unresolved | out | logic | code registered in cycle 33 of 40, done for one cycle; code[1:0] is 0 in 8-bit mode |

The model needs a parameter file, given as `+params=FILE`. Any run of the
model bench writes one for its corner, for example `make model` writes
`build/model-tt/spec/model/tt/model_params.txt`. A missing file, an unknown
or repeated name, a missing name or an unreadable number stops the
simulation with an error. A file for 8-bit conversions must also hold the
8-bit path's group, as the files of `make model8` do, and the model stops
if res8 brings mode8 high without it. The model runs in Verilator and in
Icarus, which give the same codes (`tests/run_tests.sh` builds the bench in
both); Verilator ran a ramp of 4,225 conversions 87 times
faster than Icarus here (0.18 s against 15.9 s). The project's own bench builds as

```
verilator --binary --timing -Wall --top-module odic_model_bench \
    model/odic_model_bench.sv model/odic_adc_top.sv model/odic_adc_model.sv rtl/odic_sequencer.sv
iverilog -g2012 -o odic_model_bench \
    model/odic_model_bench.sv model/odic_adc_top.sv model/odic_adc_model.sv rtl/odic_sequencer.sv
```

with the sequencer listed last, since it has no timescale of its own and
takes the model's. A testbench of your own takes the place of
`model/odic_model_bench.sv`, which shows the clock, reset and input
waveforms (ramp, coherent tone or DC inputs) that the model bench uses.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: odic_tgate, odic_cdac, odic_preamp, odic_preamp8, odic_latch, odic_comparator, odic_bias, odic_inbuf, odic_adc |
| `rtl/` | `odic_sequencer.sv` and its d_cosim wrapper |
| `model/` | the real-number model, its top module with the sequencer, and the model bench's testbench |
| `benches/` | ngspice decks, one a bench; the command benches (the model bench and model8, model_agreement, adc_modes, latch_cal_loop, latch_share_groups, the sequencer's benches) and their measurements |
| `signoff/` | configuration, the specification's limits, the pending list |
| `layout/` | `odic_comparator.py`, the klayout.db script that draws the comparator |
| `sweeps/` | configurations of the runs outside CI: the crossings and the mismatch run |
| `flow/` | `seq_flow.sh`, the sequencer's flow script, with its flow configuration, constraints, read-back, DRC and LVS scripts and the testbench of its power figure |
| `tools/` | `gen_cdac.py` writes `spice/odic_cdac.spice`, a regular netlist; `render_layout.py` draws the layout pictures; `crossings.py` writes the tables of `doc/crossings.rst`, `model_seeds.py` the table of `doc/model_seeds.rst`, `model_oldmim.py` that of `doc/model_oldmim.rst`, `power_by_block.py` that of `doc/power_by_block.rst`; `conversion_waves.py` makes the gear run; `plot_model.py`, `plot_model_seeds.py` and `conversion_waves.py` draw the datasheet's plots |
| `tests/` | own tests and planted faults |
| `doc/` | the datasheet with its plots and tables, design review, design failures, crossings and mismatch, the model over 30 seeds, the layout pictures |

## Not built yet

Every row, view and planted fault of the specification is built, and so is
the 8-bit mode with its own rows. The latch's residual offset after
calibration stays above the architecture's 1 mV budget and is the one entry
of `signoff/pending`. Its analysis, three attempts on the schematic and a
fourth on the layout, which located the drawn cell's larger share in two
wiring couplings but cost decision time, are in
[doc/failures.rst](doc/failures.rst) ("Latch calibration leaves a gain
error"). Only the comparator is drawn: the DAC arrays, the switches, the
bias, the input buffers and the macro's top cell are schematics.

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

The analog macro is hand-written transistor-level SPICE on the sky130A kit.
The SAR sequencer is SystemVerilog and runs inside the ngspice transient
through d_cosim and Verilator, driving the macro through the macro's own
input buffers.

## Block diagram

```
 VINP --[LVT TG, trk]--+                             +-- top_p --+
                       +--> CDAC P  main 6 b ---------+           |
 VREFP, VREFN --[bit switches]   sub 4 b + term.                  +--> PREAMP --> LATCH --> cmp_p, cmp_n
                                 top_p, sub_p --[n, top_cm]-- VCM |    gain ~3    offset
                      top_p-top_n, sub_p-sub_n --[n, top_short]   |               compensating
 VINN --[LVT TG, trk]--+                                          |
                       +--> CDAC N ---------------------+-- top_n-+
 IBIAS --> BIAS mirror --> preamplifier tail, latch sources and cascodes

 clk, rst_n, en, cmp_p, cmp_n --> SEQUENCER (SystemVerilog, d_cosim)
     --> trk, top_cm, top_short, cal_a, cal_fb, fire, dac[9:0]; code[9:0], done, unresolved
```

One conversion takes 40 cycles of an 8 MHz clock. The latch calibrates
while the inputs are tracked and both top plates sit at VCM, the sampling
instant is the opening of ``top_short`` in cycle 12, and ten bit cycles of
two clocks follow (latch reset, then ``fire``). The code is registered in
cycle 33 and held on ``dac[9:0]`` until the top plates are clamped again.

## Results

Figures from `signoff run signoff/odic.toml` and `signoff run
signoff/comparator.toml` (signoff 1.6c), run by `.ci/run` on a clean clone
on 2026-12-25 with 8 cores. All are for nominal devices except the offset
rows, which take 30 fixed-seed mismatch samples. Noise figures are
estimates from `.noise`, since ngspice devices are silent in transient.

The comparator is drawn (`layout/odic_comparator.py`), and every bench that
instantiates it, `adc_codes` included, simulates the netlist that Magic
extracts from its layout, with wire capacitance and no wire resistance. The
other blocks (bias, input buffers, track switches, DAC) are simulated from
their schematics, the DAC with estimated wire loads. The last column says
which comparator each row ran on. signoff prints these rows as "met on the
schematic" because the decks also hold schematic cells (the bias and the
input buffers); each run's `cells.spice` holds the extracted comparator.
CI took 635 s in all, 591 s of it for `signoff/odic.toml`.

| Row | Limit | tt | ss_cold | ff_hot | Comparator | Status |
|---|---|---|---|---|---|---|
| codes_typical, code error (LSB) | ≤ 1 | 0 | | | extracted | met |
| codes_corners, code error (LSB) | ≤ 1 | 0 | 0 | 0 | extracted | met |
| power_analog, analog macro power (µW) | ≤ 60 | 20.6 | | | extracted | met |
| comparator_noise, input-referred (µV rms, estimate) | ≤ 600 (stretch 400) | 141.2 | 102.4 | 193.7 | extracted | met, stretch met |
| comparator_offset, mean ± 3σ of 30 seeds (mV) | ±12 | | -4.01 to 3.73 | -3.69 to 3.39 | extracted | met |
| comparator_resolve, 1.5 mV after full scale (ns) | ≤ 60 | | 43.3 | | extracted, in both configurations | met |
| latch_cal_stability, phase margin (deg) | ≥ 45 | 71.0 | 69.8 | 70.7 | extracted | met |
| latch_cal_startup, spread of the held gates (mV) | ≤ 1 | 0.359 | 0.374 | 0.822 | extracted | met |
| sub_node_low_pos, lowest sub node at +1.4 V (V), own row | ≥ -0.1 | 0.004 | 0.006 | 0.006 | none (DAC bench) | met |
| sub_node_low_neg, lowest sub node at -1.4 V (V), own row | ≥ -0.1 | 0.086 | 0.089 | 0.085 | none (DAC bench) | met |
| model_dnl, model_sndr, model_agreement | | | | | | pending: the model comes later |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_slack_slow, sequencer_slack_fast, sequencer_derate | | | | | | pending: the sequencer bench and flow come later |

The eight codes at each corner are 34, 171, 307, 444, 579, 716, 852 and 989,
equal to the ideal codes of the inputs. Over the same runs the top plates
stayed within 0.032 V and 1.449 V, every latch reset left both comparator
outputs high, and no conversion timed out. The planted fault
`tests/faults/sfb_crossed.patch` crosses S_FB to the other side's high-gain
node in the schematic and in the layout script, rebuilds the layout, and
makes latch_cal_startup fail in the same run.

The two sub-node rows are the project's own, not the specification's. They
keep the sub nodes above ground through the main bits, where their off
switches would otherwise lose the sampled charge.

### The drawn comparator

![Layout of odic_comparator](doc/odic_comparator_layout.png)

`doc/odic_comparator_layout.png` is rendered by `make layout-png`
(`tools/render_layout.py`) from the GDS that `layout/odic_comparator.py`
draws. The cell is 12,392 µm². The preamplifier lies along the top, its
input pair in common centroid with dummies and its load segments
interleaved. The latch's capacitor pairs stand on its axis, and its rows
and channels below mirror about it. `signoff/comparator.toml` checks the cell
with Magic's full rules and the kit's KLayout deck (no error), matches it
against the schematic of the preamplifier and latch with netgen, and
extracts 850 fF of wiring. On that extracted cell, comparator_resolve
gives 43.3 ns at ss_cold. The planted layout fault
`tests/faults/layout_finger.patch` leaves one finger of the input pair out
and fails LVS.

### Crossings and mismatch

Outside CI, `make crossings` runs the block benches at the six crossings
of the specification's ranges (slow devices cold at 1.98 V and hot at
1.62 V, fast devices cold and hot at 1.62 V, and the passives against the
transistors at both ends) and `adc_codes` at ff, 85 C, 1.62 V out to codes
3 and 1020; `make mismatch` runs `adc_codes` at tt over five seeds. The run
of 2026-12-25, with the extracted comparator, is recorded in
[doc/crossings.rst](doc/crossings.rst) with the command of each run. Every
code is exact, and every figure meets its limit except the latch's residual
offset against its 20 mV test offset in `latch_char` (schematic latch):
-1.44 mV at ss, -40 C, 1.98 V and -1.31 mV at ff, 85 C, 1.98 V with high
passives, as at ff_hot, against the architecture's 1 mV latch budget. It
stays in `signoff/pending`; `comparator_offset` holds -3.88 to 3.67 mV at
the first of those crossings, against ±12 mV. The one crossing that broke
a block, top plates dipping to -0.295 V at ss, -40 C, 1.98 V, was mended
with stronger main-bit drivers and is kept as the row top_plate_low of
`signoff/cdac_crossing.toml`, which CI runs.

Rows marked pending stand in `signoff/pending` with their reason. A run
ends in SIGNOFF OPEN while any item is pending. Only SIGNOFF PASS, the last
line of `signoff run`, is signed off.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off
command, which judges every row, with the Magic, netgen and KLayout that it
runs), ngspice 45 with d_cosim, Verilator, make, g++ and Python 3, a Python
with the `klayout` module (`PYTHON_EXE`, by default `/opt/eda/bin/python3`),
and the sky130A kit under `$PDK_ROOT`.

```
make check   # own tests, then signoff run on every configuration in signoff/
make sim     # adc_codes at tt: the 8 codes against the ideal transfer
```

`make` alone builds the sequencer's d_cosim library from source with
`ngspice vlnggen`, and the comparator's GDS into `build/gds/` (`make layout`
rebuilds the GDS alone). The GDS is never committed.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: odic_tgate, odic_cdac, odic_preamp, odic_latch, odic_comparator, odic_bias, odic_inbuf, odic_adc |
| `rtl/` | `odic_sequencer.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | configuration, the specification's limits, the pending list |
| `layout/` | `odic_comparator.py`, the klayout.db script that draws the comparator |
| `sweeps/` | configurations of the runs outside CI: the crossings and the mismatch run |
| `tools/` | `gen_cdac.py` writes `spice/odic_cdac.spice`, a regular netlist; `render_layout.py` draws the layout picture; `crossings.py` writes the tables of `doc/crossings.rst` |
| `tests/` | own tests and planted faults |
| `doc/` | design review, design failures, crossings and mismatch, the layout picture |

## Not built yet

The real-number model, the sequencer's own bench, reset test and OpenROAD
flow, the datasheet, and the planted faults that come with the model and the
sequencer bench. Each is an entry of `signoff/pending`, as is the latch's
residual offset above its budget.

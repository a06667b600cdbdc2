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

Figures from `signoff run signoff/odic.toml` (signoff 1.6c), run by
`.ci/run` on a clean clone on 2026-12-24 with 8 cores. All are on the
schematic with nominal devices except the offset rows, which take 30
fixed-seed mismatch samples. Noise figures are estimates from `.noise`,
since ngspice devices are silent in transient.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| codes_typical, code error (LSB) | ≤ 1 | 0 | | | met |
| codes_corners, code error (LSB) | ≤ 1 | 0 | 0 | 0 | met |
| power_analog, analog macro power (µW) | ≤ 60 | 17.5 | | | met |
| comparator_noise, input-referred (µV rms, estimate) | ≤ 600 (stretch 400) | 204.5 | 144.3 | 270.6 | met, stretch met |
| comparator_offset, mean ± 3σ of 30 seeds (mV) | ±12 | | -1.17 to 1.42 | -1.88 to 2.29 | met |
| comparator_resolve, 1.5 mV after full scale (ns) | ≤ 60 | | 34.8 | | met |
| latch_cal_stability, phase margin (deg) | ≥ 45 | 73.8 | 74.5 | 73.2 | met |
| latch_cal_startup, spread of the held gates (mV) | ≤ 1 | 0.049 | 0.069 | 0.166 | met |
| sub_node_low_pos, lowest sub node at +1.4 V (V), own row | ≥ -0.1 | -0.015 | -0.015 | -0.012 | met |
| sub_node_low_neg, lowest sub node at -1.4 V (V), own row | ≥ -0.1 | 0.081 | 0.078 | 0.083 | met |
| model_dnl, model_sndr, model_agreement | | | | | pending: the model comes later |
| sequencer_bench, sequencer_reset, sequencer_route, sequencer_slack_slow, sequencer_slack_fast, sequencer_derate | | | | | pending: the sequencer bench and flow come later |

The eight codes at each corner are 34, 171, 307, 444, 579, 716, 852 and 989,
equal to the ideal codes of the inputs. Over the same runs the top plates
stayed within -0.074 V and 1.395 V, every latch reset left both comparator
outputs high, and no conversion timed out. The planted fault
(`tests/faults/sfb_crossed.patch`, S_FB taken to the other side's high-gain
node) makes latch_cal_startup fail in the same run.

The two sub-node rows are the project's own, not the specification's. They
keep the sub nodes above ground through the main bits, where their off
switches would otherwise lose the sampled charge.

Rows marked pending stand in `signoff/pending` with their reason. A run
ends in SIGNOFF OPEN while any item is pending. Only SIGNOFF PASS, the last
line of `signoff run`, is signed off.

## Using it

The project needs these tools on the PATH: `signoff` (the sign-off
command, which judges every row), ngspice 45 with d_cosim, Verilator,
make, g++ and Python 3, and the sky130A kit under `$PDK_ROOT`.

```
make check   # own tests, then signoff run on every configuration in signoff/
make sim     # adc_codes at tt: the 8 codes against the ideal transfer
```

`make` alone builds the sequencer's d_cosim library from source with
`ngspice vlnggen`.

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: odic_tgate, odic_cdac, odic_preamp, odic_latch, odic_comparator, odic_bias, odic_inbuf, odic_adc |
| `rtl/` | `odic_sequencer.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `signoff/` | configuration, the specification's limits, the pending list |
| `tools/gen_cdac.py` | writes `spice/odic_cdac.spice`, a regular netlist |
| `tests/` | own tests and planted faults |
| `doc/` | design review and design failures |

## Not built yet

The real-number model, the sequencer's own bench, reset test and OpenROAD
flow, the comparator's layout with its extracted reruns, the datasheet, the
block benches at the crossings of the specification's ranges, and the
planted faults that come with the model, the layout and the sequencer bench.
Each is an entry of `signoff/pending`.

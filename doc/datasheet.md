# Odic datasheet

Odic is a 10-bit, 200 kS/s fully differential SAR ADC for the sensor inputs
of a microcontroller on SKY130. It converts ±1.5 V differential against a
1.5 V reference, so one LSB is 2.93 mV, and runs from a 1.62 to 1.98 V
analog supply over -40 to 85 C. The converter is an analog macro
(transistor-level SPICE) and a synthesised sequencer clocked at 8 MHz, and
one conversion takes 40 clock cycles. The macro carries the split main/sub
charge-redistribution DAC and the offset compensating latch of N. Verma and
A. P. Chandrakasan, "An Ultra Low Energy 12-bit Rate-Resolution Scalable SAR
ADC for Wireless Sensor Nodes" (IEEE Journal of Solid-State Circuits, 2007).

The input is sampled on the bottom plates of two 80-unit capacitor arrays,
one a side, each a main array of 6 bits and a sub array of 4 bits joined by
a bridge capacitor. The latch calibrates its own offset, and that of the
single preamplifier in front of it, while the input is tracked and both top
plates sit at VCM. Ten bit cycles then resolve the code from the MSB down.
In the low-power 8-bit mode, selected by the pin `res8`, eight bit cycles
resolve code[9:2] through a second, smaller preamplifier, and the 10-bit
preamplifier is switched off.

| Figure | Value | Condition |
|---|---|---|
| Resolution | 10 bits, or 8 bits with res8 high | |
| Conversion rate | 200 kS/s in both modes | 8 MHz clock, 40 cycles |
| Full scale | ±1.5 V differential | 1.5 V reference, 1 LSB = 2.93 mV, 1 LSB8 = 11.72 mV |
| SNDR | 60.63 dB worst, 60.79 dB at tt | model, -1 dBFS at 99.56 kHz, nominal devices |
| SNDR, 8-bit mode | 48.69 dB worst, 48.72 dB at tt | model, same tone |
| ENOB | 9.78 bits worst, 7.80 bits in 8-bit mode | model, same tone |
| DNL | 0.20 LSB | model, worst of 30 seeds at ss_cold and ff_hot |
| Analog power | 20.9 µW, 17.5 µW in 8-bit mode | transistors at tt, every bench source that feeds the macro |
| Sequencer power | 39.0 µW | OpenSTA at typical on the routed block |
| Supply, temperature | 1.62 to 1.98 V, -40 to 85 C | |

## Pins

The converter is used as the pair of `rtl/odic_sequencer.sv` and the analog
macro `spice/odic_adc.spice`, joined by the control and comparator nets. A
microcontroller's simulation takes `model/odic_adc_top.sv`, which pairs the
same sequencer with the macro's real-number model and has the outer pins
below.

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply and ground |
| VREFP, VREFN | in | 1.5 V, 0 V | DAC reference; the bench feeds it through 10 Ω with 100 nF |
| VCM | in | 0.75 V | top-plate level during tracking and input common mode |
| VINP, VINN | in | VCM ± vin/2 | differential input, ±1.5 V full scale; the bench drives each from 100 Ω |
| IBIAS | in | 1 µA into the macro | bias current |
| clk | in | CMOS | 8 MHz conversion clock, 40 cycles a conversion |
| rst_n | in | CMOS, active low | asserted at any time, it holds the tracking state of cycle 35; it must be released by a register on clk |
| en | in | CMOS | low holds the tracking state of cycle 35; conversions run while high |
| res8 | in | CMOS, static | high selects the 8-bit mode; taken on every clock edge that leaves cycle 34 or 35, so it acts from the next conversion, and cleared by rst_n |
| code[9:0] | out | CMOS | result, straight binary, registered in cycle 33 and held until the next |
| done | out | CMOS | high for one cycle when code is new |
| unresolved | out | CMOS | set with done when the latch had not decided by the end of a fire phase in that conversion |

In 8-bit mode code[9:2] holds the result and code[1:0] is 0, so the code
reads on the same scale in both modes.

Between the sequencer and the macro:

| Net | From | Function |
|---|---|---|
| trk | sequencer | bottom plates track the input through the LVT gates |
| top_cm | sequencer | top plates and sub nodes clamped to VCM |
| top_short | sequencer | the two top plates shorted, and the two sub nodes; its opening is the sampling instant |
| cal_a, cal_fb | sequencer | the latch's two calibration phases |
| mode8 | sequencer | the conversion's mode, registered from res8: selects the comparator's preamplifier and turns the other one's tail off |
| fire | sequencer | the latch decides (phase B of a bit cycle) |
| dac[9:0] | sequencer | bit trials to the bottom-plate drivers, MSB first |
| cmp_p, cmp_n | macro | both high in reset; one falls at a decision (cmp_p falls when the trial code is too high) |

Each control enters the macro through its own buffer, so the sequencer
drives one small gate a net.

## Transfer function

The ideal transfer is

    code = floor((vin + 1.5 V) / LSB), LSB = 3 V / 1024,

clamped to 0 and 1023, where vin is VINP - VINN at the sampling instant.
An input of 0 V sits on the edge between codes 511 and 512. The DAC is
binary over 1024 units, and the terminating unit of each sub array sits at
VREFN on the P side and at VREFP on the N side, which puts the first
comparison at exactly 0 V.

In 8-bit mode the transfer is

    code8 = floor((vin + 1.5 V) / LSB8), LSB8 = 3 V / 256 = 11.72 mV,

clamped to 0 and 255, with code8 = code[9:2]. Every trial leaves dac[1:0]
low, so the thresholds are the 10-bit thresholds of every fourth code and
the first comparison stays at 0 V.

## Conversion timing

Every control changes on a rising edge of clk. The cycle numbers below are
those of the sequencer's counter. Reset and en low hold cycle 35, and
counting resumes there, so the first conversion after either has its full
calibration.

| Cycles | Phase | Asserted |
|---|---|---|
| 33 | code and done registered, final code held on dac[9:0] | |
| 34 | top plates and sub nodes clamped to VCM before the bottom plates move | top_cm, top_short |
| 35-39, 0-3 | track, calibration first half | trk, top_cm, top_short, cal_a, cal_fb |
| 4-9 | track, calibration second half (loop closed) | trk, top_cm, top_short, cal_fb |
| 10 | track, calibration held | trk, top_cm, top_short |
| 11 | top plates and sub nodes released from VCM | trk, top_short |
| 12 | sampling instant: top_short opens | trk |
| 13-32 | ten bit cycles of two clocks: A resets the latch while the DAC and preamplifier settle, B fires it | dac[9:0], fire in B |

The decision is read on the edge that ends B. If neither comparator output
has fallen by then, the bit is taken as 1 and `unresolved` is set for that
conversion.

In 8-bit mode the frame and the cycles up to 12 are the same. Bits 9 to 2
are tried in cycles 13 to 28, dac[1:0] stay low, cycles 29 to 32 hold the
result without a fire, and code and done come in cycle 33 as in 10-bit
mode. mode8 takes res8 on every edge that leaves cycle 34 or 35, the edges
that hold cycle 35 while en is low included, and rst_n clears it, so a
conversion and its calibration run wholly in one mode. A change of res8 at
any time acts from the next conversion that starts calibrating, and the
first conversion after it is as good as any other (`mode_change` below).

![Conversion timing at the macro](conversion_timing.png)

The controls at the macro's pins over one conversion of the whole converter
on transistors (input 7 of `adc_codes`, +0.998 V, code 852), from the gear
run `build/gear` of 2026-12-25 (`make gear`, `adc_codes` at tt with
`method=gear`).

## Performance

The rows are those of the specification, with the project's own rows
after them. Corners are tt (27 C, 1.8 V), ss_cold (ss devices, -40 C,
1.62 V, passives high) and ff_hot (ff devices, 85 C, 1.98 V, passives
low); the reference and VCM are the bench's 1.5 V and 0.75 V at every
corner. "Extracted" means the comparator's netlist extracted from its
layout with wiring capacitance, inside a schematic of the rest of the
macro; "schematic" means no drawn cell is involved. Noise figures are
estimates from `.noise`, since ngspice devices are silent in transient.

Every figure of the tables comes from `signoff run` on
`signoff/odic.toml`, `signoff/comparator.toml` and
`signoff/cdac_crossing.toml`, run by `.ci/run` on a clean clone of commit
5c3b89c on 2026-12-25 (8 cores, 1404 s in all). All three ended in SIGNOFF
PASS.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| codes_typical, code error on 8 DC inputs (LSB) | ≤ 1 | 0 | | | transistors, extracted |
| codes_corners, code error on 8 DC inputs (LSB) | ≤ 1 | 0 | 0 | 0 | transistors, extracted |
| power_analog, analog macro power (µW) | ≤ 60 | 20.9 | | | transistors, extracted |
| comparator_noise, input-referred (µV rms, estimate) | ≤ 600, stretch 400 | 142.1 | 103.4 | 195.2 | extracted |
| comparator_offset, mean ± 3σ of 30 seeds (mV) | ±12 | | -2.79 to 2.52 | -2.62 to 2.39 | extracted |
| comparator_resolve, 1.5 mV after a full-scale decision (ns) | ≤ 60 | | 44.4 | | extracted |
| latch_cal_stability, phase margin of the calibration loop (deg) | ≥ 45 | 70.2 | 69.1 | 69.9 | extracted |
| latch_cal_startup, spread of the held gates from either rail (mV) | ≤ 1 | 0.363 | 0.401 | 0.800 | extracted |
| model_dnl, worst DNL of 30 seeds (LSB) | ≤ 0.6 | | 0.203 | 0.203 | model |
| model_sndr, -1 dBFS tone at 99.56 kHz (dB) | ≥ 58, stretch 59.5 | 60.79 | 60.68 | 60.63 | model |
| model_agreement, model against transistor codes (LSB) | ≤ 1 | 0 | 0 | 0 | model and transistors, extracted |
| sequencer_bench, failed checks of the bench around the model | 0 | 0 | | | RTL and model |
| sequencer_reset, outputs unknown after reset in Icarus | 0 | 0 | | | RTL |
| sequencer_route, DRC and routing violations | 0 | 0 | | | routed sequencer |
| sequencer_slack_slow, worst setup or hold slack, 5 % derate (ns) | ≥ 0 | 0.085 | | | routed sequencer, slow Liberty |
| sequencer_slack_fast, worst setup or hold slack, 5 % derate (ns) | ≥ 0 | 0.132 | | | routed sequencer, fast Liberty |
| sequencer_derate, derate at both timing corners (%) | ≥ 5 | 5 | | | routed sequencer |
| sequencer_power, reported (µW) | none | 39.0 | | | routed sequencer, typical Liberty |
| dac_settling_residue, bit-8 trial at the fire instant (LSB), own row | ≤ 0.1 | 0.027 | 0.062 | 0.010 | transistors, extracted |
| sub_node_low_pos, lowest sub node at +1.4 V (V), own row | ≥ -0.1 | 0.004 | 0.006 | 0.006 | DAC schematic |
| sub_node_low_neg, lowest sub node at -1.4 V (V), own row | ≥ -0.1 | 0.086 | 0.089 | 0.085 | DAC schematic |
| top_plate_low, lowest top plate at ss, -40 C, 1.98 V (V), own row | ≥ -0.2 | | -0.081 (at 1.98 V) | | DAC schematic, `signoff/cdac_crossing.toml` |

The 8-bit mode has rows of the project's own, in the same runs. The
converter's run in both modes (`adc_modes`) converts seven samples of the
model bench's -1 dBFS tone at 99.56 kHz on transistors from reset: three in
8-bit mode, two in 10-bit mode after res8 falls and two in 8-bit mode after
it rises again. Each code is judged against the ideal code of the input at
that conversion's own sampling instant (the opening of top_short inside the
macro), in the LSB of its mode, and the model converts the same tone with
res8 toggled at the same instants.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| codes8_corners, 8-bit code error on the tone (LSB8) | ≤ 1 | 0 | 0 | 0 | transistors, extracted |
| mode_change, first conversion after each change of mode (LSB of its mode) | ≤ 1 | 0 | 0 | 0 | transistors, extracted |
| power8_analog, analog macro power over 8-bit frames (µW) | ≤ 18 | 17.5 | | | transistors, extracted |
| model8_agreement, model against transistors on the tone (LSB of each mode) | ≤ 1 | 1 | 1 | 1 | model and transistors, extracted |
| comparator8_noise, input-referred through the 8-bit path (µV rms, estimate) | ≤ 800 | 194.6 | 147.9 | 247.6 | extracted |
| comparator8_resolve, 1.5 mV after a full-scale decision through the 8-bit path (ns) | ≤ 60 | | 45.4 | | extracted |
| model8_sndr, -1 dBFS tone at 99.56 kHz in 8-bit mode (dB) | ≥ 48.5 | 48.72 | 48.72 | 48.69 | model |

The model's agreement of one code comes from conversions whose input lies
next to a code edge: the model samples at the clock edge and the
transistors 3.4 ns later, after the macro's input buffers, which moves the
tone by about 0.05 LSB8.

The sequencer rows are judged once, since the RTL bench and the reset test
do not depend on a corner and the flow script loads its timing corners
itself. The model's other figures, for nominal devices, are:

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DNL, worst (LSB) | 0.094 | 0.094 | 0.109 |
| INL, worst, endpoint fit (LSB) | 0.078 | 0.078 | 0.101 |
| SFDR (dB) | 79.9 | 76.1 | 80.7 |
| ENOB (bits) | 9.81 | 9.79 | 9.78 |
| 8-bit DNL, worst (LSB8) | 0.063 | 0.047 | 0.063 |
| 8-bit INL, worst, endpoint fit (LSB8) | 0.047 | 0.044 | 0.063 |
| 8-bit SFDR (dB) | 65.8 | 66.7 | 66.5 |
| 8-bit ENOB (bits) | 7.80 | 7.80 | 7.80 |

DNL and INL come from code density over codes 1 to 1022, on a ramp of 64
steps an LSB with the model's noise on. The histogram alone leaves about
0.1 LSB of scatter in the worst code, so these nominal figures are mostly
that scatter. The 8-bit figures come from `model8`, a ramp of 16 steps a
10-bit LSB (64 an 8-bit LSB) over 8-bit codes 1 to 254, and 4096
conversions of the same tone in 8-bit mode.

### Sequencer verification

The sequencer's bench (`benches/seq_bench.sv`) drives the model with
ideal parameters, so that every miss is the logic's. It compares every
control with the plan's table in every cycle and checks the edge orders
(top_cm and top_short before trk, top_cm released before the sampling
instant, trk held until top_short opens, the calibration phases, fire only
in B, the final code held on dac[9:0] until the clamp). It converts the
code centres of 0, 15, 16, 341, 511, 512, 682, 1007, 1008 and 1023 and
both over-ranges, stalls the comparator on every bit of one conversion and
on bit 5 alone of another, resets the sequencer in mid-conversion and holds
en low for 50 and for 3 cycles. In 8-bit mode it checks the same table
with no fire in cycles 29 to 32 and dac[1:0] low in every trial, the codes
against the 8-bit transfer, a change of res8 in every cycle of a
conversion (it must act at the next edge that leaves cycle 34 or 35 and no
sooner), power-up and en rising in each mode, and a reset in mid-conversion
with res8 high. It made 27,196 checks over 88 conversions. The planted
fault `tests/faults/sequencer_release.patch` releases the bottom plates
one cycle before top_short opens, and the bench then counts 2,073 failures
(every conversion without a stalled bit reads code 0). The reset test
(`benches/seq_reset.sv`) runs the sequencer in Icarus from reset through
one conversion with every input driven, once with res8 low and once high,
and finds no output bit at x or z.

### Transfer, DNL and INL

![Transfer, DNL and INL of the model](model_transfer.png)

The model at tt with nominal devices, from `make model` (run folder
`build/model-tt`, 2026-12-25): a ramp of 64 steps an LSB, 67,585
conversions. DNL 0.094 LSB and INL 0.078 LSB at worst, no missing code.

### Spectrum

![Spectrum of the -1 dBFS tone](model_spectrum.png)

4096 conversions of a 99.56 kHz tone (2039 cycles) at -1 dBFS, no window,
from the same run: SNDR 60.79 dB, SFDR 79.9 dB, ENOB 9.81 bits.

![Spectrum of the -1 dBFS tone in 8-bit mode](model8_spectrum.png)

The same tone in 8-bit mode, from `make model8` (run folder
`build/model8-tt`, 2026-12-25): SNDR 48.72 dB, SFDR 65.8 dB, ENOB 7.80
bits. An ideal 8-bit quantizer gives about 48.9 dB at -1 dBFS. The same
run's ramp of 16,897 conversions gives an 8-bit DNL of 0.063 LSB8 and INL
of 0.047 LSB8 at worst, with no missing code.

### SNDR and DNL over 30 seeds

![SNDR and DNL of the model over 30 seeds](model_seeds_sndr.png)

Each seed with its own capacitor weights, comparator offset and noise draws,
from `make model-seeds` (run folder `build/model-seeds`, 2026-12-25). SNDR
spans 60.57 to 60.79 dB at tt and 60.53 to 60.73 dB at ss_cold, and the
worst DNL is 0.203 LSB at both. The table is in
[model_seeds.rst](model_seeds.rst).

### One conversion on transistors

![One conversion on transistors](conversion_waves.png)

The whole converter on transistors with the extracted comparator, input 7
of `adc_codes` (+0.998 V, code 852), from the gear run `build/gear` of
2026-12-25. The top plates are released from VCM in cycle 11 and sampled in
cycle 12, and each bit trial then moves them by its weight. The
preamplifier's outputs settle in phase A, the latch's high-gain nodes
(xlat_hg1, xlat_hg2) split in phase B, and one of cmp_p and cmp_n falls.
The supply current is clipped at 100 µA so that its steady part shows; its
peak is 2.4 mA at the bit drivers' edges.

## Power

Power at tt from `make gear` (run folders `build/gear` and `build/gear8`,
2026-12-25): the whole converter on transistors converts the eight DC
inputs of `adc_codes` once in each mode with gear integration and a 0 V
source in each block's VDDA connection. The 10-bit figures are averaged
over the eight conversions (125 ns to 40,125 ns), the 8-bit ones over the
last seven (5,125 ns to 40,125 ns), since reset clears mode8 and the
sequencer takes res8 only when it leaves the first cycle 35. The table with
every row is [power_by_block.rst](power_by_block.rst).

| Block or source | 10-bit (µW) | 8-bit (µW) |
|---|---|---|
| Comparator, both preamplifiers and the latch | 14.95 | 11.68 |
| of which the 10-bit preamplifier's tail | 5.40 | 0.00 |
| of which the 8-bit preamplifier's tail | 0.00 | 2.56 |
| Bias | 2.71 | 2.71 |
| DAC switch drivers, both halves | 0.26 | 0.25 |
| Control input buffers (17) | 0.49 | 0.44 |
| Reference (VREFP) | 1.71 | 1.65 |
| Common mode (VCM) | 0.06 | 0.05 |
| Bias current (IBIAS, 1 µA) | 0.64 | 0.64 |
| Analog macro | 20.83 | 17.42 |
| Sequencer, routed, OpenSTA at typical | 39.0 | |

The comparator's preamplifiers and latch share one VDDA net in the
extracted netlist, so the gear copy also meters each preamplifier's tail,
which carries all of that preamplifier's current. The rest of the
comparator, the latch with its switches, takes 9.55 µW in 10-bit mode and
9.12 µW in 8-bit mode. The 8-bit mode saves the 10-bit tail's 5.4 µW and
spends 2.6 µW on its own tail of about 1.4 µA. The 10-bit gear run's total
lies within 0.1 % of a trapezoidal run of the same deck (20.85 µW,
`build/gear-base`), and the 8-bit total agrees with `power8_analog` in CI
(17.47 µW over 8-bit frames of the tone). The sequencer's power comes from
OpenSTA with the tt_025C_1v80 Liberty on the routed block and its extracted
parasitics, with the switching activity of every pin from a VCD of the
routed netlist simulated in Icarus with the kit's cell models over five
10-bit conversions at 8 MHz, with alternating decisions
(`flow/activity_tb.sv`), in the CI run above.

## Changes from the published design

The published converter is a 12-bit, 100 kS/s design at 1 V in a 0.18 µm
process, with an 8-bit, 200 kS/s mode. Odic keeps its architecture and
changes the following.

**One preamplifier.** The paper's 12-bit path has three auto-zeroed
preamplifiers in front of the latch. Because the offset compensating latch
nulls its own offset and the offset at the preamplifier's output together,
Odic has a single preamplifier with a gain near 3 and a bandwidth-limiting
output capacitor, and no auto-zero capacitors. The preamplifier's own offset
is set by its sizing and is calibrated out with the latch's. Ten bits at
2.93 mV an LSB need far less gain than twelve bits at 1 V, so one stage is
enough for the decision time (44.4 ns for 1.5 mV after a full-scale
decision at ss_cold, against 60 ns).

**The latch's polarity is flipped.** The preamplifier's output sits near
ground (res_high_po loads to VSSA, output common mode 0.1 to 0.3 V), so the
latch's input pair M1-M2 is pfet, its sources M3-M4 are pfets from VDDA and
its loads are nfets. The feedback of the calibration phase cannot go
straight from the high-gain nodes to the gates of M3-M4, since those sit
near VDDA - 0.8 V and the high-gain nodes near 0.6 V. The gates are set to
the mirror's bias while a feedback capacitor charges to the difference, and
in the second half the capacitor carries the movement of the high-gain nodes
onto the gates. Local inverter delays make the two switch orders that one
sequencer edge cannot.

**A 6+4 split.** The main array has 6 bits and the sub array 4, with a
bridge of (16 + sub-node load)/15 units. DNL is set at the main MSB step,
and a 5+5 split gives about 0.2 LSB σ a half against 0.15 LSB for 6+4,
which leaves less margin to the 0.6 LSB row over 30 seeds.

**A 64th sampling unit, and the sub array at VCM while tracking.** Only the
main array and one extra unit of 16 LSB track the input, so the sampled
charge gives the full ±1.5 V range on 64 main units. The sub array and its
terminating unit sit at VCM while tracking. The sub node then stays between
the rails through the main bits (the lowest is 0.004 V at +1.4 V input at
tt), where its off switches would otherwise lose charge.

**Supply and full scale.** The paper picks 1 V near its energy optimum. A
microcontroller on SKY130 gives 1.62 to 1.98 V, and the 1.5 V bench
reference gives ±1.5 V differential full scale. The track switches are LVT
transmission gates so that their resistance stays low over the whole input
range at 1.62 V and -40 C, and the top-plate and sub-node switches are
nfets only, since they pass only VCM and a pfet there would leak at the
top of the range.

**Clocked bit cycles.** The paper self-times its bit cycles from the latch
decision. Odic gives each bit two clock cycles of 125 ns and reads the
decision on the edge that ends B, keeping the paper's stall detector: a
latch that has not decided is read as 1 and flagged on `unresolved`. The 8
MHz clock and the 40-cycle plan give exactly 200 kS/s.

**The 8-bit path.** The paper's 8-bit mode runs one preamplifier where its
12-bit path runs three, and switches the unused path off. Odic's 10-bit
path already has a single preamplifier, so its 8-bit mode adds a second,
smaller one (`spice/odic_preamp8.spice`) with its own res_high_po loads and
C_L, and the sequencer stops after bit 2. The frame stays at 40 cycles of
8 MHz, so the rate stays at 200 kS/s, the paper's 8-bit rate, and the mode
saves power rather than time. Each path reaches the latch's inputs through
its own pair of nfet switches (the inputs sit at 0.1 to 0.3 V), with its
C_L on its own side of them, so the latch sees only the unselected
switches' junctions. The unselected path's tail is turned off at its own
gate, which leaves vbp and the selected tail alone. The 8-bit pair's well
sits on VDDA rather than on its tail: on the tail, its capacitance to the
substrate slowed the recovery from a full-scale decision past the B phase
(Design failures, "8-bit pair's well on its tail").

## Capacitor mismatch and the kit's older model set

Every figure here comes from the kit's combined models, which signoff
loads. They give cap_mim_m3_1 a mismatch of σ(ΔC/C) = 0.0047/√(wc·lc),
0.12 % for the 4 x 4 µm unit. The kit's older ngspice library gives
0.028/√(W·L), about six times as much for the same unit, and the two
disagree. To show what a designer using the older set would see, the model
was rerun with every DAC weight's deviation from nominal scaled by the
ratio of the two coefficients, 2.8/0.47.

The run is `make model-oldmim` (run folder `build/model-oldmim`,
2026-12-25), outside CI, with the same 30 seeds a corner as `model_dnl`.
Each seed's unscaled parameter file is run first and must reproduce that
seed's own codes, so both columns below come from the same bench.

| Corner | MIM matching | Worst DNL (LSB) | Median DNL (LSB) | Seeds over 0.6 LSB |
|---|---|---|---|---|
| ss_cold | combined models | 0.203 | 0.125 | 0 |
| ss_cold | older library | 1.000 | 0.586 | 14 |
| ff_hot | combined models | 0.203 | 0.141 | 0 |
| ff_hot | older library | 1.016 | 0.648 | 18 |

With the older set's matching the 4 x 4 µm unit would not hold the 0.6 LSB
row, and the main MSB step would need units about 36 times the area for
the same DNL. The table is in [model_oldmim.rst](model_oldmim.rst).

## Layout

![Layout of odic_comparator](odic_comparator_layout.png)

The comparator, 12,649 µm² (116.8 x 108.3 µm), drawn by
`layout/odic_comparator.py` and rendered by `make layout-png`. The 10-bit
preamplifier lies along the top, its input pair in common centroid with
dummies and its load segments interleaved. The 8-bit preamplifier sits
left of the latch's capacitors, drawn the same way by the same functions,
with its well on VDDA. The four path switches stand as two mirror pairs,
and the latch's inputs take matched channel tracks. The latch's capacitor
pairs stand on its axis, and its two halves mirror about it.
`signoff/comparator.toml` checks it with Magic's full rules and the kit's
KLayout deck, matches it with netgen against the schematic of both
preamplifiers and the latch, and extracts 995 fF of wiring: about 26 fF on
each 10-bit preamplifier output, 17 fF on each 8-bit one and 9 fF on each
latch input.

![Routed sequencer](odic_sequencer_layout.png)

The sequencer after the stock OpenROAD flow on sky130hd (`flow/seq_flow.sh`,
rendered by `make flow-png` from the run `build/flow` of 2026-12-25):
628 cells (136 of them taps) on a die of 11,241 µm², about 106 x 106 µm. The flow repairs both timing corners, ss at -40 C and 1.60 V and ff
at -40 C and 1.95 V (the kit has no views at 1.62 or 1.98 V), with a 5 %
derate early and late, and the timing is then read with one corner's
Liberty loaded at a time, on the parasitics that the flow extracts. The
reset is asserted at any time but must be released by a register on clk,
as en is, since its recovery and removal are timed against that clock.

On the routed block the script runs OpenROAD's DRC and antenna checks and
counts unrouted nets on the final database, runs Magic's full DRC on the
GDS, and compares Magic's extraction of it with the routed netlist in
netgen, all clean. The flow's own `make lvs` is not run, because it fails
as installed, and KLayout's DRC is not run on the sequencer.

## Not drawn yet

Only the comparator (both preamplifiers, the latch and their switches and
capacitors) is drawn, checked by DRC and LVS and simulated extracted. The
DAC arrays, the track switches, the top-plate switches, the bias, the
input buffers and the macro's top cell are schematics, the DAC with
estimated wire loads, and there is no layout of the whole macro. The
sequencer is routed by the stock flow as a block of its own, with the
checks listed above, and is not placed beside the macro.

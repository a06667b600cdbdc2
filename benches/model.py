#!/usr/bin/env python3
"""Model bench: the blocks at this run's corner, the model's parameter file, and the model.

Every run simulates its own blocks through the header and cells that signoff hands us, since
benches share no results. Under mismatch the DAC weights, the offset and the rest are those of
the run's own sample. The model then converts a slow ramp (code density) and a coherent
-1 dBFS tone with the RTL sequencer in Verilator. The 8-bit path is simulated only by the
benches that convert in 8-bit mode (model8.py).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import adc_metrics

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODEL_BENCH = ROOT / "build" / "model" / "odic_model_bench"

# Cells that signoff lists for this bench; a deck's own includes of them are dropped
LISTED = {"odic_comparator", "odic_bias", "odic_inbuf", "odic_tgate"}

# Offset search of the model: 9 steps over 20 mV give 78 uV, 0.03 LSB at the top plates
OFFSET_SEARCH = {"search_mv": 20, "search_steps": 9}

# Decisions of model_preamp, either side of the offset, and the input at the latch that
# latch_delay_s is given for
LATCH_INPUTS = {"vdec_small": 0.2e-3, "vdec_mid": 1.6e-3}
LATCH_REFERENCE_V = 1e-3

# The 8-bit path's preamplifier outputs, probed in place of the 10-bit ones
PATH8_NETS = {"xcmp.pre_p": "xcmp.pre8_p", "xcmp.pre_n": "xcmp.pre8_n"}

# Record lengths; ramp steps are in 10-bit LSB, so the 8-bit ramp has 64 steps an 8-bit LSB
RAMP_PER_LSB = 64
RAMP8_PER_LSB = 16
# The ramp runs this far past both ends, so that a DAC whose span is 3 % off still
# reaches codes 0 and 1023
RAMP_OVERRANGE_LSB = 16
SINE_COUNT = 4096
SINE_CYCLES = 2039

PLATES = {"b9": "bit9", "b8": "bit8", "b7": "bit7", "b6": "bit6", "b5": "bit5", "b4": "bit4",
          "bs": "sample", "b3": "bit3", "b2": "bit2", "b1": "bit1", "b0": "bit0", "bz": "term"}


class BenchError(Exception):
    pass


# Decks

def latch_prefix(netlist):
    """Prefix of the latch's inner nodes: a schematic latch is a subcircuit, the extracted
    comparator is flat with its nets named xlat_hg1 and so on."""
    if re.search(r"(?im)^\.subckt\s+odic_latch\s", netlist):
        return "xcmp.xlat."
    return "xcmp.xlat_"


def assemble(template, header, cells, settings=None, params=None, nets=None):
    """A deck for this run: the template's body after its title line, behind the header and
    the cells, with its includes of listed cells dropped and the others made absolute.
    settings replace .csparam values, params .param values and nets rename probed nets."""
    lines = template.read_text().split("\n")
    title, body = lines[0], []
    for line in lines[1:]:
        include = re.match(r"\s*\.include\s+\.\./spice/(\w+)\.spice\s*$", line, re.IGNORECASE)
        if include:
            if include.group(1) not in LISTED:
                body.append(f'.include "{ROOT / "spice" / (include.group(1) + ".spice")}"')
            continue
        if re.match(r"\s*\.lib\s", line, re.IGNORECASE):
            continue
        body.append(line)
    text = "\n".join(body)
    for name, value in (settings or {}).items():
        pattern = rf"(?m)^\.csparam {name} = \S+$"
        if len(re.findall(pattern, text)) != 1:
            raise BenchError(f"{template.name} has no single '.csparam {name}' line to set")
        text = re.sub(pattern, f".csparam {name} = {value}", text)
    for name, value in (params or {}).items():
        pattern = rf"(?m)^\.param {name} = \S+$"
        if len(re.findall(pattern, text)) != 1:
            raise BenchError(f"{template.name} has no single '.param {name}' line to set")
        text = re.sub(pattern, f".param {name} = {value}", text)
    for net, replacement in (nets or {}).items():
        pattern = rf"(?<![\w.]){re.escape(net)}(?!\w)"
        if not re.search(pattern, text):
            raise BenchError(f"{template.name} does not probe {net}")
        text = re.sub(pattern, replacement, text)
    text = text.replace("xcmp.xlat.", latch_prefix(cells.read_text()))
    text = text.replace("$ROOT", str(ROOT))
    return f'{title}\n.include "{header}"\n.include "{cells}"\n{text}'


def figures(output, source):
    """Every 'name = number' line that a deck printed, the last value of each name."""
    found = {}
    for line in output.split("\n"):
        # ngspice echoes an undefined value as nothing at all
        empty = re.match(r"^(\w+) =$", line.strip())
        if empty:
            raise BenchError(f"{source}: {empty.group(1)} printed with no value")
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: {match.group(1)} printed as {match.group(2)!r}") from None
    return found


def run_deck(template, folder, header, cells, expected, settings=None, params=None, nets=None,
             name=None):
    """Figures of one deck run in folder; each expected name must be printed and finite.
    name, the template's stem by default, names the deck and its log in the folder."""
    name = name or template.stem
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(template, header, cells, settings, params, nets))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {deck.name}; see {log}")
    found = figures(run.stdout, deck.name)
    for figure in expected:
        if figure not in found:
            raise BenchError(f"{deck.name} printed no {figure}; see {log}")
        if not math.isfinite(found[figure]):
            raise BenchError(f"{deck.name} printed {figure} = {found[figure]}; see {log}")
    return found


# Parameters

LATCH_TIMES = ["latch_t_small_pos_s", "latch_t_small_neg_s", "latch_t_mid_pos_s", "latch_t_mid_neg_s",
               "latch_t_large_pos_s"]
PREAMP_NAMES = ["preamp_gain", "preamp_tau_s", "preamp_clip_v", "preamp_slew_v_per_s"]


def latch_law(times, gain, small=LATCH_INPUTS["vdec_small"], mid=LATCH_INPUTS["vdec_mid"]):
    """latch_delay_min_s, latch_delay_s and latch_tau_s from model_preamp's decision times.

    small and mid are the inputs at the comparator, and gain takes them to the latch. Each
    pair of signs is averaged, and the regeneration law t = delay + tau*ln(1 mV/v) is drawn
    through the two averages."""
    t_small = (times["latch_t_small_pos_s"] + times["latch_t_small_neg_s"]) / 2
    t_mid = (times["latch_t_mid_pos_s"] + times["latch_t_mid_neg_s"]) / 2
    v_small, v_mid = gain * small, gain * mid
    if not 0 < v_small < v_mid:
        raise BenchError(f"latch inputs of {v_small:.3g} V and {v_mid:.3g} V do not rise from zero")
    tau = (t_small - t_mid) / math.log(v_mid / v_small)
    if tau <= 0:
        raise BenchError(f"the latch decided {v_small * 1e3:.3g} mV in {t_small * 1e9:.3g} ns and "
                         f"{v_mid * 1e3:.3g} mV in {t_mid * 1e9:.3g} ns, no faster for the larger input")
    minimum = times["latch_t_large_pos_s"]
    if not 0 < minimum < t_mid:
        raise BenchError(f"the large input's decision took {minimum * 1e9:.3g} ns, not less than the "
                         f"{t_mid * 1e9:.3g} ns of {v_mid * 1e3:.3g} mV")
    return {"latch_delay_min_s": minimum,
            "latch_delay_s": t_small + tau * math.log(v_small / LATCH_REFERENCE_V),
            "latch_tau_s": tau}


def comparator_parameters(folder, header, cells, mode8):
    """Preamplifier, latch, offset and noise figures of one path, keyed as the decks print them."""
    suffix = "8" if mode8 else ""
    params = {"mode8": 1} if mode8 else {}
    offset = run_deck(BENCHES / "comparator_offset.sp", folder, header, cells,
                      ["vos_mv", "search_at_bound"], OFFSET_SEARCH, params, name=f"comparator_offset{suffix}")
    if offset["search_at_bound"] != 0:
        raise BenchError(f"the offset search ended at its bound of {OFFSET_SEARCH['search_mv']} mV")
    preamp = run_deck(BENCHES / "model_preamp.sp", folder, header, cells, PREAMP_NAMES + LATCH_TIMES,
                      params={**params, **LATCH_INPUTS, "vd_offset": offset["vos_mv"] * 1e-3},
                      nets=PATH8_NETS if mode8 else None, name=f"model_preamp{suffix}")
    noise = run_deck(BENCHES / "comparator_noise.sp", folder, header, cells,
                     ["vn_decision_uv", "vn_stored_uv"], params=params, name=f"comparator_noise{suffix}")
    return {**offset, **preamp, **noise}


def block_parameters(folder, header, cells, temperature, path8=False):
    """(parameters in file order, the deck that gave each) from the block simulations; path8
    adds the 8-bit path's group."""
    params, sources = {}, {}

    def take(name, value, source):
        params[name] = value
        sources[name] = source

    take("temperature_c", temperature, "the run's corner")

    dac_names = [f"weight_{side}_{plate}" for side in "pn" for plate in PLATES]
    dac_names += ["cap_top_p_f", "cap_top_n_f", "tau_dac_up_s", "tau_dac_down_s"]
    dac = run_deck(BENCHES / "model_dac.sp", folder, header, cells, dac_names)
    for side in "pn":
        for plate, name in PLATES.items():
            take(f"weight_{side}_{name}", dac[f"weight_{side}_{plate}"], "model_dac")
    take("cap_top_p_f", dac["cap_top_p_f"], "model_dac")
    take("cap_top_n_f", dac["cap_top_n_f"], "model_dac")
    # The slower of the pull-up and pull-down poles sets the bit drivers' settling
    take("tau_dac_s", max(dac["tau_dac_up_s"], dac["tau_dac_down_s"]), "model_dac")

    path10 = comparator_parameters(folder, header, cells, mode8=False)
    for name in PREAMP_NAMES:
        take(name, path10[name], "model_preamp")
    take("offset_v", path10["vos_mv"] * 1e-3, "comparator_offset")
    take("noise_decision_v", path10["vn_decision_uv"] * 1e-6, "comparator_noise")
    take("noise_stored_v", path10["vn_stored_uv"] * 1e-6, "comparator_noise")
    for name, value in latch_law(path10, path10["preamp_gain"]).items():
        take(name, value, "model_preamp")

    if path8:
        path8_figures = comparator_parameters(folder, header, cells, mode8=True)
        for name in PREAMP_NAMES:
            take(name.replace("preamp_", "preamp8_"), path8_figures[name], "model_preamp, mode8=1")
        take("offset8_v", path8_figures["vos_mv"] * 1e-3, "comparator_offset, mode8=1")
        take("noise8_decision_v", path8_figures["vn_decision_uv"] * 1e-6, "comparator_noise, mode8=1")
        take("noise8_stored_v", path8_figures["vn_stored_uv"] * 1e-6, "comparator_noise, mode8=1")

    track = run_deck(BENCHES / "model_track.sp", folder, header, cells, ["track_points"])
    points = int(track["track_points"])
    table = []
    for index in range(points):
        volts, seconds = track.get(f"track_v_{index}"), track.get(f"track_tau_s_{index}")
        if volts is None or seconds is None:
            raise BenchError(f"model_track.sp printed no point {index} of {points}")
        table.append((volts, seconds))
    if points < 2 or table[0][0] > 0.05 + 1e-9 or table[-1][0] < 1.45 - 1e-9:
        raise BenchError("the track gate sweep does not span 0.05 to 1.45 V")
    return params, sources, table


def write_parameters(path, params, sources, table, seed,
                     title="written by benches/model.py from this run's block simulations"):
    lines = [f"# Odic model parameters, {title}"]
    for name, value in params.items():
        lines.append(f"{name} {value:.9g}  # {sources[name]}")
    lines.append(f"seed {seed}")
    for volts, seconds in table:
        lines.append(f"track_tau_s {volts:.4f} {seconds:.6g}  # model_track")
    path.write_text("\n".join(lines) + "\n")


# Model

def run_model(params_file, folder, mode, supply, extra=(), name=None):
    """Codes file of one model run; name, the mode by default, names its codes and log."""
    if not MODEL_BENCH.exists():
        raise BenchError(f"{MODEL_BENCH} is not built; run make")
    name = name or mode
    out = folder / f"codes_{name}.txt"
    command = [str(MODEL_BENCH), f"+params={params_file}", f"+out={out}", f"+mode={mode}",
               f"+vdd={supply['vdd']}", f"+vref={supply['vref']}", f"+vcm={supply['vcm']}", *extra]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"model_{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model exited with {run.returncode} in {mode} mode; see {log}")
    return out


def read_in_mode(path, mode8):
    """Conversions of a codes file, every one of which must have run in the given mode."""
    conversions = adc_metrics.read_codes(path)
    wrong = [row.index for row in conversions if row.mode8 != mode8]
    if wrong:
        raise BenchError(f"{path}: {len(wrong)} conversions, the first number {wrong[0]}, "
                         f"ran in {'10' if mode8 else '8'}-bit mode")
    return conversions


def run_ramp(params_file, folder, supply, bits=10):
    """Codes and linearity of the code-density ramp, in 10-bit or 8-bit mode."""
    per_lsb = RAMP8_PER_LSB if bits == 8 else RAMP_PER_LSB
    out = run_model(params_file, folder, "ramp", supply,
                    [f"+ramp_per_lsb={per_lsb}", f"+ramp_overrange_lsb={RAMP_OVERRANGE_LSB}",
                     f"+res8={int(bits == 8)}"], name=f"ramp{bits if bits == 8 else ''}")
    ramp = read_in_mode(out, int(bits == 8))
    codes = adc_metrics.at_resolution([row.code for row in ramp], bits)
    return ramp, adc_metrics.ramp_metrics([row.vin for row in ramp], codes, bits)


def run_sine(params_file, folder, supply, bits=10):
    """Codes and spectrum of the -1 dBFS coherent tone, in 10-bit or 8-bit mode."""
    out = run_model(params_file, folder, "sine", supply,
                    [f"+sine_count={SINE_COUNT}", f"+sine_cycles={SINE_CYCLES}", "+sine_dbfs=-1",
                     f"+res8={int(bits == 8)}"], name=f"sine{bits if bits == 8 else ''}")
    sine = read_in_mode(out, int(bits == 8))
    codes = adc_metrics.at_resolution([row.code for row in sine], bits)
    return sine, adc_metrics.sine_metrics(codes, SINE_CYCLES, SINE_COUNT, bits)


def run_tone(params_file, folder, supply, count, res8, toggles_ns=()):
    """The model's conversions of the -1 dBFS tone from reset, as a transistor deck runs it:
    count conversions, res8 at the given level from the start and toggled at each time in ns.
    Each conversion carries its mode (mode8), sampling instant (sampled_s) and code."""
    if count < 1:
        raise BenchError(f"a tone of {count} conversions")
    if res8 not in (0, 1):
        raise BenchError(f"res8 level {res8!r} is not 0 or 1")
    times = [float(value) for value in toggles_ns]
    if any(not math.isfinite(value) or value < 0 for value in times) or times != sorted(set(times)):
        raise BenchError(f"res8 toggle times {toggles_ns} do not rise from 0 ns")
    extra = [f"+sine_count={SINE_COUNT}", f"+sine_cycles={SINE_CYCLES}", "+sine_dbfs=-1",
             f"+sine_conversions={count}", "+sine_skip=0", f"+res8={res8}"]
    if times:
        extra.append("+res8_toggles_ns=" + ",".join(format(value, ".12g") for value in times))
    conversions = adc_metrics.read_codes(run_model(params_file, folder, "sine", supply, extra, name="tone"))
    if len(conversions) != count:
        raise BenchError(f"the model gave {len(conversions)} conversions of the tone, {count} asked for")
    return conversions


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        supply = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vref": float(os.environ["SIGNOFF_VREF"]),
                  "vcm": float(os.environ["SIGNOFF_VCM"])}
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None
    except ValueError as error:
        raise BenchError(f"unreadable setting from signoff: {error}") from None
    return folder, header, cells, supply, temperature, seed


def prepare(folder, header, cells, temperature, seed, path8=False):
    """The parameter file of this run, written with the deck that gave each parameter, and
    the parameters printed."""
    params, sources, table = block_parameters(folder, header, cells, temperature, path8)
    params_file = folder / "model_params.txt"
    write_parameters(params_file, params, sources, table, seed)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"seed = {seed}")
    for index, (volts, seconds) in enumerate(table):
        print(f"track_tau_ns_{index} = {seconds * 1e9:.4g}")
    print(f"track_tau_max_ns = {max(seconds for _, seconds in table) * 1e9:.4g}")
    return params_file


def print_records(ramp, linearity, sine, spectrum):
    """The figures of a ramp and a tone, in the LSB of the mode they ran in."""
    print(f"ramp_conversions = {len(ramp)}")
    print(f"ramp_unresolved = {sum(row.unresolved for row in ramp)}")
    print(f"sine_unresolved = {sum(row.unresolved for row in sine)}")
    for name in ("dnl_max_lsb", "dnl_code", "inl_max_lsb", "inl_code", "missing_codes", "lsb_width_uv"):
        print(f"{name} = {linearity[name]:.6g}")
    for name in ("sndr_db", "sfdr_db", "spur_bin", "thd_db", "enob_bits", "signal_dbfs"):
        print(f"{name} = {spectrum[name]:.6g}")


def main():
    folder, header, cells, supply, temperature, seed = environment()
    params_file = prepare(folder, header, cells, temperature, seed)

    print_records(*run_ramp(params_file, folder, supply), *run_sine(params_file, folder, supply))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"model: {error}")

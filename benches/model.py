#!/usr/bin/env python3
"""Model bench: the blocks at this run's corner, the model's parameter file, and the model.

Every run simulates its own blocks through the header and cells that signoff hands us, since
benches share no results. Under mismatch the DAC weights, the offset and the rest are those of
the run's own sample. The model then converts a slow ramp (code density) and a coherent
-1 dBFS tone with the RTL sequencer in Verilator.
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

# Record lengths
RAMP_PER_LSB = 64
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


def assemble(template, header, cells, settings=None):
    """A deck for this run: the template's body after its title line, behind the header and
    the cells, with its includes of listed cells dropped and the others made absolute."""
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


def run_deck(template, folder, header, cells, expected, settings=None):
    """Figures of one deck run in folder; each expected name must be printed and finite."""
    deck = folder / template.name
    deck.write_text(assemble(template, header, cells, settings))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / (template.stem + ".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {template.name}; see {log}")
    found = figures(run.stdout, template.name)
    for name in expected:
        if name not in found:
            raise BenchError(f"{template.name} printed no {name}; see {log}")
        if not math.isfinite(found[name]):
            raise BenchError(f"{template.name} printed {name} = {found[name]}; see {log}")
    return found


# Parameters

def block_parameters(folder, header, cells, temperature):
    """(parameters in file order, the deck that gave each) from the block simulations."""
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

    preamp_names = ["preamp_gain", "preamp_tau_s", "preamp_clip_v", "preamp_slew_v_per_s"]
    preamp = run_deck(BENCHES / "model_preamp.sp", folder, header, cells, preamp_names)
    for name in preamp_names:
        take(name, preamp[name], "model_preamp")

    offset = run_deck(BENCHES / "comparator_offset.sp", folder, header, cells,
                      ["vos_mv", "search_at_bound"], OFFSET_SEARCH)
    if offset["search_at_bound"] != 0:
        raise BenchError(f"the offset search ended at its bound of {OFFSET_SEARCH['search_mv']} mV")
    take("offset_v", offset["vos_mv"] * 1e-3, "comparator_offset")

    noise = run_deck(BENCHES / "comparator_noise.sp", folder, header, cells,
                     ["vn_decision_uv", "vn_stored_uv"])
    take("noise_decision_v", noise["vn_decision_uv"] * 1e-6, "comparator_noise")
    take("noise_stored_v", noise["vn_stored_uv"] * 1e-6, "comparator_noise")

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

def run_model(params_file, folder, mode, supply, extra=()):
    """Codes file of one model run."""
    if not MODEL_BENCH.exists():
        raise BenchError(f"{MODEL_BENCH} is not built; run make")
    out = folder / f"codes_{mode}.txt"
    command = [str(MODEL_BENCH), f"+params={params_file}", f"+out={out}", f"+mode={mode}",
               f"+vdd={supply['vdd']}", f"+vref={supply['vref']}", f"+vcm={supply['vcm']}", *extra]
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"model_{mode}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the model exited with {run.returncode} in {mode} mode; see {log}")
    return out


def run_ramp(params_file, folder, supply):
    """Codes and linearity of the code-density ramp."""
    ramp = adc_metrics.read_codes(run_model(params_file, folder, "ramp", supply,
                                            [f"+ramp_per_lsb={RAMP_PER_LSB}",
                                             f"+ramp_overrange_lsb={RAMP_OVERRANGE_LSB}"]))
    return ramp, adc_metrics.ramp_metrics([row.vin for row in ramp], [row.code for row in ramp])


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


def prepare(folder, header, cells, temperature, seed):
    """The parameter file of this run, its parameters printed with their sources."""
    params, sources, table = block_parameters(folder, header, cells, temperature)
    params_file = folder / "model_params.txt"
    write_parameters(params_file, params, sources, table, seed)
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"seed = {seed}")
    for index, (volts, seconds) in enumerate(table):
        print(f"track_tau_ns_{index} = {seconds * 1e9:.4g}")
    print(f"track_tau_max_ns = {max(seconds for _, seconds in table) * 1e9:.4g}")
    return params_file


def main():
    folder, header, cells, supply, temperature, seed = environment()
    params_file = prepare(folder, header, cells, temperature, seed)

    ramp, linearity = run_ramp(params_file, folder, supply)
    sine = adc_metrics.read_codes(run_model(params_file, folder, "sine", supply,
                                            [f"+sine_count={SINE_COUNT}", f"+sine_cycles={SINE_CYCLES}",
                                             "+sine_dbfs=-1"]))
    spectrum = adc_metrics.sine_metrics([row.code for row in sine], SINE_CYCLES, SINE_COUNT)

    print(f"ramp_conversions = {len(ramp)}")
    print(f"ramp_unresolved = {sum(row.unresolved for row in ramp)}")
    print(f"sine_unresolved = {sum(row.unresolved for row in sine)}")
    for name in ("dnl_max_lsb", "dnl_code", "inl_max_lsb", "inl_code", "missing_codes", "lsb_width_uv"):
        print(f"{name} = {linearity[name]:.6g}")
    for name in ("sndr_db", "sfdr_db", "spur_bin", "thd_db", "enob_bits", "signal_dbfs"):
        print(f"{name} = {spectrum[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, adc_metrics.MetricsError) as error:
        sys.exit(f"model: {error}")

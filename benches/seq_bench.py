#!/usr/bin/env python3
"""Sequencer bench: the RTL sequencer drives the model with ideal parameters, built and run in Verilator."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import model

ROOT = Path(__file__).resolve().parents[1]

# The sequencer comes last, so that it takes the model's timescale.
SOURCES = [ROOT / "benches" / "seq_bench.sv", ROOT / "model" / "odic_adc_model.sv",
           ROOT / "rtl" / "odic_sequencer.sv"]

BUILD_JOBS = 2

# Binary weights over 1024 units of the conversion, scaled so that the whole array (1040 units with the
# sampling unit) is the top plate's only capacitance
UNITS = {"bit9": 512, "bit8": 256, "bit7": 128, "bit6": 64, "bit5": 32, "bit4": 16, "sample": 16,
         "bit3": 8, "bit2": 4, "bit1": 2, "bit0": 1, "term": 1}
TOTAL_UNITS = sum(UNITS.values())

# A code centre leaves 1.4 mV between the top plates. Top plates of 1 F keep kT/C near 6e-11 V, and the DAC
# and the preamplifier settle within a few nanoseconds of a 125 ns phase. The 8-bit path is the 10-bit one, and
# the latch decides 10 ns after fire for anything above 1 mV at its input.
IDEAL = {
    "temperature_c": 27,
    "cap_top_p_f": 1.0,
    "cap_top_n_f": 1.0,
    "tau_dac_s": 1e-10,
    "preamp_gain": 10,
    "preamp_tau_s": 2e-10,
    "preamp_clip_v": 10,
    "preamp_slew_v_per_s": 1e13,
    "offset_v": 0,
    "noise_decision_v": 0,
    "noise_stored_v": 0,
    "preamp8_gain": 10,
    "preamp8_tau_s": 2e-10,
    "preamp8_clip_v": 10,
    "preamp8_slew_v_per_s": 1e13,
    "offset8_v": 0,
    "noise8_decision_v": 0,
    "noise8_stored_v": 0,
    "latch_delay_min_s": 1e-8,
    "latch_delay_s": 1e-8,
    "latch_tau_s": 1e-10,
}
# Ideal track gate
TRACK_TABLE = [(0.0, 0.0), (1.5, 0.0)]

SUMMARY = ("conversions", "checks", "failures")


class BenchError(Exception):
    pass


def write_parameters(path):
    params = dict(IDEAL)
    for side in "pn":
        for group, units in UNITS.items():
            params[f"weight_{side}_{group}"] = units / TOTAL_UNITS
    model.write_parameters(path, params, dict.fromkeys(params, "ideal"), TRACK_TABLE, 1,
                           title="ideal, written by benches/seq_bench.py")


def build(folder):
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-j", str(BUILD_JOBS), "--top-module", "seq_bench",
               "-Mdir", str(objects), "-o", "../seq_bench", "-CFLAGS", "-O1", *map(str, SOURCES)]
    log = folder / "verilator.log"
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("verilator is not on PATH") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"verilator exited with {run.returncode}; see {log}")
    binary = folder / "seq_bench"
    if not binary.exists():
        raise BenchError(f"verilator left no {binary}; see {log}")
    return binary


def simulate(folder, binary, params):
    log = folder / "seq_bench.log"
    run = subprocess.run([str(binary), f"+params={params}"], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the bench exited with {run.returncode}; see {log}")
    return run.stdout, log


def results(output, log):
    lines = output.split("\n")
    if "seq_bench: end" not in (line.strip() for line in lines):
        raise BenchError(f"the bench ended early, with no end line; see {log}")
    found = {}
    for line in lines:
        match = re.match(r"^seq_bench: (\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in SUMMARY:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} printed twice; see {log}")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise BenchError(f"{match.group(1)} printed as {match.group(2)!r}; see {log}")
        found[match.group(1)] = int(match.group(2))
    for name in SUMMARY:
        if name not in found:
            raise BenchError(f"the bench printed no {name}; see {log}")
    failed = [line.strip() for line in lines if line.startswith("seq_bench: FAIL ")]
    if len(failed) != found["failures"]:
        raise BenchError(f"{len(failed)} failure lines against failures = {found['failures']}; see {log}")
    if found["checks"] == 0 or found["conversions"] == 0:
        raise BenchError(f"the bench made no checks or no conversions; see {log}")
    kinds = [line.strip() for line in lines if line.startswith("seq_bench: kind ")]
    return found, failed, kinds


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench-dev")
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "ideal_params.txt"
    write_parameters(params)

    start = time.monotonic()
    binary = build(folder)
    built = time.monotonic()
    output, log = simulate(folder, binary, params)
    found, failed, kinds = results(output, log)
    finished = time.monotonic()

    for line in failed + kinds:
        print(line)
    print(f"seq_bench: build {built - start:.1f} s, run {finished - built:.1f} s")
    for name in SUMMARY:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"seq_bench: {error}")

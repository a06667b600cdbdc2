#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus, once with res8 low and once high; prints unknown_outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "seq_reset.sv", ROOT / "rtl" / "odic_sequencer.sv"]

# Reset and one conversion are 51 cycles a run; anything shorter means the bench stopped early
MIN_CHECKED_CYCLES = 51
TIMEOUT_S = 120


def fail(message):
    print(f"seq_reset: {message}")
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"timed out after {TIMEOUT_S} s: {' '.join(map(str, command))}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        fail(f"exit {result.returncode}: {' '.join(map(str, command))}")
    return result.stdout


def simulate(work, image, level):
    """Figures of one run from reset with res8 held at a level."""
    output = run(["vvp", "-n", str(image), f"+res8={level}"], work / f"vvp_res8_{level}.log")
    for line in output.splitlines():
        if line.startswith("seq_reset: ") and line != "seq_reset: end":
            print(f"res8 = {level}: {line}")
    if "seq_reset: end" not in output.splitlines():
        fail(f"the simulation with res8 = {level} ended before its last check")

    figures = {}
    for name in ("checked_cycles", "conversions", "mode8_cycles", "unknown_outputs"):
        match = re.search(rf"(?m)^{name} = (\d+)$", output)
        if not match:
            fail(f"no '{name} = N' line in the simulation's output with res8 = {level}")
        figures[name] = int(match.group(1))
    if figures["checked_cycles"] < MIN_CHECKED_CYCLES:
        fail(f"only {figures['checked_cycles']} cycles checked with res8 = {level}, {MIN_CHECKED_CYCLES} expected")
    if figures["conversions"] < 1:
        fail(f"no conversion finished after reset with res8 = {level}")
    # The 8-bit run must have left reset for 8-bit mode, and the 10-bit run never
    if (figures["mode8_cycles"] > 0) != (level == 1):
        fail(f"mode8 was high for {figures['mode8_cycles']} cycles with res8 = {level}")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_reset")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "seq_reset.vvp"

    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
        work / "iverilog.log")
    runs = [simulate(work, image, level) for level in (0, 1)]

    print(f"checked_cycles = {sum(figures['checked_cycles'] for figures in runs)}")
    print(f"unknown_outputs = {sum(figures['unknown_outputs'] for figures in runs)}")


if __name__ == "__main__":
    main()

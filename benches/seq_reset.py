#!/usr/bin/env python3
"""Reset test of the sequencer in Icarus; prints unknown_outputs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "seq_reset.sv", ROOT / "rtl" / "odic_sequencer.sv"]

# Reset and one conversion are 51 cycles; anything shorter means the bench stopped early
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


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_reset")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "seq_reset.vvp"

    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
        work / "iverilog.log")
    output = run(["vvp", "-n", str(image)], work / "vvp.log")

    for line in output.splitlines():
        if line.startswith("seq_reset: ") and line != "seq_reset: end":
            print(line)
    if "seq_reset: end" not in output.splitlines():
        fail("the simulation ended before its last check")

    figures = {}
    for name in ("checked_cycles", "conversions", "unknown_outputs"):
        match = re.search(rf"(?m)^{name} = (\d+)$", output)
        if not match:
            fail(f"no '{name} = N' line in the simulation's output")
        figures[name] = int(match.group(1))
    if figures["checked_cycles"] < MIN_CHECKED_CYCLES:
        fail(f"only {figures['checked_cycles']} cycles checked, {MIN_CHECKED_CYCLES} expected")
    if figures["conversions"] < 1:
        fail("no conversion finished after reset")

    print(f"checked_cycles = {figures['checked_cycles']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Phase margin of the latch calibration loop, by double injection at S_FB of side 1.

The loop runs HG1 -> S_FB -> C_FB -> M3 -> SRC1 -> M1 -> HG1 inside the comparator, so there is
no port to break it at. We rename the S_FB terminal on the C_FB plate to a new node, inj_s, in a
copy of the cells that signoff hands us, and benches/latch_cal_loop.sp puts a voltage and a
current injection between inj_s and the plate. Every extracted element stays in the loop.
"""

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

from model import latch_prefix

DECK = Path(__file__).with_name("latch_cal_loop.sp")


class BenchError(Exception):
    pass


# Netlist

def _logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_switch(text, subckt, drive_net, plate_net, new_net):
    """text with the one device of subckt whose drain and source are drive_net and plate_net
    moved from plate_net to new_net."""
    lines = _logical_lines(text)
    inside, found, seen_subckt = False, [], False
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, seen_subckt = True, True
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "xm" and len(words) > 4:
            if {words[1], words[3]} == {drive_net, plate_net}:
                found.append(index)
    if not seen_subckt:
        raise BenchError(f"no .subckt {subckt} in the netlist")
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices join {drive_net} and {plate_net} in {subckt}, not one")
    words = lines[found[0]].split()
    position = 3 if words[3] == plate_net else 1
    words[position] = new_net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines)


def splice(text):
    """(netlist with S_FB of side 1 opened, prefix of the latch's inner nodes in the deck)."""
    prefix = latch_prefix(text)
    if prefix == "xcmp.xlat.":
        return open_switch(text, "odic_latch", "hg1", "fb1", "inj_s"), prefix
    # Extracted: one flat odic_comparator whose nets are named xlat_hg1 and so on
    return open_switch(text, "odic_comparator", "xlat_hg1", "xlat_fb1", "xlat_inj_s"), prefix


# Loop gain

def read_wrdata(path, columns):
    """Frequencies and complex vectors from an ngspice wrdata file written with wr_singlescale
    and wr_vecnames: a scale column, then real and imaginary columns for each vector."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    values = []
    for row in rows[1:]:
        if not row.strip():
            continue
        try:
            numbers = [float(word) for word in row.split()]
        except ValueError:
            raise BenchError(f"{path}: unreadable row {row.strip()[:60]!r}") from None
        if len(numbers) != 1 + 2 * columns:
            raise BenchError(f"{path}: {len(numbers)} numbers in a row, not {1 + 2 * columns}")
        values.append(numbers)
    if len(values) < 2:
        raise BenchError(f"{path}: no data")
    freqs = [row[0] for row in values]
    vectors = [[complex(row[1 + 2 * k], row[2 + 2 * k]) for row in values] for k in range(columns)]
    return freqs, vectors


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(v_plate, v_switch, i_switch):
    """T at each frequency. v_plate and v_switch are the injection's two nodes under voltage
    injection; i_switch is the current towards S_FB under a unit current injection."""
    gains = []
    for vx, vy, iy in zip(v_plate, v_switch, i_switch):
        if vx == 0 or iy == 1:
            raise BenchError("an injection ratio has a zero denominator")
        gains.append(middlebrook(-vy / vx, iy / (1 - iy)))
    return gains


def phase_margin(freqs, gains):
    """(phase margin in degrees, crossover frequency) of a loop whose gain falls through 0 dB once.
    T is taken positive for negative feedback, so the margin is 180 degrees plus its phase."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] < 10 or magnitudes[-1] > 0.3:
        raise BenchError(f"the loop gain runs from {magnitudes[0]:.3g} to {magnitudes[-1]:.3g}, "
                         "so it does not cross 0 dB inside the sweep")
    crossings = [k for k in range(len(gains) - 1) if (magnitudes[k] >= 1) != (magnitudes[k + 1] >= 1)]
    if len(crossings) != 1:
        raise BenchError(f"the loop gain crosses 0 dB {len(crossings)} times")
    k = crossings[0]
    if gains[0].real <= 0:
        raise BenchError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    # log-linear interpolation between the two points around the crossing
    share = math.log(magnitudes[k]) / (math.log(magnitudes[k]) - math.log(magnitudes[k + 1]))
    freq = math.exp(math.log(freqs[k]) + share * (math.log(freqs[k + 1]) - math.log(freqs[k])))
    # phase unwrapped from the lowest frequency
    turns = sum(cmath.phase(gains[j + 1] / gains[j]) for j in range(k))
    turns += share * cmath.phase(gains[k + 1] / gains[k])
    phase = math.degrees(cmath.phase(gains[0]) + turns)
    return 180 + phase, freq


# Run

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this bench") from None
    netlist, prefix = splice(cells.read_text())
    (folder / "cells_opened.spice").write_text(netlist)
    body = DECK.read_text().split("\n", 1)[1].replace("xcmp.xlat.", prefix)
    deck = folder / "latch_cal_loop.sp"
    deck.write_text(f"* latch_cal_loop\n.include \"{header}\"\n.include \"{folder / 'cells_opened.spice'}\"\n{body}")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}; see {folder / 'ngspice.log'}")
    freqs, (v_plate, v_switch) = read_wrdata(folder / "inject_voltage.txt", 2)
    freqs_i, (i_switch,) = read_wrdata(folder / "inject_current.txt", 1)
    if freqs != freqs_i:
        raise BenchError("the two injections were swept over different frequencies")
    gains = loop_gain(v_plate, v_switch, i_switch)
    margin, crossover = phase_margin(freqs, gains)
    print(f"gain_low_db = {20 * math.log10(abs(gains[0])):.3f}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    print(f"phase_margin_deg = {margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"latch_cal_loop: {error}")

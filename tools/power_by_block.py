#!/usr/bin/env python3
"""Analog power by block in both modes from the gear runs of adc_codes, written to doc/power_by_block.rst."""

import sys
import textwrap
from pathlib import Path

from conversion_waves import BLOCKS, MODES, SOURCES, TAILS, GearError, mode_held, printed
from crossings import list_table

# The blocks' VDDA currents must add up to the supply's own, and the rows to the deck's
# power_uw, both to this fraction. Gear and trapezoidal integration may part by more.
SUM_TOLERANCE = 0.001
METHOD_TOLERANCE = 0.005
BUFFERS = [name for name in BLOCKS if name.startswith("xb") and name != "xbias"]
ROWS = [
    ("Comparator, preamplifiers and latch (``xcmp``)", ["xcmp"], "VDDA"),
    ("Bias (``xbias``)", ["xbias"], "VDDA"),
    ("DAC half P, switch drivers (``xdacp``)", ["xdacp"], "VDDA"),
    ("DAC half N, switch drivers (``xdacn``)", ["xdacn"], "VDDA"),
    (f"Control input buffers (``xb*``, {len(BUFFERS)})", BUFFERS, "VDDA"),
]
# Parts of the comparator's row, left out of the sum
TAIL_ROWS = [
    ("Within the comparator, 10-bit preamplifier tail (``xpre``)", "tail10"),
    ("Within the comparator, 8-bit preamplifier tail (``xpre8``)", "tail8"),
]
SOURCE_ROWS = [
    ("Reference (bench source ``VREFP``)", "vrefp", "VREFP"),
    ("Common mode (bench source ``VCM``)", "vcm", "VCM"),
    ("Bias current (bench source ``IBIAS``, 1 uA)", "ibias", "IBIAS"),
]


class PowerError(Exception):
    pass


def need(values, name, log):
    if name not in values:
        raise PowerError(f"{log} printed no {name}")
    return values[name]


def powers(folder, bits):
    """Every block, tail and source of one gear run, checked to add up, and the run's values."""
    log = folder / "run.log"
    values = printed(log)
    if mode_held(log) != bits:
        raise PowerError(f"{log} is not a run in {bits}-bit mode throughout its power window")
    blocks = {name: need(values, f"block_{name}_uw", log) for name in BLOCKS}
    tails = {name: need(values, f"{name}_uw", log) for name in TAILS}
    sources = {name: need(values, f"source_{name}_uw", log) for name in SOURCES}
    deck = need(values, "power_uw", log)

    vdda = sum(blocks.values())
    if abs(vdda - sources["vdda"]) > SUM_TOLERANCE * sources["vdda"]:
        raise PowerError(f"{log}: the blocks draw {vdda:.4f} uW from VDDA, the supply gives "
                         f"{sources['vdda']:.4f} uW")
    total = vdda + sources["vrefp"] + sources["vcm"] + sources["ibias"]
    if abs(total - deck) > SUM_TOLERANCE * deck:
        raise PowerError(f"{log}: the rows add up to {total:.4f} uW against power_uw = {deck:.4f} uW")
    parts = {**blocks, **tails, **{f"source_{name}": power for name, power in sources.items()}}
    return parts, total, deck, values


def codes8(values, log):
    """How many of the eight 8-bit codes equal the ideal 8-bit code; none may be off by more than one."""
    exact = 0
    for index in range(1, 9):
        code = int(need(values, f"code_{index}", log))
        ideal = int(need(values, f"ideal_{index}", log)) // 4
        if code % 4:
            raise PowerError(f"{log}: code_{index} = {code} has its two low bits set in 8-bit mode")
        if abs(code // 4 - ideal) > 1:
            raise PowerError(f"{log}: code_{index} is {code // 4} in 8-bit LSB, the ideal {ideal}")
        exact += code // 4 == ideal
    return exact


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: power_by_block.py GEAR_DIR GEAR8_DIR DOC")
    folder, folder8, doc = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    for path in (folder, folder8):
        if not (path / "base").is_file() or not (path / "date").is_file():
            raise PowerError(f"{path} has no base or date file; rerun conversion_waves.py run")
    base = Path((folder / "base").read_text().strip())
    if Path((folder8 / "base").read_text().strip()) != base:
        raise PowerError(f"{folder} and {folder8} are copies of different base runs")
    base_log = base / "spec" / "adc_codes" / "tt" / "run.log"
    base_values = printed(base_log)
    dates = sorted({(path / "date").read_text().strip() for path in (folder, folder8)})

    parts, total, deck, values = powers(folder, 10)
    parts8, total8, deck8, values8 = powers(folder8, 8)
    trapezoidal = need(base_values, "power_uw", base_log)
    log = folder / "run.log"
    for index in range(1, 9):
        if need(values, f"code_{index}", log) != need(base_values, f"code_{index}", base_log):
            raise PowerError(f"code_{index} differs between {log} and {base_log}")
    if abs(deck - trapezoidal) > METHOD_TOLERANCE * trapezoidal:
        raise PowerError(f"power_uw is {deck:.4f} uW with gear and {trapezoidal:.4f} uW in {base_log}")
    exact8 = codes8(values8, folder8 / "run.log")

    # Table
    def pair(power, whole):
        return [f"{power:.2f}", f"{100 * power / whole:.1f}"]

    rows = []
    for label, names, supply in ROWS:
        rows.append([label, supply, *pair(sum(parts[name] for name in names), total),
                     *pair(sum(parts8[name] for name in names), total8)])
        if names == ["xcmp"]:
            for tail_label, tail in TAIL_ROWS:
                rows.append([tail_label, supply, *pair(parts[tail], total), *pair(parts8[tail], total8)])
    for label, name, supply in SOURCE_ROWS:
        key = f"source_{name}"
        rows.append([label, supply, *pair(parts[key], total), *pair(parts8[key], total8)])
    rows.append(["Sum of the rows", "", f"{total:.2f}", "100.0", f"{total8:.2f}", "100.0"])
    rows.append(["``power_uw`` of the same run", "", f"{deck:.2f}", "", f"{deck8:.2f}", ""])
    rows.append(["``power_uw`` of the trapezoidal run", "", f"{trapezoidal:.2f}", "", "not run", ""])

    start10, stop10, start8, stop8 = (f"{time[:-1]} ns" for time in (*MODES[10]["power_window"],
                                                                     *MODES[8]["power_window"]))
    about = ("The whole converter at tt converts its eight DC inputs as in ``adc_codes``, once in "
             "each mode, with gear integration and a 0 V source in each block's VDDA connection "
             "inside a copy of the macro. The comparator's VDDA is a single net in its extracted "
             "netlist, so the copy also puts a 0 V source in the VDDA connection of each "
             "preamplifier's tail, which carries all of that preamplifier's current. The tails are "
             "part of the comparator's row and are left out of the sum.")
    timing = (f"The 10-bit figures are averaged over the deck's own power window, {start10} to "
              f"{stop10}. The 8-bit copy holds res8 high from the start. Reset clears mode8, which "
              f"the sequencer loads only when it leaves the first cycle 35, so the 8-bit figures are "
              f"averaged over the last seven conversions, {start8} to {stop8}, through which mode8 "
              f"stays high.")
    if any(value < 0 for value in [*parts.values(), *parts8.values()]):
        timing += " A negative figure is power that the block returns to its source."
    checks = (f"Runs of {' and '.join(dates)} (``{folder}`` and ``{folder8}``, corner tt). The script "
              f"checks in each run that the blocks add up to the VDDA source and the rows to "
              f"``power_uw`` of the same run within {100 * SUM_TOLERANCE:.1f} %. The 10-bit run must lie "
              f"within {100 * METHOD_TOLERANCE:.1f} % of the trapezoidal run in ``{base}``, and the two "
              f"are {100 * abs(deck - trapezoidal) / trapezoidal:.2f} % apart, with the same eight codes. "
              f"The 8-bit run has no trapezoidal counterpart. Its eight codes must lie within one "
              f"8-bit LSB of their ideal 8-bit codes, and "
              f"{'all eight' if exact8 == 8 else f'{exact8} of them'} are exact.")
    lines = [
        f".. Generated by tools/power_by_block.py from {folder} and {folder8}; do not edit.",
        "",
        "Power by block",
        "==============",
        "",
        *textwrap.wrap(about, 88),
        "",
        *textwrap.wrap(timing, 88),
        "",
        *textwrap.wrap(checks, 88),
        "",
    ]
    lines += list_table(["Block or source", "Supply", "10-bit (uW)", "Share (%)", "8-bit (uW)", "Share (%)"],
                        rows, [40, 10, 12, 10, 12, 10])
    doc.write_text("\n".join(lines) + "\n")
    print(f"{doc} written: 10-bit {total:.3f} uW in the rows, power_uw {deck:.3f} uW, trapezoidal "
          f"{trapezoidal:.3f} uW; 8-bit {total8:.3f} uW in the rows, power_uw {deck8:.3f} uW")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, GearError, OSError) as error:
        sys.exit(f"power_by_block: {error}")

#!/usr/bin/env python3
"""Write the tables of the crossing and mismatch runs into doc/crossings.rst."""

import math
import re
import sys
from pathlib import Path

CROSSINGS = [
    "ss_cold_1v98",
    "ss_hot_1v62",
    "ff_cold_1v62",
    "ff_hot_1v62",
    "ss_cold_1v62_rc_low",
    "ff_hot_1v98_rc_high",
]

# Bench, figure as printed, row label, limit, decimals
FIGURES = [
    ("tgate_ron", "tau_max_ns", "Track switch, unit gate, largest R_on C (ns)", "≤ 3.5", 2),
    ("tgate_ron", "msb_tau_max_ns", "Track switch, MSB gate, largest R_on C (ns)", "≤ 3.5", 2),
    ("cdac_steps", "sub_min_v_pos", "Lowest sub node, +1.4 V input (V)", "≥ -0.1", 3),
    ("cdac_steps", "sub_min_v_neg", "Lowest sub node, -1.4 V input (V)", "≥ -0.1", 3),
    ("cdac_steps", "top_low_v", "Lowest top plate, ±1.4 V input (V)", "≥ -0.2", 3),
    ("cdac_steps", "top_leak_lsb", "Top-plate drift over 2.5 us (LSB)", "< 0.25", 3),
    ("preamp_char", "gain", "Preamplifier gain", "2.4 to 4.0", 2),
    ("preamp_char", "tau_ns", "Preamplifier tau (ns)", "≤ 20", 1),
    ("preamp_char", "out_cm_v", "Preamplifier output CM (V)", "0.1 to 0.3", 3),
    ("preamp_char", "tail_headroom_v", "Preamplifier tail headroom (V)", "≥ 0", 3),
    ("latch_char", "reset_window_mv", "Latch reset window (mV)", "≥ 150", 0),
    ("latch_char", "decided_window_mv", "Latch decided window (mV)", "≥ 150", 0),
    ("latch_char", "t_resolve_ns", "Latch decision, 3.6 mV (ns)", "≤ 60", 1),
    ("latch_char", "residual_offset_mv", "Latch residual offset (mV)", "within ±1", 2),
    ("latch_cal_loop", "phase_margin_deg", "Calibration loop phase margin (deg)", "≥ 45", 1),
    ("latch_cal_startup", "cal_spread_mv", "Calibration start-up spread (mV)", "≤ 1", 3),
    ("comparator_resolve", "t_resolve_ns", "Comparator decision, 1.5 mV (ns)", "≤ 60", 1),
    ("comparator_noise", "vn_in_uv", "Comparator noise, estimate (uV rms)", "≤ 600", 0),
]

# The 8-bit path. preamp8_char runs with the other blocks, and the comparator's benches run
# again with mode8 = 1 in a folder of their own.
FIGURES8 = [
    ("preamp8_char", "gain", "8-bit preamplifier gain", "≥ 2", 2),
    ("preamp8_char", "tau_ns", "8-bit preamplifier tau (ns)", "≤ 20", 1),
    ("preamp8_char", "out_cm_v", "8-bit preamplifier output CM (V)", "0.1 to 0.3", 3),
    ("preamp8_char", "tail_headroom_v", "8-bit preamplifier tail headroom (V)", "≥ 0", 3),
    ("comparator_resolve", "t_resolve_ns", "Comparator decision, 1.5 mV, 8-bit path (ns)", "≤ 60", 1),
    ("comparator_noise", "vn_in_uv", "Comparator noise, 8-bit path, estimate (uV rms)", "≤ 800", 0),
]
MODE8_BENCHES = {"comparator_resolve", "comparator_noise"}

CODE_FIGURES = [
    ("code_error_lsb", "Code error (LSB)", 0),
    ("top_min_v", "Lowest top plate (V)", 3),
    ("top_max_v", "Highest top plate (V)", 3),
    ("reset_fails", "Latch resets with an output low", 0),
    ("unresolved_conversions", "Unresolved conversions", 0),
    ("power_uw", "Analog power (uW)", 1),
]

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SEED = re.compile(r"^\.option seed=(\d+)", re.MULTILINE)


class Missing(Exception):
    pass


def printed(run):
    """Figures that a run's deck echoed as "name = value", the last of each name."""
    # a deck's output is run.log, a command bench's (latch_cal_loop) command.log
    logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
    if not logs:
        raise FileNotFoundError(f"no run log under {run}")
    log = logs[0]
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def figure(values, name):
    if name == "top_leak_lsb":
        return max(figure(values, f"top_leak_mv_{side}") / figure(values, f"lsb_mv_{side}")
                   for side in ("pos", "neg"))
    if name not in values or math.isnan(values[name]):
        raise Missing(name)
    return values[name]


def cell(values, name, decimals, missing):
    try:
        return f"{figure(values, name):.{decimals}f}"
    except Missing:
        missing.append(name)
        return "no figure"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {entry}" for entry in row[1:])
    return lines


def run_values(run, missing):
    """The run's figures, or None with the run counted as missing."""
    try:
        return printed(run)
    except FileNotFoundError:
        missing.append(f"the run in {run}")
        return None


def block_table(run_dir, figures, missing, mode8=()):
    """Figures of block benches at every crossing; the benches in mode8 ran with mode8 = 1,
    which signoff adds to the name of each run's folder."""
    rows = []
    for bench, name, label, limit, decimals in figures:
        row = [label, limit]
        for corner in CROSSINGS:
            if bench in mode8:
                values = run_values(run_dir / "blocks8" / "spec" / bench / f"{corner}_mode8_1.0", missing)
            else:
                values = run_values(run_dir / "blocks" / "spec" / bench / corner, missing)
            row.append("no run" if values is None else cell(values, name, decimals, missing))
        rows.append(row)
    return list_table(["Figure", "Limit"] + [f"``{corner}``" for corner in CROSSINGS],
                      rows, [30, 10] + [10] * len(CROSSINGS))


def crossings(run_dir, missing):
    date = (run_dir / "date").read_text().strip()
    lines = [f"Run of {date}, nominal devices, the comparator extracted from its layout.", ""]
    lines += block_table(run_dir, FIGURES, missing)
    lines += ["", "The 8-bit path in the same run: ``preamp8_char`` on the bare 8-bit preamplifier, "
              "``comparator_resolve`` and ``comparator_noise`` on the extracted comparator with "
              "``mode8 = 1``.", ""]
    lines += block_table(run_dir, FIGURES8, missing, MODE8_BENCHES)

    values = run_values(run_dir / "adc_codes" / "spec" / "adc_codes" / "ff_hot_1v62", missing) or {}
    rows = []
    for index in range(1, 9):
        try:
            ideal = figure(values, f"ideal_{index}")
            volts = f"{(ideal + 0.5) * 3 / 1024 - 1.5:+.4f}"
            ideal = f"{ideal:.0f}"
        except Missing:
            missing.append(f"ideal_{index}")
            volts = ideal = "no figure"
        rows.append([str(index), volts, ideal, cell(values, f"code_{index}", 0, missing)])
    lines += ["", f"``adc_codes`` at ``ff_hot_1v62``, run of {date}:", ""]
    lines += list_table(["Input", "VINP - VINN (V)", "Ideal code", "Code"], rows, [10, 20, 15, 15])
    rows = [[label, cell(values, name, decimals, missing)] for name, label, decimals in CODE_FIGURES]
    lines += [""] + list_table(["Figure", "ff_hot_1v62"], rows, [40, 20])
    return lines


def mismatch(run_dir, missing):
    base = run_dir / "adc_codes" / "spec" / "adc_codes"
    nominal = printed(base / "tt")
    ideals = [cell(nominal, f"ideal_{index}", 0, missing) for index in range(1, 9)]
    runs = [("nominal", "none", base / "tt")]
    for sample in sorted(base.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        seed = SEED.search((sample / "run.sp").read_text())
        runs.append((f"sample {sample.name.rsplit('_', 1)[1]}", seed.group(1) if seed else "?", sample))
    if len(runs) < 2:
        raise FileNotFoundError(f"no mismatch samples under {base}")

    rows = []
    for label, seed, run in runs:
        values = printed(run)
        rows.append([label, seed]
                    + [cell(values, f"code_{index}", 0, missing) for index in range(1, 9)]
                    + [cell(values, "code_error_lsb", 0, missing)])
    date = (run_dir / "date").read_text().strip()
    lines = [f"Run of {date} at ``tt``, the comparator extracted from its layout. The ideal code heads each column.", ""]
    lines += list_table(["Run", "Seed"] + ideals + ["Error (LSB)"], rows, [12, 6] + [7] * 8 + [10])
    return lines


def replace_region(doc, tag, lines, writer="tools/crossings.py"):
    text = doc.read_text()
    begin = f".. begin {tag} table, written by {writer}\n"
    end = f".. end {tag} table\n"
    if begin not in text or end not in text:
        raise ValueError(f"{doc} has no {tag} table markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    doc.write_text(head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("crossings", "mismatch"):
        sys.exit("usage: crossings.py crossings|mismatch RUN_DIR DOC")
    tag, run_dir, doc = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    missing = []
    lines = crossings(run_dir, missing) if tag == "crossings" else mismatch(run_dir, missing)
    replace_region(doc, tag, lines)

    # The table is written first so that a run without figures still shows in it.
    if missing:
        sys.exit(f"{len(missing)} figures missing from the runs: {', '.join(sorted(set(missing)))}")


if __name__ == "__main__":
    main()

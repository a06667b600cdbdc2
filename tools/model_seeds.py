#!/usr/bin/env python3
"""Write the table of the model's 30-seed run into doc/model_seeds.rst."""

import statistics
import sys
from pathlib import Path

from crossings import SEED, Missing, figure, list_table, printed, replace_region

CORNERS = ["tt", "ss_cold"]
SAMPLES = 30


def runs(run_dir, corner):
    base = run_dir / "model" / "spec" / "model"
    found = [base / f"{corner}_sample_{n}" for n in range(1, SAMPLES + 1)]
    absent = [path.name for path in found if not path.is_dir()]
    if absent:
        raise FileNotFoundError(f"no runs {', '.join(absent)} under {base}")
    return found


def seed_of(run):
    match = SEED.search((run / "header.spice").read_text())
    return match.group(1) if match else "no seed"


def value(run, name, missing):
    try:
        return figure(printed(run), name)
    except Missing:
        missing.append(f"{run.name}: {name}")
        return None


def text(number, decimals):
    return "no figure" if number is None else f"{number:.{decimals}f}"


def table(run_dir, missing):
    columns = {corner: runs(run_dir, corner) for corner in CORNERS}
    rows, sndr, dnl = [], {c: [] for c in CORNERS}, {c: [] for c in CORNERS}
    for n in range(SAMPLES):
        seeds = {seed_of(columns[corner][n]) for corner in CORNERS}
        row = [seeds.pop() if len(seeds) == 1 else "differs"]
        for corner in CORNERS:
            run = columns[corner][n]
            s, d = value(run, "sndr_db", missing), value(run, "dnl_max_lsb", missing)
            row += [text(s, 2), text(d, 3)]
            if s is not None:
                sndr[corner].append(s)
            if d is not None:
                dnl[corner].append(d)
        rows.append(row)

    summary = []
    for label, pick in (("lowest SNDR, worst DNL", (min, max)), ("median", (statistics.median,) * 2),
                        ("highest SNDR, best DNL", (max, min))):
        row = [label]
        for corner in CORNERS:
            row += [text(pick[0](sndr[corner]) if sndr[corner] else None, 2),
                    text(pick[1](dnl[corner]) if dnl[corner] else None, 3)]
        summary.append(row)

    date = (run_dir / "date").read_text().strip()
    header = ["Seed"] + [f"{kind} ``{corner}``" for corner in CORNERS for kind in ("SNDR (dB)", "DNL (LSB)")]
    lines = [f"Run of {date}, the model with the comparator extracted from its layout, "
             f"{SAMPLES} seeds at each corner.", ""]
    lines += list_table(header, summary + rows, [22] + [12] * (2 * len(CORNERS)))
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: model_seeds.py RUN_DIR DOC")
    run_dir, doc = Path(sys.argv[1]), Path(sys.argv[2])
    missing = []
    replace_region(doc, "model seeds", table(run_dir, missing), "tools/model_seeds.py")
    # The table is written first so that a run without figures still shows in it.
    if missing:
        sys.exit(f"{len(missing)} figures missing from the runs: {', '.join(missing)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""SNDR and DNL of the model over the 30 seeds of the model-seeds run."""

import statistics
import sys
from pathlib import Path

from plotting import RunError, footer, main_guard, plt, run_date, save

from crossings import Missing, figure, printed
from model_seeds import CORNERS, SAMPLES, runs, seed_of

SNDR_LIMIT = 58
DNL_LIMIT = 0.6
MARKERS = {"tt": ("o", "C0"), "ss_cold": ("s", "C3")}


def collect(run_dir):
    found = {}
    for corner in CORNERS:
        rows = []
        for run in runs(run_dir, corner):
            values = printed(run)
            try:
                rows.append((int(seed_of(run)), figure(values, "sndr_db"), figure(values, "dnl_max_lsb")))
            except Missing as error:
                raise RunError(f"{run} printed no {error}") from None
            except ValueError:
                raise RunError(f"{run}/header.spice names no seed") from None
        found[corner] = rows
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_model_seeds.py RUN_DIR PNG")
    run_dir, out = Path(sys.argv[1]), Path(sys.argv[2])
    date = run_date(run_dir, date_file=run_dir / "date")
    found = collect(run_dir)

    chart, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, rows in found.items():
        marker, color = MARKERS[corner]
        seeds = [row[0] for row in rows]
        sndr = [row[1] for row in rows]
        dnl = [row[2] for row in rows]
        top.plot(seeds, sndr, marker, color=color, markersize=3.5,
                 label=f"{corner}: median {statistics.median(sndr):.2f} dB, lowest {min(sndr):.2f} dB")
        bottom.plot(seeds, dnl, marker, color=color, markersize=3.5,
                    label=f"{corner}: median {statistics.median(dnl):.3f} LSB, worst {max(dnl):.3f} LSB")

    top.axhline(SNDR_LIMIT, color="0.3", linestyle="--", linewidth=0.7)
    top.text(1, SNDR_LIMIT + 0.1, f"limit {SNDR_LIMIT} dB", fontsize=7, color="0.3", va="bottom")
    top.set_ylabel("SNDR (dB)")
    top.set_title(f"Model over {SAMPLES} mismatch seeds, -1 dBFS tone at 99.56 kHz")
    top.legend(loc="lower right", fontsize=7)
    bottom.axhline(DNL_LIMIT, color="0.3", linestyle="--", linewidth=0.7)
    bottom.text(1, DNL_LIMIT - 0.02, f"limit {DNL_LIMIT} LSB", fontsize=7, color="0.3", va="top")
    bottom.set_ylim(0, DNL_LIMIT + 0.05)
    bottom.set_ylabel("worst DNL (LSB)")
    bottom.set_xlabel("seed")
    bottom.legend(loc="center right", fontsize=7)
    bottom.set_xlim(0, SAMPLES + 1)

    chart.tight_layout(rect=(0, 0.02, 1, 1))
    footer(chart, run_dir, date)
    save(chart, out)


if __name__ == "__main__":
    main_guard("plot_model_seeds", main, Missing)

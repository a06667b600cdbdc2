#!/usr/bin/env python3
"""Transfer, DNL, INL and spectrum of the model's run at tt, or the spectrum of its 8-bit run."""

import math
import sys
from pathlib import Path

import matplotlib.ticker
import numpy

from plotting import RunError, footer, main_guard, need, plt, run_date, save

import adc_metrics
import model

SAMPLE_RATE = 200e3
FULL_SCALE_POWER = adc_metrics.FULL_SCALE ** 2 / 2


def check(values, name, ours, tolerance, log):
    """The bench printed the same figure from the same codes."""
    if name not in values:
        raise RunError(f"{log} has no '{name} = ' line")
    if abs(values[name] - ours) > tolerance:
        raise RunError(f"{name} is {ours:.4f} from the codes but {values[name]} in {log}")


def transfer(folder, date, ramp, linearity, out):
    vins = numpy.array([row.vin for row in ramp])
    codes = numpy.array([row.code for row in ramp])
    ideal = numpy.array([adc_metrics.ideal_code(vin) for vin in vins])
    dnl = linearity["dnl"]
    inl = linearity["inl"]

    figure, axes = plt.subplots(4, 1, figsize=(6.4, 7.2), height_ratios=[1.6, 1, 1, 1])

    # Transfer, with the codes around mid-scale enlarged
    top = axes[0]
    top.plot(vins, codes, color="C0", drawstyle="steps-post", label="model")
    top.plot(vins, ideal, color="0.5", linewidth=0.6, linestyle="--", label="ideal")
    top.set_xlabel("VINP - VINN (V)")
    top.set_ylabel("code")
    top.set_xlim(vins[0], vins[-1])
    top.legend(loc="lower right")
    top.set_title("Transfer of the model, slow ramp")
    inset = top.inset_axes((0.06, 0.42, 0.3, 0.52))
    near = numpy.abs(vins) <= 4 * adc_metrics.LSB
    inset.plot(vins[near] * 1e3, codes[near], color="C0", drawstyle="steps-post")
    inset.plot(vins[near] * 1e3, ideal[near], color="0.5", linewidth=0.6, linestyle="--", drawstyle="steps-post")
    inset.set_xlabel("mV", fontsize=6, labelpad=1)
    inset.tick_params(labelsize=6)
    inset.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(nbins=4, integer=True))

    # Transition levels against the ideal ones, code k at k LSB above -1.5 V
    levels = linearity["transitions"]
    keys = sorted(levels)
    error = axes[1]
    error.plot([levels[k] for k in keys],
               [(levels[k] - (k * adc_metrics.LSB - adc_metrics.FULL_SCALE)) / adc_metrics.LSB for k in keys],
               color="C1")
    error.set_xlim(vins[0], vins[-1])
    error.set_xlabel("VINP - VINN (V)")
    error.set_ylabel("edge error (LSB)")
    error.set_title("Code transitions against the ideal transfer, code = floor((vin + 1.5 V)/LSB)")

    # Linearity
    keys = sorted(dnl)
    axes[2].plot(keys, [dnl[k] for k in keys], color="C2")
    axes[2].set_ylabel("DNL (LSB)")
    axes[2].set_title(f"DNL, worst {linearity['dnl_max_lsb']:.3f} LSB at code {linearity['dnl_code']}, "
                      f"{linearity['missing_codes']} missing codes")
    keys = sorted(inl)
    axes[3].plot(keys, [inl[k] for k in keys], color="C3")
    axes[3].set_ylabel("INL (LSB)")
    axes[3].set_xlabel("code")
    axes[3].set_title(f"INL, endpoint fit, worst {linearity['inl_max_lsb']:.3f} LSB at code {linearity['inl_code']}")
    for axis in axes[2:]:
        axis.set_xlim(0, adc_metrics.TOP_CODE)
        axis.axhline(0, color="0.4", linewidth=0.5)

    figure.tight_layout(rect=(0, 0.015, 1, 1))
    footer(figure, folder, date, f"tt, nominal devices, {len(ramp)} conversions")
    save(figure, out)


def spectrum(folder, date, sine, metrics, out, bench=None):
    power = numpy.array(metrics["power"])
    points = len(sine)
    bins = numpy.arange(len(power))
    with numpy.errstate(divide="ignore"):
        dbfs = 10 * numpy.log10(power / FULL_SCALE_POWER)
    floor = math.floor(numpy.min(dbfs[1:][numpy.isfinite(dbfs[1:])]) / 10) * 10

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    frequency = bins * SAMPLE_RATE / points / 1e3
    axis.plot(frequency[1:], numpy.maximum(dbfs[1:], floor), color="C0", linewidth=0.6)
    tone_bin = adc_metrics.TONE_BIN
    axis.plot(frequency[tone_bin], dbfs[tone_bin], "o", color="C2", markersize=4, markerfacecolor="none",
              label=f"tone, {dbfs[tone_bin]:.2f} dBFS")
    spur = metrics["spur_bin"]
    axis.plot(frequency[spur], dbfs[spur], "v", color="C3", markersize=4,
              label=f"largest spur, bin {spur}")
    axis.set_xlim(0, SAMPLE_RATE / 2e3 + 1)
    axis.set_ylim(floor, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.legend(loc="upper left")
    tone = tone_bin * SAMPLE_RATE / points / 1e3
    mode = "8-bit mode, " if bench == "model8" else ""
    axis.set_title(f"{mode}SNDR {metrics['sndr_db']:.2f} dB, SFDR {metrics['sfdr_db']:.2f} dB, "
                   f"ENOB {metrics['enob_bits']:.2f} bits\n"
                   f"{points} points, {tone_bin} cycles ({tone:.2f} kHz at 200 kS/s), no window")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    run = f"{bench} at tt" if bench else "tt"
    footer(figure, folder, date, f"{run}, nominal devices, tone at {metrics['signal_dbfs']:.2f} dBFS")
    save(figure, out)


def spectrum8(folder, out):
    """The 8-bit tone of a model8 run, whose codes carry the 8-bit result in code[9:2]."""
    run = folder / "spec" / "model8" / "tt"
    log = run / "command.log"
    date = run_date(folder, log=log)
    values = model.figures(need(log).read_text(errors="replace"), log)
    sine = model.read_in_mode(need(run / "codes_sine8.txt"), 1)
    codes = adc_metrics.at_resolution([row.code for row in sine], 8)
    metrics = adc_metrics.sine_metrics(codes, bits=8)
    check(values, "sndr_db", metrics["sndr_db"], 1e-3, log)
    check(values, "sfdr_db", metrics["sfdr_db"], 1e-3, log)
    spectrum(folder, date, sine, metrics, out / "model8_spectrum.png", bench="model8")


def main():
    if len(sys.argv) not in (3, 5) or sys.argv[3:] not in ([], ["--bits", "8"]):
        sys.exit("usage: plot_model.py RUN_DIR OUT_DIR [--bits 8]")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    if sys.argv[3:]:
        spectrum8(folder, out)
        return
    run = folder / "spec" / "model" / "tt"
    log = run / "command.log"
    date = run_date(folder, log=log)
    values = model.figures(need(log).read_text(errors="replace"), log)

    ramp = adc_metrics.read_codes(need(run / "codes_ramp.txt"))
    linearity = adc_metrics.ramp_metrics([row.vin for row in ramp], [row.code for row in ramp])
    check(values, "dnl_max_lsb", linearity["dnl_max_lsb"], 1e-4, log)
    check(values, "inl_max_lsb", linearity["inl_max_lsb"], 1e-4, log)

    sine = adc_metrics.read_codes(need(run / "codes_sine.txt"))
    metrics = adc_metrics.sine_metrics([row.code for row in sine])
    check(values, "sndr_db", metrics["sndr_db"], 1e-3, log)
    check(values, "sfdr_db", metrics["sfdr_db"], 1e-3, log)

    transfer(folder, date, ramp, linearity, out / "model_transfer.png")
    spectrum(folder, date, sine, metrics, out / "model_spectrum.png")


if __name__ == "__main__":
    main_guard("plot_model", main, model.BenchError)

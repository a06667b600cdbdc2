#!/usr/bin/env python3
"""One conversion of the whole converter on transistors, from a gear copy of the adc_codes deck."""

import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model  # noqa: E402

# Input 7 sits at the centre of code 852 (+0.998 V), whose bits change seven times
INPUT = 7
CLOCK = 125e-9
CYCLES = 40
TRACK_CYCLE = 35
SAMPLE_CYCLE = 12
# Cycle 35 of the first conversion begins at 125 ns, and every input holds for 5 us
TRACK_START = 125e-9 + (INPUT - 1) * CYCLES * CLOCK
WINDOW = (TRACK_START - CLOCK, TRACK_START + (CYCLES + 1) * CLOCK)

# Settings of the copy in each mode. Reset clears mode8, which loads from res8 only on the edge
# that leaves the first cycle 35 (250 ns), so the 8-bit copy averages over conversions 2 to 8,
# seven whole 8-bit frames. Its deck checks the latch reset at 8 fire edges a conversion.
MODES = {
    10: {"res8": "0", "power_window": ("125n", "40125n"), "fire_edges": 80},
    8: {"res8": "{vdd}", "power_window": ("5125n", "40125n"), "fire_edges": 64},
}

CONTROLS = ["trk", "top_cm", "top_short", "cal_a", "cal_fb", "fire"]
BITS = [f"dac{bit}" for bit in range(9, -1, -1)]
CODE = [f"c{bit}" for bit in range(9, -1, -1)]
WAVES = {
    **{name: f"v({name})" for name in ["clk", *CONTROLS, *BITS, "done", *CODE, "cmp_p", "cmp_n"]},
    "top_p": "v(xadc.top_p)",
    "top_n": "v(xadc.top_n)",
    "pre_p": "v(xadc.xcmp.pre_p)",
    "pre_n": "v(xadc.xcmp.pre_n)",
    "hg1": "v(xadc.xcmp.xlat_hg1)",
    "hg2": "v(xadc.xcmp.xlat_hg2)",
    "i_vdda": "-i(vvdda)",
    "i_cmp": "i(v.xadc.vam_xcmp)",
}

# Blocks of odic_adc with their own VDDA pin; the 16 input buffers are summed in the table
BLOCKS = ["xcmp", "xbias", "xdacp", "xdacn"] + [
    f"xb{name}" for name in ["trk", "cm", "sh", "ca", "cf", "fi", "m8"] + [f"d{bit}" for bit in range(9, -1, -1)]]
SOURCES = {
    "vdda": "v(vdda)*(-i(vvdda))",
    "vrefp": "v(vrefp_src)*(-i(vvrefp))",
    "vcm": "v(vcm_src)*(-i(vvcm))",
    "ibias": "v(ibias)*1e-6",
}

# Preamplifier tails inside the comparator, by the gate net that each tail's mode switch
# drives in the extracted cell, or by the preamplifier's subcircuit in its schematic
TAILS = {"tail10": ("vbt10", "odic_preamp"), "tail8": ("vbt8", "odic_preamp8")}


class GearError(Exception):
    pass


# Deck

def replace_once(text, pattern, replacement, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise GearError(f"the base deck has {len(found)} {what}, expected one")
    return re.sub(pattern, replacement, text, flags=re.MULTILINE)


def with_ammeters(text):
    """The odic_adc subcircuit with a 0 V source between VDDA and each block's supply pin."""
    match = re.search(r"^\.subckt odic_adc .*?^\.ends odic_adc$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise GearError("the base deck holds no odic_adc subcircuit")
    lines = re.sub(r"\n\+", " ", match.group(0)).split("\n")
    body, metered = [], []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in BLOCKS and "VDDA" in words[1:]:
            name = words[0].lower()
            words = [f"vdda_{name}" if word == "VDDA" else word for word in words]
            body += [" ".join(words), f"vam_{name} VDDA vdda_{name} 0"]
            metered.append(name)
        else:
            body.append(line)
    absent = sorted(set(BLOCKS) - set(metered))
    if absent:
        raise GearError(f"no VDDA pin found on {', '.join(absent)} in odic_adc")
    return text[:match.start()] + "\n".join(body) + text[match.end():]


COMPARATOR = re.compile(r"^\.subckt odic_comparator .*?^\.ends odic_comparator$",
                        flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def with_tail_meters(text):
    """The odic_comparator subcircuit with a 0 V source in the VDDA connection of each
    preamplifier's tail, so that the two paths' currents can be told apart."""
    match = COMPARATOR.search(text)
    if not match:
        raise GearError("the netlist holds no odic_comparator subcircuit")
    lines = re.sub(r"\n\+", " ", match.group(0)).split("\n")
    gates = {gate: tail for tail, (gate, _) in TAILS.items()}
    cells = {cell: tail for tail, (_, cell) in TAILS.items()}
    body, metered = [], set()
    for line in lines:
        words = line.split()
        tail = None
        if len(words) > 5 and words[0][0] in "xXmM" and "pfet" in words[5] and words[2] in gates:
            # Drain and source of an extracted device come in either order; the bulk stays
            if "VDDA" in (words[1], words[3]):
                tail = gates[words[2]]
                words[1:4] = [f"vdda_{tail}" if word == "VDDA" else word for word in words[1:4]]
        elif len(words) > 2 and words[0][0] in "xX" and words[-1] in cells and "VDDA" in words:
            tail = cells[words[-1]]
            words = [f"vdda_{tail}" if word == "VDDA" else word for word in words]
        body.append(" ".join(words))
        if tail:
            metered.add(tail)
    absent = sorted(set(TAILS) - metered)
    if absent:
        raise GearError(f"no VDDA connection of {', '.join(absent)} found in odic_comparator")
    body[-1:-1] = [f"vam_{tail} VDDA vdda_{tail} 0" for tail in TAILS]
    return text[:match.start()] + "\n".join(body) + text[match.end():]


def measures(bits):
    lines = ["* Power of every block, tail and bench source over the copy's power window"]
    start, stop = MODES[bits]["power_window"]
    powers = {f"block_{name}": f"v(vdda)*i(v.xadc.vam_{name})" for name in BLOCKS}
    powers.update({name: f"v(vdda)*i(v.xadc.xcmp.vam_{name})" for name in TAILS})
    powers.update({f"source_{name}": expression for name, expression in SOURCES.items()})
    for name, expression in powers.items():
        lines += [f"let part_power = {expression}",
                  "unlet part_avg",
                  f"meas tran part_avg avg part_power from={start} to={stop}",
                  "let part_uw = part_avg*1e6",
                  f'echo "{name}_uw = $&part_uw"']
    lines += ["", "* The sequencer's mode over the same window",
              f"meas tran mode8_min_v min v(mode8) from={start} to={stop}",
              f"meas tran mode8_max_v max v(mode8) from={start} to={stop}",
              "let supply_v = v(vdda)[0]",
              'echo "mode8_min_v = $&mode8_min_v"',
              'echo "mode8_max_v = $&mode8_max_v"',
              'echo "supply_v = $&supply_v"']

    lines += ["", "* One conversion window, written last because setscale moves the plot's scale",
              "let time_points = length(time)",
              f"let first_point = time_points - mean(time ge {WINDOW[0]:.6e})*time_points",
              f"let last_point = time_points - mean(time gt {WINDOW[1]:.6e})*time_points - 1",
              "let window_points = last_point - first_point + 1",
              "let w_time = time[first_point,last_point]"]
    for name, expression in WAVES.items():
        lines.append(f"let w_{name} = {expression}[first_point,last_point]")
    lines += ["setscale w_time", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(f"w_{name}" for name in WAVES),
              'echo "window_points = $&window_points"']
    return "\n".join(lines) + "\n"


def gear_deck(text, bits):
    mode = MODES[bits]
    start, stop = mode["power_window"]
    text = replace_once(text, r"^(\.option seed=\d+\s*)$", r"\1\n.option method=gear", "'.option seed' lines")
    text = with_ammeters(text)
    if len(re.findall(r"^tran 1n 40\.2u ", text, flags=re.MULTILINE)) != 1:
        raise GearError("the base deck has no single 'tran 1n 40.2u' line, so its power window is unknown")
    text = replace_once(text, r"^vres8 res8 0 0$", f"vres8 res8 0 {mode['res8']}", "'vres8 res8 0 0' lines")
    text = replace_once(text, r"^meas tran power_avg avg power from=125n to=40125n$",
                        f"meas tran power_avg avg power from={start} to={stop}", "power_avg measures")
    text = replace_once(text, r"^while edge <= 80$", f"while edge <= {mode['fire_edges']}",
                        "loops over 80 fire edges")
    wanted = [expression.lstrip("-") for expression in WAVES.values()]
    wanted += [f"i(v.xadc.vam_{name})" for name in BLOCKS]
    wanted += [f"i(v.xadc.xcmp.vam_{name})" for name in TAILS] + ["v(mode8)"]

    def add(match):
        saved = match.group(1).split()
        return " ".join(saved + [vector for vector in dict.fromkeys(wanted) if vector not in saved])

    text = replace_once(text, r"^(save .*)$", add, "save lines")
    return replace_once(text, r"^\.endc$", lambda match: measures(bits) + ".endc", "'.endc' lines")


def run(base, folder, bits=10):
    source = base / "spec" / "adc_codes" / "tt"
    for path in (source / "run.sp", source / "cells.spice", source / "run.log", base / "spice" / ".spiceinit"):
        if not path.is_file():
            raise GearError(f"{path} is missing; run signoff sim signoff/odic.toml adc_codes --corner tt "
                            f"--samples 0 --out {base}")
    if "power_uw = " not in (source / "run.log").read_text(errors="replace"):
        raise GearError(f"{source / 'run.log'} printed no power_uw; the base run did not finish")

    if folder.exists():
        if any(folder.iterdir()) and not (folder / "base").is_file():
            raise GearError(f"{folder} holds files of something other than a gear run; not emptying it")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # The extracted comparator comes with the cells, a schematic one with the deck
    cells, deck = (source / "cells.spice").read_text(), gear_deck((source / "run.sp").read_text(), bits)
    if COMPARATOR.search(cells):
        cells = with_tail_meters(cells)
    else:
        deck = with_tail_meters(deck)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    # The settings that signoff gives ngspice; ngspice reads .spiceinit from the working folder
    shutil.copy(base / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "base").write_text(f"{base}\n")
    (folder / "date").write_text(datetime.datetime.now(datetime.timezone.utc).date().isoformat() + "\n")

    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if status.returncode != 0:
        raise GearError(f"ngspice exited with {status.returncode}; see {folder / 'run.log'}")
    if "Compatibility modes selected: hs a" not in text:
        raise GearError(f"ngspice did not read {folder / '.spiceinit'}; see {folder / 'run.log'}")
    for name in ["power_uw", "window_points"] + [f"block_{name}_uw" for name in BLOCKS]:
        if not re.search(rf"^{name} = \S+$", text, flags=re.MULTILINE):
            raise GearError(f"{folder / 'run.log'} printed no {name}")
    if not (folder / "waves.txt").is_file():
        raise GearError(f"ngspice wrote no {folder / 'waves.txt'}")
    held = mode_held(folder / "run.log")
    if held != bits:
        raise GearError(f"the sequencer was not in {bits}-bit mode throughout the power window "
                        f"({held or 'both'}); see {folder / 'run.log'}")
    print(f"{folder}: gear run in {bits}-bit mode done")


def mode_held(log):
    """10 or 8 where mode8 stayed low or high over the power window, None where it moved."""
    values = printed(log)
    for name in ("mode8_min_v", "mode8_max_v", "supply_v"):
        if name not in values:
            raise GearError(f"{log} printed no {name}")
    half = values["supply_v"] / 2
    if values["mode8_max_v"] < half:
        return 10
    if values["mode8_min_v"] > half:
        return 8
    return None


# Waveforms

def read_waves(folder):
    """Columns of waves.txt by wave name, in seconds, volts and amperes."""
    import numpy

    path = folder / "waves.txt"
    if not path.is_file():
        raise GearError(f"{path} is missing; run conversion_waves.py run first")
    with open(path) as handle:
        header = handle.readline().split()
    expected = ["w_time"] + [f"w_{name}" for name in WAVES]
    if header != expected:
        raise GearError(f"{path}: columns {header[:4]}... are not those that this script writes")
    try:
        data = numpy.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise GearError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or len(data) < 1000:
        raise GearError(f"{path}: {data.shape} values, not a conversion window")
    if data[0, 0] > WINDOW[0] + 2e-9 or data[-1, 0] < WINDOW[1] - 2e-9:
        raise GearError(f"{path} spans {data[0, 0]:.4g} to {data[-1, 0]:.4g} s, short of the window")
    return {name[2:]: data[:, index] for index, name in enumerate(expected)}


def logic(wave, supply):
    return wave > supply / 2


def edges(time, wave, supply):
    high = logic(wave, supply)
    return time[1:][high[1:] & ~high[:-1]]


def cycle_start(cycle):
    return TRACK_START + ((cycle - TRACK_CYCLE) % CYCLES) * CLOCK


def printed(log):
    """Figures that a run printed, read as the model bench reads its decks' output."""
    if not log.is_file():
        raise GearError(f"{log} is missing")
    try:
        return model.figures(log.read_text(errors="replace"), log)
    except model.BenchError as error:
        raise GearError(str(error)) from None


def checked(folder):
    """The window, the supply and the code, after checking that the window holds one conversion."""
    import numpy

    waves = read_waves(folder)
    values = printed(folder / "run.log")
    for name in (f"code_{INPUT}", f"input_{INPUT}"):
        if name not in values:
            raise GearError(f"{folder / 'run.log'} printed no {name}")
    supply = float(numpy.max(waves["clk"]))
    time = waves["time"]
    inside = (time >= TRACK_START) & (time <= TRACK_START + CYCLES * CLOCK)
    fires = edges(time[inside], waves["fire"][inside], supply)
    if len(fires) != 10:
        raise GearError(f"{len(fires)} fire edges in the window, expected the 10 bit trials")
    falls = time[1:][logic(waves["top_short"], supply)[:-1] & ~logic(waves["top_short"], supply)[1:]]
    instant = cycle_start(SAMPLE_CYCLE)
    if not any(abs(fall - instant) < 5e-9 for fall in falls):
        raise GearError(f"top_short does not open within 5 ns of cycle {SAMPLE_CYCLE} at {instant * 1e9:.0f} ns")
    read = numpy.searchsorted(time, cycle_start(34))
    code = sum(int(logic(waves[name][read], supply)) << bit for name, bit in zip(CODE, range(9, -1, -1)))
    if code != int(values[f"code_{INPUT}"]):
        raise GearError(f"the window holds code {code}, the deck read {values[f'code_{INPUT}']:.0f}")
    return waves, supply, code, values[f"input_{INPUT}"]


def cycle_axis(axis):
    """Cycle numbers of the conversion plan along the top of a panel in microseconds."""
    ticks = [TRACK_CYCLE, 0, 4, 10, 11, SAMPLE_CYCLE, 13, 17, 21, 25, 29, 33, 34]
    top = axis.secondary_xaxis("top")
    top.set_xticks([cycle_start(cycle) * 1e6 for cycle in ticks], [str(cycle) for cycle in ticks])
    top.tick_params(labelsize=6.5, pad=1)
    return top


def plot_waves(folder, out):
    import numpy

    from plotting import footer, plt, run_date, save

    waves, supply, code, vin = checked(folder)
    date = run_date(folder, date_file=folder / "date")
    time = waves["time"] * 1e6
    span = (TRACK_START * 1e6, (TRACK_START + CYCLES * CLOCK) * 1e6)

    figure, axes = plt.subplots(5, 1, figsize=(6.4, 8.0), sharex=True, height_ratios=[1.5, 1, 1, 1.2, 1])

    # Controls at the macro, stacked
    for row, name in enumerate(CONTROLS + ["dac9", "dac8", "dac7"]):
        offset = (len(CONTROLS) + 2 - row) * 1.3
        axes[0].plot(time, waves[name] / supply + offset, color=f"C{row % 10}", linewidth=0.7)
        axes[0].text(span[0] - 0.02, offset + 0.35, name, ha="right", fontsize=6.5)
    axes[0].set_yticks([])
    axes[0].set_title(f"One conversion at tt, input {INPUT}: {vin:+.4f} V, code {code}", pad=14)
    cycle_axis(axes[0])

    axes[1].plot(time, waves["top_p"], color="C0", label="top_p")
    axes[1].plot(time, waves["top_n"], color="C3", label="top_n")
    axes[1].set_ylabel("top plates (V)")
    axes[1].legend(loc="upper right", fontsize=6.5, ncol=2)

    axes[2].plot(time, waves["pre_p"], color="C0", label="pre_p")
    axes[2].plot(time, waves["pre_n"], color="C3", label="pre_n")
    axes[2].set_ylabel("preamplifier (V)")
    axes[2].legend(loc="upper right", fontsize=6.5, ncol=2)

    axes[3].plot(time, waves["hg1"], color="C2", linewidth=0.6, label="xlat_hg1")
    axes[3].plot(time, waves["hg2"], color="C4", linewidth=0.6, label="xlat_hg2")
    axes[3].plot(time, waves["cmp_p"], color="C0", label="cmp_p")
    axes[3].plot(time, waves["cmp_n"], color="C3", linestyle="--", label="cmp_n")
    axes[3].set_ylabel("latch (V)")
    axes[3].legend(loc="upper right", fontsize=6.5, ncol=4)

    # The edges draw up to a few mA for a nanosecond, so the panel is cut at 100 uA to show
    # the comparator's steady current
    inside = (time >= span[0]) & (time <= span[1])
    peak = float(numpy.max(waves["i_vdda"][inside])) * 1e6
    axes[4].plot(time, waves["i_vdda"] * 1e6, color="C0", linewidth=0.6,
                 label=f"VDDA, peak {peak:.0f} uA")
    axes[4].plot(time, waves["i_cmp"] * 1e6, color="C1", linewidth=0.6, label="comparator")
    axes[4].set_ylim(-20, 100)
    axes[4].set_ylabel("current (uA)")
    axes[4].set_xlabel("time (us)")
    axes[4].legend(loc="upper right", fontsize=6.5, ncol=2)
    axes[4].set_xlim(*span)

    figure.tight_layout(rect=(0, 0.015, 1, 1))
    footer(figure, folder, date, "adc_codes at tt with method=gear")
    save(figure, out)


def plot_timing(folder, out):
    import numpy

    from plotting import footer, plt, run_date, save

    waves, supply, code, vin = checked(folder)
    date = run_date(folder, date_file=folder / "date")
    # Time in cycles from cycle 35, where tracking starts
    position = (waves["time"] - TRACK_START) / CLOCK
    names = CONTROLS + BITS + ["done"]

    figure, axis = plt.subplots(figsize=(6.4, 4.6))
    for row, name in enumerate(names):
        level = logic(waves[name], supply).astype(float)
        base = (len(names) - 1 - row) * 1.5
        axis.fill_between(position, base, base + level * 0.9, step="post", color="C0", alpha=0.25, linewidth=0)
        axis.plot(position, base + level * 0.9, color="C0", drawstyle="steps-post", linewidth=0.8)
        axis.text(-0.4, base + 0.25, name, ha="right", fontsize=7)

    # Phases of the conversion plan, each from its first cycle to the next phase's
    phases = [(35, "calibration, first half"), (4, "second half"), (10, "held"), (11, "release"),
              (12, "sample"), (13, "bit trials 9 to 0, A and B"), (33, "code"), (34, "clamp")]
    top = len(names) * 1.5
    for index, (cycle, label) in enumerate(phases):
        start = (cycle - TRACK_CYCLE) % CYCLES
        stop = (phases[(index + 1) % len(phases)][0] - TRACK_CYCLE) % CYCLES or CYCLES
        axis.axvline(start, color="0.5", linewidth=0.5, linestyle=":")
        if stop - start > 3:
            axis.text((start + stop) / 2, top + 0.1, label, ha="center", va="bottom", fontsize=6.5)
        else:
            axis.text((start + stop) / 2, top + 0.1, label, ha="center", va="bottom", fontsize=6,
                      rotation=90)
    axis.set_xlim(0, CYCLES)
    axis.set_ylim(-0.3, top + 3.2)
    ticks = numpy.arange(CYCLES) + 0.5
    axis.set_xticks(ticks, [str((TRACK_CYCLE + index) % CYCLES) for index in range(CYCLES)], fontsize=5.5)
    axis.tick_params(axis="x", length=0)
    axis.set_yticks([])
    axis.grid(False)
    axis.set_xlabel("cycle of the conversion plan (125 ns each, controls change on the rising edge)")
    axis.set_title(f"Conversion timing at the macro, input {INPUT}: {vin:+.4f} V, code {code}", pad=14)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, folder, date, "adc_codes at tt with method=gear")
    save(figure, out)


def main():
    usage = "usage: conversion_waves.py run BASE_RUN GEAR_DIR [--bits 8] | plot GEAR_DIR OUT_DIR"
    arguments = sys.argv[1:]
    if arguments[:1] == ["run"] and len(arguments) >= 3 and arguments[3:] in ([], ["--bits", "8"], ["--bits", "10"]):
        bits = int(arguments[4]) if len(arguments) == 5 else 10
        run(Path(arguments[1]), Path(arguments[2]), bits)
        return
    if arguments[:1] != ["plot"] or len(arguments) != 3:
        sys.exit(usage)
    folder, out = Path(sys.argv[2]), Path(sys.argv[3])
    plot_waves(folder, out / "conversion_waves.png")
    plot_timing(folder, out / "conversion_timing.png")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "plot":
        from plotting import main_guard

        main_guard("conversion_waves", main, GearError)
    else:
        try:
            main()
        except (GearError, OSError) as error:
            sys.exit(f"conversion_waves: {error}")

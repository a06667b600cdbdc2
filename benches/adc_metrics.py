#!/usr/bin/env python3
"""Static and dynamic figures of the converter from its output codes, in 10-bit or 8-bit mode."""

import argparse
import cmath
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

BITS = 10
CODES = 1 << BITS
TOP_CODE = CODES - 1
FULL_SCALE = 1.5
LSB = 2 * FULL_SCALE / CODES
MID_CODE = (CODES - 1) / 2
RECORD_POINTS = 4096
TONE_BIN = 2039
HARMONICS = range(2, 6)
STEP_TOLERANCE = 0.01

# The 8-bit result is code[9:2], so an 8-bit code is a 10-bit one over 4
RESOLUTIONS = (8, 10)

Conversion = namedtuple("Conversion", "index vin code unresolved mode8 sampled_s")

INTEGER = re.compile(r"[+-]?\d+")


class MetricsError(Exception):
    pass


def scale(bits):
    """(codes, top code, LSB in volts, mid code) at a resolution."""
    if bits not in RESOLUTIONS:
        raise MetricsError(f"resolution of {bits} bits is not one of {RESOLUTIONS}")
    codes = 1 << bits
    return codes, codes - 1, 2 * FULL_SCALE / codes, (codes - 1) / 2


def ideal_code(vin, bits=BITS):
    _, top, lsb, _ = scale(bits)
    return min(max(math.floor((vin + FULL_SCALE) / lsb), 0), top)


def at_resolution(codes, bits):
    """Converter codes (10-bit words) as codes of the given resolution. The bits below it must
    be zero, as an 8-bit conversion leaves them."""
    scale(bits)
    _check_codes(codes)
    drop = BITS - bits
    for position, code in enumerate(codes):
        if code & ((1 << drop) - 1):
            raise MetricsError(f"code {code} at position {position} is not a {bits}-bit result "
                               f"(its low {drop} bits are set)")
    return [code >> drop for code in codes]


# Codes file

def _field(text, kind, path, number):
    if kind is int:
        if not INTEGER.fullmatch(text):
            raise MetricsError(f"{path}:{number}: '{text}' is not an integer")
        return int(text)
    try:
        value = float(text)
    except ValueError:
        raise MetricsError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MetricsError(f"{path}:{number}: '{text}' is not a finite number")
    return value


def read_codes(path):
    """The conversions of a codes file, in file order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MetricsError(f"{path}: {error.strerror or error}") from None
    conversions = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != len(Conversion._fields):
            raise MetricsError(f"{path}:{number}: expected {len(Conversion._fields)} fields, found {len(words)}")
        index = _field(words[0], int, path, number)
        vin = _field(words[1], float, path, number)
        code = _field(words[2], int, path, number)
        unresolved = _field(words[3], int, path, number)
        mode8 = _field(words[4], int, path, number)
        sampled = _field(words[5], float, path, number)
        if not 0 <= code <= TOP_CODE:
            raise MetricsError(f"{path}:{number}: code {code} is outside 0..{TOP_CODE}")
        if unresolved not in (0, 1):
            raise MetricsError(f"{path}:{number}: unresolved flag {unresolved} is not 0 or 1")
        if mode8 not in (0, 1):
            raise MetricsError(f"{path}:{number}: mode {mode8} is not 0 or 1")
        conversions.append(Conversion(index, vin, code, unresolved, mode8, sampled))
    if not conversions:
        raise MetricsError(f"{path}: no conversions in the file")
    return conversions


def _check_codes(codes, bits=BITS):
    _, top, _, _ = scale(bits)
    for position, code in enumerate(codes):
        if not 0 <= code <= top:
            raise MetricsError(f"code {code} at position {position} is outside 0..{top}")


def _worst(values):
    """(key, value) of the largest magnitude in a dict, the lowest key on a tie."""
    key = max(sorted(values), key=lambda k: abs(values[k]))
    return key, values[key]


# Code density

def ramp_metrics(vins, codes, bits=BITS):
    """DNL, INL and missing codes from a slow linear ramp across full scale.

    DNL and INL come back as dicts keyed by code (1..1022 for DNL, transitions 1..1023 for INL
    at 10 bits), both in LSB of the average code width."""
    count, top, _, _ = scale(bits)
    if len(vins) != len(codes):
        raise MetricsError(f"{len(vins)} inputs against {len(codes)} codes")
    if len(vins) < 2:
        raise MetricsError("the ramp needs at least two conversions")
    _check_codes(codes, bits)

    # Ramp start and step
    start = vins[0]
    step = (vins[-1] - vins[0]) / (len(vins) - 1)
    if step <= 0:
        raise MetricsError("the ramp does not rise")
    for position in range(1, len(vins)):
        difference = vins[position] - vins[position - 1]
        if abs(difference - step) > STEP_TOLERANCE * step:
            raise MetricsError(f"ramp step {difference:.4g} V at conversion {position} is not "
                               f"within {STEP_TOLERANCE:.0%} of the mean step {step:.4g} V")

    # Histogram
    counts = [0] * count
    for code in codes:
        counts[code] += 1
    if counts[0] == 0 or counts[top] == 0:
        raise MetricsError(f"the ramp does not reach both code 0 and code {top}")
    mean_count = sum(counts[1:top]) / (top - 1)
    if mean_count == 0:
        raise MetricsError(f"the ramp holds no inner codes 1..{top - 1}")
    dnl = {code: counts[code] / mean_count - 1 for code in range(1, top)}
    missing = [code for code in range(1, top) if counts[code] == 0]

    # Transition levels from the cumulative histogram. A transition lies between the last
    # sample below it and the first at or above it, so we place it half a step back.
    transitions = {}
    below = 0
    for code in range(1, count):
        below += counts[code - 1]
        transitions[code] = start + step * (below - 0.5)

    # Endpoint fit
    width = (transitions[top] - transitions[1]) / (top - 1)
    inl = {code: (level - transitions[1]) / width - (code - 1) for code, level in transitions.items()}

    dnl_code, dnl_value = _worst(dnl)
    inl_code, inl_value = _worst(inl)
    return {
        "dnl_max_lsb": abs(dnl_value),
        "dnl_code": dnl_code,
        "inl_max_lsb": abs(inl_value),
        "inl_code": inl_code,
        "missing_codes": len(missing),
        "lsb_width_uv": width * 1e6,
        "dnl": dnl,
        "inl": inl,
        "transitions": transitions,
        "missing": missing,
    }


# Spectrum

def fft(values):
    """Discrete Fourier transform of a power-of-two record, iterative radix-2."""
    count = len(values)
    if count == 0 or count & (count - 1):
        raise MetricsError(f"record of {count} points is not a power of two")
    data = [complex(value) for value in values]

    # Bit-reversed order
    swap = 0
    for position in range(1, count):
        bit = count >> 1
        while swap & bit:
            swap ^= bit
            bit >>= 1
        swap |= bit
        if position < swap:
            data[position], data[swap] = data[swap], data[position]

    # Butterflies, every stage taking its twiddles from one table of the full length
    table = [cmath.exp(-2j * math.pi * k / count) for k in range(count // 2)]
    size = 2
    while size <= count:
        half = size // 2
        stride = count // size
        twiddles = table[::stride][:half]
        for base in range(0, count, size):
            for k in range(half):
                low = base + k
                high = low + half
                product = data[high] * twiddles[k]
                data[high] = data[low] - product
                data[low] = data[low] + product
        size *= 2
    return data


def folded_bin(harmonic, tone_bin, points):
    frequency = (harmonic * tone_bin) % points
    return points - frequency if frequency > points // 2 else frequency


def _db(ratio):
    if ratio == 0:
        return -math.inf
    if math.isinf(ratio):
        return math.inf
    return 10 * math.log10(ratio)


def power_spectrum(codes, bits=BITS):
    """Single-sided power (V^2) of bins 0..N/2 of the ideal DAC's output, DC removed."""
    _, _, lsb, mid = scale(bits)
    volts = [(code - mid) * lsb for code in codes]
    mean = sum(volts) / len(volts)
    spectrum = fft([value - mean for value in volts])
    points = len(codes)
    power = [2 * abs(spectrum[k]) ** 2 / points ** 2 for k in range(points // 2 + 1)]
    power[0] = 0.0
    power[points // 2] /= 2
    return power


def sine_metrics(codes, tone_bin=TONE_BIN, points=RECORD_POINTS, bits=BITS):
    """SNDR, SFDR, THD and ENOB of a coherent record, no window."""
    if len(codes) != points:
        raise MetricsError(f"record holds {len(codes)} codes, expected {points}")
    if points & (points - 1):
        raise MetricsError(f"record of {points} points is not a power of two")
    if not 0 < tone_bin < points // 2:
        raise MetricsError(f"tone bin {tone_bin} is outside 1..{points // 2 - 1}")
    _check_codes(codes, bits)
    power = power_spectrum(codes, bits)

    signal = power[tone_bin]
    others = [k for k in range(1, points // 2 + 1) if k != tone_bin]
    spur_bin = max(others, key=lambda k: power[k])
    if signal <= power[spur_bin]:
        raise MetricsError(f"bin {spur_bin} holds more power than the tone bin {tone_bin}; "
                           f"the record is not a coherent tone")
    noise = sum(power[k] for k in others)
    harmonic_bins = {folded_bin(h, tone_bin, points) for h in HARMONICS} - {0, tone_bin}
    distortion = sum(power[k] for k in harmonic_bins)

    sndr = _db(signal / noise) if noise else math.inf
    sfdr = _db(signal / power[spur_bin]) if power[spur_bin] else math.inf
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "spur_bin": spur_bin,
        "thd_db": _db(distortion / signal),
        "enob_bits": (sndr - 1.76) / 6.02,
        "signal_dbfs": 20 * math.log10(math.sqrt(2 * signal) / FULL_SCALE),
        "power": power,
    }


# Agreement

def agreement(codes_a, codes_b):
    """Worst code difference between two runs on the same inputs, first position on a tie."""
    if not codes_a or not codes_b:
        raise MetricsError("an empty list of codes cannot be compared")
    if len(codes_a) != len(codes_b):
        raise MetricsError(f"{len(codes_a)} codes against {len(codes_b)}")
    differences = {position: a - b for position, (a, b) in enumerate(zip(codes_a, codes_b))}
    position, difference = _worst(differences)
    return {"code_diff_lsb": abs(difference), "code_diff_index": position}


# Command line

def _report(figures, extra=()):
    for name, value in list(figures.items()) + list(extra):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            continue
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adc_metrics", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("ramp", help="DNL, INL and missing codes from a ramp")
    ramp.add_argument("file")
    ramp.add_argument("--bits", type=int, choices=RESOLUTIONS, default=BITS,
                      help="resolution of the conversions, 8 for code[9:2]")
    sine = commands.add_parser("sine", help="SNDR, SFDR, THD and ENOB of a coherent tone")
    sine.add_argument("file")
    sine.add_argument("--bits", type=int, choices=RESOLUTIONS, default=BITS,
                      help="resolution of the conversions, 8 for code[9:2]")
    sine.add_argument("--bin", type=int, default=TONE_BIN, dest="tone_bin")
    sine.add_argument("--points", type=int, default=RECORD_POINTS)
    agree = commands.add_parser("agree", help="worst code difference of two runs")
    agree.add_argument("file_a")
    agree.add_argument("file_b")
    arguments = parser.parse_args(argv)

    if arguments.command == "agree":
        first = read_codes(arguments.file_a)
        second = read_codes(arguments.file_b)
        _report(agreement([c.code for c in first], [c.code for c in second]))
        return
    conversions = read_codes(arguments.file)
    unresolved = [("unresolved", sum(c.unresolved for c in conversions))]
    codes = at_resolution([c.code for c in conversions], arguments.bits)
    if arguments.command == "ramp":
        _report(ramp_metrics([c.vin for c in conversions], codes, arguments.bits), unresolved)
    else:
        _report(sine_metrics(codes, arguments.tone_bin, arguments.points, arguments.bits), unresolved)


if __name__ == "__main__":
    try:
        main()
    except MetricsError as error:
        sys.exit(f"adc_metrics: {error}")

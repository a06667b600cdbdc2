"""Tests of the code-density, spectrum and agreement figures on converters of known error."""

import bisect
import math
import random
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_metrics as metrics  # noqa: E402

LSB = 3 / 1024
PER_LSB = 32
# A ramp sample that lands on a transition can fall to either side, so a count is good to one
# sample and a transition level to about one step
GRAIN = 1.5 / PER_LSB
AMPLITUDE = 1.5 * 10 ** (-1 / 20)


def ideal_transitions():
    return [-1.5 + k * LSB for k in range(1, 1024)]


def ramp(transitions, per_lsb=PER_LSB):
    """(vins, codes) of a converter with the given 1023 transition levels on the standard ramp."""
    steps = 1028 * per_lsb
    start = -1.5 - 2 * LSB
    vins = [start + position * (1028 * LSB) / steps for position in range(steps + 1)]
    return vins, [bisect.bisect_right(transitions, vin) for vin in vins]


def moved(transitions, shifts):
    """transitions with transition k moved by shifts[k] LSB."""
    levels = list(transitions)
    for code, shift in shifts.items():
        levels[code - 1] += shift * LSB
    return levels


def sine(tone_bin=2039, points=4096, phase=0.3, third_dbc=None, noise_lsb=0.0, seed=1):
    generator = random.Random(seed)
    third = AMPLITUDE * 10 ** (-third_dbc / 20) if third_dbc is not None else 0.0
    codes = []
    for n in range(points):
        angle = 2 * math.pi * tone_bin * n / points + phase
        vin = AMPLITUDE * math.sin(angle) + third * math.sin(3 * angle)
        if noise_lsb:
            vin += generator.gauss(0, noise_lsb * LSB)
        codes.append(metrics.ideal_code(vin))
    return codes


def write_codes(path, vins, codes, mode8=0):
    Path(path).write_text("".join(f"{n} {vin:.12g} {code} 0 {mode8} {2.25e-6 + 5e-6 * n:.12e}\n"
                                  for n, (vin, code) in enumerate(zip(vins, codes))))


# 8-bit mode: code[9:2] of the converter's word, 1 LSB8 = 4 LSB

LSB8 = 3 / 256


def ramp8(per_lsb8=32, shifts=None):
    """(vins, 10-bit words) of an 8-bit converter on a ramp, transition k moved by shifts[k] LSB8."""
    levels = [-1.5 + k * LSB8 for k in range(1, 256)]
    for code, shift in (shifts or {}).items():
        levels[code - 1] += shift * LSB8
    steps = 260 * per_lsb8
    start = -1.5 - 2 * LSB8
    vins = [start + position * (260 * LSB8) / steps for position in range(steps + 1)]
    return vins, [4 * bisect.bisect_right(levels, vin) for vin in vins]


def sine8(tone_bin=2039, points=4096, phase=0.3):
    return [4 * metrics.ideal_code(AMPLITUDE * math.sin(2 * math.pi * tone_bin * n / points + phase), bits=8)
            for n in range(points)]


class CodeDensity(unittest.TestCase):
    def test_ideal_quantizer(self):
        figures = metrics.ramp_metrics(*ramp(ideal_transitions()))
        self.assertLessEqual(figures["dnl_max_lsb"], GRAIN)
        self.assertLessEqual(figures["inl_max_lsb"], GRAIN)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertAlmostEqual(figures["lsb_width_uv"] * 1e-6 / LSB, 1, delta=GRAIN / 1000)

    def test_narrow_code_after_wide(self):
        # Transition 401 moved up half an LSB: code 400 is 1.5 LSB wide and code 401 is 0.5
        figures = metrics.ramp_metrics(*ramp(moved(ideal_transitions(), {401: 0.5})))
        self.assertAlmostEqual(figures["dnl"][400], 0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][401], -0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][399], 0, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][402], 0, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5, delta=GRAIN)
        self.assertIn(figures["dnl_code"], (400, 401))
        self.assertEqual(figures["inl_code"], 401)
        self.assertAlmostEqual(figures["inl"][401], 0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["inl"][400], 0, delta=GRAIN)
        self.assertAlmostEqual(figures["inl"][402], 0, delta=GRAIN)

    def test_wide_code_after_narrow(self):
        # Transition 601 moved down half an LSB: code 600 is 0.5 LSB wide and code 601 is 1.5
        figures = metrics.ramp_metrics(*ramp(moved(ideal_transitions(), {601: -0.5})))
        self.assertAlmostEqual(figures["dnl"][600], -0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][601], 0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][599], 0, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][602], 0, delta=GRAIN)
        self.assertIn(figures["dnl_code"], (600, 601))
        self.assertEqual(figures["inl_code"], 601)
        self.assertAlmostEqual(figures["inl"][601], -0.5, delta=GRAIN)

    def test_worst_dnl_in_either_order(self):
        # widened(k, x) makes code k wider by x LSB and its two neighbours narrower by x/2
        def widened(code, extra):
            return {code: -extra / 2, code + 1: extra / 2}

        for shifts, code, worst in (({**widened(100, 0.7), **widened(900, -0.4)}, 100, 0.7),
                                    ({**widened(100, 0.4), **widened(900, -0.7)}, 900, -0.7),
                                    ({**widened(100, -0.7), **widened(900, 0.4)}, 100, -0.7),
                                    ({**widened(100, -0.4), **widened(900, 0.7)}, 900, 0.7)):
            figures = metrics.ramp_metrics(*ramp(moved(ideal_transitions(), shifts)))
            self.assertEqual(figures["dnl_code"], code)
            self.assertAlmostEqual(figures["dnl"][code], worst, delta=GRAIN)
            self.assertAlmostEqual(figures["dnl_max_lsb"], abs(worst), delta=GRAIN)

    def test_worst_inl_in_either_order(self):
        for shifts, code, worst in (({200: 0.6, 800: -0.3}, 200, 0.6),
                                    ({200: 0.3, 800: -0.6}, 800, -0.6),
                                    ({200: -0.6, 800: 0.3}, 200, -0.6),
                                    ({200: -0.3, 800: 0.6}, 800, 0.6)):
            figures = metrics.ramp_metrics(*ramp(moved(ideal_transitions(), shifts)))
            self.assertEqual(figures["inl_code"], code)
            self.assertAlmostEqual(figures["inl"][code], worst, delta=GRAIN)
            self.assertAlmostEqual(figures["inl_max_lsb"], abs(worst), delta=GRAIN)

    def test_bow(self):
        # A parabola through the end transitions leaves the average width at one LSB, so the
        # INL is the displacement itself. The ramp only resolves the peak to within a step,
        # so any code whose displacement is that close to the peak may be reported.
        for peak in (0.75, -0.75):
            shifts = {k: peak * 4 * (k - 1) * (1023 - k) / 1022 ** 2 for k in range(1, 1024)}
            figures = metrics.ramp_metrics(*ramp(moved(ideal_transitions(), shifts)))
            self.assertAlmostEqual(figures["inl_max_lsb"], abs(peak), delta=GRAIN)
            near_peak = [k for k, shift in shifts.items() if abs(shift) >= abs(peak) - GRAIN]
            self.assertIn(figures["inl_code"], near_peak)
            self.assertAlmostEqual(figures["inl"][figures["inl_code"]], peak, delta=GRAIN)
            for k in (1, 100, 256, 512, 768, 900, 1023):
                self.assertAlmostEqual(figures["inl"][k], shifts[k], delta=GRAIN)
            self.assertLessEqual(figures["dnl_max_lsb"], GRAIN + 4 * abs(peak) / 1022)

    def test_missing_code(self):
        # Transitions 300 and 301 are placed at the same level, so code 300 never appears and
        # codes 299 and 301 are each 1.5 LSB wide
        transitions = ideal_transitions()
        middle = -1.5 + 300.5 * LSB
        transitions[299] = transitions[300] = middle
        figures = metrics.ramp_metrics(*ramp(transitions))
        self.assertEqual(figures["missing_codes"], 1)
        self.assertEqual(figures["missing"], [300])
        self.assertAlmostEqual(figures["dnl"][300], -1, delta=1e-9)
        self.assertAlmostEqual(figures["dnl"][299], 0.5, delta=GRAIN)
        self.assertAlmostEqual(figures["dnl"][301], 0.5, delta=GRAIN)
        self.assertEqual(figures["dnl_code"], 300)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1, delta=1e-9)

    def test_offset_moves_levels_only(self):
        figures = metrics.ramp_metrics(*ramp([level + 0.25 * LSB for level in ideal_transitions()]))
        self.assertLessEqual(figures["inl_max_lsb"], GRAIN)
        for k in (1, 512, 1023):
            self.assertAlmostEqual(figures["transitions"][k], -1.5 + (k + 0.25) * LSB, delta=GRAIN * LSB)

    def test_ramp_short_of_full_scale(self):
        vins, codes = ramp(ideal_transitions())
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins[:-4 * PER_LSB], codes[:-4 * PER_LSB])
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins[4 * PER_LSB:], codes[4 * PER_LSB:])

    def test_ramp_not_monotonic(self):
        vins, codes = ramp(ideal_transitions())
        vins[500], vins[501] = vins[501], vins[500]
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins, codes)

    def test_ramp_unevenly_stepped(self):
        vins, codes = ramp(ideal_transitions())
        step = vins[1] - vins[0]
        vins[700] += 0.02 * step
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins, codes)


class Spectrum(unittest.TestCase):
    def test_transform_against_direct_sum(self):
        values = [math.sin(0.3 * n) + 0.1 * n for n in range(64)]
        direct = [sum(v * complex(math.cos(2 * math.pi * k * n / 64), -math.sin(2 * math.pi * k * n / 64))
                      for n, v in enumerate(values)) for k in range(64)]
        for fast, slow in zip(metrics.fft(values), direct):
            self.assertAlmostEqual(abs(fast - slow), 0, places=9)

    def test_nyquist_bin_is_single(self):
        # Codes alternating about mid-scale are a tone of LSB/2 peak in bin N/2, whose power
        # is the square of the peak rather than half of it
        power = metrics.power_spectrum([512, 511] * 2048)
        self.assertAlmostEqual(power[2048] / (LSB / 2) ** 2, 1, places=9)
        self.assertAlmostEqual(sum(power[:2048]), 0, places=15)

    def test_ideal_quantizer(self):
        # A 10-bit quantizer at -1 dBFS gives 6.02*10 + 1.76 - 1 = 60.97 dB. The 4096 errors
        # of a coherent record scatter the noise power by 1.4 % (0.06 dB) about LSB^2/12,
        # so 0.2 dB holds three sigma.
        ideal = 10 * math.log10((AMPLITUDE ** 2 / 2) / (LSB ** 2 / 12))
        figures = metrics.sine_metrics(sine())
        self.assertAlmostEqual(figures["sndr_db"], ideal, delta=0.2)
        self.assertAlmostEqual(figures["enob_bits"], (ideal - 1.76) / 6.02, delta=0.2 / 6.02)
        self.assertAlmostEqual(figures["signal_dbfs"], -1, delta=0.01)
        self.assertGreater(figures["sfdr_db"], 75)

    def test_noise_floor(self):
        # Gaussian noise of 1 LSB rms adds to the LSB^2/12 of quantization. The noise power of
        # 4096 samples scatters by 2.2 % (0.1 dB), so 0.3 dB holds three sigma.
        for noise in (1.0, 3.0):
            figures = metrics.sine_metrics(sine(noise_lsb=noise))
            want = 10 * math.log10((AMPLITUDE ** 2 / 2) / ((noise * LSB) ** 2 + LSB ** 2 / 12))
            self.assertAlmostEqual(figures["sndr_db"], want, delta=0.3)

    def test_third_harmonic(self):
        # The clean record's own spurs lie below -79 dBc, so they move a -50 dBc line by at
        # most 0.3 dB.
        for tone_bin, spur_bin in ((2039, 2021), (1001, 1093)):
            figures = metrics.sine_metrics(sine(tone_bin=tone_bin, third_dbc=50), tone_bin=tone_bin)
            self.assertAlmostEqual(figures["sfdr_db"], 50, delta=0.3)
            self.assertEqual(figures["spur_bin"], spur_bin)
            self.assertAlmostEqual(figures["thd_db"], -50, delta=0.3)
            self.assertAlmostEqual(figures["signal_dbfs"], -1, delta=0.01)

    def test_folding(self):
        self.assertEqual(metrics.folded_bin(2, 2039, 4096), 18)
        self.assertEqual(metrics.folded_bin(3, 2039, 4096), 2021)
        self.assertEqual(metrics.folded_bin(4, 2039, 4096), 36)
        self.assertEqual(metrics.folded_bin(5, 2039, 4096), 2003)

    def test_wrong_length(self):
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(sine()[:4095])
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(sine(points=2048, tone_bin=1019), tone_bin=1019)
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(sine()[:3000], points=3000)

    def test_tone_not_in_its_bin(self):
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(sine(tone_bin=2039), tone_bin=2037)
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics([512] * 4096)

    def test_timing(self):
        codes = sine()
        started = time.perf_counter()
        metrics.sine_metrics(codes)
        self.assertLess(time.perf_counter() - started, 0.5)


class Agreement(unittest.TestCase):
    def test_worst_in_both_orders_and_signs(self):
        model = [10, 20, 30, 40, 50]
        for transistors, index in (([11, 20, 27, 40, 50], 2), ([10, 23, 30, 41, 50], 1),
                                   ([9, 20, 30, 40, 54], 4), ([10, 20, 30, 38, 51], 3)):
            for first, second in ((model, transistors), (transistors, model)):
                figures = metrics.agreement(first, second)
                self.assertEqual(figures["code_diff_index"], index)
                self.assertEqual(figures["code_diff_lsb"], abs(model[index] - transistors[index]))

    def test_equal_runs(self):
        self.assertEqual(metrics.agreement([3, 4], [3, 4]), {"code_diff_lsb": 0, "code_diff_index": 0})

    def test_unequal_or_empty(self):
        with self.assertRaises(metrics.MetricsError):
            metrics.agreement([1, 2, 3], [1, 2])
        with self.assertRaises(metrics.MetricsError):
            metrics.agreement([], [])


class EightBit(unittest.TestCase):
    def test_ideal_code(self):
        # vin = -1.5 V + 100.5 LSB8 lies in code 100 of 256 and code 402 of 1024
        vin = -1.5 + 100.5 * LSB8
        self.assertEqual(metrics.ideal_code(vin, bits=8), 100)
        self.assertEqual(metrics.ideal_code(vin), 402)
        self.assertEqual(metrics.ideal_code(1.6, bits=8), 255)
        self.assertEqual(metrics.ideal_code(-1.6, bits=8), 0)

    def test_words_to_codes(self):
        self.assertEqual(metrics.at_resolution([0, 4, 1020], 8), [0, 1, 255])
        self.assertEqual(metrics.at_resolution([0, 5, 1023], 10), [0, 5, 1023])
        for words in ([0, 6, 8], [1023], [1024], [-4]):
            with self.assertRaises(metrics.MetricsError):
                metrics.at_resolution(words, 8)
        with self.assertRaises(metrics.MetricsError):
            metrics.at_resolution([0, 4], 9)

    def test_narrow_code_after_wide(self):
        # Transition 101 moved up half an LSB8: code 100 is 1.5 LSB8 wide and code 101 is 0.5
        vins, words = ramp8(shifts={101: 0.5})
        figures = metrics.ramp_metrics(vins, metrics.at_resolution(words, 8), bits=8)
        self.assertAlmostEqual(figures["dnl"][100], 0.5, delta=1.5 / 32)
        self.assertAlmostEqual(figures["dnl"][101], -0.5, delta=1.5 / 32)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5, delta=1.5 / 32)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.5, delta=1.5 / 32)
        self.assertEqual(figures["inl_code"], 101)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertAlmostEqual(figures["lsb_width_uv"] * 1e-6 / LSB8, 1, delta=1e-3)

    def test_ramp_in_the_wrong_resolution(self):
        vins, words = ramp8()
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins, words, bits=8)
        with self.assertRaises(metrics.MetricsError):
            metrics.ramp_metrics(vins, words)

    def test_ideal_quantizer(self):
        # 6.02*8 + 1.76 - 1 = 48.92 dB; the noise power of the coherent record scatters as at
        # 10 bits, so 0.2 dB holds three sigma
        ideal = 10 * math.log10((AMPLITUDE ** 2 / 2) / (LSB8 ** 2 / 12))
        figures = metrics.sine_metrics(metrics.at_resolution(sine8(), 8), bits=8)
        self.assertAlmostEqual(figures["sndr_db"], ideal, delta=0.2)
        self.assertAlmostEqual(figures["enob_bits"], (ideal - 1.76) / 6.02, delta=0.2 / 6.02)
        self.assertAlmostEqual(figures["signal_dbfs"], -1, delta=0.01)

    def test_codes_out_of_range(self):
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(sine8(), bits=8)
        with self.assertRaises(metrics.MetricsError):
            metrics.sine_metrics(metrics.at_resolution(sine8(), 8), bits=12)


class CodesFile(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "codes.txt"

    def tearDown(self):
        self.folder.cleanup()

    def assert_rejected(self, text, line):
        self.path.write_text(text)
        with self.assertRaises(metrics.MetricsError) as caught:
            metrics.read_codes(self.path)
        self.assertIn(f"{self.path}:{line}:", str(caught.exception))

    def test_reads_fields(self):
        self.path.write_text("0 -1.25 85 0 0 2.25e-06\n1 0.5e-3 512 1 1 7.250000000000e-06\n")
        conversions = metrics.read_codes(self.path)
        self.assertEqual(conversions, [(0, -1.25, 85, 0, 0, 2.25e-6), (1, 0.0005, 512, 1, 1, 7.25e-6)])
        self.assertEqual([row.mode8 for row in conversions], [0, 1])
        self.assertEqual([row.sampled_s for row in conversions], [2.25e-6, 7.25e-6])

    def test_missing_and_empty(self):
        for text in (None, "", "\n"):
            if text is not None:
                self.path.write_text(text)
            with self.assertRaises(metrics.MetricsError) as caught:
                metrics.read_codes(self.path)
            self.assertIn(str(self.path), str(caught.exception))

    def test_garbled_lines(self):
        self.assert_rejected("0 0.1 345 0 0 1e-6\n1 0.2 346 0 0\n", 2)
        self.assert_rejected("0 0.1 345 0\n", 1)
        self.assert_rejected("0 0.1 345 0 0 1e-6 7\n", 1)
        self.assert_rejected("0 0.1 345 0 0 1e-6\n1 0.2 34x 0 0 2e-6\n", 2)
        self.assert_rejected("0 volts 345 0 0 1e-6\n", 1)
        self.assert_rejected("0 0.1 345.0 0 0 1e-6\n", 1)
        self.assert_rejected("0 nan 345 0 0 1e-6\n", 1)
        self.assert_rejected("0 0.1 345 0 0 inf\n", 1)
        self.assert_rejected("0 0.1 345 0 0 later\n", 1)
        self.assert_rejected("0 0.1 345 0 0 1e-6\n\n2 0.3 346 0 0 2e-6\n", 2)

    def test_code_out_of_range(self):
        self.assert_rejected("0 0.1 1023 0 0 1e-6\n1 0.2 1024 0 0 2e-6\n", 2)
        self.assert_rejected("0 0.1 -1 0 0 1e-6\n", 1)

    def test_unresolved_flag(self):
        self.assert_rejected("0 0.1 345 2 0 1e-6\n", 1)

    def test_mode(self):
        self.assert_rejected("0 0.1 344 0 2 1e-6\n", 1)
        self.assert_rejected("0 0.1 344 0 -1 1e-6\n", 1)
        self.assert_rejected("0 0.1 344 0 1.0 1e-6\n", 1)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_metrics(self, *arguments):
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_metrics.py"), *arguments],
                             capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        return run, figures

    def test_ramp(self):
        write_codes(self.root / "ramp.txt", *ramp(moved(ideal_transitions(), {401: 0.5}), per_lsb=8))
        run, figures = self.run_metrics("ramp", str(self.root / "ramp.txt"))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["dnl_code"], "400")
        self.assertAlmostEqual(float(figures["dnl_max_lsb"]), 0.5, delta=1 / 8)
        self.assertEqual(figures["inl_code"], "401")
        self.assertEqual(figures["missing_codes"], "0")

    def test_sine(self):
        codes = sine(tone_bin=1001, third_dbc=50)
        write_codes(self.root / "sine.txt", [0.0] * len(codes), codes)
        run, figures = self.run_metrics("sine", str(self.root / "sine.txt"), "--bin", "1001")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["spur_bin"], "1093")
        for name in ("sndr_db", "sfdr_db", "thd_db", "enob_bits", "signal_dbfs"):
            self.assertIn(name, figures)

    def test_ramp_8bit(self):
        vins, words = ramp8(per_lsb8=8, shifts={101: 0.5})
        write_codes(self.root / "ramp8.txt", vins, words, mode8=1)
        run, figures = self.run_metrics("ramp", str(self.root / "ramp8.txt"), "--bits", "8")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["inl_code"], "101")
        self.assertAlmostEqual(float(figures["dnl_max_lsb"]), 0.5, delta=1 / 8)
        self.assertAlmostEqual(float(figures["lsb_width_uv"]), 1e6 * LSB8, delta=0.01e6 * LSB8)

    def test_sine_8bit(self):
        write_codes(self.root / "sine8.txt", [0.0] * 4096, sine8(), mode8=1)
        run, figures = self.run_metrics("sine", str(self.root / "sine8.txt"), "--bits", "8")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertAlmostEqual(float(figures["sndr_db"]), 48.92, delta=0.2)

    def test_10bit_codes_as_8bit_fail(self):
        write_codes(self.root / "ramp.txt", *ramp(ideal_transitions(), per_lsb=2))
        run, _ = self.run_metrics("ramp", str(self.root / "ramp.txt"), "--bits", "8")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("8-bit", run.stderr)
        run, _ = self.run_metrics("ramp", str(self.root / "ramp.txt"), "--bits", "9")
        self.assertNotEqual(run.returncode, 0)

    def test_agree(self):
        write_codes(self.root / "a.txt", [0.0] * 3, [100, 200, 300])
        write_codes(self.root / "b.txt", [0.0] * 3, [100, 198, 301])
        run, figures = self.run_metrics("agree", str(self.root / "a.txt"), str(self.root / "b.txt"))
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(figures["code_diff_lsb"], "2")
        self.assertEqual(figures["code_diff_index"], "1")

    def test_error_is_one_line(self):
        (self.root / "bad.txt").write_text("0 0.1 2000 0 0 1e-6\n")
        run, _ = self.run_metrics("sine", str(self.root / "bad.txt"))
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(len(run.stderr.strip().splitlines()), 1)
        self.assertIn("bad.txt:1:", run.stderr)
        run, _ = self.run_metrics("ramp", str(self.root / "absent.txt"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("absent.txt", run.stderr)


if __name__ == "__main__":
    unittest.main()

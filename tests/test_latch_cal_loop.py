"""Tests of the calibration loop bench's netlist surgery and loop-gain arithmetic."""

import cmath
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import latch_cal_loop as bench  # noqa: E402

KNOWN_LOOP = ROOT / "tests" / "cases" / "known_loop.sp"


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * math.pi * freq
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def sweep(start=1e5, stop=1e10, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def exact_margin(poles, dc_gain):
    """Phase margin and crossover of an all-pole loop, the crossover found by bisection."""
    def magnitude(freq):
        return dc_gain / math.prod(math.hypot(1, freq / pole) for pole in poles)

    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles), low


class Middlebrook(unittest.TestCase):
    def test_stiff_driver_gives_voltage_ratio(self):
        self.assertAlmostEqual(abs(bench.middlebrook(50.0, 1e12) - 50.0), 0, places=6)

    def test_stiff_load_gives_current_ratio(self):
        self.assertAlmostEqual(abs(bench.middlebrook(1e12, 30.0) - 30.0), 0, places=6)

    def test_both_ratios_count(self):
        # a loop of gain 9 seen through equal impedances on both sides: Tv = Ti = 19
        self.assertAlmostEqual(abs(bench.middlebrook(19.0, 19.0) - 9.0), 0, places=9)


class PhaseMargin(unittest.TestCase):
    def test_two_pole_loop(self):
        for pole2 in (20e6, 10e6):
            freqs = sweep()
            gains = [two_pole(f, 2000, 10e3, pole2) for f in freqs]
            margin, crossover = bench.phase_margin(freqs, gains)
            want_margin, want_crossover = exact_margin((10e3, pole2), 2000)
            self.assertAlmostEqual(margin, want_margin, delta=0.2)
            self.assertAlmostEqual(crossover / want_crossover, 1, delta=0.01)

    def test_margin_beyond_ninety_degrees_of_phase(self):
        # three poles: more than 90 degrees of phase from the first two poles alone
        freqs = sweep()
        gains = [two_pole(f, 1000, 10e3, 5e6) / (1 + 1j * f / 50e6) for f in freqs]
        margin, _ = bench.phase_margin(freqs, gains)
        want_margin, _ = exact_margin((10e3, 5e6, 50e6), 1000)
        self.assertAlmostEqual(margin, want_margin, delta=0.2)
        self.assertTrue(0 < margin < 45, margin)

    def test_positive_feedback_fails(self):
        freqs = sweep()
        gains = [-two_pole(f, 2000, 10e3, 20e6) for f in freqs]
        with self.assertRaises(bench.BenchError):
            bench.phase_margin(freqs, gains)

    def test_no_crossing_fails(self):
        freqs = sweep(stop=1e6)
        gains = [two_pole(f, 2000, 10e3, 20e6) for f in freqs]
        with self.assertRaises(bench.BenchError):
            bench.phase_margin(freqs, gains)


NETLIST = """* cells
.subckt odic_latch inp inn hg1 hg2 VSSA
xm1 hg1 inp src1 src1 sky130_fd_pr__pfet_01v8 w=8 l=0.35
xsfb1 hg1 sfb fb1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42
+ l=0.5
xsfb2 hg2 sfb fb2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xcfb1 g3 fb1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends odic_latch
"""


class OpenSwitch(unittest.TestCase):
    def test_moves_the_plate_terminal(self):
        text = bench.open_switch(NETLIST, "odic_latch", "hg1", "fb1", "inj_s")
        self.assertIn("xsfb1 hg1 sfb inj_s VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5", text)
        self.assertIn("xcfb1 g3 fb1 ", text)
        self.assertIn("xsfb2 hg2 sfb fb2 ", text)

    def test_drain_and_source_in_either_order(self):
        swapped = NETLIST.replace("xsfb1 hg1 sfb fb1", "xsfb1 fb1 sfb hg1")
        text = bench.open_switch(swapped, "odic_latch", "hg1", "fb1", "inj_s")
        self.assertIn("xsfb1 inj_s sfb hg1 ", text)

    def test_missing_switch_fails(self):
        crossed = NETLIST.replace("xsfb1 hg1 sfb fb1", "xsfb1 hg2 sfb fb1")
        with self.assertRaises(bench.BenchError):
            bench.open_switch(crossed, "odic_latch", "hg1", "fb1", "inj_s")

    def test_two_switches_fail(self):
        doubled = NETLIST.replace(".ends", "xextra fb1 sfb hg1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\n.ends")
        with self.assertRaises(bench.BenchError):
            bench.open_switch(doubled, "odic_latch", "hg1", "fb1", "inj_s")

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.open_switch(NETLIST, "odic_comparator", "xlat_hg1", "xlat_fb1", "xlat_inj_s")

    def test_flat_netlist(self):
        flat = ".subckt odic_comparator inp inn\nX7 xlat_fb1 xlat_sfb xlat_hg1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\n.ends\n"
        text, prefix = bench.splice(flat)
        self.assertEqual(prefix, "xcmp.xlat_")
        self.assertIn("X7 xlat_inj_s xlat_sfb xlat_hg1 ", text)


class ReadWrdata(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "data.txt").write_text(text)
        return folder / "data.txt"

    def test_reads_complex_columns(self):
        path = self.write(" frequency v(x) v(x)\n 1e5 1.0 -2.0\n 2e5 3.0 4.0\n")
        freqs, (vector,) = bench.read_wrdata(path, 1)
        self.assertEqual(freqs, [1e5, 2e5])
        self.assertEqual(vector, [complex(1, -2), complex(3, 4)])

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata("/nonexistent/inject_voltage.txt", 1)

    def test_garbled_row_fails(self):
        path = self.write(" frequency v(x) v(x)\n 1e5 1.0 -2.0\n 2e5 3.0 nan?\n")
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata(path, 1)

    def test_short_row_fails(self):
        path = self.write(" frequency v(x) v(x)\n 1e5 1.0 -2.0\n 2e5 3.0\n")
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata(path, 1)

    def test_empty_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata(self.write(" frequency v(x) v(x)\n"), 1)


class KnownLoop(unittest.TestCase):
    """The two injections on a loop whose gain is known in closed form."""

    def test_loop_gain_and_margin(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        shutil.copy(KNOWN_LOOP, folder / "known_loop.sp")
        run = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        freqs, (v_plate, v_switch) = bench.read_wrdata(folder / "inject_voltage.txt", 2)
        _, (i_switch,) = bench.read_wrdata(folder / "inject_current.txt", 1)
        gains = bench.loop_gain(v_plate, v_switch, i_switch)

        gm, r1, c1, ro, r2, c2 = 1e-3, 100e3, 1e-12, 10e3, 1e6, 0.1e-12

        def exact(freq):
            s = 2j * math.pi * freq
            z1 = r1 / (1 + s * r1 * c1)
            z2 = r2 / (1 + s * r2 * c2)
            return gm * z1 * z2 / (ro + z2)

        worst = max(abs(gain / exact(f) - 1) for f, gain in zip(freqs, gains))
        self.assertLess(worst, 1e-3)

        # the voltage ratio alone is off here, so the current injection is doing its part
        voltage_only = [-vy / vx for vx, vy in zip(v_plate, v_switch)]
        self.assertGreater(max(abs(t / exact(f) - 1) for f, t in zip(freqs, voltage_only)), 0.05)

        margin, crossover = bench.phase_margin(freqs, gains)
        want_margin, want_crossover = bench.phase_margin(freqs, [exact(f) for f in freqs])
        self.assertAlmostEqual(margin, want_margin, delta=0.1)
        self.assertAlmostEqual(crossover / want_crossover, 1, delta=0.002)
        self.assertTrue(30 < margin < 80, margin)


if __name__ == "__main__":
    unittest.main()

"""Tests of the model bench's deck assembly, figure reading, latch law and parameter file."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_metrics as metrics  # noqa: E402
import model as bench  # noqa: E402

SCHEMATIC_CELLS = ".subckt odic_latch pre_p pre_n outp outn\n.ends\n"
EXTRACTED_CELLS = ".subckt odic_comparator inp inn outp outn\n.ends\n"


class Assembly(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.header = self.folder / "header.spice"
        self.header.write_text("* header\n")
        self.cells = self.folder / "cells.spice"
        self.template = self.folder / "deck.sp"
        self.template.write_text(
            "* title line\n"
            ".lib /somewhere/sky130.lib.spice tt\n"
            ".include ../spice/odic_comparator.spice\n"
            ".include ../spice/odic_adc.spice\n"
            ".csparam search_steps = 12\n"
            ".param mode8 = 0\n"
            "v1 a 0 {vdd}\n"
            ".control\nlet x = v(xcmp.xlat.hg1)\nsave xcmp.pre_p xcmp.pre_n\n"
            "let out = v(xcmp.pre_p) - v(xcmp.pre_n)\nlet y = v(xcmp.pre_pn)\n.endc\n"
            ".model seq d_cosim simulation=\"$ROOT/build/cosim/odic_sequencer.so\"\n")

    def test_listed_cells_dropped_others_made_absolute(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        text = bench.assemble(self.template, self.header, self.cells)
        lines = text.split("\n")
        self.assertEqual(lines[0], "* title line")
        self.assertEqual(lines[1], f'.include "{self.header}"')
        self.assertEqual(lines[2], f'.include "{self.cells}"')
        self.assertNotIn("odic_comparator.spice", text)
        self.assertIn(f'.include "{ROOT / "spice" / "odic_adc.spice"}"', text)
        self.assertNotIn(".lib", text)
        self.assertIn(f"{ROOT}/build/cosim", text)

    def test_latch_nodes_follow_the_netlist(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        self.assertIn("v(xcmp.xlat.hg1)", bench.assemble(self.template, self.header, self.cells))
        self.cells.write_text(EXTRACTED_CELLS)
        self.assertIn("v(xcmp.xlat_hg1)", bench.assemble(self.template, self.header, self.cells))

    def test_setting_replaced(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        text = bench.assemble(self.template, self.header, self.cells, {"search_steps": 9})
        self.assertIn(".csparam search_steps = 9\n", text)
        self.assertNotIn("search_steps = 12", text)

    def test_setting_absent_fails(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        with self.assertRaises(bench.BenchError):
            bench.assemble(self.template, self.header, self.cells, {"search_mv": 20})

    def test_parameter_replaced(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        text = bench.assemble(self.template, self.header, self.cells, params={"mode8": 1})
        self.assertIn(".param mode8 = 1\n", text)
        self.assertNotIn("mode8 = 0", text)
        with self.assertRaises(bench.BenchError):
            bench.assemble(self.template, self.header, self.cells, params={"vd_offset": 1e-4})

    def test_probed_nets_renamed(self):
        self.cells.write_text(SCHEMATIC_CELLS)
        text = bench.assemble(self.template, self.header, self.cells, nets=bench.PATH8_NETS)
        self.assertIn("save xcmp.pre8_p xcmp.pre8_n\n", text)
        self.assertIn("let out = v(xcmp.pre8_p) - v(xcmp.pre8_n)\n", text)
        self.assertIn("v(xcmp.pre_pn)", text)
        with self.assertRaises(bench.BenchError):
            bench.assemble(self.template, self.header, self.cells, nets={"xcmp.pre9_p": "xcmp.x"})


class Figures(unittest.TestCase):
    def test_echo_lines_read_and_the_last_value_kept(self):
        output = ("weight_p_b9 = 0.46\n"
                  "out_zero            =  -3.7e-08 from=  2.15e-06\n"
                  "offset = 1e-3\noffset = 2e-3\nnot a figure\n")
        found = bench.figures(output, "deck")
        self.assertEqual(found, {"weight_p_b9": 0.46, "offset": 2e-3})

    def test_unreadable_value_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figures("weight_p_b9 = \n", "deck")
        with self.assertRaises(bench.BenchError):
            bench.figures("weight_p_b9 = 0,46\n", "deck")


def decision_times(delay, tau, gain, offset=0.0, minimum=4e-9):
    """model_preamp's decision times for a latch that follows the model's law exactly, with
    offset (at the comparator's input) left over after the inputs were centred."""
    def seconds(vin):
        return max(minimum, delay + tau * math.log(1e-3 / abs(gain * (vin - offset))))
    small, mid = bench.LATCH_INPUTS["vdec_small"], bench.LATCH_INPUTS["vdec_mid"]
    return {"latch_t_small_pos_s": seconds(small), "latch_t_small_neg_s": seconds(-small),
            "latch_t_mid_pos_s": seconds(mid), "latch_t_mid_neg_s": seconds(-mid),
            "latch_t_large_pos_s": minimum}


class LatchLaw(unittest.TestCase):
    def test_known_law(self):
        for delay, tau, gain in ((20e-9, 3e-9, 3.2), (30e-9, 6e-9, 2.4)):
            found = bench.latch_law(decision_times(delay, tau, gain), gain)
            self.assertAlmostEqual(found["latch_delay_s"], delay, delta=1e-15)
            self.assertAlmostEqual(found["latch_tau_s"], tau, delta=1e-15)
            self.assertEqual(found["latch_delay_min_s"], 4e-9)

    def test_gain_refers_the_input_to_the_latch(self):
        # With the gain halved the same times belong to half the input at the latch, so 1 mV
        # there is decided sooner by tau*ln 2
        times = decision_times(20e-9, 3e-9, 3.2)
        found = bench.latch_law(times, 1.6)
        self.assertAlmostEqual(found["latch_delay_s"], 20e-9 - 3e-9 * math.log(2), delta=1e-15)
        self.assertAlmostEqual(found["latch_tau_s"], 3e-9, delta=1e-15)

    def test_offset_left_over(self):
        # 39 uV, the offset search's grain, moves each sign by about 0.5 ns; the averages
        # keep tau within 3 %
        for offset in (39e-6, -39e-6):
            found = bench.latch_law(decision_times(20e-9, 3e-9, 3.2, offset), 3.2)
            self.assertAlmostEqual(found["latch_tau_s"], 3e-9, delta=0.03 * 3e-9)
            self.assertAlmostEqual(found["latch_delay_s"], 20e-9, delta=0.1e-9)

    def test_no_regeneration_fails(self):
        times = decision_times(20e-9, 3e-9, 3.2)
        times["latch_t_mid_pos_s"] = times["latch_t_mid_neg_s"] = times["latch_t_small_pos_s"]
        with self.assertRaises(bench.BenchError):
            bench.latch_law(times, 3.2)
        times = decision_times(20e-9, 3e-9, 3.2, minimum=22e-9)
        with self.assertRaises(bench.BenchError):
            bench.latch_law(times, 3.2)
        with self.assertRaises(bench.BenchError):
            bench.latch_law(decision_times(20e-9, 3e-9, 3.2), 0.0)


def case_parameters(*names):
    """Named values of the hand-typed parameter files in tests/cases, in file order."""
    values = {}
    for name in names:
        for line in (ROOT / "tests" / "cases" / name).read_text().split("\n"):
            words = line.split("#")[0].split()
            if len(words) == 2 and words[0] != "seed":
                values[words[0]] = float(words[1])
    return values


SUPPLY = {"vdd": 1.8, "vref": 1.5, "vcm": 0.75}
TRACK_TABLE = [(0.05 + 0.1 * k, 1e-9) for k in range(15)]


class ParameterFile(unittest.TestCase):
    """The file that the bench writes must be one that the model reads."""

    def test_written_file_runs_the_model(self):
        if not bench.MODEL_BENCH.exists():
            self.fail(f"{bench.MODEL_BENCH} is not built; run make")
        typical = case_parameters("model_params_typical.txt")
        folder = Path(tempfile.mkdtemp())
        params = folder / "params.txt"
        bench.write_parameters(params, typical, {name: "test" for name in typical}, TRACK_TABLE, 5)
        inputs = folder / "inputs.txt"
        # centres of codes 512 and 273
        inputs.write_text(f"{0.5 * 3 / 1024:.9f}\n{273.5 * 3 / 1024 - 1.5:.9f}\n")
        codes = bench.read_in_mode(bench.run_model(params, folder, "dc", SUPPLY, [f"+dc_file={inputs}"]), 0)
        self.assertEqual([row.code for row in codes], [512, 273])

        # the same file has no 8-bit group, so 8-bit mode stops the model
        with self.assertRaises(bench.BenchError):
            bench.run_model(params, folder, "dc", SUPPLY, [f"+dc_file={inputs}", "+res8=1"], name="dc8")

    def test_8bit_group_runs_the_model_in_8bit_mode(self):
        both = case_parameters("model_params_typical.txt", "model_params_8bit.txt")
        folder = Path(tempfile.mkdtemp())
        params = folder / "params.txt"
        bench.write_parameters(params, both, {name: "test" for name in both}, TRACK_TABLE, 5)
        inputs = folder / "inputs.txt"
        # centres of 8-bit codes 128 and 68, which are 10-bit codes 512 and 272
        inputs.write_text(f"{0.5 * 3 / 256:.9f}\n{68.5 * 3 / 256 - 1.5:.9f}\n")
        out = bench.run_model(params, folder, "dc", SUPPLY, [f"+dc_file={inputs}", "+res8=1"])
        codes = bench.read_in_mode(out, 1)
        self.assertEqual([row.code for row in codes], [512, 272])
        with self.assertRaises(bench.BenchError):
            bench.read_in_mode(out, 0)

    def test_parameter_left_out_stops_the_model(self):
        folder = Path(tempfile.mkdtemp())
        params = folder / "params.txt"
        bench.write_parameters(params, {"temperature_c": 27.0}, {"temperature_c": "test"},
                               [(0.05, 1e-9), (1.45, 1e-9)], 1)
        with self.assertRaises(bench.BenchError):
            bench.run_model(params, folder, "dc", {"vdd": 1.8, "vref": 1.5, "vcm": 0.75},
                            [f"+dc_file={params}"])


class Tone(unittest.TestCase):
    """The model's tone from reset, as a transistor deck runs it with res8 changing."""

    def setUp(self):
        if not bench.MODEL_BENCH.exists():
            self.fail(f"{bench.MODEL_BENCH} is not built; run make")
        both = case_parameters("model_params_typical.txt", "model_params_8bit.txt")
        self.folder = Path(tempfile.mkdtemp())
        self.params = self.folder / "params.txt"
        bench.write_parameters(self.params, both, {name: "test" for name in both}, TRACK_TABLE, 5)

    def test_modes_instants_and_codes(self):
        # Conversions take 5 us and sample 2.25 us after the first rising edge at 0 ns, as in
        # the decks; a toggle counts from the next cycle 34, so 20 us and 40 us change the
        # mode of conversions 4 and 8
        conversions = bench.run_tone(self.params, self.folder, SUPPLY, 12, 1, [20000, 40000])
        self.assertEqual([row.mode8 for row in conversions], [1] * 4 + [0] * 4 + [1] * 4)
        for n, row in enumerate(conversions):
            self.assertEqual(row.index, n)
            self.assertAlmostEqual(row.sampled_s, 2.25e-6 + 5e-6 * n, delta=1e-12)
            amplitude = 1.5 * 10 ** (-1 / 20)
            frequency = 2039 / 4096 * 200e3
            self.assertAlmostEqual(row.vin, amplitude * math.sin(2 * math.pi * frequency * row.sampled_s),
                                   delta=1e-6)
            if row.mode8:
                self.assertEqual(row.code % 4, 0)
                self.assertLessEqual(abs(row.code // 4 - metrics.ideal_code(row.vin, bits=8)), 1)
            else:
                self.assertLessEqual(abs(row.code - metrics.ideal_code(row.vin)), 2)

    def test_level_without_toggles(self):
        conversions = bench.run_tone(self.params, self.folder, SUPPLY, 3, 0)
        self.assertEqual([row.mode8 for row in conversions], [0, 0, 0])

    def test_bad_requests_fail(self):
        for count, res8, toggles in ((0, 0, ()), (3, 2, ()), (3, 0, [2000, 1000]), (3, 0, [-5]),
                                     (3, 0, [1000, 1000]), (3, 0, [float("nan")])):
            with self.assertRaises(bench.BenchError):
                bench.run_tone(self.params, self.folder, SUPPLY, count, res8, toggles)
        for extra in (["+res8=2"], ["+res8_toggles_ns=10,x"], ["+res8_toggles_ns=300,200"],
                      ["+res8_toggles_ns=10,,20"]):
            with self.assertRaises(bench.BenchError):
                bench.run_model(self.params, self.folder, "sine", SUPPLY, ["+sine_conversions=2", *extra])


if __name__ == "__main__":
    unittest.main()

"""Tests of the model bench's deck assembly, figure reading and parameter file."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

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
            "v1 a 0 {vdd}\n"
            ".control\nlet x = v(xcmp.xlat.hg1)\n.endc\n"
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


class ParameterFile(unittest.TestCase):
    """The file that the bench writes must be one that the model reads."""

    def test_written_file_runs_the_model(self):
        if not bench.MODEL_BENCH.exists():
            self.fail(f"{bench.MODEL_BENCH} is not built; run make")
        typical = {}
        for line in (ROOT / "tests" / "cases" / "model_params_typical.txt").read_text().split("\n"):
            words = line.split("#")[0].split()
            if len(words) == 2 and words[0] != "seed":
                typical[words[0]] = float(words[1])
        sources = {name: "test" for name in typical}
        table = [(0.05 + 0.1 * k, 1e-9) for k in range(15)]
        folder = Path(tempfile.mkdtemp())
        params = folder / "params.txt"
        bench.write_parameters(params, typical, sources, table, 5)
        inputs = folder / "inputs.txt"
        # centres of codes 512 and 273
        inputs.write_text(f"{0.5 * 3 / 1024:.9f}\n{273.5 * 3 / 1024 - 1.5:.9f}\n")
        codes = bench.run_model(params, folder, "dc", {"vdd": 1.8, "vref": 1.5, "vcm": 0.75},
                                [f"+dc_file={inputs}"])
        rows = [line.split() for line in codes.read_text().split("\n") if line]
        self.assertEqual([int(row[2]) for row in rows], [512, 273])

    def test_parameter_left_out_stops_the_model(self):
        folder = Path(tempfile.mkdtemp())
        params = folder / "params.txt"
        bench.write_parameters(params, {"temperature_c": 27.0}, {"temperature_c": "test"},
                               [(0.05, 1e-9), (1.45, 1e-9)], 1)
        with self.assertRaises(bench.BenchError):
            bench.run_model(params, folder, "dc", {"vdd": 1.8, "vref": 1.5, "vcm": 0.75},
                            [f"+dc_file={params}"])


if __name__ == "__main__":
    unittest.main()

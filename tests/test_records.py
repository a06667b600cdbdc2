"""Record tools: the tail meters, the mode check, 8-bit codes and the crossing tables."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import conversion_waves  # noqa: E402
import crossings  # noqa: E402
import power_by_block  # noqa: E402

EXTRACTED = """* odic_comparator, extracted by Magic
.subckt odic_comparator inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 VDDA VSSA
X2 VDDA vbt8 xpre8_tail VDDA sky130_fd_pr__pfet_01v8 w=1 l=2
X46 xpre_tail vbt10 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2
X43 VDDA vbt10 xpre_tail VDDA sky130_fd_pr__pfet_01v8 w=1 l=2
X75 vbt10 mode8 vbp VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X87 VDDA mode10 vbt10 VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw22 VDDA vbt10 2.8e-15
.ends odic_comparator
"""

SCHEMATIC = """.subckt odic_comparator inp inn outp outn vbp vbn_casc cal_a cal_fb fire mode8 VDDA VSSA
xtoff10 vbt10 mode10 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xpre inp inn pre_p pre_n vbt10 VDDA VSSA odic_preamp
xpre8 inp inn pre8_p pre8_n vbt8
+ VDDA VSSA odic_preamp8
.ends odic_comparator
"""


class TailMeters(unittest.TestCase):
    def test_extracted_tails_only(self):
        text = conversion_waves.with_tail_meters(EXTRACTED)
        self.assertIn("X2 vdda_tail8 vbt8 xpre8_tail VDDA ", text)
        self.assertIn("X46 xpre_tail vbt10 vdda_tail10 VDDA ", text)
        self.assertIn("X43 vdda_tail10 vbt10 xpre_tail VDDA ", text)
        # mode switches and wiring keep VDDA
        self.assertIn("X75 vbt10 mode8 vbp VDDA ", text)
        self.assertIn("X87 VDDA mode10 vbt10 VDDA ", text)
        self.assertIn("Cw22 VDDA vbt10", text)
        self.assertTrue(text.rstrip().endswith("vam_tail10 VDDA vdda_tail10 0\nvam_tail8 VDDA vdda_tail8 0\n"
                                               ".ends odic_comparator"))

    def test_schematic_instances(self):
        text = conversion_waves.with_tail_meters(SCHEMATIC)
        self.assertIn("xpre inp inn pre_p pre_n vbt10 vdda_tail10 VSSA odic_preamp", text)
        self.assertIn("xpre8 inp inn pre8_p pre8_n vbt8 vdda_tail8 VSSA odic_preamp8", text)
        self.assertIn("xtoff10 vbt10 mode10 VDDA VDDA", text)

    def test_missing_tail_fails(self):
        with self.assertRaises(conversion_waves.GearError):
            conversion_waves.with_tail_meters(EXTRACTED.replace("vbt8", "vbp8"))
        with self.assertRaises(conversion_waves.GearError):
            conversion_waves.with_tail_meters("* nothing\n")


class ModeHeld(unittest.TestCase):
    def held(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text(text)
            return conversion_waves.mode_held(log)

    def test_levels(self):
        self.assertEqual(self.held("mode8_min_v = 1.8\nmode8_max_v = 1.8\nsupply_v = 1.8\n"), 8)
        self.assertEqual(self.held("mode8_min_v = 0\nmode8_max_v = 2e-3\nsupply_v = 1.8\n"), 10)
        self.assertIsNone(self.held("mode8_min_v = 0\nmode8_max_v = 1.8\nsupply_v = 1.8\n"))

    def test_unprinted_fails(self):
        with self.assertRaises(conversion_waves.GearError):
            self.held("mode8_min_v = 1.8\nsupply_v = 1.8\n")
        with self.assertRaises(conversion_waves.GearError):
            self.held("mode8_min_v =\nmode8_max_v = 1.8\nsupply_v = 1.8\n")


class Codes8(unittest.TestCase):
    def values(self, codes, ideals):
        values = {}
        for index, (code, ideal) in enumerate(zip(codes, ideals), 1):
            values[f"code_{index}"], values[f"ideal_{index}"] = code, ideal
        return values

    IDEALS = [34, 171, 307, 444, 579, 716, 852, 989]

    def test_exact_and_one_off(self):
        codes = [4 * (ideal // 4) for ideal in self.IDEALS]
        self.assertEqual(power_by_block.codes8(self.values(codes, self.IDEALS), "log"), 8)
        codes[1] += 4
        self.assertEqual(power_by_block.codes8(self.values(codes, self.IDEALS), "log"), 7)

    def test_failures(self):
        codes = [4 * (ideal // 4) for ideal in self.IDEALS]
        for bad in (codes[:2] + [codes[2] + 8] + codes[3:], codes[:2] + [codes[2] + 1] + codes[3:], codes[:7]):
            with self.assertRaises(power_by_block.PowerError):
                power_by_block.codes8(self.values(bad, self.IDEALS), "log")


class CrossingTables(unittest.TestCase):
    def test_mode8_folders_and_missing_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            run_dir = Path(folder)
            corner = crossings.CROSSINGS[0]
            plain = run_dir / "blocks" / "spec" / "comparator_resolve" / corner
            mode8 = run_dir / "blocks8" / "spec" / "comparator_resolve" / f"{corner}_mode8_1.0"
            for path, value in ((plain, 41.0), (mode8, 52.5)):
                path.mkdir(parents=True)
                (path / "run.log").write_text(f"t_resolve_ns = {value}\n")
            figures = [("comparator_resolve", "t_resolve_ns", "Decision (ns)", "≤ 60", 1)]
            missing = []
            lines = crossings.block_table(run_dir, figures, missing, {"comparator_resolve"})
            self.assertIn("     - 52.5", lines)
            self.assertNotIn("     - 41.0", lines)
            self.assertEqual(lines.count("     - no run"), len(crossings.CROSSINGS) - 1)
            self.assertEqual(len(missing), len(crossings.CROSSINGS) - 1)
            missing = []
            lines = crossings.block_table(run_dir, figures, missing)
            self.assertIn("     - 41.0", lines)

    def test_failed_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            run_dir = Path(folder)
            for corner in crossings.CROSSINGS:
                path = run_dir / "blocks" / "spec" / "preamp8_char" / corner
                path.mkdir(parents=True)
                (path / "run.log").write_text("gain = nan\n")
            missing = []
            lines = crossings.block_table(run_dir, crossings.FIGURES8[:1], missing)
            self.assertEqual(lines.count("     - no figure"), len(crossings.CROSSINGS))
            self.assertEqual(set(missing), {"gain"})


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of the latch and dmux4 counts in benches/read.sp, with stand-in cells from tests/cases/read."""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "read.sp"
CASES = TESTS / "cases" / "read"
FIGURE = re.compile(r"^cfglatch_errors = (\S+)$", re.MULTILINE)
MUX_FIGURE = re.compile(r"^dmux4_errors = (\S+)$", re.MULTILINE)
IDEAL = (CASES / "latch_ideal.sp").read_text()
MUX_IDEAL = (CASES / "dmux4_ideal.sp").read_text()


class ReadBench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        self.ngspice = shutil.which("ngspice")
        self.assertIsNotNone(self.ngspice, "ngspice is not on PATH")

    def simulate(self, cells, vdd=1.8, bench=None, mux=MUX_IDEAL):
        """Runs the bench as signoff lays it out: title, vdd, the cells, then the deck's own lines."""
        (self.root / "cells.spice").write_text(cells + mux)
        body = (bench or BENCH.read_text()).split("\n", 1)[1]
        deck = f"* read bench on stand-in cells\n.param vdd={vdd}\n.include cells.spice\n{body}"
        (self.root / "run.sp").write_text(deck)
        return subprocess.run([self.ngspice, "-b", "run.sp"], cwd=self.root,
                              capture_output=True, text=True, timeout=120)

    def errors(self, cells, figure=FIGURE, **options):
        result = self.simulate(cells, **options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("Error", result.stdout + result.stderr)
        printed = figure.findall(result.stdout)
        self.assertEqual(len(printed), 1, result.stdout)
        return float(printed[0])

    def mux_errors(self, mux, **options):
        return self.errors(IDEAL, figure=MUX_FIGURE, mux=mux, **options)

    def levels(self, high="1", low="0"):
        self.assertIn("high=1 low=0", IDEAL)
        return IDEAL.replace("high=1 low=0", f"high={high} low={low}")

    # A working latch

    def test_ideal_latch(self):
        self.assertEqual(self.errors(IDEAL), 0)

    def test_ideal_latch_at_low_supply(self):
        self.assertEqual(self.errors(IDEAL, vdd=1.6), 0)

    # Either side of the 10% windows; 12 checks store 0 and 6 store 1

    def test_high_level_inside_window(self):
        self.assertEqual(self.errors(self.levels(high="0.91")), 0)

    def test_high_level_past_window(self):
        self.assertEqual(self.errors(self.levels(high="0.89")), 18)

    def test_low_level_inside_window(self):
        self.assertEqual(self.errors(self.levels(low="0.09")), 0)

    def test_low_level_past_window(self):
        self.assertEqual(self.errors(self.levels(low="0.11")), 18)

    def test_windows_follow_supply(self):
        self.assertEqual(self.errors(self.levels(high="0.91", low="0.09"), vdd=1.6), 0)
        self.assertEqual(self.errors(self.levels(high="0.89", low="0.11"), vdd=1.6), 36)

    # Faulty latches

    def test_latch_that_does_not_hold(self):
        # Q follows D, wrong at the 9 hold checks where D differs from the stored value
        self.assertEqual(self.errors((CASES / "latch_transparent.sp").read_text()), 18)

    def test_outputs_swapped(self):
        self.assertEqual(self.errors((CASES / "latch_outputs_swapped.sp").read_text()), 36)

    # Runs that fall short

    def test_run_ending_early(self):
        # The last three checks fall after 40 ns. ngspice would read them as the final sample,
        # which holds the right value here, so only the bench's own range test counts them.
        bench = BENCH.read_text()
        self.assertIn("\ntran 10p 46n\n", bench)
        short = bench.replace("\ntran 10p 46n\n", "\ntran 10p 40n\n")
        self.assertEqual(self.errors(IDEAL, bench=short), 6)

    def test_missing_cell(self):
        result = self.simulate((CASES / "no_latch.sp").read_text())
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("unknown subckt", result.stdout + result.stderr)
        self.assertIsNone(FIGURE.search(result.stdout), result.stdout)

    # dmux4: 24 checks, of which 4 expect Y high

    def mux_levels(self, high="1", low="0"):
        self.assertIn("high=1 low=0", MUX_IDEAL)
        return MUX_IDEAL.replace("high=1 low=0", f"high={high} low={low}")

    def test_ideal_mux(self):
        self.assertEqual(self.mux_errors(MUX_IDEAL), 0)

    def test_ideal_mux_at_low_supply(self):
        self.assertEqual(self.mux_errors(MUX_IDEAL, vdd=1.6), 0)

    def test_mux_high_level_inside_window(self):
        self.assertEqual(self.mux_errors(self.mux_levels(high="0.91")), 0)

    def test_mux_high_level_past_window(self):
        self.assertEqual(self.mux_errors(self.mux_levels(high="0.89")), 4)

    def test_mux_low_level_inside_window(self):
        self.assertEqual(self.mux_errors(self.mux_levels(low="0.09")), 0)

    def test_mux_low_level_past_window(self):
        self.assertEqual(self.mux_errors(self.mux_levels(low="0.11")), 20)

    def test_selects_swapped(self):
        # selects 1 and 2 read each other's D: wrong with their own D at 1 and with the others at 1
        self.assertEqual(self.mux_errors((CASES / "dmux4_selects_swapped.sp").read_text()), 4)

    def test_mux_following_clock(self):
        # high at the end of all 12 evaluations, of which 8 expect low
        self.assertEqual(self.mux_errors((CASES / "dmux4_clock_only.sp").read_text()), 8)

    def test_mux_stuck_low(self):
        self.assertEqual(self.mux_errors((CASES / "dmux4_stuck_low.sp").read_text()), 4)

    def test_mux_run_ending_early(self):
        # the last three checks fall after 40 ns
        bench = BENCH.read_text()
        short = bench.replace("\ntran 10p 46n\n", "\ntran 10p 40n\n")
        self.assertNotEqual(short, bench)
        self.assertEqual(self.mux_errors(MUX_IDEAL, bench=short), 3)

    def test_missing_mux(self):
        result = self.simulate(IDEAL, mux="")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("unknown subckt", result.stdout + result.stderr)
        self.assertIsNone(MUX_FIGURE.search(result.stdout), result.stdout)


if __name__ == "__main__":
    unittest.main()

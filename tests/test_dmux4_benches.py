#!/usr/bin/env python3
"""Tests of the keeper, chain and startup benches, with stand-in cells from tests/cases/dmux4_benches."""

import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
CASES = TESTS / "cases" / "dmux4_benches"
DROOP = (CASES / "dmux4_droop.sp").read_text()
RC = (CASES / "dmux4_rc.sp").read_text()
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# the stand-in's time constants, 100 ps to charge and 50 ps to discharge the dynamic node
PRECHARGE_STAGE_PS = 100 * math.log(2)
EVALUATION_STAGE_PS = 50 * math.log(2)
RAMP_PS = 100


class Bench(unittest.TestCase):
    bench = None

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.ngspice = shutil.which("ngspice")
        self.assertIsNotNone(self.ngspice, "ngspice is not on PATH")
        self.text = (BENCHES / self.bench).read_text()

    def simulate(self, cells, vdd=1.8, bench=None):
        """Runs the bench as signoff lays it out: title, vdd, the cells, then the deck's own lines."""
        (self.root / "cells.spice").write_text(cells)
        body = (bench or self.text).split("\n", 1)[1]
        deck = f"* {self.bench} on stand-in cells\n.param vdd={vdd}\n.include cells.spice\n{body}"
        (self.root / "run.sp").write_text(deck)
        return subprocess.run([self.ngspice, "-b", "run.sp"], cwd=self.root, capture_output=True, text=True,
                              timeout=120)

    def figures(self, cells, **options):
        result = self.simulate(cells, **options)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("Error", result.stdout + result.stderr)
        found = {}
        for name, value in FIGURE.findall(result.stdout):
            self.assertNotIn(name, found, result.stdout)
            found[name] = float(value)
        return found, result.stdout

    def edited(self, text, old, new):
        self.assertEqual(text.count(old), 1, old)
        return text.replace(old, new)

    def assert_missing_cell(self):
        result = self.simulate("* no cells\n")
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("unknown subckt", result.stdout + result.stderr)


class Keeper(Bench):
    bench = "keeper.sp"

    def droops(self, *shares):
        cells = DROOP
        for select, share in enumerate(shares):
            cells = re.sub(rf"\bdroop{select}=\S+", f"droop{select}={share}", cells)
        return cells

    def test_worst_select_last(self):
        found, _ = self.figures(self.droops(0.01, 0.02, 0.03, 0.04))
        self.assertAlmostEqual(found["dmux4_droop_pct"], 4, places=6)
        self.assertAlmostEqual(found["dmux4_y_peak_pct"], 0.1, places=6)

    def test_worst_select_first(self):
        found, _ = self.figures(self.droops(0.04, 0.03, 0.02, 0.01))
        self.assertAlmostEqual(found["dmux4_droop_pct"], 4, places=6)

    def test_worst_select_inside(self):
        found, _ = self.figures(self.droops(0.005, 0.005, 0.07, 0.005))
        self.assertAlmostEqual(found["dmux4_droop_pct"], 7, places=6)

    def test_each_select_printed(self):
        _, output = self.figures(self.droops(0.01, 0.02, 0.03, 0.04), vdd=1.6)
        for select, share in enumerate((1, 2, 3, 4)):
            self.assertRegex(output, rf"select {select}: DYN down to [0-9.]+ V, droop {share}(\.0+)? %")

    def test_droop_before_clock_rise_left_out(self):
        cells = self.edited(self.droops(0.01, 0.02, 0.03, 0.04), "* v(high, VGND))",
                            "* v(high, VGND) - 0.5 * (time < 1n))")
        found, _ = self.figures(cells)
        self.assertAlmostEqual(found["dmux4_droop_pct"], 4, places=6)

    def test_droop_after_the_edges_counted(self):
        # a dip of 0.5 ns, which only the first run's 5 ps steps see
        cells = self.edited(self.droops(0.01, 0.02, 0.03, 0.04), "* v(high, VGND))",
                            "* v(high, VGND) - 0.3 * (time > 2.5n) * (time < 3n))")
        found, _ = self.figures(cells)
        self.assertAlmostEqual(found["dmux4_droop_pct"], 34, places=6)

    def test_droop_at_the_end_counted(self):
        cells = self.edited(self.droops(0.01, 0.02, 0.03, 0.04), "* v(high, VGND))",
                            "* v(high, VGND) - 0.2 * (time > 10u))")
        found, _ = self.figures(cells)
        self.assertAlmostEqual(found["dmux4_droop_pct"], 24, places=6)

    def test_short_run_prints_no_figure(self):
        bench = self.edited(self.text, "\n    tran 1n 10.002u 0 20n\n", "\n    tran 1n 9u 0 20n\n")
        found, output = self.figures(DROOP, bench=bench)
        self.assertEqual(found, {})
        self.assertIn("the run ends before 10 us of evaluation", output)

    def test_missing_cell(self):
        self.assert_missing_cell()


class Chain(Bench):
    bench = "chain.sp"

    def test_stand_in_chain(self):
        found, _ = self.figures(RC)
        self.assertEqual(set(found), {"dmux4_evaluation_ps", "dmux4_precharge_ps", "dmux4_clk_low_ps"})
        # D0 crosses half 100 ps after CLK, then four discharges; four charges after CLK falls
        self.assertAlmostEqual(found["dmux4_evaluation_ps"], RAMP_PS + 4 * EVALUATION_STAGE_PS, delta=5)
        self.assertAlmostEqual(found["dmux4_precharge_ps"], 4 * PRECHARGE_STAGE_PS, delta=5)
        self.assertAlmostEqual(found["dmux4_clk_low_ps"], 4 * PRECHARGE_STAGE_PS, delta=8)

    def test_slower_precharge(self):
        found, _ = self.figures(self.edited(RC, "tau_pre=100p", "tau_pre=200p"), vdd=1.6)
        self.assertAlmostEqual(found["dmux4_precharge_ps"], 8 * PRECHARGE_STAGE_PS, delta=10)
        self.assertAlmostEqual(found["dmux4_clk_low_ps"], 8 * PRECHARGE_STAGE_PS, delta=16)

    def test_bisection_steps(self):
        _, output = self.figures(RC)
        runs = re.findall(r"^run (\d+): low phase (\S+) s", output, re.MULTILINE)
        self.assertEqual([int(run) for run, _ in runs], list(range(14)))
        self.assertEqual(float(runs[0][1]), 3e-9)
        self.assertEqual(float(runs[1][1]), 0)

    # Either side of the 10% window on the last Y

    def test_low_level_inside_window(self):
        found, _ = self.figures(self.edited(RC, "low=0", "low=0.09"))
        self.assertAlmostEqual(found["dmux4_clk_low_ps"], 4 * PRECHARGE_STAGE_PS, delta=8)

    def test_low_level_past_window(self):
        # even the long low phase fails, so neither the precharge nor the low phase is printed
        found, output = self.figures(self.edited(RC, "low=0", "low=0.11"))
        self.assertEqual(set(found), {"dmux4_evaluation_ps"})
        self.assertIn("the last Y is not low after a low phase of 3 ns", output)
        self.assertIn("the bisection has no bracket", output)

    # Cells that never evaluate or never precharge

    def test_no_evaluation(self):
        found, output = self.figures(self.edited(RC, "? 1f / tau_eval * v(dyn, VGND) : 0", "? 0 : 0"))
        self.assertNotIn("dmux4_evaluation_ps", found)
        self.assertNotIn("dmux4_clk_low_ps", found)
        self.assertIn("the last Y did not rise in the first evaluation", output)
        self.assertIn("short phase passed 1", output)

    def test_no_precharge(self):
        found, output = self.figures(self.edited(RC, "? 1f / tau_pre * v(VPWR, dyn) : 0", "? 0 : 0"))
        self.assertEqual(set(found), {"dmux4_evaluation_ps"})
        self.assertIn("long phase passed 0", output)

    def test_missing_cell(self):
        self.assert_missing_cell()


class Startup(Bench):
    bench = "startup.sp"
    CHECKS = 10

    def errors(self, cells, **options):
        found, _ = self.figures(cells, **options)
        return found["dmux4_loop_errors"]

    def test_stand_in_loop(self):
        found, output = self.figures(RC)
        self.assertEqual(found["dmux4_loop_errors"], 0)
        # the stand-in's precharge never wins against a high D, so both forbidden starts stay stuck
        self.assertEqual(found["dmux4_closed_release_stuck"], 2)
        self.assertEqual(output.count("right 2 of 2"), 5)

    def test_stand_in_at_low_supply(self):
        self.assertEqual(self.errors(RC, vdd=1.6), 0)

    def test_loop_left_closed(self):
        # a cell that reads D0 whatever its selects: the write does not break the loop, so
        # both Y stay high after the release, wrong at all 4 checks
        cells = self.edited(RC, "+ : (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D1, VGND) : v(D0, VGND))",
                            "+ : v(D0, VGND)")
        cells = self.edited(cells, "? (v(S0, VGND) > v(VPWR, VGND) / 2 ? v(D3, VGND) : v(D2, VGND))",
                            "? v(D0, VGND)")
        self.assertEqual(self.errors(cells), 8)

    def test_loop_never_closed(self):
        # a Y that never rises leaves the loop open, and the check before the release says so
        self.assertEqual(self.errors(self.edited(RC, "high=1", "high=0")), 2)

    # Either side of the 10% windows

    def test_high_level_inside_window(self):
        self.assertEqual(self.errors(self.edited(RC, "high=1", "high=0.91")), 0)

    def test_high_level_past_window(self):
        self.assertEqual(self.errors(self.edited(RC, "high=1", "high=0.89")), 2)

    def test_low_level_inside_window(self):
        self.assertEqual(self.errors(self.edited(RC, "low=0", "low=0.09")), 0)

    def test_low_level_past_window(self):
        self.assertEqual(self.errors(self.edited(RC, "low=0", "low=0.11")), 8)

    def test_run_ending_early(self):
        # the last two checks fall after 1.605 us
        bench = self.edited(self.text, "\ntran 0.1n 1.6095u 0 1n\n", "\ntran 0.1n 1.605u 0 1n\n")
        self.assertEqual(self.errors(RC, bench=bench), 4)

    def test_missing_cell(self):
        self.assert_missing_cell()


if __name__ == "__main__":
    unittest.main()

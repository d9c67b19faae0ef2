#!/usr/bin/env python3
"""Tests of scripts/check_figures.py on stored results, without ngspice."""

import contextlib
import io
import os
import re
import subprocess
import sys
import tempfile
import threading
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "check_figures.py"
CASES = HERE / "cases" / "figures"
DECKS = ("leakage_inv", "leakage_cfglatch", "energy_inv", "pincap_cfglatch", "setup_cfglatch", "hold_cfglatch",
         "select_dmux4")
VDD = 1.8

# figures of the stored results, as the driver works them out
INVERTER_A_PW = 1.50614e-12 * VDD * 1e12
RISE_ENERGY_FJ = 1.47375e-14 * VDD * 1e15
FALL_ENERGY_FJ = -4.85833e-16 * VDD * 1e15
LOAD_ENERGY_FJ = 6e-15 * VDD ** 2 * 1e15
RISE_LEAKAGE_FJ = 0.0002082078e-9 * 4.8e-9 * 1e15
FALL_LEAKAGE_FJ = 0.002711052e-9 * 4.8e-9 * 1e15
TRANSPARENT_FF = 9.52
OPAQUE_FF = 1.572
SETUP_FALL_PS = 195.703
SELECT_S0_PS = 173.492
SELECT_S1_PS = 165.891

# hold tables of good.lib, GATE slew by row and D slew by column
HOLD_RISE_ROWS = ((-0.034, -0.031, -0.023, 0, 0.065),
                  (-0.029, -0.026, -0.018, 0.005, 0.07),
                  (-0.0155, -0.0125, -0.0045, 0.0185, 0.0835),
                  (0.0014, 0.0044, 0.0124, 0.0354, 0.1004),
                  (0.0718, 0.0748, 0.0828, 0.1058, 0.1708))
HOLD_FALL_ROWS = ((-0.074, -0.071, -0.063, -0.04, 0.025),
                  (-0.07, -0.067, -0.059, -0.036, 0.029),
                  (-0.067, -0.064, -0.056, -0.033, 0.032),
                  (-0.135, -0.132, -0.124, -0.101, -0.036),
                  (-0.1461, -0.1431, -0.1351, -0.1121, -0.0471))
HOLD_TEMPLATE = """        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;"""
HOLD_RISE_FAST = "hold omber12t__cfglatch_1 D rise hold, GATE slew 0.05 ns"
HOLD_RISE_MIDDLE = "hold omber12t__cfglatch_1 D rise hold, GATE slew 0.6 ns"
HOLD_RISE_SLOW = "hold omber12t__cfglatch_1 D rise hold, GATE slew 1 ns"
HOLD_FALL_FAST = "hold omber12t__cfglatch_1 D fall hold, GATE slew 0.05 ns"
HOLD_FALL_MIDDLE = "hold omber12t__cfglatch_1 D fall hold, GATE slew 0.6 ns"
HOLD_FALL_SLOW = "hold omber12t__cfglatch_1 D fall hold, GATE slew 1 ns"
HOLD_LINES = (HOLD_RISE_FAST, HOLD_RISE_MIDDLE, HOLD_RISE_SLOW, HOLD_FALL_FAST, HOLD_FALL_MIDDLE, HOLD_FALL_SLOW)


def above(simulated, share):
    """Liberty value that lies a share of itself above the simulated one."""
    return simulated / (1 - share)


def below(simulated, share):
    return simulated / (1 + share)


def between(low, high, share):
    return low + share * (high - low)


def table_text(rows):
    return ", \\\n".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)


class CheckFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        self.liberty = (CASES / "good.lib").read_text()
        self.outputs = {deck: (CASES / "outputs" / f"{deck}.out").read_text() for deck in DECKS}

    def edit_liberty(self, old, new):
        self.assertEqual(self.liberty.count(old), 1, old)
        self.liberty = self.liberty.replace(old, new)

    def edit_output(self, deck, old, new):
        self.assertEqual(self.outputs[deck].count(old), 1, old)
        self.outputs[deck] = self.outputs[deck].replace(old, new)

    def run_check(self, pending=None):
        (self.root / "test.lib").write_text(self.liberty)
        (self.root / "outputs").mkdir(exist_ok=True)
        for deck, text in self.outputs.items():
            (self.root / "outputs" / f"{deck}.out").write_text(text)
        command = [sys.executable, str(SCRIPT), "--liberty", str(self.root / "test.lib"),
                   "--outputs", str(self.root / "outputs")]
        if pending is not None:
            (self.root / "pending").write_text(pending)
            command += ["--pending", str(self.root / "pending")]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def line(self, result, start):
        found = [line for line in result.stdout.splitlines() if line.startswith(start)]
        self.assertEqual(len(found), 1, result.stdout)
        return found[0]

    def assert_figure(self, result, start, verdict):
        self.assertTrue(self.line(result, start).endswith(f"  {verdict}"), result.stdout)
        self.assertEqual(result.returncode, 0 if verdict == "ok" else 1, result.stdout + result.stderr)

    def assert_error(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)

    def published(self, result, start):
        return float(re.search(r": liberty (\S+) ps,", self.line(result, start)).group(1))

    def set_constraint(self, kind, edge, body):
        pattern = rf"(timing_type : {kind};.*?){edge}_constraint \([^)]*\) \{{.*?\}}"
        self.liberty, count = re.subn(pattern, lambda found: f"{found.group(1)}{edge}_constraint {body}",
                                      self.liberty, count=1, flags=re.S)
        self.assertEqual(count, 1, f"{kind} {edge}")

    # Normal results

    def test_good_case_passes(self):
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stderr, "")
        self.assertIn("check_figures: 31 figures, 0 missed (0 listed), 0 could not be judged", result.stdout)

    # Leakage, 10%

    def leakage_case(self, value):
        self.edit_liberty("value : 0.002711052;", f"value : {value / 1000:.10f};")
        return self.run_check()

    def test_leakage_inside_above(self):
        self.assert_figure(self.leakage_case(above(INVERTER_A_PW, 0.0995)), "leakage omber12t__inv_1 A:", "ok")

    def test_leakage_outside_above(self):
        self.assert_figure(self.leakage_case(above(INVERTER_A_PW, 0.1005)), "leakage omber12t__inv_1 A:", "MISS")

    def test_leakage_inside_below(self):
        self.assert_figure(self.leakage_case(below(INVERTER_A_PW, 0.0995)), "leakage omber12t__inv_1 A:", "ok")

    def test_leakage_outside_below(self):
        self.assert_figure(self.leakage_case(below(INVERTER_A_PW, 0.1005)), "leakage omber12t__inv_1 A:", "MISS")

    def test_input_power_counts(self):
        # 0.3 pW more from the inverter's input driver moves the A state 11% above the Liberty
        self.edit_output("leakage_inv", "A=1.8 Y=2.11017E-09 ipwr=-1.50614E-12 pinputs=-0",
                         "A=1.8 Y=2.11017E-09 ipwr=-1.50614E-12 pinputs=3E-13")
        self.assert_figure(self.run_check(), "leakage omber12t__inv_1 A:", "MISS")

    def test_missing_input_power_fails(self):
        self.edit_output("leakage_inv", "ipwr=-1.50614E-12 pinputs=-0", "ipwr=-1.50614E-12")
        self.assert_error(self.run_check(), "leakage line has no pinputs")

    def test_swapped_leakage_states_miss(self):
        self.edit_liberty('when : "A";', 'when : "SWAP";')
        self.edit_liberty('when : "!A";', 'when : "A";')
        self.edit_liberty('when : "SWAP";', 'when : "!A";')
        result = self.run_check()
        self.assertTrue(self.line(result, "leakage omber12t__inv_1 A:").endswith("MISS"))
        self.assertTrue(self.line(result, "leakage omber12t__inv_1 !A:").endswith("MISS"))

    # Leakage spread, largest over smallest

    def spread_case(self, ratio, low_first):
        low, high = 1e-12, ratio * 1e-12
        first, second = (low, high) if low_first else (high, low)
        self.edit_output("leakage_inv", "ipwr=-1.15671E-13", f"ipwr=-{first:.9E}")
        self.edit_output("leakage_inv", "ipwr=-1.50614E-12", f"ipwr=-{second:.9E}")
        self.edit_liberty("value : 0.002711052;", f"value : {second * VDD * 1e9:.12f};")
        self.edit_liberty("value : 0.0002082078;", f"value : {first * VDD * 1e9:.12f};")
        return self.run_check()

    def test_spread_just_above_limit_both_orders(self):
        for low_first in (True, False):
            with self.subTest(low_first=low_first):
                self.setUp()
                self.assert_figure(self.spread_case(1.2230, low_first), "leakage spread omber12t__inv_1", "ok")

    def test_spread_just_below_limit_both_orders(self):
        for low_first in (True, False):
            with self.subTest(low_first=low_first):
                self.setUp()
                self.assert_figure(self.spread_case(1.2215, low_first), "leakage spread omber12t__inv_1", "MISS")

    def test_ambiguous_when_fails(self):
        self.edit_liberty('when : "D&!GATE&IQ";', 'when : "D&!GATE";')
        self.assert_error(self.run_check(), "fits more than one simulated state")

    def test_when_with_a_state_not_simulated_fails(self):
        self.edit_liberty('when : "D&GATE&IQ";', 'when : "D&GATE&!IQ";')
        self.assert_error(self.run_check(), "no simulated state fits when 'D&GATE&!IQ'")

    def test_impossible_state_fails(self):
        self.edit_liberty('when : "D&!GATE&!Q&Q_N";', 'when : "D&!GATE&Q&Q_N";')
        self.assert_error(self.run_check(), "no simulated state fits when 'D&!GATE&Q&Q_N'")

    def test_self_contradicting_when_fails(self):
        self.edit_liberty('when : "D&GATE&IQ";', 'when : "D&GATE&IQ&!Q";')
        self.assert_error(self.run_check(), "contradicts itself")

    # Energy, 10%

    def energy_case(self, edge, total):
        if edge == "rise":
            internal = total - LOAD_ENERGY_FJ - RISE_LEAKAGE_FJ
            self.edit_liberty('"0.0031, 0.0032, 0.0070,', f'"0.0031, 0.0032, {internal / 1000:.12f},')
        else:
            internal = total - FALL_LEAKAGE_FJ
            self.edit_liberty('"-0.0031, -0.0032, -0.0009,', f'"-0.0031, -0.0032, {internal / 1000:.12f},')
        return self.run_check()

    def test_energy_rise_inside_and_outside(self):
        for share, verdict in ((0.0995, "ok"), (0.1005, "MISS"), (-0.0995, "ok"), (-0.1005, "MISS")):
            with self.subTest(share=share):
                self.setUp()
                total = above(RISE_ENERGY_FJ, share) if share > 0 else below(RISE_ENERGY_FJ, -share)
                self.assert_figure(self.energy_case("rise", total), "energy omber12t__inv_1 Y rise", verdict)

    def test_energy_fall_inside_and_outside(self):
        # the falling output draws a negative energy, so 'above' in size is further from zero
        for share, verdict in ((0.0995, "ok"), (0.1005, "MISS"), (-0.0995, "ok"), (-0.1005, "MISS")):
            with self.subTest(share=share):
                self.setUp()
                total = above(FALL_ENERGY_FJ, share) if share > 0 else below(FALL_ENERGY_FJ, -share)
                self.assert_figure(self.energy_case("fall", total), "energy omber12t__inv_1 Y fall", verdict)

    def test_energy_without_load_term_misses(self):
        result = self.energy_case("rise", RISE_ENERGY_FJ - LOAD_ENERGY_FJ)
        self.assert_figure(result, "energy omber12t__inv_1 Y rise", "MISS")

    def test_swapped_energy_edges_miss(self):
        self.edit_liberty("rise_power (energy_5x5)", "swapped (energy_5x5)")
        self.edit_liberty("fall_power (energy_5x5)", "rise_power (energy_5x5)")
        self.edit_liberty("swapped (energy_5x5)", "fall_power (energy_5x5)")
        result = self.run_check()
        self.assertTrue(self.line(result, "energy omber12t__inv_1 Y rise").endswith("MISS"))
        self.assertTrue(self.line(result, "energy omber12t__inv_1 Y fall").endswith("MISS"))

    def test_unsettled_output_fails(self):
        self.edit_output("energy_inv", "y_start=4.62955E-09 y_end=1.8", "y_start=4.62955E-09 y_end=1.79")
        self.assert_error(self.run_check(), "has not settled")

    # Pin capacitance, 15%

    def pincap_case(self, value):
        self.edit_liberty("capacitance : 0.00952;", f"capacitance : {value / 1000:.12f};")
        return self.run_check()

    def test_pincap_inside_and_outside(self):
        for share, verdict in ((0.1495, "ok"), (0.1505, "MISS"), (-0.1495, "ok"), (-0.1505, "MISS")):
            with self.subTest(share=share):
                self.setUp()
                value = above(TRANSPARENT_FF, share) if share > 0 else below(TRANSPARENT_FF, -share)
                self.assert_figure(self.pincap_case(value), "pincap omber12t__cfglatch_1 D", verdict)

    def test_pincap_comment_names_the_opaque_state(self):
        self.edit_liberty("is the transparent value", "is the opaque value (GATE = 0)")
        result = self.pincap_case(OPAQUE_FF)
        self.assertIn("with GATE=0 (as the Liberty comment says", self.line(result, "pincap"))
        self.assert_figure(result, "pincap", "ok")

    def test_pincap_larger_state_without_comment_both_orders(self):
        for swap in (False, True):
            with self.subTest(swap=swap):
                self.setUp()
                self.edit_liberty("/* D capacitance is the transparent value, which the bit line drives */", "")
                if swap:
                    self.outputs["pincap_cfglatch"] = (self.outputs["pincap_cfglatch"]
                                                       .replace("c=9.52E-15", "c=HIGH")
                                                       .replace("c=1.572E-15", "c=9.52E-15")
                                                       .replace("c=HIGH", "c=1.572E-15"))
                result = self.run_check()
                self.assertIn(f"with GATE={int(swap is False)} (the larger state", self.line(result, "pincap"))
                self.assert_figure(result, "pincap", "ok")

    def test_pincap_of_the_wrong_state_misses(self):
        self.assert_figure(self.pincap_case(OPAQUE_FF), "pincap", "MISS")

    def test_pincap_sweep_that_stops_short_fails(self):
        self.edit_output("pincap_cfglatch", "figures: pincap GATE=1.8 D=1.8 c=9.52E-15\n", "")
        self.assert_error(self.run_check(), "D levels do not run from 0 to 1.8 V")

    # Setup, 10% or 5 ps

    def test_setup_inside_and_outside_ten_percent(self):
        for share, verdict in ((0.0995, "ok"), (0.1005, "MISS"), (-0.0995, "ok"), (-0.1005, "MISS")):
            with self.subTest(share=share):
                self.setUp()
                # published value p, simulated s: |p - s| against 10% of p
                value = SETUP_FALL_PS / (1 - share)
                self.edit_liberty('fall_constraint (scalar) { values ("0.1957"); }',
                                  f'fall_constraint (scalar) {{ values ("{value / 1000:.12f}"); }}')
                self.assert_figure(self.run_check(), "setup omber12t__cfglatch_1 D fall", verdict)

    def test_setup_inside_and_outside_five_picoseconds(self):
        self.edit_liberty('rise_constraint (scalar) { values ("0.0824"); }',
                          'rise_constraint (scalar) { values ("0.020"); }')
        for simulated, verdict in (("2.49E-11", "ok"), ("2.51E-11", "MISS"), ("1.51E-11", "ok"), ("1.49E-11", "MISS")):
            with self.subTest(simulated=simulated):
                outputs = dict(self.outputs)
                self.edit_output("setup_cfglatch", "setup=8.24219E-11", f"setup={simulated}")
                self.assert_figure(self.run_check(), "setup omber12t__cfglatch_1 D rise", verdict)
                self.outputs = outputs

    def test_setup_swapped_edges_miss(self):
        self.edit_liberty('values ("0.0824")', 'values ("SWAP")')
        self.edit_liberty('values ("0.1957")', 'values ("0.0824")')
        self.edit_liberty('values ("SWAP")', 'values ("0.1957")')
        result = self.run_check()
        self.assertTrue(self.line(result, "setup omber12t__cfglatch_1 D rise").endswith("MISS"))
        self.assertTrue(self.line(result, "setup omber12t__cfglatch_1 D fall").endswith("MISS"))

    def test_setup_bisection_one_step_short_fails(self):
        self.edit_output("setup_cfglatch", "steps=12 setup=8.24219E-11", "steps=11 setup=8.24219E-11")
        self.assert_error(self.run_check(), "bisection made 11 of 12 steps")

    def test_setup_tables_give_the_scalar_figures(self):
        expected = [self.line(self.run_check(), f"setup omber12t__cfglatch_1 D {edge}") for edge in ("rise", "fall")]
        # both slews 50 ps, a quarter of the way from 40 to 80 ps in either axis
        for edge, centre in (("rise", 0.0824), ("fall", 0.1957)):
            slope = (-0.008, -0.003, 0.009, 0.03, 0.095)
            rows = [[centre + row + column for column in slope] for row in slope]
            body = f"(constraint_5x5) {{ index_1 (\"0.01, 0.04, 0.08, 0.35, 1.0\"); " \
                   f"index_2 (\"0.01, 0.04, 0.08, 0.35, 1.0\"); values ({table_text(rows)}); }}"
            self.set_constraint("setup_falling", edge, body)
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual([self.line(result, f"setup omber12t__cfglatch_1 D {edge}") for edge in ("rise", "fall")],
                         expected)

    def test_setup_table_outside_its_index_fails(self):
        self.set_constraint("setup_falling", "rise", '(constraint_5x5) { index_2 ("0.06, 0.1, 0.2, 0.5, 1.0"); '
                            f'values ({table_text(HOLD_RISE_ROWS)}); }}')
        self.assert_error(self.run_check(), "0.05 is outside the index 0.06 to 1")

    # Capture boundary with Q_N loaded

    def test_capture_inside_and_outside_one_picosecond(self):
        # the light-load boundary is 46.68 ps, so the 1 ps floor is larger than 2% of it
        for loaded, verdict in (("4.56897E-11", "ok"), ("4.56697E-11", "MISS"),
                                ("4.76697E-11", "ok"), ("4.76897E-11", "MISS")):
            with self.subTest(loaded=loaded):
                self.setUp()
                self.edit_output("setup_cfglatch", "loaded=4.65234E-11", f"loaded={loaded}")
                self.assert_figure(self.run_check(), "capture omber12t__cfglatch_1 D rise", verdict)

    def test_capture_inside_and_outside_two_percent(self):
        # 2% of the 84.96 ps light-load boundary is 1.70 ps
        for loaded, verdict in (("8.32809E-11", "ok"), ("8.32409E-11", "MISS"),
                                ("8.66409E-11", "ok"), ("8.66809E-11", "MISS")):
            with self.subTest(loaded=loaded):
                self.setUp()
                self.edit_output("setup_cfglatch", "loaded=8.47656E-11", f"loaded={loaded}")
                self.assert_figure(self.run_check(), "capture omber12t__cfglatch_1 D fall", verdict)

    def test_capture_missing_line_fails(self):
        self.edit_output("setup_cfglatch", "figures: capture edge=fall steps=12 light=8.49609E-11 loaded=8.47656E-11\n", "")
        self.assert_error(self.run_check(), "no capture line for D fall")

    def test_capture_bisection_one_step_short_fails(self):
        self.edit_output("setup_cfglatch", "capture edge=rise steps=12", "capture edge=rise steps=11")
        self.assert_error(self.run_check(), "capture bisection made 11 of 12 steps")

    # Hold against GATE falling at 0.05, 0.6 and 1 ns, 5% or 2 ps

    def set_hold_result(self, edge, gate_slew, picoseconds):
        """Boundary of one hold line, with the failing end 0.05 ps short of it."""
        lines = [line for line in self.outputs["hold_cfglatch"].splitlines()
                 if f"edge={edge} gate_slew={gate_slew} " in line]
        self.assertEqual(len(lines), 1, (edge, gate_slew))
        ends = f"hold={picoseconds * 1e-12:.6E} fail={(picoseconds - 0.05) * 1e-12:.6E}"
        self.edit_output("hold_cfglatch", lines[0], re.sub(r"hold=\S+ fail=\S+", ends, lines[0]))

    def test_hold_table_between_points(self):
        result = self.run_check()
        # GATE 50 ps and D 50 ps lie an eighth of the way from 40 to 120 ps
        fast = between(between(-26, -18, 0.125), between(-12.5, -4.5, 0.125), 0.125)
        middle = between(between(4.4, 12.4, 0.125), between(74.8, 82.8, 0.125), 0.25 / 0.65)
        self.assertAlmostEqual(self.published(result, HOLD_RISE_FAST), fast, delta=0.001)
        self.assertAlmostEqual(self.published(result, HOLD_RISE_MIDDLE), middle, delta=0.001)
        self.assertAlmostEqual(self.published(result, HOLD_RISE_SLOW), between(74.8, 82.8, 0.125), delta=0.001)
        for line in HOLD_LINES:
            self.assertTrue(self.line(result, line).endswith("  ok"), line)

    def test_hold_table_at_grid_points(self):
        rows = [[0.5, 0.5, 0.5, 0.5, 0.5] for _ in range(5)]
        rows[1][1], rows[3][1], rows[4][1] = -0.0233, 0.0325, 0.0758
        self.set_constraint("hold_falling", "rise", '(constraint_5x5) { index_1 ("0.01, 0.05, 0.12, 0.6, 1.0"); '
                            f'index_2 ("0.01, 0.05, 0.12, 0.35, 1.0"); values ({table_text(rows)}); }}')
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        for line, value in ((HOLD_RISE_FAST, -23.3), (HOLD_RISE_MIDDLE, 32.5), (HOLD_RISE_SLOW, 75.8)):
            self.assertEqual(self.published(result, line), value, line)

    def test_hold_table_variables_in_either_order(self):
        expected = [self.line(self.run_check(), line) for line in HOLD_LINES]
        self.edit_liberty(HOLD_TEMPLATE, """        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;""")
        for edge, rows in (("rise", HOLD_RISE_ROWS), ("fall", HOLD_FALL_ROWS)):
            self.set_constraint("hold_falling", edge, f"(constraint_5x5) {{ values ({table_text(zip(*rows))}); }}")
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual([self.line(result, line) for line in HOLD_LINES], expected)

    def test_hold_table_read_across_misses(self):
        self.edit_liberty(HOLD_TEMPLATE, """        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;""")
        result = self.run_check()
        # GATE now picks the last column and D the rows from 40 to 120 ps
        self.assertTrue(self.line(result, HOLD_RISE_SLOW).endswith("MISS"))
        self.assertAlmostEqual(self.published(result, HOLD_RISE_SLOW), between(70, 83.5, 0.125), delta=0.001)

    def test_hold_gate_slew_outside_the_index_fails(self):
        self.edit_liberty('index_1 ("0.01, 0.04, 0.12, 0.35, 1.0");\n        index_2 ("0.01, 0.04, 0.12, 0.35, 1.0");',
                          'index_1 ("0.01, 0.04, 0.12, 0.35, 0.8");\n        index_2 ("0.01, 0.04, 0.12, 0.35, 1.0");')
        self.assert_error(self.run_check(), "related_pin_transition: 1 is outside the index 0.01 to 0.8")

    def test_hold_data_slew_outside_the_index_fails(self):
        self.set_constraint("hold_falling", "fall", '(constraint_5x5) { index_2 ("0.06, 0.1, 0.2, 0.5, 1.0"); '
                            f'values ({table_text(HOLD_FALL_ROWS)}); }}')
        self.assert_error(self.run_check(), "constrained_pin_transition: 0.05 is outside the index 0.06 to 1")

    def test_hold_index_out_of_order_fails(self):
        self.set_constraint("hold_falling", "rise", '(constraint_5x5) { index_1 ("0.01, 0.12, 0.04, 0.35, 1.0"); '
                            f'values ({table_text(HOLD_RISE_ROWS)}); }}')
        self.assert_error(self.run_check(), "index is not increasing")

    def test_hold_table_of_unknown_variable_fails(self):
        self.edit_liberty("variable_2 : constrained_pin_transition;", "variable_2 : input_net_transition;")
        self.assert_error(self.run_check(), "table variables are related_pin_transition and input_net_transition")

    def test_hold_table_garbled_entry_fails(self):
        self.edit_liberty('"-0.0155, -0.0125, -0.0045,', '"-0.0155, -0.01.25, -0.0045,')
        self.assert_error(self.run_check(), "'-0.01.25' is not a number")

    def test_hold_table_short_row_fails(self):
        self.edit_liberty('"0.0014, 0.0044, 0.0124, 0.0354, 0.1004"', '"0.0014, 0.0044, 0.0124, 0.0354"')
        self.assert_error(self.run_check(), "values are not 5 rows of 5")

    def test_hold_table_missing_row_fails(self):
        self.set_constraint("hold_falling", "fall", f"(constraint_5x5) {{ values ({table_text(HOLD_FALL_ROWS[:4])}); }}")
        self.assert_error(self.run_check(), "values are not 5 rows of 5")

    def test_hold_table_of_one_axis_fails(self):
        self.edit_liberty(HOLD_TEMPLATE, "        variable_1 : related_pin_transition;")
        self.assert_error(self.run_check(), "expected a two-axis table, found 1 axes")

    def test_hold_table_of_unknown_template_fails(self):
        self.set_constraint("hold_falling", "rise", f"(vio_5x5) {{ values ({table_text(HOLD_RISE_ROWS)}); }}")
        self.assert_error(self.run_check(), "no template named vio_5x5")

    def test_hold_missing_table_fails(self):
        self.liberty, count = re.subn(r"fall_constraint \(constraint_5x5\) \{.*?\}", "", self.liberty, flags=re.S)
        self.assertEqual(count, 1)
        self.assert_error(self.run_check(), "expected one fall_constraint, found 0")

    def test_hold_missing_group_fails(self):
        self.edit_liberty("timing_type : hold_falling;", "timing_type : removal_falling;")
        self.assert_error(self.run_check(), "no timing related to GATE (hold_falling)")

    def test_hold_scalars_miss_at_slow_gate(self):
        self.set_constraint("hold_falling", "rise", '(scalar) { values ("-0.022"); }')
        self.set_constraint("hold_falling", "fall", '(scalar) { values ("-0.065"); }')
        result = self.run_check()
        self.assertEqual(result.returncode, 1, result.stdout)
        for line, verdict in ((HOLD_RISE_FAST, "ok"), (HOLD_RISE_MIDDLE, "MISS"), (HOLD_RISE_SLOW, "MISS"),
                              (HOLD_FALL_FAST, "ok"), (HOLD_FALL_MIDDLE, "MISS"), (HOLD_FALL_SLOW, "MISS")):
            self.assertTrue(self.line(result, line).endswith(f"  {verdict}"), line)
            self.assertEqual(self.published(result, line), -22 if "rise" in line else -65, line)
        self.assertIn("4 missed (0 listed), 0 could not be judged", result.stdout)

    def test_hold_scalar_of_two_values_fails(self):
        self.set_constraint("hold_falling", "rise", '(scalar) { values ("-0.022, -0.03"); }')
        self.assert_error(self.run_check(), "scalar has 2 values, expected one")

    def test_hold_inside_and_outside_two_picoseconds(self):
        # 5% of the published -23.31 ps is 1.17 ps, so the 2 ps floor holds
        for simulated, verdict in ((-21.32, "ok"), (-21.30, "MISS"), (-25.30, "ok"), (-25.32, "MISS")):
            with self.subTest(simulated=simulated):
                self.setUp()
                self.set_hold_result("rise", "5E-11", simulated)
                self.assert_figure(self.run_check(), HOLD_RISE_FAST, verdict)

    def test_hold_inside_and_outside_five_percent(self):
        # 5% of 75.8 ps is 3.79 ps, and of -142.1 ps 7.105 ps
        for edge, line, simulated, verdict in (
                ("rise", HOLD_RISE_SLOW, 79.58, "ok"), ("rise", HOLD_RISE_SLOW, 79.60, "MISS"),
                ("rise", HOLD_RISE_SLOW, 72.02, "ok"), ("rise", HOLD_RISE_SLOW, 72.00, "MISS"),
                ("fall", HOLD_FALL_SLOW, -135.00, "ok"), ("fall", HOLD_FALL_SLOW, -134.99, "MISS"),
                ("fall", HOLD_FALL_SLOW, -149.20, "ok"), ("fall", HOLD_FALL_SLOW, -149.21, "MISS")):
            with self.subTest(edge=edge, simulated=simulated):
                self.setUp()
                self.set_hold_result(edge, "1E-09", simulated)
                self.assert_figure(self.run_check(), line, verdict)

    def test_hold_listed_miss_passes(self):
        self.set_hold_result("rise", "1E-09", 90)
        row = "figures:hold:omber12t__cfglatch_1_D_rise_hold_GATE_slew_1_ns_D_slew_0.05_ns"
        result = self.run_check(f"{row}   later boundary at a slow GATE\n")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"miss {row} is listed", result.stdout)

    def test_hold_missing_line_fails(self):
        line = next(line for line in self.outputs["hold_cfglatch"].splitlines() if "edge=fall gate_slew=6E-10" in line)
        self.edit_output("hold_cfglatch", line + "\n", "")
        self.assert_error(self.run_check(), "0 hold lines for D fall with GATE at 0.6 ns, expected one")

    def test_hold_line_twice_fails(self):
        line = next(line for line in self.outputs["hold_cfglatch"].splitlines() if "edge=rise gate_slew=1E-09" in line)
        self.edit_output("hold_cfglatch", line + "\n", line + "\n" + line + "\n")
        self.assert_error(self.run_check(), "2 hold lines for D rise with GATE at 1 ns, expected one")

    def test_hold_without_lines_fails(self):
        self.outputs["hold_cfglatch"] = "figures: end\n"
        self.assert_error(self.run_check(), "hold_cfglatch: no hold lines")

    def test_hold_garbled_line_fails(self):
        self.edit_output("hold_cfglatch", "hold=3.24707E-11", "hold=3.24707E-1.1")
        self.assert_error(self.run_check(), "'3.24707E-1.1' is not a number")

    def test_hold_line_without_boundary_fails(self):
        self.edit_output("hold_cfglatch", " hold=-6.56484E-11", "")
        self.assert_error(self.run_check(), "hold line has no hold")

    def test_hold_other_data_slew_fails(self):
        self.edit_output("hold_cfglatch", "edge=fall gate_slew=1E-09 data_slew=5E-11",
                         "edge=fall gate_slew=1E-09 data_slew=1.2E-10")
        self.assert_error(self.run_check(), "D slew 1.2e-10 s, expected 5e-11 s")

    def test_hold_safe_end_failing_fails(self):
        self.edit_output("hold_cfglatch", "edge=rise gate_slew=6E-10 data_slew=5E-11 safe=1.5E-09 unsafe=-5E-10 "
                         "safe_pass=1", "edge=rise gate_slew=6E-10 data_slew=5E-11 safe=1.5E-09 unsafe=-5E-10 "
                         "safe_pass=0")
        self.assert_error(self.run_check(), "safe end fails, D rise 1.5 ns after GATE falls still disturbs")

    def test_hold_unsafe_end_passing_fails(self):
        self.edit_output("hold_cfglatch", "safe_pass=1 unsafe_pass=0 steps=14 hold=-1.4209E-10",
                         "safe_pass=1 unsafe_pass=1 steps=14 hold=-1.4209E-10")
        self.assert_error(self.run_check(), "unsafe end passes, D fall -0.5 ns after GATE falls leaves")

    def test_hold_boundary_outside_the_ends_fails(self):
        self.edit_output("hold_cfglatch", "unsafe=-5E-10 safe_pass=1 unsafe_pass=0 steps=14 hold=-6.56484E-11",
                         "unsafe=-5E-11 safe_pass=1 unsafe_pass=0 steps=14 hold=-6.56484E-11")
        self.assert_error(self.run_check(), "are not in order between -5e-11 and 5.833e-10 s")

    def test_hold_bisection_one_step_short_fails(self):
        self.edit_output("hold_cfglatch", "steps=14 hold=3.24707E-11", "steps=13 hold=3.24707E-11")
        self.assert_error(self.run_check(), "bisection made 13 of 14 steps")

    def test_hold_ends_too_far_apart_fails(self):
        # 14 halvings of 2 ns leave 0.12 ps
        self.edit_output("hold_cfglatch", "fail=3.23486E-11", "fail=3.21486E-11")
        self.assert_error(self.run_check(), "hold and fail are 0.322 ps apart after 14 halvings of 2 ns")

    def test_hold_without_gate_max_transition_fails(self):
        self.edit_liberty("max_transition : 1.0;", "")
        self.assert_error(self.run_check(), "pin (GATE) has no max_transition")

    def test_hold_gate_max_transition_below_a_1_ns_ramp_fails(self):
        self.edit_liberty("max_transition : 1.0;", "max_transition : 0.5;")
        self.assert_error(self.run_check(), "GATE max_transition 0.5 ns is not above 0.6 ns")

    # Select to Y, 2% or 1 ps

    S0_RISE = "select omber12t__dmux4_1 S0 rise onto D1 Y cell_rise"

    def select_delay(self, case, picoseconds):
        old = {"s0 edge=rise": "delay=1.73428E-10", "s0 edge=fall": "delay=1.73415E-10",
               "s1 edge=rise": "delay=1.65826E-10", "s1 edge=fall": "delay=1.66045E-10"}[case]
        lines = [line for line in self.outputs["select_dmux4"].splitlines() if f"input={case} " in line]
        self.assertEqual(len(lines), 1, case)
        self.edit_output("select_dmux4", lines[0], lines[0].replace(old, f"delay={picoseconds * 1e-12:.9E}"))

    def test_select_inside_and_outside_two_percent(self):
        for share, verdict in ((0.0199, "ok"), (0.0201, "MISS"), (-0.0199, "ok"), (-0.0201, "MISS")):
            with self.subTest(share=share):
                self.setUp()
                self.select_delay("s0 edge=rise", SELECT_S0_PS * (1 + share))
                self.assert_figure(self.run_check(), self.S0_RISE, verdict)

    def test_select_inside_and_outside_one_picosecond(self):
        # 2% of 40 ps is 0.8 ps, so the 1 ps floor holds
        self.edit_liberty('"0.128859, 0.165891, 0.340485"', '"0.128859, 0.040, 0.340485"')
        for simulated, verdict in ((40.99, "ok"), (41.01, "MISS"), (39.01, "ok"), (38.99, "MISS")):
            with self.subTest(simulated=simulated):
                outputs = dict(self.outputs)
                self.select_delay("s1 edge=rise", simulated)
                self.select_delay("s1 edge=fall", 40.0)
                self.assert_figure(self.run_check(), "select omber12t__dmux4_1 S1 rise onto D2 Y cell_rise", verdict)
                self.outputs = outputs

    def test_select_twice_as_slow_misses(self):
        self.edit_liberty('"0.135902, 0.173492, 0.348627"', f'"0.135902, {2 * SELECT_S0_PS / 1000:.6f}, 0.348627"')
        result = self.run_check()
        self.assertTrue(self.line(result, self.S0_RISE).endswith("MISS"))
        self.assertTrue(self.line(result, "select omber12t__dmux4_1 S0 fall onto D0 Y cell_rise").endswith("MISS"))

    def test_selects_swapped_miss_both_orders(self):
        self.edit_liberty('0.173492', 'SWAP')
        self.edit_liberty('0.165891', '0.173492')
        self.edit_liberty('SWAP', '0.165891')
        result = self.run_check()
        for line in ("S0 rise onto D1", "S0 fall onto D0", "S1 rise onto D2", "S1 fall onto D0"):
            self.assertTrue(self.line(result, f"select omber12t__dmux4_1 {line} Y cell_rise").endswith("MISS"), line)

    def test_select_delay_and_slew_swapped_miss(self):
        self.edit_liberty("cell_rise (del_3x3) {\n                    values (\"0.104409", "SWAP (del_3x3) {\n                    values (\"0.104409")
        self.edit_liberty("rise_transition (del_3x3) {\n                    values (\"0.03542", "cell_rise (del_3x3) {\n                    values (\"0.03542")
        self.edit_liberty("SWAP (del_3x3)", "rise_transition (del_3x3)")
        result = self.run_check()
        self.assertTrue(self.line(result, self.S0_RISE).endswith("MISS"))
        self.assertTrue(self.line(result, "select omber12t__dmux4_1 S0 rise onto D1 Y rise_transition").endswith("MISS"))

    def test_select_falling_table_fails(self):
        self.edit_liberty('rise_transition (del_3x3) {\n                    values ("0.03503',
                          'fall_transition (del_3x3) {\n                    values ("0.03503')
        self.assert_error(self.run_check(), "S1 to Y has a falling table, but a select can only make Y rise")

    def test_select_missing_table_fails(self):
        self.edit_liberty('cell_rise (del_3x3) {\n                    values ("0.0898477',
                          'cell_fall_x (del_3x3) {\n                    values ("0.0898477')
        self.assert_error(self.run_check(), "expected one cell_rise, found 0")

    def test_select_missing_arc_fails(self):
        self.edit_liberty('related_pin : "S1";', 'related_pin : "S2";')
        self.assert_error(self.run_check(), "no timing related to S1")

    def test_select_middle_points_differ_fails(self):
        self.edit_liberty('cell_rise (del_3x3) {\n                    values ("0.0898477',
                          'cell_rise (del_3x3) {\n                    index_2 ("0.0005, 0.007, 0.04");\n'
                          '                    values ("0.0898477')
        self.assert_error(self.run_check(), "have different middle points")

    def test_select_missing_line_fails(self):
        line = next(line for line in self.outputs["select_dmux4"].splitlines() if "input=s1 edge=fall" in line)
        self.edit_output("select_dmux4", line + "\n", "")
        self.assert_error(self.run_check(), "no select line for S1 fall onto D0")

    def test_select_line_twice_fails(self):
        line = next(line for line in self.outputs["select_dmux4"].splitlines() if "input=s0 edge=rise" in line)
        self.edit_output("select_dmux4", line + "\n", line + "\n" + line + "\n")
        self.assert_error(self.run_check(), "S0 rise is given twice")

    def test_select_y_not_rising_fails(self):
        self.edit_output("select_dmux4", "y_start=6.99121E-07 y_end=1.8", "y_start=6.99121E-07 y_end=1.61")
        self.assert_error(self.run_check(), "Y ends at 1.61 V, not high")

    def test_select_y_high_before_fails(self):
        self.edit_output("select_dmux4", "y_start=6.99074E-07", "y_start=0.19")
        self.assert_error(self.run_check(), "Y starts at 0.19 V, not low")

    def test_select_garbled_delay_fails(self):
        self.edit_output("select_dmux4", "delay=1.73428E-10", "delay=1.73.428E-10")
        self.assert_error(self.run_check(), "is not a number")

    # Misses listed in signoff/pending

    SETUP_ROW = "figures:setup:omber12t__cfglatch_1_D_rise_setup_Q_N_at_10_fF"

    def make_setup_rise_miss(self):
        self.edit_output("setup_cfglatch", "setup=8.24219E-11", "setup=6.5E-11")

    def test_listed_miss_passes(self):
        self.make_setup_rise_miss()
        result = self.run_check(f"# known\n{self.SETUP_ROW}   setup at 10 fF differs\n")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"miss {self.SETUP_ROW} is listed", result.stdout)
        self.assertTrue(self.line(result, "setup omber12t__cfglatch_1 D rise").endswith("MISS"))

    def test_unlisted_miss_fails_beside_pending(self):
        self.make_setup_rise_miss()
        result = self.run_check("figures:setup:omber12t__cfglatch_1_D_fall_setup_Q_N_at_10_fF   other edge\n")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(f"miss {self.SETUP_ROW} is not listed", result.stdout)

    def test_stale_row_fails(self):
        result = self.run_check(f"{self.SETUP_ROW}   setup at 10 fF differs\n")
        self.assert_error(result, f"nothing misses under row {self.SETUP_ROW}, remove it")

    def test_row_of_no_figure_fails(self):
        result = self.run_check("figures:setup:omber12t__cfglatch_1_D_sideways   no such figure\n")
        self.assert_error(result, "names no figure of this run")

    def test_row_without_reason_fails(self):
        self.make_setup_rise_miss()
        self.assert_error(self.run_check(f"{self.SETUP_ROW}\n"), "gives no reason")

    def test_row_listed_twice_fails(self):
        self.make_setup_rise_miss()
        self.assert_error(self.run_check(f"{self.SETUP_ROW} one\n{self.SETUP_ROW} two\n"), "is listed twice")

    def test_missing_pending_file_fails(self):
        (self.root / "outputs").mkdir(exist_ok=True)
        command = [sys.executable, str(SCRIPT), "--liberty", str(CASES / "good.lib"),
                   "--outputs", str(CASES / "outputs"), "--pending", str(self.root / "no_such_pending")]
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        self.assert_error(result, "no_such_pending")

    def test_pending_not_utf8_fails(self):
        (self.root / "outputs").mkdir(exist_ok=True)
        pending = self.root / "pending"
        pending.write_bytes(b"figures:setup:x \xff\xfe reason\n")
        command = [sys.executable, str(SCRIPT), "--liberty", str(CASES / "good.lib"),
                   "--outputs", str(CASES / "outputs"), "--pending", str(pending)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        self.assert_error(result, f"check_figures: {pending}: cannot be read ('utf-8' codec can't decode byte 0xff")
        self.assertNotIn("Traceback", result.stderr)

    def test_setup_light_load_reference_failing_fails(self):
        self.edit_output("setup_cfglatch", "tolerance_q=1.84733E-12", "tolerance_q=-1")
        self.assert_error(self.run_check(), "no push-out allowance for q")

    def test_setup_missing_allowance_fails(self):
        self.edit_output("setup_cfglatch", " tolerance_qn=9.0716E-13", "")
        self.assert_error(self.run_check(), "setup line has no tolerance_qn")

    def test_setup_long_setup_failing_fails(self):
        self.edit_output("setup_cfglatch", "edge=fall long_pass=1", "edge=fall long_pass=0")
        self.assert_error(self.run_check(), "is not stored even 0.5 ns before GATE falls")

    def test_setup_short_setup_passing_fails(self):
        self.edit_output("setup_cfglatch", "edge=rise long_pass=1 short_pass=0", "edge=rise long_pass=1 short_pass=1")
        self.assert_error(self.run_check(), "is still stored 0.3 ns after GATE falls")

    # Missing and garbled input

    def test_missing_liberty_file_fails(self):
        command = [sys.executable, str(SCRIPT), "--liberty", str(self.root / "none.lib"),
                   "--outputs", str(CASES / "outputs")]
        result = subprocess.run(command, capture_output=True, text=True, timeout=60)
        self.assert_error(result, "cannot be read")

    def test_missing_leakage_groups_fail(self):
        self.liberty = re.sub(r"leakage_power \(\) \{[^}]*\}", "", self.liberty)
        self.assert_error(self.run_check(), "no leakage_power group with a when")

    def test_missing_internal_power_fails(self):
        self.liberty = re.sub(r"internal_power \(\) \{.*?\n            \}\n", "", self.liberty, flags=re.S)
        self.assert_error(self.run_check(), "no internal_power related to A")

    def test_missing_setup_group_fails(self):
        self.edit_liberty("timing_type : setup_falling;", "timing_type : recovery_falling;")
        self.assert_error(self.run_check(), "no timing related to GATE (setup_falling)")

    def test_missing_pin_capacitance_fails(self):
        self.edit_liberty("capacitance : 0.00952;", "")
        self.assert_error(self.run_check(), "has no capacitance")

    def test_garbled_liberty_number_fails(self):
        self.edit_liberty("capacitance : 0.00952;", "capacitance : 0.009x52;")
        self.assert_error(self.run_check(), "'0.009x52' is not a number")

    def test_garbled_table_entry_fails(self):
        self.edit_liberty('"0.0031, 0.0032, 0.0070,', '"0.0031, 0.00.32, 0.0070,')
        self.assert_error(self.run_check(), "'0.00.32' is not a number")

    def test_short_table_row_fails(self):
        self.edit_liberty('"0.0031, 0.0032, 0.0070, 0.0034, 0.0035"', '"0.0031, 0.0032, 0.0070, 0.0034"')
        self.assert_error(self.run_check(), "values are not 5 rows of 5")

    def test_load_before_slew_fails(self):
        self.edit_liberty("""        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;""", """        variable_1 : total_output_net_capacitance;
        variable_2 : input_transition_time;""")
        self.assert_error(self.run_check(), "expected a slew and then a load")

    def test_unclosed_group_fails(self):
        self.liberty = self.liberty.rstrip().rstrip("}")
        self.assert_error(self.run_check(), "is not closed")

    def test_missing_measurement_line_fails(self):
        self.edit_output("energy_inv", "figures: energy input=fall", "energy input=fall")
        self.assert_error(self.run_check(), "no energy line for input fall")

    def test_missing_leakage_state_fails(self):
        self.edit_output("leakage_cfglatch", "figures: leakage D=1.8 GATE=0 Q=1.8 Q_N=3.29535E-09 ipwr=-2.96853E-12 pinputs=4.12639E-15\n", "")
        self.assert_error(self.run_check(), "no simulated state fits when 'D&!GATE&IQ'")

    def test_missing_field_fails(self):
        self.edit_output("leakage_inv", "A=0 Y=1.8 ipwr=-1.15671E-13", "A=0 Y=1.8")
        self.assert_error(self.run_check(), "leakage line has no ipwr")

    def test_garbled_measurement_fails(self):
        self.edit_output("leakage_inv", "ipwr=-1.15671E-13", "ipwr=-1.15.671E-13")
        self.assert_error(self.run_check(), "is not a number")

    def test_missing_end_line_fails(self):
        self.edit_output("setup_cfglatch", "figures: end", "")
        self.assert_error(self.run_check(), "no 'figures: end' line")

    def test_ngspice_error_fails(self):
        self.edit_output("pincap_cfglatch", "figures: end", "Error: no such vector c_d\nfigures: end")
        self.assert_error(self.run_check(), "ngspice reported")

    def test_missing_output_file_fails(self):
        del self.outputs["setup_cfglatch"]
        self.assert_error(self.run_check(), "setup_cfglatch.out cannot be read")

    # Runs, with a stand-in for ngspice

    def run_with_stand_in(self, script, netlists=True):
        bin_folder = self.root / "bin"
        bin_folder.mkdir()
        stand_in = bin_folder / "ngspice"
        stand_in.write_text("#!/bin/sh\n" + script)
        stand_in.chmod(0o755)
        extracted = self.root / "extracted"
        extracted.mkdir()
        if netlists:
            for cell in ("omber12t__inv_1", "omber12t__cfglatch_1", "omber12t__dmux4_1"):
                (extracted / f"{cell}.spice").write_text(f"* stand-in for {cell}\n")
        environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
        command = [sys.executable, str(SCRIPT), "--liberty", str(CASES / "good.lib"),
                   "--extracted", str(extracted), "--work", str(self.root / "work"), "--jobs", "2"]
        return subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)

    def test_ngspice_exit_code_fails(self):
        result = self.run_with_stand_in("exit 3\n")
        self.assert_error(result, "ngspice exited with 3")
        self.assertTrue((self.root / "work" / "setup_cfglatch" / "point.spice").is_file())

    def test_ngspice_stopping_early_fails(self):
        result = self.run_with_stand_in("echo 'figures: leakage A=0 Y=1.8 ipwr=-1e-12'\n")
        self.assert_error(result, "no 'figures: end' line")

    def test_missing_netlist_fails(self):
        result = self.run_with_stand_in("exit 0\n", netlists=False)
        self.assert_error(result, "omber12t__cfglatch_1.spice is missing")

    def test_latch_state_off_rail_fails(self):
        self.edit_output("leakage_cfglatch", "D=0 GATE=0 Q=1.8 Q_N=3.29535E-09", "D=0 GATE=0 Q=0.9 Q_N=3.29535E-09")
        self.assert_error(self.run_check(), "Q at 0.9 V is off both rails")


class Progress(unittest.TestCase):
    def test_decks_shown_as_they_end(self):
        sys.path.insert(0, str(SCRIPT.parent))
        import check_figures

        shown = threading.Event()
        seen = []

        class Watch(io.StringIO):
            def write(self, text):
                if "ran fast_deck" in text:
                    shown.set()
                return super().write(text)

        # the slow deck ends only once the fast one has been shown, or after 5 s
        def run_deck(deck, cell, values, extracted, work):
            if deck == "slow_deck":
                seen.append(shown.wait(5))
            return f"{deck} output"

        original = check_figures.run_deck
        check_figures.run_deck = run_deck
        self.addCleanup(setattr, check_figures, "run_deck", original)
        parameters = {"slow_deck": ("cell", {}), "fast_deck": ("cell", {}),
                      "broken_deck": check_figures.FigureError("no parameters")}
        printed = Watch()
        with contextlib.redirect_stdout(printed):
            outputs = check_figures.run_decks(parameters, Path("."), Path("."), 2)
        self.assertEqual(seen, [True])
        self.assertEqual(list(outputs), ["slow_deck", "fast_deck", "broken_deck"])
        self.assertEqual(outputs["fast_deck"], "fast_deck output")
        self.assertIsInstance(outputs["broken_deck"], check_figures.FigureError)
        lines = [re.sub(r"in [0-9.]+ s", "in N s", line) for line in printed.getvalue().splitlines()]
        self.assertEqual(lines, ["check_figures: ran fast_deck in N s", "check_figures: ran slow_deck in N s"])


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of scripts/kit_compare.py."""

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_compare.py"
CASES = ROOT / "tests" / "cases" / "kit"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
KIT_PS = CASES / "kit_ps.lib"
PAIRS = ["--pair", "fix_inv=kit_inv", "--pair", "fix_latch=kit_latch"]

spec = importlib.util.spec_from_file_location("kit_compare", SCRIPT)
kit_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_compare)

NS = 1e-9
FF = 1e-15


def run(*arguments):
    command = [sys.executable, str(SCRIPT)] + [str(argument) for argument in arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def figures(output):
    """(our cell, figure) -> (unit, ours, kit) from every table row of the output."""
    rows = {}
    cell = None
    for line in output.splitlines():
        title = re.fullmatch(r"(\S+) \(\S+\) against \S+ \(\S+\)", line)
        if title:
            cell = title.group(1)
        found = re.fullmatch(r"(\S.*?)\s{2,}(um2|fF|ps|fJ|pW)\s+(\S+)\s+(\S+)\s+\S+", line)
        if found:
            key = (cell, found.group(1))
            if key in rows:
                raise AssertionError(f"row {key} printed twice")
            rows[key] = (found.group(2), float(found.group(3)), float(found.group(4)))
    return rows


def table(library, cell, pin, kind, related="A", timing_type="combinational"):
    side = kit_compare.Library(library).cell(cell)
    group = side.timing_groups()[(related, pin, timing_type, "")]
    return side.table(group, kind, "test"), side.library.units


class Interpolation(unittest.TestCase):
    def test_grid_point_gives_entry(self):
        rise, units = table(OURS, "fix_inv", "Y", "cell_rise")
        self.assertEqual(rise.lookup({"slew": 0.1 * NS, "load": 5 * FF}, units), 0.052)
        self.assertEqual(rise.lookup({"slew": 0.01 * NS, "load": 1 * FF}, units), 0.020)
        self.assertEqual(rise.lookup({"slew": 1 * NS, "load": 21 * FF}, units), 0.200)
        self.assertEqual(rise.lookup({"slew": 1 * NS, "load": 1 * FF}, units), 0.090)

    def test_grid_point_in_picoseconds(self):
        # 0.18 ns and 3.5 fF become 180 ps and 3.5 fF only up to rounding
        rise, units = table(KIT_PS, "kit_inv", "Y", "cell_rise")
        self.assertEqual(rise.lookup({"slew": 0.18 * NS, "load": 3.5 * FF}, units), 72)
        self.assertEqual(rise.lookup({"slew": 1.5 * NS, "load": 16.5 * FF}, units), 480)

    def test_between_points(self):
        # slew 0.055 ns is half way from 0.01 to 0.1, load 2 fF a quarter from 1 to 5 fF:
        # 0.020 + 0.25 * 0.020 = 0.025, 0.030 + 0.25 * 0.022 = 0.0355, half way 0.03025
        rise, units = table(OURS, "fix_inv", "Y", "cell_rise")
        self.assertAlmostEqual(rise.lookup({"slew": 0.055 * NS, "load": 2 * FF}, units), 0.03025, places=12)

    def test_between_points_load_first(self):
        # kit.lib indexes load first: 1.25 fF is a quarter from 0.5 to 3.5 fF, 0.1 ns half way from 0.02 to 0.18
        # rows 0.0375 and 0.0485, a quarter of the way 0.04025
        rise, units = table(KIT, "kit_inv", "Y", "cell_rise")
        self.assertAlmostEqual(rise.lookup({"slew": 0.1 * NS, "load": 1.25 * FF}, units), 0.04025, places=12)

    def test_one_dimension(self):
        side = kit_compare.Library(KIT).cell("kit_latch")
        group = side.power_groups()[(None, "D", "")]
        rise = side.table(group, "rise_power", "test")
        self.assertAlmostEqual(rise.lookup({"slew": 0.1 * NS}, side.library.units), 0.0022, places=12)
        self.assertEqual(rise.lookup({"slew": 0.18 * NS}, side.library.units), 0.0020)

    def test_constraint_axes(self):
        # related pin slew on index_1, constrained pin slew on index_2
        side = kit_compare.Library(KIT).cell("kit_latch")
        group = side.timing_groups()[("GATE", "D", "setup_falling", "")]
        setup = side.table(group, "rise_constraint", "test")
        units = side.library.units
        self.assertEqual(setup.lookup({"related_slew": 0.09 * NS, "constrained_slew": 0.01 * NS}, units), 0.110)
        self.assertEqual(setup.lookup({"related_slew": 0.01 * NS, "constrained_slew": 0.09 * NS}, units), 0.280)

    def test_one_step_outside_fails(self):
        rise, units = table(OURS, "fix_inv", "Y", "cell_rise")
        for slew, load in ((1.0001, 2), (0.0099, 2), (0.1, 21.001), (0.1, 0.999)):
            with self.subTest(slew=slew, load=load):
                with self.assertRaisesRegex(kit_compare.CompareError, r"fix_inv test cell_rise: the point "
                                            rf"slew {slew:g} ns, load {load:g} fF lies outside the table"):
                    rise.lookup({"slew": slew * NS, "load": load * FF}, units)

    def test_outside_our_table_from_the_command_line(self):
        result = run(OURS, KIT, *PAIRS, "--point", "1.0001:2")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("fix_ours: fix_inv A to Y combinational cell_rise: the point slew 1.0001 ns, load 2 fF "
                      "lies outside the table", result.stderr)

    def test_outside_kit_table_from_the_command_line(self):
        # 0.015 ns is inside our index (from 0.01 ns) and outside the kit's (from 0.02 ns)
        result = run(OURS, KIT, *PAIRS, "--point", "0.015:2")
        self.assertEqual(result.returncode, 1)
        self.assertIn("fix_kit: kit_inv A to Y combinational cell_rise: the point slew 0.015 ns", result.stderr)

    def test_constraint_slew_outside(self):
        result = run(OURS, KIT, *PAIRS, "--constraint-slew", "0.6")
        self.assertEqual(result.returncode, 1)
        self.assertIn("kit_latch D hold_falling against GATE rise_constraint: the point related slew 0.6 ns, "
                      "constrained slew 0.6 ns lies outside the table", result.stderr)


class Figures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.result = run(OURS, KIT, *PAIRS)
        cls.rows = figures(cls.result.stdout)

    def check(self, figure, unit, ours, kit, cell=None):
        if cell is None:
            cell = "fix_inv" if figure.startswith(("A ", "area", "cell_leakage", "mean")) else "fix_latch"
        key = (cell, figure)
        self.assertIn(key, self.rows, self.result.stdout)
        self.assertEqual(self.rows[key][0], unit)
        self.assertAlmostEqual(self.rows[key][1], ours, delta=0.006)
        self.assertAlmostEqual(self.rows[key][2], kit, delta=0.006)

    def test_runs(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        self.assertEqual(self.result.stderr, "")

    def test_rise_and_fall_not_swapped(self):
        # ours on its 0.1 ns row, the kit half way in slew and load
        self.check("A to Y combinational cell_rise, 0.1 ns, 2 fF", "ps", 35.5, 43.0)
        self.check("A to Y combinational cell_fall, 0.1 ns, 2 fF", "ps", 20.0, 25.5)
        self.check("A to Y combinational rise_transition, 0.1 ns, 2 fF", "ps", 23.5, 38.25)
        self.check("A to Y combinational fall_transition, 0.1 ns, 2 fF", "ps", 14.25, 24.0)
        self.check("A to Y combinational cell_rise, 0.1 ns, 10 fF", "ps", 71.6875, 114.25)
        self.check("A to Y combinational cell_fall, 0.1 ns, 10 fF", "ps", 39.0, 63.0)
        self.check("A rise_capacitance", "fF", 2.6, 2.4)
        self.check("A fall_capacitance", "fF", 2.4, 2.2)
        self.check("input D rise_power, 0.1 ns", "fJ", -2.4, 2.2)
        self.check("input D fall_power, 0.1 ns", "fJ", 3.2, 7.9)

    def test_energy_is_rise_plus_fall(self):
        self.check("A to Y rise + fall energy, 0.1 ns, 2 fF", "fJ", 5.725, 4.775)
        self.check("A to Y rise + fall energy, 0.1 ns, 10 fF", "fJ", 6.35, 4.8)
        self.check("D to Q rise + fall energy, 0.1 ns, 2 fF", "fJ", 29.53, 2.348)
        self.check("D to Q_N rise + fall energy, 0.1 ns, 2 fF", "fJ", 20.73, 2.4)

    def test_energy_sum_over_outputs(self):
        for load in (2, 10):
            with self.subTest(load=load):
                total = self.rows["fix_latch", f"D rise + fall energy, sum over Q and Q_N, 0.1 ns, {load} fF"]
                to_q = self.rows["fix_latch", f"D to Q rise + fall energy, 0.1 ns, {load} fF"]
                to_q_n = self.rows["fix_latch", f"D to Q_N rise + fall energy, 0.1 ns, {load} fF"]
                self.assertAlmostEqual(total[1], to_q[1] + to_q_n[1], delta=0.002)
                self.assertAlmostEqual(total[2], to_q[2] + to_q_n[2], delta=0.002)
        self.check("D rise + fall energy, sum over Q and Q_N, 0.1 ns, 2 fF", "fJ", 50.26, 4.748)
        self.assertFalse([key for key in self.rows if key[1].startswith("GATE rise + fall energy, sum")])

    def test_leakage_mean_is_computed(self):
        # the fixtures' cell_leakage_power differs from the mean of the states on purpose
        self.check("cell_leakage_power", "pW", 3.1, 5.2)
        self.check("mean of the leakage states", "pW", 3.0, 5.1)

    def test_constraints(self):
        # the kit's tables half way from 0.01 to 0.09 ns on both pins
        self.check("D setup_falling against GATE rise_constraint, slews 0.05 ns", "ps", 97, 195)
        self.check("D setup_falling against GATE fall_constraint, slews 0.05 ns", "ps", 198, 32.75)
        self.check("D hold_falling against GATE rise_constraint, slews 0.05 ns", "ps", -25, -183.5)
        self.check("D hold_falling against GATE fall_constraint, slews 0.05 ns", "ps", -65, -21)
        self.assertIn("- constraints of fix_latch are single values", self.result.stdout)
        self.assertIn("- constraint tables of kit_latch are read at 0.05 ns on GATE and D", self.result.stdout)

    def test_area_and_notes(self):
        self.check("area", "um2", 5.0, 3.75)
        self.assertEqual(self.rows["fix_latch", "area"], ("um2", 20.0, 18.77))
        self.check("D capacitance", "fF", 9.3, 1.8)
        self.assertIn("- not compared: GATE to GATE min_pulse_width (kit_latch)", self.result.stdout)

    def test_ratio_left_out_for_negative_values(self):
        line = next(line for line in self.result.stdout.splitlines()
                    if line.startswith("D hold_falling against GATE rise_constraint"))
        self.assertTrue(line.endswith(" -"), line)


class Units(unittest.TestCase):
    def test_picoseconds_and_femtofarads_give_the_same_figures(self):
        in_ns = run(OURS, KIT, *PAIRS)
        in_ps = run(OURS, KIT_PS, *PAIRS)
        self.assertEqual(in_ns.returncode, 0, in_ns.stderr)
        self.assertEqual(in_ps.returncode, 0, in_ps.stderr)
        rows_ns, rows_ps = figures(in_ns.stdout), figures(in_ps.stdout)
        self.assertGreater(len(rows_ns), 40)
        self.assertEqual(rows_ns.keys(), rows_ps.keys())
        for figure in rows_ns:
            with self.subTest(figure=figure):
                self.assertEqual(rows_ns[figure], rows_ps[figure])

    def test_unit_factors(self):
        ns = kit_compare.Library(KIT).units
        ps = kit_compare.Library(KIT_PS).units
        self.assertEqual((ns.time, ps.time), (1e-9, 1e-12))
        self.assertEqual((ns.capacitance, ps.capacitance), (1e-12, 1e-15))
        self.assertEqual((ns.leakage, ps.leakage), (1e-9, 1e-12))
        self.assertEqual((ns.energy, ps.energy), (1e-12, 1e-15))


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)

    def variant(self, old, new, source=OURS, count=1):
        text = source.read_text()
        self.assertEqual(text.count(old), count, old)
        path = self.root / "variant.lib"
        path.write_text(text.replace(old, new))
        return path

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_missing_arc_in_ours(self):
        self.assert_fails(run(CASES / "missing_arc.lib", KIT, *PAIRS),
                          "fix_ours: fix_latch: no timing arc GATE to Q rising_edge, which kit_latch has")

    def test_missing_arc_in_kit(self):
        self.assert_fails(run(KIT, CASES / "missing_arc.lib", "--pair", "kit_latch=fix_latch"),
                          "fix_ours: fix_latch: no timing arc GATE to Q rising_edge, which kit_latch has")

    def test_garbled_file(self):
        self.assert_fails(run(CASES / "garbled.lib", KIT, *PAIRS), "garbled.lib: garbled Liberty at end of file")

    def test_garbled_number(self):
        path = self.variant('"0.030, 0.052, 0.115"', '"0.030, 0.05x2, 0.115"')
        self.assert_fails(run(path, KIT, *PAIRS), "'0.05x2' is not a number")

    def test_garbled_shape(self):
        path = self.variant('"0.030, 0.052, 0.115"', '"0.030, 0.052"')
        self.assert_fails(run(path, KIT, *PAIRS), "cell_rise: values do not match the index (3 rows of 3 expected)")

    def test_garbled_statement(self):
        path = self.variant("area : 5.0;", "area : 5.0")
        self.assert_fails(run(path, KIT, *PAIRS), "garbled Liberty at line 32, unexpected ':' in the value of area")

    def test_broken_comment(self):
        path = self.variant("/* repeated exactly", "/ * repeated exactly")
        self.assert_fails(run(path, KIT, *PAIRS), "garbled Liberty at line 25, expected ':' or '(' after /")
        path = self.variant("as omber-char writes it for a second grid */", "as omber-char writes it")
        self.assert_fails(run(path, KIT, *PAIRS), "garbled Liberty at line 25, an unterminated comment")

    def test_unterminated_string(self):
        path = self.variant('function : "!A";', 'function : "!A;')
        self.assert_fails(run(path, KIT, *PAIRS), "garbled Liberty")

    def test_conflicting_template(self):
        path = self.variant('        index_1 ("0.01, 0.1, 1");\n    }\n    cell (fix_inv)',
                            '        index_1 ("0.01, 0.2, 1");\n    }\n    cell (fix_inv)')
        self.assert_fails(run(path, KIT, *PAIRS), "template power_3 is defined twice, differently")

    def test_missing_table(self):
        path = self.variant('                cell_fall (delay_3x3) {\n                    index_1 ("0.01, 0.1, 1");',
                            '                cell_fallen (delay_3x3) {\n                    index_1 ("0.01, 0.1, 1");')
        self.assert_fails(run(path, KIT, *PAIRS), "fix_ours: fix_inv A to Y combinational cell_fall: missing")

    def test_missing_power_group(self):
        path = self.variant('internal_power () {\n                related_pin : "GATE";',
                            'internal_energy () {\n                related_pin : "GATE";')
        self.assert_fails(run(path, KIT, *PAIRS),
                          "fix_ours: fix_latch: no internal_power group GATE to Q, which kit_latch has")

    def test_extra_arc_in_ours(self):
        path = self.variant('timing_type : hold_falling;', 'timing_type : hold_rising;')
        self.assert_fails(run(path, KIT, *PAIRS), "no timing arc GATE to D hold_")

    def test_missing_cell(self):
        self.assert_fails(run(OURS, KIT, "--pair", "fix_inv=nokit_inv"), "fix_kit: no cell nokit_inv")
        self.assert_fails(run(OURS, KIT, "--pair", "nokit_inv=kit_inv"), "fix_ours: no cell nokit_inv")

    def test_missing_pin(self):
        path = self.variant("pin (GATE)", "pin (G)")
        self.assert_fails(run(path, KIT, *PAIRS), "fix_kit: kit_latch: no pin G, which fix_latch has")

    def test_missing_capacitance(self):
        path = self.variant("            fall_capacitance : 0.0024;\n", "")
        self.assert_fails(run(path, KIT, *PAIRS), "fix_ours: fix_inv: no fall_capacitance on pin A")

    def test_missing_unit(self):
        path = self.variant('    time_unit : "1ns";\n', "")
        self.assert_fails(run(path, KIT, *PAIRS), "fix_ours: the library header has no time_unit")

    def test_unknown_unit(self):
        path = self.variant("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, pico);")
        self.assert_fails(run(path, KIT, *PAIRS), "capacitive_load_unit '1pico' is not a unit we read")

    def test_unit_of_dots(self):
        for unit in ("1.2.3ns", "..ns", ".ns"):
            with self.subTest(unit=unit):
                path = self.variant('time_unit : "1ns";', f'time_unit : "{unit}";')
                self.assert_fails(run(path, KIT, *PAIRS), f"fix_ours: time_unit '{unit}' is not a unit we read")
        for unit, factor in (("1.ns", 1e-9), (".5ns", 0.5e-9), ("1e3ps", 1e-9)):
            with self.subTest(unit=unit):
                path = self.variant('time_unit : "1ns";', f'time_unit : "{unit}";')
                self.assertAlmostEqual(kit_compare.Library(path).units.time, factor, delta=1e-21)

    def test_missing_leakage_states(self):
        text = OURS.read_text()
        start = text.index("        leakage_power () {\n            when : \"A\";")
        end = text.index("        pin (A)")
        path = self.root / "variant.lib"
        path.write_text(text[:start] + text[end:])
        self.assert_fails(run(path, KIT, *PAIRS), "fix_ours: fix_inv: no leakage_power states")

    def test_missing_and_empty_files(self):
        self.assert_fails(run(self.root / "nokit.lib", KIT, *PAIRS), "nokit.lib: cannot be read")
        empty = self.root / "empty.lib"
        empty.write_text("")
        self.assert_fails(run(OURS, empty, *PAIRS), "garbled Liberty at end of file (line 1), the file is empty")

    def test_bad_point(self):
        result = run(OURS, KIT, *PAIRS, "--point", "0.1")
        self.assertEqual(result.returncode, 2)
        self.assertIn("is not SLEW_NS:LOAD_FF", result.stderr)


class RealLibraries(unittest.TestCase):
    def test_committed_liberty_against_the_kit(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / (
            "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
        self.assertTrue(kit.is_file(), f"{kit} is missing")
        result = run(ROOT / "lib" / "omber12t__tt_025C_1v80.lib", kit,
                     "--pair", "omber12t__inv_1=sky130_fd_sc_hd__inv_1",
                     "--pair", "omber12t__cfglatch_1=sky130_fd_sc_hd__dlxbp_1")
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = figures(result.stdout)
        self.assertIn("omber12t__inv_1 (omber12t__tt_025C_1v80) against sky130_fd_sc_hd__inv_1", result.stdout)
        self.assertEqual(rows["omber12t__inv_1", "area"][2], 3.7536)
        self.assertEqual(rows["omber12t__cfglatch_1", "area"][2], 18.768)
        self.assertIn(("omber12t__cfglatch_1", "D setup_falling against GATE rise_constraint, slews 0.05 ns"), rows)


if __name__ == "__main__":
    unittest.main()

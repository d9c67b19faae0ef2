#!/usr/bin/env python3
"""Tests of scripts/bench_values.py."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS.parent / "scripts" / "bench_values.py"
GOOD = (TESTS / "cases" / "bench_values" / "good.lib").read_text()
PARAMETER = re.compile(r"^\.(param|csparam) (\w+)=(\S+)$", re.MULTILINE)


class BenchValues(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.out = self.root / "values.spice"

    def run_script(self, text=None, liberty=None, out=None):
        if liberty is None:
            liberty = self.root / "test.lib"
            liberty.write_text(text if text is not None else GOOD)
        return subprocess.run([sys.executable, str(SCRIPT), "--liberty", str(liberty), "--out", str(out or self.out)],
                              capture_output=True, text=True, timeout=60)

    def values(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        found = {}
        for kind, name, value in PARAMETER.findall(self.out.read_text()):
            found.setdefault(name, {})[kind] = float(value)
        for name, kinds in found.items():
            self.assertEqual(kinds["param"], kinds["csparam"], name)
        return {name: kinds["param"] for name, kinds in found.items()}

    def edited(self, old, new, count=1):
        self.assertEqual(GOOD.count(old), count, old)
        return GOOD.replace(old, new)

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)
        self.assertFalse(self.out.exists())

    # Values

    def test_good_values_in_seconds(self):
        values = self.values(self.run_script())
        expected = {"dmux4_setup_d0": 105e-12, "dmux4_setup_d1": 106e-12, "dmux4_setup_d2": 103e-12,
                    "dmux4_setup_d3": 104e-12, "dmux4_pulse_low": 172e-12}
        self.assertEqual(set(values), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(values[name], value, delta=1e-18, msg=name)

    def test_picosecond_unit(self):
        text = self.edited('time_unit : "1ns";', 'time_unit : "1ps";')
        text = text.replace('values ("0.172");', 'values ("172");').replace('values ("0.105");', 'values ("105");')
        values = self.values(self.run_script(text))
        self.assertAlmostEqual(values["dmux4_pulse_low"], 172e-12, delta=1e-18)
        self.assertAlmostEqual(values["dmux4_setup_d0"], 105e-12, delta=1e-18)
        self.assertAlmostEqual(values["dmux4_setup_d1"], 0.106e-12, delta=1e-18)

    def test_unknown_unit_fails(self):
        self.assert_fails(self.run_script(self.edited('time_unit : "1ns";', 'time_unit : "1us";')),
                          "time_unit '1us' is not one of")

    def test_each_pin_its_own_value(self):
        # D2 and D3 exchanged must come out exchanged
        text = self.edited('values ("0.103");', 'values ("SWAP");')
        text = text.replace('values ("0.104");', 'values ("0.103");').replace('values ("SWAP");', 'values ("0.104");')
        values = self.values(self.run_script(text))
        self.assertAlmostEqual(values["dmux4_setup_d2"], 104e-12, delta=1e-18)
        self.assertAlmostEqual(values["dmux4_setup_d3"], 103e-12, delta=1e-18)

    def test_rise_constraint_is_not_taken(self):
        text = self.edited('fall_constraint (scalar) {\n                    values ("0.104");',
                           'rise_constraint (scalar) {\n                    values ("0.104");')
        self.assert_fails(self.run_script(text), "D3: no fall_constraint in the setup_rising group")

    def test_setup_against_another_pin_is_not_taken(self):
        text = self.edited('related_pin : "CLK";\n                timing_type : setup_rising;\n'
                           '                fall_constraint (scalar) {\n                    values ("0.103");',
                           'related_pin : "S0";\n                timing_type : setup_rising;\n'
                           '                fall_constraint (scalar) {\n                    values ("0.103");')
        self.assert_fails(self.run_script(text), "D2: no setup_rising timing against CLK")

    def test_hold_in_place_of_setup_fails(self):
        text = self.edited('timing_type : setup_rising;\n                fall_constraint (scalar) {\n'
                           '                    values ("0.105");',
                           'timing_type : hold_rising;\n                fall_constraint (scalar) {\n'
                           '                    values ("0.105");')
        self.assert_fails(self.run_script(text), "D0: no setup_rising timing against CLK")

    def test_two_setup_groups_fail(self):
        group = ('            timing () {\n                related_pin : "CLK";\n                timing_type : setup_rising;\n'
                 '                fall_constraint (scalar) {\n                    values ("0.106");\n'
                 '                }\n            }\n')
        self.assert_fails(self.run_script(self.edited(group, group + group)),
                          "D1: setup_rising timing against CLK appears 2 times")

    def test_missing_pulse_width_fails(self):
        self.assert_fails(self.run_script(self.edited("timing_type : min_pulse_width;", "timing_type : minimum_period;")),
                          "CLK: no min_pulse_width timing against CLK")

    def test_high_pulse_is_not_taken(self):
        text = self.edited('fall_constraint (scalar) {\n                    values ("0.172");',
                           'rise_constraint (scalar) {\n                    values ("0.172");')
        self.assert_fails(self.run_script(text), "CLK: no fall_constraint in the min_pulse_width group")

    def test_missing_pin_fails(self):
        self.assert_fails(self.run_script(self.edited("pin (D3) {", "pin (D4) {")), "omber12t__dmux4_1 has no pin D3")

    def test_missing_cell_fails(self):
        self.assert_fails(self.run_script(self.edited("cell (omber12t__dmux4_1)", "cell (omber12t__dmux4_2)")),
                          "no cell omber12t__dmux4_1")

    # Garbled and missing input

    def test_garbled_value_fails(self):
        self.assert_fails(self.run_script(self.edited('values ("0.172");', 'values ("0.1x72");')),
                          "value '0.1x72' is not a number")

    def test_zero_value_fails(self):
        self.assert_fails(self.run_script(self.edited('values ("0.105");', 'values ("0");')),
                          "value '0' is not a positive number")

    def test_two_values_fail(self):
        self.assert_fails(self.run_script(self.edited('values ("0.105");', 'values ("0.105, 0.2");')),
                          "fall_constraint must hold one value")

    def test_garbled_liberty_fails(self):
        self.assert_fails(self.run_script(GOOD.rstrip().rstrip("}")), "is not closed")

    def test_missing_liberty_fails(self):
        self.assert_fails(self.run_script(liberty=self.root / "none.lib"), "cannot be read")

    def test_unwritable_output_fails(self):
        blocked = self.root / "file"
        blocked.write_text("")
        result = self.run_script(out=blocked / "values.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("bench_values: cannot write", result.stderr)

    def test_committed_liberty_reads(self):
        result = self.run_script(liberty=SCRIPT.parent.parent / "lib" / "omber12t__tt_025C_1v80.lib")
        self.assertEqual(set(self.values(result)), {"dmux4_setup_d0", "dmux4_setup_d1", "dmux4_setup_d2",
                                                    "dmux4_setup_d3", "dmux4_pulse_low"})


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of benches/setup_hold.sp, with a stand-in dmux4 from tests/cases/setup_hold."""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
BENCH = TESTS.parent / "benches" / "setup_hold.sp"
TIMER = (TESTS / "cases" / "setup_hold" / "dmux4_timer.sp").read_text()
FIGURE = re.compile(r"^(dmux4_\w+) = (\S+)$", re.MULTILINE)
LEAST = re.compile(r"^least setup of D(\d): (\S+) ps$", re.MULTILINE)
DEFAULTS = "charge0=200p charge1=200p charge2=200p charge3=200p low=0"
JUST = 0.03


def timer(charges=(200, 200, 200, 200), low=0):
    """The stand-in with a charge time in ps for each leg, and Y's low level as a share of VDD."""
    assert TIMER.count(DEFAULTS) == 1
    text = " ".join(f"charge{k}={value}p" for k, value in enumerate(charges)) + f" low={low}"
    return TIMER.replace(DEFAULTS, text)


class SetupHoldBench(unittest.TestCase):
    """Each case is one run of the bench as signoff lays it out, with the constraints it tests."""

    @classmethod
    def setUpClass(cls):
        cls.ngspice = shutil.which("ngspice")
        if cls.ngspice is None:
            raise AssertionError("ngspice is not on PATH")
        # least values of the stand-in with every leg at 200 ps, which the other cases are set from
        figures, least = cls.simulate(cls, timer(), (1e-9,) * 4, 1e-9)
        cls.setup = figures["dmux4_setup_needed_ps"] * 1e-12
        cls.pulse = figures["dmux4_pulse_needed_ps"] * 1e-12
        cls.least = least

    def simulate(self, cells, setups, pulse, vdd=1.8, steps=None, values=True):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "cells.spice").write_text(cells)
            if values:
                lines = [f".param dmux4_setup_d{k}={value:.6g}\n.csparam dmux4_setup_d{k}={value:.6g}"
                         for k, value in enumerate(setups)]
                lines.append(f".param dmux4_pulse_low={pulse:.6g}\n.csparam dmux4_pulse_low={pulse:.6g}")
                (root / "build" / "benches").mkdir(parents=True)
                (root / "build" / "benches" / "dmux4_constraints.spice").write_text("\n".join(lines) + "\n")
            body = BENCH.read_text().split("\n", 1)[1].replace("$ROOT", str(root))
            if steps is not None:
                self.assertEqual(body.count("let steps = 12\n"), 1)
                body = body.replace("let steps = 12\n", f"let steps = {steps}\n")
            deck = f"* setup_hold bench on a stand-in\n.param vdd={vdd}\n.include cells.spice\n{body}"
            (root / "run.sp").write_text(deck)
            result = subprocess.run([self.ngspice, "-b", "run.sp"], cwd=root, capture_output=True, text=True,
                                    timeout=300)
        output = result.stdout + result.stderr
        if not values:
            return result, output
        if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
            raise AssertionError(output[-3000:])
        figures = {}
        for name, value in FIGURE.findall(result.stdout):
            if name in figures:
                raise AssertionError(f"{name} printed twice")
            figures[name] = float(value)
        least = {int(pin): float(value) for pin, value in LEAST.findall(result.stdout)}
        return figures, least

    # The search on the stand-in

    def test_least_values_of_the_stand_in(self):
        # the leg charges to half VDD in 100 ps; Y's 10% band and the edges add a few
        self.assertEqual(sorted(self.least), [0, 1, 2, 3])
        self.assertEqual(len(set(self.least.values())), 1, self.least)
        self.assertGreater(self.setup, 95e-12)
        self.assertLess(self.setup, 115e-12)
        self.assertGreater(self.pulse, 95e-12)
        self.assertLess(self.pulse, 115e-12)

    # Either side of the value and of 30% short of it, each D pin judged on its own value

    def test_setup_either_side_of_both_limits(self):
        setups = (self.setup * (1 + JUST), self.setup * (1 - JUST),
                  self.setup / 0.7 * (1 + JUST), self.setup / 0.7 * (1 - JUST))
        figures, _ = self.simulate(timer(), setups, self.pulse * (1 + JUST), steps=0)
        # D1 reads wrong at its value, and D2 still reads right 30% short of its own
        self.assertEqual(figures["dmux4_setup_errors"], 1)
        self.assertEqual(figures["dmux4_setup_short_right"], 1)
        self.assertEqual(figures["dmux4_pulse_errors"], 0)
        self.assertEqual(figures["dmux4_pulse_short_right"], 0)

    def test_pulse_just_short_of_the_least(self):
        figures, _ = self.simulate(timer(), (self.setup * (1 + JUST),) * 4, self.pulse * (1 - JUST), steps=0)
        self.assertEqual(figures["dmux4_pulse_errors"], 4)
        self.assertEqual(figures["dmux4_setup_errors"], 0)

    def test_pulse_still_right_when_short(self):
        figures, _ = self.simulate(timer(), (self.setup * (1 + JUST),) * 4, self.pulse / 0.7 * (1 + JUST), steps=0)
        self.assertEqual(figures["dmux4_pulse_errors"], 0)
        self.assertEqual(figures["dmux4_pulse_short_right"], 4)

    # The worst leg, slow on either side

    def test_slowest_leg_sets_the_least_values_both_orders(self):
        for slow in (0, 3):
            with self.subTest(slow=slow):
                charges = [200] * 4
                charges[slow] = 240
                figures, least = self.simulate(timer(charges), (self.setup * (1 + JUST),) * 4,
                                               self.pulse * (1 + JUST))
                self.assertEqual(figures["dmux4_setup_errors"], 1)
                self.assertEqual(figures["dmux4_pulse_errors"], 1)
                self.assertEqual(max(least, key=least.get), slow)
                self.assertEqual(figures["dmux4_setup_needed_ps"], least[slow])
                self.assertGreater(figures["dmux4_setup_needed_ps"], self.setup * 1.1e12)
                self.assertGreater(figures["dmux4_pulse_needed_ps"], self.pulse * 1.1e12)

    # Y's 10% band, which follows the supply

    def test_low_level_inside_and_past_the_band(self):
        for low, vdd, errors in ((0.09, 1.8, 0), (0.11, 1.8, 4), (0.09, 1.6, 0), (0.11, 1.6, 4)):
            with self.subTest(low=low, vdd=vdd):
                figures, _ = self.simulate(timer(low=low), (self.setup * 1.5,) * 4, self.pulse * 1.5, vdd=vdd,
                                           steps=0)
                self.assertEqual(figures["dmux4_setup_errors"], errors)
                self.assertEqual(figures["dmux4_pulse_errors"], errors)

    # Searches without a bracket, and a missing value file

    def test_no_bracket_gives_no_least_value(self):
        figures, _ = self.simulate(timer((2500,) * 4), (self.setup,) * 4, self.pulse, steps=0)
        self.assertNotIn("dmux4_setup_needed_ps", figures)
        self.assertNotIn("dmux4_pulse_needed_ps", figures)
        self.assertEqual(figures["dmux4_setup_errors"], 4)

    def test_missing_value_file_fails(self):
        result, output = self.simulate(timer(), (), 0, values=False)
        self.assertRegex(output, r"(?i)error")
        self.assertNotIn("dmux4_setup_errors = 0", output)
        self.assertNotIn("dmux4_pulse_errors = 0", output)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of scripts/check_keeper.py on a stored output, and one run of the deck on the cell's devices."""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "check_keeper.py"
CASES = HERE / "cases" / "keeper"
sys.path.insert(0, str(SCRIPT.parent))
import check_keeper  # noqa: E402

# figures of the stored output
CURRENT = 2.78603e-09
CAPACITANCE = 5.16917e-15
WINDOW = 5e-08
EXPECTED = CURRENT * WINDOW / CAPACITANCE
KEEPER_LINE = re.compile(r"^figures: keeper .*$", re.MULTILINE)


class Judge(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.output = (CASES / "keeper_dmux4.out").read_text()

    def edit(self, old, new):
        self.assertEqual(self.output.count(old), 1, old)
        self.output = self.output.replace(old, new)

    def set_field(self, name, value):
        line = KEEPER_LINE.search(self.output).group(0)
        changed, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
        self.assertEqual(count, 1, name)
        self.edit(line, changed)

    def check(self, output=None):
        path = self.root / "keeper.out"
        if output is None:
            path.write_text(self.output)
        return subprocess.run([sys.executable, str(SCRIPT), "--output", str(path)], capture_output=True,
                              text=True, timeout=60)

    def assert_verdict(self, result, verdict):
        self.assertEqual(result.returncode, 0 if verdict == "ok" else 1, result.stdout + result.stderr)
        found = [line for line in result.stdout.splitlines() if line.startswith("keeper: I*t/C")]
        self.assertEqual(len(found), 1, result.stdout)
        self.assertTrue(found[0].endswith(f"  {verdict}"), found[0])

    def assert_error(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("keeper: I*t/C", result.stdout)

    # The stored run

    def test_stored_run(self):
        result = self.check()
        self.assert_verdict(result, "ok")
        self.assertIn(f"keeper: run stored output {self.root / 'keeper.out'}", result.stdout)
        self.assertIn("leakage out of DYN 2.786 nA, DYN capacitance 5.169 fF, window 50 ns", result.stdout)
        self.assertIn("I*t/C 26.95 mV, droop without the keeper 26.51 mV, ratio 0.984", result.stdout)
        self.assertIn("with the keeper DYN droops 0.03788 mV (0.00194% of VDD) over 10 us", result.stdout)

    # Either side of the tolerance, with the droop above and below I*t/C

    def test_droop_inside_above(self):
        self.set_field("droop", f"{EXPECTED * 1.19:.6g}")
        self.assert_verdict(self.check(), "ok")

    def test_droop_past_above(self):
        self.set_field("droop", f"{EXPECTED * 1.21:.6g}")
        self.assert_verdict(self.check(), "MISS")

    def test_droop_inside_below(self):
        self.set_field("droop", f"{EXPECTED * 0.81:.6g}")
        self.assert_verdict(self.check(), "ok")

    def test_droop_past_below(self):
        self.set_field("droop", f"{EXPECTED * 0.79:.6g}")
        self.assert_verdict(self.check(), "MISS")

    def test_capacitance_off_by_two(self):
        self.set_field("capacitance", f"{CAPACITANCE * 2:.6g}")
        self.assert_verdict(self.check(), "MISS")

    def test_current_off_by_two(self):
        self.set_field("current", f"{CURRENT * 2:.6g}")
        self.assert_verdict(self.check(), "MISS")

    # Droops where I*t/C does not apply

    def test_droop_too_large(self):
        # current and droop scaled together, so that only the size of the droop is wrong
        self.set_field("current", f"{CURRENT * 4:.6g}")
        self.set_field("droop", "0.106")
        self.assert_error(self.check(), "droops 5.44% of VDD over the window, outside 0.2 to 5%")

    def test_droop_too_small(self):
        self.set_field("current", f"{CURRENT / 10:.6g}")
        self.set_field("droop", "0.0026")
        self.assert_error(self.check(), "outside 0.2 to 5%")

    # Garbled and missing input

    def test_garbled_number(self):
        self.set_field("droop", "0.02x")
        self.assert_error(self.check(), "droop: '0.02x' is not a number")

    def test_not_finite(self):
        self.set_field("capacitance", "nan")
        self.assert_error(self.check(), "capacitance: 'nan' is not a finite number")

    def test_missing_field(self):
        line = KEEPER_LINE.search(self.output).group(0)
        self.edit(line, re.sub(r" kept_droop=\S+", "", line))
        self.assert_error(self.check(), "no kept_droop")

    def test_unknown_field(self):
        line = KEEPER_LINE.search(self.output).group(0)
        self.edit(line, line + " extra=1")
        self.assert_error(self.check(), "cannot read 'extra=1'")

    def test_no_end_line(self):
        self.edit("figures: end\n", "")
        self.assert_error(self.check(), "no 'figures: end' line")

    def test_no_keeper_line(self):
        self.edit(KEEPER_LINE.search(self.output).group(0) + "\n", "")
        self.assert_error(self.check(), "0 keeper lines, expected one")

    def test_keeper_line_twice(self):
        line = KEEPER_LINE.search(self.output).group(0)
        self.edit(line, line + "\n" + line)
        self.assert_error(self.check(), "2 keeper lines, expected one")

    def test_ngspice_error(self):
        self.edit("figures: end", "Error: measure float_end failed\nfigures: end")
        self.assert_error(self.check(), "ngspice reported 'Error: measure float_end failed'")

    def test_other_supply(self):
        self.set_field("vdd", "1.6")
        self.assert_error(self.check(), "the deck ran at 1.6 V, not 1.95 V")

    def test_negative_current(self):
        self.set_field("current", "-2.78603E-09")
        self.assert_error(self.check(), "current is -2.78603e-09, not positive")

    def test_missing_file(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--output", str(self.root / "none.out")],
                                capture_output=True, text=True, timeout=60)
        self.assert_error(result, "none.out: cannot be read")


class Keeperless(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "dmux4_devices.spice").read_text()
        self.keeper = "XMP2 dyn Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
        self.assertEqual(self.netlist.count(self.keeper), 1)

    def test_keeper_removed(self):
        copy = check_keeper.keeperless(self.netlist, "case")
        self.assertNotIn("XMP2", copy)
        self.assertIn("XMP1 dyn CLK VPWR VPWR", copy)
        self.assertTrue(copy.startswith(".subckt keeperless CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND dyn\n"))
        self.assertTrue(copy.endswith(".ends keeperless\n"))
        self.assertEqual(copy.count("\nX"), 13)

    def test_keeper_on_continuation_line(self):
        netlist = self.netlist.replace(self.keeper, "XMP2 dyn Y VPWR VPWR\n+ sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")
        self.assertNotIn("XMP2", check_keeper.keeperless(netlist, "case"))

    def test_keeper_with_drain_and_source_exchanged(self):
        netlist = self.netlist.replace(self.keeper, self.keeper.replace("dyn Y VPWR", "VPWR Y dyn"))
        self.assertNotIn("XMP2", check_keeper.keeperless(netlist, "case"))

    def test_no_keeper(self):
        with self.assertRaisesRegex(check_keeper.KeeperError, "has 0 pfets from dyn to VPWR with gate Y"):
            check_keeper.keeperless(self.netlist.replace(self.keeper, ""), "case")

    def test_keeper_gate_elsewhere(self):
        netlist = self.netlist.replace(self.keeper, self.keeper.replace("dyn Y VPWR", "dyn CLK VPWR"))
        with self.assertRaisesRegex(check_keeper.KeeperError, "has 0 pfets"):
            check_keeper.keeperless(netlist, "case")

    def test_two_keepers(self):
        netlist = self.netlist.replace(self.keeper, self.keeper + self.keeper.replace("XMP2", "XMP4"))
        with self.assertRaisesRegex(check_keeper.KeeperError, "has 2 pfets"):
            check_keeper.keeperless(netlist, "case")

    def test_no_cell(self):
        netlist = self.netlist.replace("omber12t__dmux4_1", "omber12t__inv_1")
        with self.assertRaisesRegex(check_keeper.KeeperError, "0 subcircuits named omber12t__dmux4_1"):
            check_keeper.keeperless(netlist, "case")

    def test_no_ends(self):
        with self.assertRaisesRegex(check_keeper.KeeperError, "has no .ends"):
            check_keeper.keeperless(self.netlist.replace(".ends", "* end"), "case")

    def test_no_dynamic_node(self):
        with self.assertRaisesRegex(check_keeper.KeeperError, "no device on net dyn"):
            check_keeper.keeperless(self.netlist.replace("dyn", "node"), "case")


class Run(unittest.TestCase):
    """The deck on the cell's devices without parasitics, where DYN is about 2.2 fF."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")

    def run_script(self, netlist):
        return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--work", str(self.root / "run")],
                              capture_output=True, text=True, timeout=300)

    def test_devices(self):
        result = self.run_script(CASES / "dmux4_devices.spice")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"keeper: run ngspice keeper_dmux4.sp in \S+ on \S+dmux4_devices.spice "
                                        r"\(sha256 [0-9a-f]{12}\) at commit \S+")
        self.assertRegex(result.stdout, r"ratio 0\.9[0-9]+, allowed 0.8 to 1.2  ok")
        self.assertTrue((self.root / "run" / "keeper_dmux4.out").is_file())

    def test_missing_netlist(self):
        result = self.run_script(self.root / "none.spice")
        self.assertEqual(result.returncode, 1)
        self.assertIn("none.spice: cannot be read", result.stderr)
        self.assertIn("signoff extract signoff/omber12t.toml writes it", result.stderr)


if __name__ == "__main__":
    unittest.main()

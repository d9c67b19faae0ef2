#!/usr/bin/env python3
"""Tests of scripts/kit_deck.py on a stored ngspice output and on small netlists."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "kit_deck.py"
CASES = HERE / "cases" / "kit_deck"
GOOD = CASES / "good.out"


def run(*arguments, environment=None):
    command = [sys.executable, str(SCRIPT)] + [str(argument) for argument in arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=60,
                          env={**os.environ, **(environment or {})})


class Output(unittest.TestCase):
    """The stored output of a run, edited into each fault."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.output = GOOD.read_text()

    def edit(self, old, new):
        self.assertEqual(self.output.count(old), 1, old)
        self.output = self.output.replace(old, new)

    def judge(self):
        path = Path(self.folder.name) / "kit_deck.out"
        path.write_text(self.output)
        return run("--output", path)

    def fails(self, message):
        result = self.judge()
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def passes(self):
        result = self.judge()
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout

    def test_good_output_gives_the_table(self):
        table = self.passes()
        row = re.search(r"^inv_1 A to Y cell_fall, 0\.1 ns, 2 fF +ps +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)$",
                        table, re.M)
        self.assertIsNotNone(row, table)
        # ext2 4.2931E-11, sch2 and kit2 3.54516E-11 in good.out
        self.assertEqual(row.groups(), ("42.93", "35.45", "35.45", "1.21", "1.00"))
        row = re.search(r"^latch GATE to Q cell_rise, 0\.1 ns, 10 fF +ps +(\S+) +(\S+) +(\S+)", table, re.M)
        self.assertEqual(row.groups(), ("353.99", "259.18", "298.23"))
        self.assertIn("296.2 uA at VGS = 1.8 V, 53.6 uA at VGS = 1 V", table)
        self.assertEqual(len(re.findall(r" ps +\d", table)), 28)

    def test_missing_figure(self):
        self.edit("kit_deck: figure tag=kit10 name=gate_q_fall_delay value=2.31437E-10\n", "")
        self.fails("no gate_q_fall_delay of kit10")

    def test_failed_meas(self):
        self.edit("name=inv_rise_delay value=7.7847E-11", "name=inv_rise_delay value=")
        self.fails("no value, so the meas failed")

    def test_garbled_value(self):
        self.edit("name=inv_rise_delay value=7.7847E-11", "name=inv_rise_delay value=7.78x-11")
        self.fails("'7.78x-11' is not a number")

    def test_not_finite(self):
        self.edit("name=inv_rise_delay value=7.7847E-11", "name=inv_rise_delay value=nan")
        self.fails("'nan' is not a finite number")

    def test_garbled_line(self):
        self.edit("name=inv_rise_delay value=7.7847E-11", "name=inv_rise_delay value 7.7847E-11")
        self.fails("cannot read")

    def test_extra_field(self):
        self.edit("name=inv_rise_delay value=7.7847E-11", "name=inv_rise_delay value=7.7847E-11 unit=s")
        self.fails("fields are tag, name, value, unit")

    def test_ngspice_error(self):
        self.edit("No. of Data Rows : 4834", "Error: measure  result  when(WHEN) : out of interval")
        self.fails("ngspice reported")

    def test_no_end_line(self):
        self.edit("kit_deck: end\n", "")
        self.fails("no 'kit_deck: end' line")

    def test_result_after_end(self):
        self.edit("kit_deck: end\n", "kit_deck: end\nkit_deck: drive vgs=1.8 current=0.000296153\n")
        self.fails("result after the end line")

    def test_figure_twice(self):
        line = "kit_deck: figure tag=ext2 name=inv_fall_delay value=4.2931E-11\n"
        self.edit(line, line + line)
        self.fails("inv_fall_delay of ext2 given twice")

    def test_unknown_tag_and_figure(self):
        self.edit("tag=ext2 name=inv_fall_delay", "tag=ext5 name=inv_fall_delay")
        self.fails("unknown tag ext5")
        self.setUp()
        self.edit("tag=ext2 name=inv_fall_delay", "tag=ext2 name=inv_fall_slew")
        self.fails("unknown figure inv_fall_slew")

    def test_delay_limits(self):
        line = "tag=kit2 name=d_q_rise_delay value=2.5689E-10"
        for value, ok in (("1.799e-09", True), ("1.8e-09", False), ("1e-15", True), ("0", False),
                          ("-2.5689E-10", False)):
            with self.subTest(value=value):
                self.setUp()
                self.edit(line, f"tag=kit2 name=d_q_rise_delay value={value}")
                if ok:
                    self.passes()
                else:
                    self.fails("outside 0 to 1.8e-09 s")

    def test_level_limits(self):
        # 10% of 1.8 V is 0.18 V, from either rail
        low = "kit_deck: level tag=sch10 at=8.9e-9 y=1.8 q=7.44731E-09 qn=1.8"
        for q, qn, ok in (("0.1799", "1.8", True), ("0.1801", "1.8", False),
                          ("7.44731E-09", "1.6201", True), ("7.44731E-09", "1.6199", False)):
            with self.subTest(q=q, qn=qn):
                self.setUp()
                self.edit(low, f"kit_deck: level tag=sch10 at=8.9e-9 y=1.8 q={q} qn={qn}")
                if ok:
                    self.passes()
                else:
                    self.fails("more than 10% of VDD from")

    def test_output_that_did_not_hold(self):
        # the latch of kit10 following D while GATE is low
        self.edit("kit_deck: level tag=kit10 at=8.9e-9 y=1.8 q=5.07802E-09 qn=1.8",
                  "kit_deck: level tag=kit10 at=8.9e-9 y=1.8 q=1.8 qn=5.07802E-09")
        self.fails("q of kit10 is 1.8 V at 8.9e-09 s")

    def test_missing_level(self):
        self.edit("kit_deck: level tag=ext10 at=17e-9 y=1.8 q=7.42549E-09 qn=1.8\n", "")
        self.fails("no level of ext10 at 1.7e-08 s")

    def test_level_at_unknown_time(self):
        self.edit("tag=ext10 at=17e-9", "tag=ext10 at=16e-9")
        self.fails("no level is expected at 1.6e-08 s")

    def test_drive(self):
        self.edit("kit_deck: drive vgs=1.0 current=5.36484E-05\n", "")
        self.fails("no nfet drive at VGS = 1 V")
        self.setUp()
        self.edit("vgs=1.8 current=0.000296153", "vgs=1.8 current=5.36484E-05")
        self.edit("vgs=1.0 current=5.36484E-05", "vgs=1.0 current=0.000296153")
        self.fails("nfet drive at VGS = 1.8 V is not above that at 1 V")
        self.setUp()
        self.edit("vgs=1.0 current=5.36484E-05", "vgs=1.0 current=-5.36484E-05")
        self.fails("not positive")
        self.setUp()
        self.edit("vgs=1.0 current", "vgs=1.2 current")
        self.fails("no drive is expected at VGS = 1.2 V")

    def test_missing_output(self):
        result = run("--output", Path(self.folder.name) / "none.out")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)


class Netlists(unittest.TestCase):
    """Netlists are read and wrapped before ngspice starts."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        self.ours = self.root / "ours"
        self.ours.mkdir()
        for path in (CASES / "ours").iterdir():
            (self.ours / path.name).write_text(path.read_text())
        self.kit = self.root / "kit.spice"
        self.kit.write_text((CASES / "kit.spice").read_text())
        self.work = self.root / "work"

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertEqual(text.count(old), 1, old)
        path.write_text(text.replace(old, new))

    def run_deck(self, ngspice="false", environment=None):
        return run("--extracted", self.ours, "--schematic", self.ours, "--kit", self.kit, "--work", self.work,
                   "--ngspice", ngspice, environment=environment)

    def fails(self, message, ngspice="false"):
        result = self.run_deck(ngspice)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)

    def test_wrappers_tie_the_body_pins(self):
        self.fails("ngspice exited with 1")
        cells = (self.work / "cells.spice").read_text()
        self.assertIn(".subckt inv_kit A Y VPWR VGND\nxkit A VGND VGND VPWR VPWR Y kit__sky130_fd_sc_hd__inv_1\n",
                      cells)
        self.assertIn(".subckt latch_kit D GATE Q Q_N VPWR VGND\n"
                      "xkit D GATE VGND VGND VPWR VPWR Q Q_N kit__sky130_fd_sc_hd__dlxbp_1\n", cells)
        self.assertIn(".subckt inv_extracted A Y VPWR VGND\n"
                      "xextracted A Y VPWR VGND extracted__omber12t__inv_1\n", cells)
        # the continuation is joined, and the buffer before the kit's inverter is left out
        self.assertIn("X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", cells)
        self.assertNotIn("buf_1", cells)
        self.assertEqual(cells.count(".subckt"), 12)

    def test_replayed_run_passes(self):
        result = self.run_deck(CASES / "replay.sh", {"KIT_DECK_REPLAY": str(GOOD)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("kit_deck: 84 figures in", result.stdout)
        self.assertTrue((self.work / "kit_deck.out").is_file())

    def test_no_ngspice(self):
        self.fails("nokit-ngspice is not on PATH", "nokit-ngspice")

    def test_missing_netlist(self):
        (self.ours / "omber12t__cfglatch_1.spice").unlink()
        self.fails("cannot read the netlist of omber12t__cfglatch_1")

    def test_missing_kit_netlist(self):
        self.kit.unlink()
        self.fails("cannot read the netlist of sky130_fd_sc_hd__inv_1")

    def test_no_subckt(self):
        self.edit(self.kit, ".subckt sky130_fd_sc_hd__dlxbp_1 ", ".subckt sky130_fd_sc_hd__dlxtp_1 ")
        self.fails("no .subckt sky130_fd_sc_hd__dlxbp_1")

    def test_subckt_twice(self):
        text = self.kit.read_text()
        self.kit.write_text(text + text)
        self.fails(".subckt sky130_fd_sc_hd__inv_1 appears 2 times")

    def test_no_ends(self):
        self.edit(self.ours / "omber12t__inv_1.spice", ".ends omber12t__inv_1\n", "")
        self.fails(".subckt omber12t__inv_1 has no .ends")

    def test_subckt_inside(self):
        self.edit(self.kit, ".ends\n.subckt sky130_fd_sc_hd__dlxbp_1", ".subckt sky130_fd_sc_hd__dlxbp_1")
        self.fails(".subckt inside sky130_fd_sc_hd__inv_1")

    def test_no_device(self):
        path = self.ours / "omber12t__cfglatch_1.spice"
        path.write_text(".subckt omber12t__cfglatch_1 D GATE Q Q_N VPWR VGND\nCq Q VGND 1f\n.ends\n")
        self.fails(".subckt omber12t__cfglatch_1 holds no device")

    def test_unknown_port(self):
        self.edit(self.kit, "A VGND VNB VPB VPWR Y", "A VGND VNB VPB VPWR Y TE")
        self.fails("port TE of sky130_fd_sc_hd__inv_1 is neither a pin of inv nor VPB or VNB")

    def test_missing_pin(self):
        self.edit(self.ours / "omber12t__cfglatch_1.spice", "D GATE Q Q_N VPWR VGND", "D GATE Q VPWR VGND")
        self.fails("omber12t__cfglatch_1 has no port Q_N")

    def test_port_twice(self):
        self.edit(self.ours / "omber12t__inv_1.spice", "A Y VPWR VGND", "A Y VPWR VGND Y")
        self.fails(".subckt omber12t__inv_1 names a port twice")

    def test_continuation_first(self):
        path = self.ours / "omber12t__inv_1.spice"
        path.write_text("+ l=0.15\n" + path.read_text())
        self.fails("continuation before any line")


if __name__ == "__main__":
    unittest.main()

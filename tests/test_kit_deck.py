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

    def row(self, table, label):
        match = re.search(r"^" + re.escape(label) + r" +(ps|fJ) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+)$", table, re.M)
        self.assertIsNotNone(match, label)
        return match.groups()[1:]

    def test_good_output_gives_the_tables(self):
        table = self.passes()
        # ext2 4.29477E-11, sch2 and kit2 3.54639E-11 in good.out
        self.assertEqual(self.row(table, "inv_1 A to Y cell_fall, 0.1 ns, 2 fF"),
                         ("42.95", "35.46", "35.46", "1.21", "1.00"))
        self.assertEqual(self.row(table, "latch GATE to Q cell_rise, 0.1 ns, 10 fF")[:3],
                         ("353.99", "259.18", "298.23"))
        self.assertEqual(self.row(table, "dmux4 CLK to Y fall (D0 with CLK) / mux4_1 A0 to X fall, 0.1 ns, 5 fF"),
                         ("217.96", "151.97", "345.36", "0.63", "0.44"))
        # supply charge ext5 1.94293E-14, sch5 1.42957E-14 and kit5 1.37945E-14 C, times 1.8 V
        self.assertEqual(self.row(table, "supply energy, dmux4 CLK and D0 rise / mux4_1 A0 rise (output rise), "
                                         "0.1 ns, 5 fF"),
                         ("34.97", "25.73", "24.83", "1.41", "1.04"))
        self.assertEqual(self.row(table, "input energy, dmux4 CLK rise, 0.1 ns, 5 fF"),
                         ("4.27", "2.75", "-", "-", "-"))
        # a negative energy gets no ratio
        self.assertEqual(self.row(table, "inv_1 supply energy, A rise (Y fall), 0.1 ns, 2 fF"),
                         ("-1.07", "-2.11", "-2.11", "-", "-"))
        self.assertIn("296.2 uA at VGS = 1.8 V, 53.6 uA at VGS = 1 V", table)
        self.assertEqual(len(re.findall(r" ps +(\d|-)", table)), 43)
        self.assertEqual(len(re.findall(r" fJ +(\d|-)", table)), 58)
        self.assertEqual(table.count("kit_deck: omber12t__"), 3)

    def test_worst_of_s0_edges(self):
        label = "mux4_1 S0 to X rise, worst of S0 rise and fall, 0.1 ns, 5 fF"
        # S0 falling is the slower in good.out, 240.34 ps against 160.49 ps
        self.assertEqual(self.row(self.passes(), label)[2], "240.34")
        self.edit("tag=kit5 name=s0_rise_x_rise_delay value=1.60489E-10",
                  "tag=kit5 name=s0_rise_x_rise_delay value=3E-10")
        self.assertEqual(self.row(self.passes(), label)[2], "300.00")

    def test_worst_of_gate_falls(self):
        label = "latch supply energy, GATE fall, worst of Q low and high, 0.1 ns, 2 fF"
        # from 5 ns 7.84814 fC, from 11 ns 7.34049 fC
        self.assertEqual(self.row(self.passes(), label)[0], "14.13")
        self.edit("cell=latch tag=ext2 from=11e-9 value=-7.34049E-15",
                  "cell=latch tag=ext2 from=11e-9 value=-9E-15")
        self.assertEqual(self.row(self.passes(), label)[0], "16.20")

    def test_missing_figure(self):
        self.edit("kit_deck: figure tag=kit10 name=gate_q_fall_delay value=2.31437E-10\n", "")
        self.fails("no gate_q_fall_delay of kit10")
        self.setUp()
        self.edit("kit_deck: figure tag=kit5 name=s0_fall_x_rise_delay value=2.40343E-10\n", "")
        self.fails("no s0_fall_x_rise_delay of kit5")

    def test_failed_meas(self):
        self.edit("name=inv_rise_delay value=7.78472E-11", "name=inv_rise_delay value=")
        self.fails("no value, so the meas failed")
        self.setUp()
        self.edit("cell=mux tag=kit5 from=9e-9 value=-7.98752E-16", "cell=mux tag=kit5 from=9e-9 value=")
        self.fails("no value, so the meas failed")

    def test_garbled_value(self):
        self.edit("name=inv_rise_delay value=7.78472E-11", "name=inv_rise_delay value=7.78x-11")
        self.fails("'7.78x-11' is not a number")
        self.setUp()
        self.edit("tag=ext5 name=CLK value=2.37297E-15", "tag=ext5 name=CLK value=2.37297F-15")
        self.fails("'2.37297F-15' is not a number")

    def test_not_finite(self):
        self.edit("name=inv_rise_delay value=7.78472E-11", "name=inv_rise_delay value=nan")
        self.fails("'nan' is not a finite number")
        self.setUp()
        self.edit("cell=mux tag=ext5 from=3e-9 value=-1.51687E-14", "cell=mux tag=ext5 from=3e-9 value=-inf")
        self.fails("'-inf' is not a finite number")

    def test_garbled_line(self):
        self.edit("name=inv_rise_delay value=7.78472E-11", "name=inv_rise_delay value 7.78472E-11")
        self.fails("cannot read")
        self.setUp()
        self.edit("kit_deck: charge cell=mux tag=ext5 from=3e-9", "kit_deck: charges cell=mux tag=ext5 from=3e-9")
        self.fails("cannot read")

    def test_extra_field(self):
        self.edit("name=inv_rise_delay value=7.78472E-11", "name=inv_rise_delay value=7.78472E-11 unit=s")
        self.fails("fields are tag, name, value, unit")
        self.setUp()
        self.edit("cell=mux tag=ext5 from=3e-9 value", "cell=mux tag=ext5 at=3e-9 value")
        self.fails("fields are cell, tag, at, value, expected cell, tag, from, value")

    def test_ngspice_error(self):
        self.edit("No. of Data Rows : 5355", "Error: measure  result  when(WHEN) : out of interval")
        self.fails("ngspice reported")

    def test_no_end_line(self):
        self.edit("kit_deck: end\n", "")
        self.fails("no 'kit_deck: end' line")

    def test_result_after_end(self):
        self.edit("kit_deck: end\n", "kit_deck: end\nkit_deck: drive vgs=1.8 current=0.000296153\n")
        self.fails("result after the end line")

    def test_given_twice(self):
        line = "kit_deck: figure tag=ext2 name=inv_fall_delay value=4.29477E-11\n"
        self.edit(line, line + line)
        self.fails("inv_fall_delay of ext2 given twice")
        self.setUp()
        line = "kit_deck: charge cell=mux tag=ext5 from=3e-9 value=-1.51687E-14\n"
        self.edit(line, line + line)
        self.fails("charge of mux ext5 from 3 ns given twice")
        self.setUp()
        line = "kit_deck: pin cell=mux tag=ext5 name=CLK value=2.37297E-15\n"
        self.edit(line, line + line)
        self.fails("charge into CLK of mux ext5 given twice")
        self.setUp()
        line = "kit_deck: level cell=mux tag=kit5 at=6.9e-9 y=1.8\n"
        self.edit(line, line + line)
        self.fails("level of mux kit5 at 6.9e-09 s given twice")

    def test_unknown_tag_and_figure(self):
        self.edit("tag=ext2 name=inv_fall_delay", "tag=ext5 name=inv_fall_delay")
        self.fails("unknown tag ext5")
        self.setUp()
        self.edit("tag=ext2 name=inv_fall_delay", "tag=ext2 name=inv_fall_slew")
        self.fails("unknown figure inv_fall_slew")
        self.setUp()
        # a figure of our dmux4 on the kit's mux4_1
        self.edit("tag=kit5 name=a0_x_rise_delay", "tag=kit5 name=clk_y_rise_delay")
        self.fails("clk_y_rise_delay is not a figure of kit5")

    def test_unknown_cell_and_pin(self):
        self.edit("kit_deck: charge cell=mux tag=ext5 from=3e-9", "kit_deck: charge cell=nand tag=ext5 from=3e-9")
        self.fails("unknown cell nand")
        self.setUp()
        self.edit("kit_deck: charge cell=mux tag=ext5 from=3e-9", "kit_deck: charge cell=inv tag=ext5 from=3e-9")
        self.fails("unknown tag ext5 of inv")
        self.setUp()
        self.edit("pin cell=mux tag=ext5 name=CLK", "pin cell=mux tag=ext5 name=S0")
        self.fails("no input charge of S0 is expected from mux ext5")
        self.setUp()
        self.edit("cell=mux tag=ext5 from=3e-9", "cell=mux tag=ext5 from=2e-9")
        self.fails("no charge window starts at 2e-09 s")

    def test_delay_limits(self):
        line = "tag=kit2 name=d_q_rise_delay value=2.56896E-10"
        for value, ok in (("1.799e-09", True), ("1.8e-09", False), ("1e-15", True), ("0", False),
                          ("-2.5689E-10", False)):
            with self.subTest(value=value):
                self.setUp()
                self.edit(line, f"tag=kit2 name=d_q_rise_delay value={value}")
                if ok:
                    self.passes()
                else:
                    self.fails("outside 0 to 1.8e-09 s")

    def test_charge_given_back(self):
        # CLK rising with D low gives 1.86 fC back; 5 fC is the limit
        line = "cell=mux tag=ext5 from=5e-9 value=1.85966E-15"
        for value, ok in (("4.99e-15", True), ("5.01e-15", False)):
            with self.subTest(value=value):
                self.setUp()
                self.edit(line, f"cell=mux tag=ext5 from=5e-9 value={value}")
                if ok:
                    self.passes()
                else:
                    self.fails("ext5 from 5 ns gives 5.01 fC back to the supply, more than 5 fC")

    def test_charge_while_an_output_rises(self):
        # D rising on the kit's transparent latch, Q rising
        line = "cell=latch tag=kit2 from=1e-9 value=-1.59357E-14"
        for value, ok in (("-1e-21", True), ("0", False), ("1e-21", False)):
            with self.subTest(value=value):
                self.setUp()
                self.edit(line, f"cell=latch tag=kit2 from=1e-9 value={value}")
                if ok:
                    self.passes()
                else:
                    self.fails("latch kit2 from 1 ns draws")

    def test_charge_ceiling(self):
        # Y rising from 1 ns: 5 fF times 1.8 V plus 50 fC; precharge from 3 ns, no output rising: 50 fC
        good = {"1e-9": "-1.94293E-14", "3e-9": "-1.51687E-14"}
        for start, value, message in (("1e-9", "-5.899e-14", None),
                                      ("1e-9", "-5.901e-14", "draws 59.01 fC, more than 59 fC"),
                                      ("3e-9", "-4.999e-14", None),
                                      ("3e-9", "-5.001e-14", "draws 50.01 fC, more than 50 fC")):
            with self.subTest(start=start, value=value):
                self.setUp()
                self.edit(f"cell=mux tag=ext5 from={start} value={good[start]}",
                          f"cell=mux tag=ext5 from={start} value={value}")
                if message is None:
                    self.passes()
                else:
                    self.fails(message)

    def test_pin_charge_limits(self):
        line = "tag=kit5 name=S0 value=5.17245E-15"
        for value, ok in (("1e-21", True), ("0", False), ("-5.17245E-15", False), ("4.999e-14", True),
                          ("5.001e-14", False)):
            with self.subTest(value=value):
                self.setUp()
                self.edit(line, f"tag=kit5 name=S0 value={value}")
                if ok:
                    self.passes()
                else:
                    self.fails("outside 0 to 50 fC")

    def test_missing_charges(self):
        self.edit("kit_deck: charge cell=mux tag=kit5 from=9e-9 value=-7.98752E-16\n", "")
        self.fails("no charge of mux kit5 from 9 ns")
        self.setUp()
        self.edit("kit_deck: pin cell=mux tag=kit5 name=S0 value=5.17245E-15\n", "")
        self.fails("no charge into S0 of mux kit5")

    def test_level_limits(self):
        # 10% of 1.8 V is 0.18 V, from either rail
        low = "kit_deck: level cell=latch tag=sch10 at=8.9e-9 q=7.44731E-09 qn=1.8"
        for q, qn, ok in (("0.1799", "1.8", True), ("0.1801", "1.8", False),
                          ("7.44731E-09", "1.6201", True), ("7.44731E-09", "1.6199", False)):
            with self.subTest(q=q, qn=qn):
                self.setUp()
                self.edit(low, f"kit_deck: level cell=latch tag=sch10 at=8.9e-9 q={q} qn={qn}")
                if ok:
                    self.passes()
                else:
                    self.fails("more than 10% of VDD from")

    def test_output_that_did_not_hold(self):
        # the latch of kit10 following D while GATE is low
        self.edit("kit_deck: level cell=latch tag=kit10 at=8.9e-9 q=5.07807E-09 qn=1.8",
                  "kit_deck: level cell=latch tag=kit10 at=8.9e-9 q=1.8 qn=5.07807E-09")
        self.fails("q of latch kit10 is 1.8 V at 8.9e-09 s")

    def test_mux_levels_of_each_side(self):
        # at 6.9 ns our Y is low (CLK high, D0 low) and the kit's X high (S0 onto A1)
        self.edit("level cell=mux tag=ext5 at=6.9e-9 y=1.2758E-06", "level cell=mux tag=ext5 at=6.9e-9 y=1.8")
        self.fails("y of mux ext5 is 1.8 V at 6.9e-09 s")
        self.setUp()
        self.edit("level cell=mux tag=kit5 at=6.9e-9 y=1.8", "level cell=mux tag=kit5 at=6.9e-9 y=1.2758E-06")
        self.fails("y of mux kit5 is 1.276e-06 V at 6.9e-09 s")

    def test_missing_level(self):
        self.edit("kit_deck: level cell=latch tag=ext10 at=17e-9 q=7.42549E-09 qn=1.8\n", "")
        self.fails("no level of latch ext10 at 1.7e-08 s")
        self.setUp()
        self.edit("level cell=mux tag=ext10 at=17e-9 y=1.8", "level cell=mux tag=ext10 at=17e-9")
        self.fails("fields are cell, tag, at, expected cell, tag, at, y")

    def test_level_at_unknown_time(self):
        self.edit("cell=latch tag=ext10 at=17e-9", "cell=latch tag=ext10 at=16e-9")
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
        self.assertIn(".subckt mux_kit A0 A1 A2 A3 S0 S1 X VPWR VGND\n"
                      "xkit A0 A1 A2 A3 S0 S1 VGND VGND VPWR VPWR X kit__sky130_fd_sc_hd__mux4_1\n", cells)
        self.assertIn(".subckt mux_schematic CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND\n"
                      "xschematic CLK D0 D1 D2 D3 S0 S0_N S1 S1_N Y VPWR VGND schematic__omber12t__dmux4_1\n",
                      cells)
        # the continuation is joined, and the buffer before the kit's inverter is left out
        self.assertIn("X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", cells)
        self.assertNotIn("buf_1", cells)
        self.assertEqual(cells.count(".subckt"), 18)

    def test_replayed_run_passes(self):
        result = self.run_deck(CASES / "replay.sh", {"KIT_DECK_REPLAY": str(GOOD)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("kit_deck: 120 figures and 204 charges in", result.stdout)
        self.assertTrue((self.work / "kit_deck.out").is_file())

    def test_no_ngspice(self):
        self.fails("nokit-ngspice is not on PATH", "nokit-ngspice")

    def test_missing_netlist(self):
        (self.ours / "omber12t__cfglatch_1.spice").unlink()
        self.fails("cannot read the netlist of omber12t__cfglatch_1")

    def test_missing_dmux4_netlist(self):
        (self.ours / "omber12t__dmux4_1.spice").unlink()
        self.fails("cannot read the netlist of omber12t__dmux4_1")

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

    def test_kit_mux_on_our_pins(self):
        # the kit's mux4_1 is wired by its own pin names, never by those of our dmux4
        self.edit(self.kit, "A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X", "A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X S0_N")
        self.fails("port S0_N of sky130_fd_sc_hd__mux4_1 is neither a pin of mux nor VPB or VNB")
        self.setUp()
        self.edit(self.kit, "A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X", "A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR Y")
        self.fails("sky130_fd_sc_hd__mux4_1 has no port X")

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

#!/usr/bin/env python3
"""Tests of scripts/check_connectivity.py."""

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_connectivity.py"
CASES = ROOT / "tests" / "cases" / "connectivity"
TILE = ROOT / "tile" / "omber12t_tile.v"
PREFIX = "check_connectivity: "

LOOP_RULE = "footerless loop with no clocked cell"
DATA_RULE = "it must come straight from a domino output or a declared tile input"

spec = importlib.util.spec_from_file_location("check_connectivity", SCRIPT)
check_connectivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_connectivity)


def run(netlist, domino=None):
    command = [sys.executable, str(SCRIPT), "--netlist", str(netlist)]
    if domino is not None:
        command += ["--domino", str(domino)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


class Connectivity(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)

    def assert_pass(self, result, summary):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        self.assertEqual(len(result.stdout.splitlines()), 1, result.stdout)
        self.assertIn(summary, result.stdout)

    def assert_fail(self, result, *messages):
        """Exit 1 with exactly these messages, one a line, in this order."""
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(result.stderr.splitlines(), [PREFIX + message for message in messages])

    def variant(self, case, old, new, name=None, domino=None):
        """A case netlist with one text changed, beside its own declaration."""
        text = (CASES / f"{case}.v").read_text()
        self.assertIn(old, text)
        path = self.root / f"{name or case}.v"
        path.write_text(text.replace(old, new, 1))
        declaration = (CASES / f"{case}.domino").read_text() if domino is None else domino
        path.with_suffix(".domino").write_text(declaration)
        return path

    # Netlists that pass

    def test_tile_passes(self):
        self.assert_pass(run(TILE), "omber12t_tile passes: 60 instances, 2 footerless domino cells, "
                                    "8 domino data pins, 8 declared inputs")

    def test_tile_declaration_beside_the_netlist(self):
        self.assertTrue(TILE.with_suffix(".domino").is_file())
        self.assert_pass(run(TILE, TILE.with_suffix(".domino")), "omber12t_tile passes")

    def test_chain_of_three_passes(self):
        self.assert_pass(run(CASES / "chain_three.v"), "chain_three passes: 3 instances, 3 footerless domino cells")

    def test_domino_output_straight_to_data_passes(self):
        path = self.variant("inv_before_data", ".D0(first_n)", ".D0(first)", name="straight")
        self.assert_pass(run(path), "inv_before_data passes")

    # Data inputs

    def test_inverter_before_data_pin(self):
        self.assert_fail(run(CASES / "inv_before_data.v"),
                         "mux_b.D0: domino data pin is driven by inverter.Y of omber12t__inv_1, which is domino "
                         f"output mux_a.Y through inverter; {DATA_RULE}")

    def test_two_inverters_before_data_pin(self):
        path = self.variant("inv_before_data", "    omber12t__inv_1 inverter (.A(first), .Y(first_n));\n",
                            "    wire first_p;\n"
                            "    omber12t__inv_1 inverter (.A(first), .Y(first_p));\n"
                            "    omber12t__inv_1 again (.A(first_p), .Y(first_n));\n")
        self.assert_fail(run(path), "mux_b.D0: domino data pin is driven by again.Y of omber12t__inv_1, which is "
                                    f"domino output mux_a.Y through inverter, again; {DATA_RULE}")

    def test_static_input_on_data_pin(self):
        self.assert_fail(run(CASES / "static_input.v"),
                         "mux.D2: domino data pin is driven by tile input enable, which is not declared low "
                         "while CLK is low")

    def test_undeclared_bit_on_data_pin(self):
        self.assert_fail(run(CASES / "undeclared_bit.v"),
                         "mux.D3: domino data pin is driven by tile input data[3], which is not declared low "
                         "while CLK is low")

    def test_every_bit_declared_passes(self):
        declaration = self.root / "bits.domino"
        declaration.write_text("data[0]\ndata[1]\ndata[2]\ndata[3]\n")
        self.assert_pass(run(CASES / "undeclared_bit.v", declaration), "undeclared_bit passes")

    def test_latch_output_on_data_pin(self):
        path = self.variant("inverted_to_latch", ".D0(data[0])", ".D0(q)", name="latch_on_data")
        self.assert_fail(run(path), "mux.D0: domino data pin is driven by latch.Q of omber12t__cfglatch_1; "
                                    f"{DATA_RULE}",
                         "latch.D: omber12t__cfglatch_1 address or configuration pin is reached by domino output "
                         "mux.Y through inverter",
                         f"mux: {LOOP_RULE}: mux.Y drives inverter.A, inverter.Y drives latch.D, latch.Q drives mux.D0")

    def test_data_pin_not_connected(self):
        path = self.variant("chain_three", ".D3(data[3]),", "", name="open_data")
        self.assert_fail(run(path), "mux_a.D3: domino data pin is not connected")

    def test_data_pin_empty_connection(self):
        path = self.variant("chain_three", ".D3(data[3])", ".D3()", name="empty_data")
        self.assert_fail(run(path), "mux_a.D3: domino data pin is not connected")

    def test_data_pin_on_undriven_net(self):
        path = self.variant("chain_three", ".D3(data[3])", ".D3(floating)", name="undriven_data")
        path.write_text(path.read_text().replace("    wire first;", "    wire floating;\n    wire first;"))
        self.assert_fail(run(path), "mux_a.D3: domino data pin is on net floating, which nothing drives")

    # Domino outputs on configuration pins

    def test_domino_output_on_select(self):
        self.assert_fail(run(CASES / "output_on_select.v"),
                         "mux_b.S0: omber12t__dmux4_1 address or configuration pin is reached by domino output mux_a.Y")

    def test_domino_output_through_inverter_on_latch_data(self):
        self.assert_fail(run(CASES / "inverted_to_latch.v"),
                         "latch.D: omber12t__cfglatch_1 address or configuration pin is reached by domino output "
                         "mux.Y through inverter")

    def test_domino_output_on_latch_gate(self):
        path = self.variant("inverted_to_latch", ".D(out_n), .GATE(word_line)", ".D(word_line), .GATE(out)",
                            name="on_gate")
        self.assert_fail(run(path), "latch.GATE: omber12t__cfglatch_1 address or configuration pin is reached by "
                                    "domino output mux.Y")

    def test_select_from_inverted_select_passes(self):
        path = self.variant("output_on_select", ".S0(first)", ".S0(other_s0)", name="static_select")
        path.write_text(path.read_text().replace("    wire first;", "    wire first;\n    wire other_s0;\n"
                        "    omber12t__inv_1 select_inverter (.A(other_s0_n), .Y(other_s0));"))
        self.assert_pass(run(path), "output_on_select passes")

    # Footerless loops

    def test_loop_of_two(self):
        self.assert_fail(run(CASES / "loop_two.v"),
                         f"mux_a: {LOOP_RULE}: mux_a.Y drives mux_b.D1, mux_b.Y drives mux_a.D0")

    def test_loop_of_three(self):
        self.assert_fail(run(CASES / "loop_three.v"),
                         f"mux_a: {LOOP_RULE}: mux_a.Y drives mux_b.D0, mux_b.Y drives mux_c.D1, "
                         "mux_c.Y drives mux_a.D2")

    def test_loop_of_one(self):
        self.assert_fail(run(CASES / "loop_self.v"), f"mux: {LOOP_RULE}: mux.Y drives mux.D3")

    def test_loop_through_inverter(self):
        self.assert_fail(run(CASES / "loop_inverter.v"),
                         f"mux_b.D0: domino data pin is driven by inverter.Y of omber12t__inv_1, which is domino "
                         f"output mux_a.Y through inverter; {DATA_RULE}",
                         f"mux_a: {LOOP_RULE}: mux_a.Y drives inverter.A, inverter.Y drives mux_b.D0, "
                         "mux_b.Y drives mux_a.D1")

    def test_loop_reported_whatever_the_order(self):
        text = (CASES / "loop_two.v").read_text()
        start = text.index("    omber12t__dmux4_1 mux_a")
        middle = text.index("    omber12t__dmux4_1 mux_b")
        end = text.index("endmodule")
        path = self.root / "reversed.v"
        path.write_text(text[:start] + text[middle:end] + text[start:middle] + text[end:])
        shutil.copy(CASES / "loop_two.domino", path.with_suffix(".domino"))
        self.assert_fail(run(path), f"mux_a: {LOOP_RULE}: mux_a.Y drives mux_b.D1, mux_b.Y drives mux_a.D0")

    def test_two_loops_both_reported(self):
        text = (CASES / "loop_two.v").read_text()
        body = text[text.index("    omber12t__dmux4_1 mux_a"):text.index("endmodule")]
        second = body.replace("mux_a", "mux_c").replace("mux_b", "mux_d").replace("(first)", "(third)") \
            .replace("(out)", "(fourth)")
        path = self.root / "two_loops.v"
        path.write_text(text.replace("    wire first;", "    wire first;\n    wire third;\n    wire fourth;")
                        .replace("endmodule", second + "endmodule"))
        shutil.copy(CASES / "loop_two.domino", path.with_suffix(".domino"))
        self.assert_fail(run(path), f"mux_a: {LOOP_RULE}: mux_a.Y drives mux_b.D1, mux_b.Y drives mux_a.D0",
                         f"mux_c: {LOOP_RULE}: mux_c.Y drives mux_d.D1, mux_d.Y drives mux_c.D0")

    def test_loop_through_clocked_cell_is_broken(self):
        # no clocked cell exists yet, so one is entered in a copy of the table
        cells = dict(check_connectivity.CELLS)
        cells["test_clocked"] = check_connectivity.Cell("clocked", {"A": "input", "CLK": "clock",
                                                                    "Y": "domino_out"})
        text = (CASES / "loop_two.v").read_text().replace("    wire first;", "    wire first;\n    wire held;")
        text = text.replace(".D1(first)", ".D1(held)").replace(
            "endmodule", "    test_clocked foot (.A(first), .CLK(clk), .Y(held));\nendmodule")
        original = check_connectivity.CELLS
        check_connectivity.CELLS = cells
        self.addCleanup(setattr, check_connectivity, "CELLS", original)
        netlist = check_connectivity.Parser(text).module()
        graph = check_connectivity.Graph(netlist)
        self.assertEqual(check_connectivity.footerless_loops(graph), [])

        cells["test_clocked"] = check_connectivity.Cell("static", cells["test_clocked"].pins)
        self.assertEqual(check_connectivity.footerless_loops(check_connectivity.Graph(netlist)),
                         [f"mux_a: {LOOP_RULE}: mux_a.Y drives foot.A, foot.Y drives mux_b.D1, "
                          "mux_b.Y drives mux_a.D0"])

    # Netlists that cannot be read

    def test_garbled(self):
        self.assert_fail(run(CASES / "garbled.v"),
                         f"{CASES / 'garbled.v'}: line 6: expected ',' or ')', found ';'")

    def test_missing_netlist(self):
        missing = self.root / "nokit.v"
        self.assert_fail(run(missing), f"{missing}: cannot read it (No such file or directory)")

    def test_unknown_cell(self):
        self.assert_fail(run(CASES / "unknown_cell.v"),
                         f"{CASES / 'unknown_cell.v'}: line 8: unknown cell 'omber12t__nand2_1'")

    def test_unknown_pin(self):
        self.assert_fail(run(CASES / "unknown_pin.v"),
                         f"{CASES / 'unknown_pin.v'}: line 14: cell omber12t__dmux4_1 has no pin 'S2' (instance mux)")

    def unreadable(self, old, new, message):
        path = self.variant("chain_three", old, new, name="unreadable")
        self.assert_fail(run(path), f"{path}: {message}")

    def test_part_select(self):
        self.unreadable(".D0(data[0])", ".D0(data[1:0])", "line 14: expected ']' (part selects are not read), found ':'")

    def test_bus_on_a_pin(self):
        self.unreadable(".D0(data[0])", ".D0(data)", "line 14: 'data' is 10 bits wide, a pin takes one")

    def test_bit_outside_declaration(self):
        self.unreadable(".D0(data[0])", ".D0(data[10])", "line 14: 'data[10]' is outside its declaration")

    def test_bit_of_a_scalar(self):
        self.unreadable(".CLK(clk)", ".CLK(clk[0])", "line 13: 'clk[0]' is outside its declaration")

    def test_undeclared_net(self):
        self.unreadable(".D0(data[0])", ".D0(dta[0])", "line 14: net 'dta' is not declared")

    def test_constant_on_a_pin(self):
        self.unreadable(".D0(data[0])", ".D0(1'b0)", "line 14: expected a net, found '1'")

    def test_positional_connection(self):
        self.unreadable("omber12t__dmux4_1 mux_a (.CLK(clk),", "omber12t__dmux4_1 mux_a (clk,",
                        "line 13: expected '.PIN(net)' (only named connections are read), found 'clk'")

    def test_parameters(self):
        self.unreadable("omber12t__dmux4_1 mux_a (", "omber12t__dmux4_1 #(1) mux_a (", "line 13: unexpected character '#'")

    def test_pin_twice(self):
        self.unreadable(".D0(data[0])", ".D0(data[0]), .D0(data[0])",
                        "line 14: pin D0 of mux_a is connected twice")

    def test_instance_twice(self):
        self.unreadable("mux_b", "mux_a", "line 17: instance 'mux_a' is declared twice")

    def test_wire_twice(self):
        self.unreadable("    wire second;", "    wire first;", "line 11: 'first' is declared twice")

    def test_assign(self):
        self.unreadable("    wire second;", "    wire second;\n    assign second = first;",
                        "line 12: 'assign' is not read here")

    def test_non_ansi_ports(self):
        self.unreadable("    input        clk,", "    clk,", "line 4: port 'clk' has no direction "
                                                           "(only ANSI port lists are read)")

    def test_second_module(self):
        self.unreadable("endmodule\n", "endmodule\nmodule other ();\nendmodule\n",
                        "line 26: 'module' after endmodule (one module a file)")

    def test_no_endmodule(self):
        self.unreadable("endmodule\n", "", "line 24: expected 'wire', an instance or 'endmodule', found 'end of file'")

    def test_unclosed_comment(self):
        self.unreadable("    wire second;", "    wire second; /* left open", "line 11: comment is not closed")

    def test_empty_netlist(self):
        path = self.root / "empty.v"
        path.write_text("// nothing but a comment\n")
        path.with_suffix(".domino").write_text("")
        self.assert_fail(run(path), f"{path}: holds no module")

    def test_not_utf8(self):
        path = self.root / "bytes.v"
        path.write_bytes(b"module bytes (\xff);\nendmodule\n")
        path.with_suffix(".domino").write_text("")
        result = run(path)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, rf"^{re.escape(PREFIX)}{re.escape(str(path))}: cannot read it \(.*utf-8.*\)\n$")

    # Netlists that are read but not whole

    def test_two_drivers(self):
        path = self.variant("chain_three", ".Y(second)", ".Y(first)", name="two_drivers")
        self.assert_fail(run(path), "net first has 2 drivers: mux_a.Y, mux_b.Y")

    def test_input_port_driven_again(self):
        path = self.variant("chain_three", ".Y(first)", ".Y(data[0])", name="port_driven")
        self.assert_fail(run(path), "net data[0] has 2 drivers: tile port data[0], mux_a.Y")

    def test_select_not_connected(self):
        path = self.variant("chain_three", ".S1_N(select_n[1]),", "", name="open_select")
        self.assert_fail(run(path), "mux_a.S1_N: input pin is not connected")

    def test_select_on_undriven_net(self):
        path = self.variant("chain_three", ".S0(select[0])", ".S0(second)", name="undriven_select")
        path.write_text(path.read_text().replace(".Y(second)", ".Y()"))
        self.assert_fail(run(path), "mux_a.S0: input pin is on net second, which nothing drives")

    # Declarations

    def declared(self, text):
        path = self.root / "declared.domino"
        path.write_text(text)
        return run(CASES / "chain_three.v", path), path

    def test_declaration_missing(self):
        path = self.root / "undeclared.v"
        shutil.copy(CASES / "chain_three.v", path)
        self.assert_fail(run(path), f"{path.with_suffix('.domino')}: cannot read it (No such file or directory)")

    def test_declaration_of_unknown_port(self):
        result, path = self.declared("data\nnodata\n")
        self.assert_fail(result, f"{path}: line 2: chain_three has no port 'nodata'")

    def test_declaration_of_unknown_bit(self):
        result, path = self.declared("data[10]\n")
        self.assert_fail(result, f"{path}: line 1: chain_three has no port 'data[10]'")

    def test_declaration_of_an_output(self):
        result, path = self.declared("data\nout\n")
        self.assert_fail(result, f"{path}: line 2: 'out' is an output, not an input")

    def test_declaration_twice(self):
        result, path = self.declared("data\ndata[3]\n")
        self.assert_fail(result, f"{path}: line 2: 'data[3]' is declared twice")

    def test_declaration_garbled(self):
        result, path = self.declared("data clk\n")
        self.assert_fail(result, f"{path}: line 1: 'data clk' is not a port or a port bit")

    def test_declaration_with_comments_passes(self):
        result, _ = self.declared("# low while CLK is low\n\ndata  # every bit\n")
        self.assert_pass(result, "chain_three passes")

    def test_empty_declaration(self):
        result, _ = self.declared("# none\n")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(len(result.stderr.splitlines()), 10, result.stderr)
        self.assertIn("mux_a.D0: domino data pin is driven by tile input data[0]", result.stderr)

    # The table against the cells

    def test_table_matches_cell_netlists(self):
        directions = {"I": ("clock", "domino_in", "config", "input"), "O": ("domino_out", "output"),
                      "B": ("supply",)}
        cells = re.findall(r'"(omber12t__\w+)"', (ROOT / "signoff" / "omber12t.toml").read_text().split("[[", 1)[0])
        self.assertTrue(cells)
        for cell in cells:
            with self.subTest(cell=cell):
                self.assertIn(cell, check_connectivity.CELLS)
                family = re.fullmatch(r"omber12t__(\w+)_\d+", cell).group(1)
                netlist = (ROOT / "cells" / f"{family}.sp").read_text()
                ports = re.search(r"^\.subckt \w+ (.*)$", netlist, re.MULTILINE).group(1).split()
                table = check_connectivity.CELLS[cell]
                self.assertIn(table.kind, check_connectivity.KINDS)
                self.assertEqual(set(table.pins), set(ports))
                self.assertEqual({table.pins["VPWR"], table.pins["VGND"]}, {"supply"})
                info = re.search(r"^\*\.PININFO (.*)$", netlist, re.MULTILINE)
                for entry in info.group(1).split() if info else []:
                    pin, code = entry.split(":")
                    self.assertIn(table.pins[pin], directions[code], pin)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of scripts/liberty.py."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"

sys.path.insert(0, str(ROOT / "scripts"))
import liberty


class WellFormed(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.library = liberty.read_library(CASES / "good.lib")

    def test_library(self):
        library = self.library
        self.assertEqual((library.kind, library.args, library.line), ("library", ["good"], 2))
        self.assertEqual(library.attributes, {"time_unit": ("1ns", 3)})
        self.assertEqual(library.complex, {"capacitive_load_unit": [["1", "pf"]]})
        self.assertEqual([group.kind for group in library.groups], ["lu_table_template", "cell"])
        self.assertEqual(library.notes, ["/* Well-formed case for tests/test_liberty.py */", "/* before the cell */"])

    def test_template(self):
        template = self.library.children("lu_table_template")[0]
        self.assertEqual(template.name(), "delay_2x2")
        self.assertEqual(template.title(), "lu_table_template (delay_2x2)")
        self.assertEqual(template.attribute("variable_2"), "total_output_net_capacitance")
        self.assertEqual(template.complex, {"index_1": [["0.01, 0.1"]], "index_2": [["0.001, 0.01"]]})

    def test_nested_groups(self):
        cell = self.library.children("cell")[0]
        self.assertEqual((cell.name(), cell.line), ("good_inv", 12))
        self.assertEqual(cell.notes, ["/* before the cell */"])
        self.assertEqual([(pin.name(), pin.line) for pin in cell.children("pin")], [("A", 14), ("Y", 19)])
        output = cell.children("pin")[1]
        self.assertEqual(output.attribute("function"), "!A")
        timing = output.children("timing")[0]
        self.assertEqual((timing.args, timing.line, timing.attribute("related_pin")), ([], 22, "A"))
        table = timing.children("cell_rise")[0]
        self.assertEqual((table.name(), table.line), ("delay_2x2", 24))
        self.assertEqual(table.groups, [])

    def test_quoted_list_with_continuation(self):
        table = self.library.children("cell")[0].children("pin")[1].children("timing")[0].children("cell_rise")[0]
        self.assertEqual(table.complex, {"values": [["0.020, 0.030", "0.050, 0.060"]]})

    def test_comments(self):
        pins = self.library.children("cell")[0].children("pin")
        self.assertEqual(pins[0].notes, ["/* inside the pin */"])
        self.assertEqual(pins[0].attributes, {"direction": ("input", 16), "capacitance": ("0.0025", 17)})
        self.assertEqual(pins[1].notes, ["/* closing the pin */"])

    def test_missing_attribute(self):
        self.assertIsNone(self.library.attribute("voltage_unit"))
        self.assertEqual(self.library.children("pin"), [])


class Garbled(unittest.TestCase):
    def assert_fails(self, name, message):
        path = CASES / name
        with self.assertRaises(liberty.LibertyError) as caught:
            liberty.read_library(path)
        self.assertEqual(str(caught.exception), f"{path}: garbled Liberty at {message}")

    def test_missing_closing_brace(self):
        self.assert_fails("unclosed.lib", "end of file (line 8), group library (unclosed) from line 1 is not closed")

    def test_file_ends_inside_a_statement(self):
        self.assert_fails("ends_inside_statement.lib", "end of file (line 6), the file ends inside a statement")

    def test_unterminated_string(self):
        self.assert_fails("unterminated_string.lib", "line 4, an unterminated string")

    def test_string_across_lines(self):
        self.assert_fails("string_across_lines.lib", "line 4, an unterminated string")

    def test_unterminated_comment(self):
        self.assert_fails("unterminated_comment.lib", "line 3, an unterminated comment")

    def test_stray_token(self):
        self.assert_fails("stray_token.lib", "line 4, expected an attribute or group name, found ';'")

    def test_stray_character(self):
        self.assert_fails("stray_character.lib", "line 4, a stray '\\\\'")

    def test_empty_file(self):
        self.assert_fails("empty.lib", "end of file (line 1), the file is empty")

    def test_comments_only(self):
        self.assert_fails("comments_only.lib", "end of file (line 3), the file is empty")

    def test_missing_semicolon(self):
        self.assert_fails("missing_semicolon.lib", "line 4, unexpected ':' in the value of area")

    def test_no_value(self):
        self.assert_fails("no_value.lib", "line 3, area needs one value, found 0")

    def test_two_values(self):
        self.assert_fails("two_values.lib", "line 3, area needs one value, found 2")

    def test_repeated_attribute(self):
        self.assert_fails("repeated_attribute.lib", "line 5, area repeats line 3")

    def test_trailing_comma(self):
        self.assert_fails("trailing_comma.lib", "line 2, a trailing comma in the arguments of capacitive_load_unit")

    def test_missing_comma(self):
        self.assert_fails("missing_comma.lib", "line 2, unexpected 'pf' in the arguments of capacitive_load_unit")

    def test_text_after_library(self):
        self.assert_fails("text_after_library.lib", "line 4, text after the end of the library group")

    def test_no_library(self):
        self.assert_fails("no_library.lib", "line 2, the file does not start with a library group")

    def nested(self, depth):
        return "library (deep) {\n" + "g () {\n" * (depth - 1) + "}\n" * (depth - 1) + "}\n"

    def test_nesting_at_limit(self):
        group = liberty.parse_library(self.nested(liberty.MAX_DEPTH), "deep.lib")
        for _ in range(liberty.MAX_DEPTH - 1):
            group = group.groups[0]
        self.assertEqual((group.kind, group.line, group.groups), ("g", liberty.MAX_DEPTH, []))

    def test_nesting_past_limit(self):
        for depth in (liberty.MAX_DEPTH + 1, 5000):
            with self.subTest(depth=depth), self.assertRaises(liberty.LibertyError) as caught:
                liberty.parse_library(self.nested(depth), "deep.lib")
            self.assertEqual(str(caught.exception), f"deep.lib: garbled Liberty at line {liberty.MAX_DEPTH + 1}, "
                                                    f"groups nested deeper than {liberty.MAX_DEPTH} levels")


class Unreadable(unittest.TestCase):
    def test_missing_file(self):
        path = CASES / "nokit.lib"
        with self.assertRaisesRegex(liberty.LibertyError, f"^{re.escape(str(path))}: cannot be read"):
            liberty.read_library(path)

    def test_not_utf8(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "latin1.lib"
            path.write_bytes(b"library (caf\xe9) {\n}\n")
            with self.assertRaisesRegex(liberty.LibertyError, f"^{re.escape(str(path))}: cannot be read"):
                liberty.read_library(path)


class Scripts(unittest.TestCase):
    def test_scripts_find_the_reader_from_another_folder(self):
        for script in ("check_figures.py", "kit_compare.py", "bench_values.py", "chain_timing.py"):
            with self.subTest(script=script), tempfile.TemporaryDirectory() as folder:
                result = subprocess.run([sys.executable, str(ROOT / "scripts" / script), "--help"], cwd=folder,
                                        capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn("usage:", result.stdout)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of scripts/check_corners.py."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS.parent / "scripts" / "check_corners.py"
CASES = TESTS / "cases" / "corners"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# good.csv holds the corners, read_latch and part of the drive_pfet rows of
# spec/values.csv from 'signoff run signoff/omber12t.toml --only spec' on branch benches.
GOOD = (CASES / "good.csv").read_text()


def changed(text, *edits):
    """good.csv with some values replaced; each edit is (row, where, new value)."""
    lines = text.splitlines(keepends=True)
    for row, where, value in edits:
        prefix = f"{row},{where},"
        matches = [number for number, line in enumerate(lines) if line.startswith(prefix)]
        if len(matches) != 1:
            raise AssertionError(f"{prefix} is on {len(matches)} lines of good.csv")
        fields = lines[matches[0]].rstrip("\n").split(",")
        fields[2] = value
        lines[matches[0]] = ",".join(fields) + "\n"
    return "".join(lines)


class CheckCorners(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)

    def run_check(self, path):
        return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                              capture_output=True, text=True, timeout=60)

    def run_text(self, text, name="values.csv"):
        path = self.root / name
        path.write_text(text)
        return self.run_check(path)

    def assert_pass(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), len(CORNERS), result.stdout)
        for corner, line in zip(CORNERS, lines):
            self.assertTrue(line.startswith(f"check_corners: {corner} at -40/25/100/125 C: "), line)
            self.assertTrue(line.endswith(": ok"), line)

    def assert_wrong(self, result, message, corners):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), len(CORNERS), result.stdout)
        for corner, line in zip(CORNERS, lines):
            verdict = "wrong" if corner in corners else "ok"
            self.assertTrue(line.endswith(f": {verdict}"), line)

    def assert_fail(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    # Tables as signoff writes them

    def test_good_table(self):
        result = self.run_check(CASES / "good.csv")
        self.assert_pass(result)
        self.assertIn("sf at -40/25/100/125 C: nfet_01v8 563.847/515.179/466.519/452.05 uA/um, "
                      "n/p 3.90313/3.25006/2.68268/2.52939", result.stdout)

    def test_sf_and_fs_swapped(self):
        result = self.run_check(CASES / "sf_fs_swapped.csv")
        self.assert_wrong(result, "n/p at 25 C is 2.12106 at sf, not above 3.25006 at fs", ("sf", "fs"))
        self.assertIn("n/p at 25 C is 3.25006 at fs, not below 2.12106 at sf", result.stderr)
        self.assertIn("nfet_01v8 at 25 C is 438.894 uA/um at sf, not above 515.179 at fs", result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 12, result.stderr)

    def test_line_order_does_not_matter(self):
        header, *rows = GOOD.splitlines(keepends=True)
        forward = self.run_text(GOOD, "forward.csv")
        backward = self.run_text(header + "".join(reversed(rows)), "backward.csv")
        self.assert_pass(forward)
        self.assertEqual(forward.stdout, backward.stdout)

    def test_other_corners_left_out(self):
        extra = ("drive_nfet,ss_cold temp=0,300.0,uA/um,layout\n"
                 "drive_ratio,ss_cold temp=0,9.0,-,layout\n")
        self.assert_pass(self.run_text(GOOD + extra))

    # One step either side of each order, at the last printed digit

    def test_sf_ratio_against_ff(self):
        where = "ff temp=25"
        self.assert_pass(self.run_text(changed(GOOD, ("drive_ratio", where, "3.25005"))))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_ratio", where, "3.25006"))),
                          "n/p at 25 C is 3.25006 at sf, not above 3.25006 at ff", ("sf", "ff"))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_ratio", where, "3.25007"))),
                          "n/p at 25 C is 3.25006 at sf, not above 3.25007 at ff", ("sf", "ff"))

    def test_sf_ratio_two_rivals_both_orders(self):
        rivals = ("drive_ratio", "ff temp=25"), ("drive_ratio", "tt temp=25")
        for first, second in (rivals, rivals[::-1]):
            with self.subTest(higher=first[1]):
                self.assert_pass(self.run_text(changed(GOOD, (*first, "3.25005"), (*second, "3.25004"))))
                result = self.run_text(changed(GOOD, (*first, "3.25007"), (*second, "3.25005")))
                corner = first[1].split()[0]
                self.assert_wrong(result, f"not above 3.25007 at {corner}", ("sf", corner))
                self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    def test_fs_ratio_against_ss(self):
        where = "ss temp=125"
        self.assert_pass(self.run_text(changed(GOOD, ("drive_ratio", where, "1.7317"))))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_ratio", where, "1.73169"))),
                          "n/p at 125 C is 1.73169 at fs, not below 1.73169 at ss", ("fs", "ss"))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_ratio", where, "1.73168"))),
                          "n/p at 125 C is 1.73169 at fs, not below 1.73168 at ss", ("fs", "ss"))

    def test_fs_ratio_two_rivals_both_orders(self):
        rivals = ("drive_ratio", "ss temp=125"), ("drive_ratio", "tt temp=125")
        for first, second in (rivals, rivals[::-1]):
            with self.subTest(lower=first[1]):
                self.assert_pass(self.run_text(changed(GOOD, (*first, "1.7317"), (*second, "1.73171"))))
                result = self.run_text(changed(GOOD, (*first, "1.73168"), (*second, "1.7317")))
                corner = first[1].split()[0]
                self.assert_wrong(result, f"not below 1.73168 at {corner}", ("fs", corner))
                self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    def test_nfet_sf_against_ss(self):
        where = "ss temp=25"
        self.assert_pass(self.run_text(changed(GOOD, ("drive_nfet", where, "515.178"))))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_nfet", where, "515.179"))),
                          "nfet_01v8 at 25 C is 515.179 uA/um at sf, not above 515.179 at ss", ("sf", "ss"))
        self.assert_wrong(self.run_text(changed(GOOD, ("drive_nfet", where, "515.18"))),
                          "nfet_01v8 at 25 C is 515.179 uA/um at sf, not above 515.18 at ss", ("sf", "ss"))

    def test_nfet_ff_below_sf_against_fs(self):
        # ff is the lesser fast corner here, and fs the greater slow one
        slower_ff = ("drive_nfet", "ff temp=25", "515.178")
        self.assert_pass(self.run_text(changed(GOOD, slower_ff, ("drive_nfet", "fs temp=25", "515.177"))))
        self.assert_wrong(self.run_text(changed(GOOD, slower_ff, ("drive_nfet", "fs temp=25", "515.178"))),
                          "nfet_01v8 at 25 C is 515.178 uA/um at ff, not above 515.178 at fs", ("ff", "fs"))
        self.assert_wrong(self.run_text(changed(GOOD, slower_ff, ("drive_nfet", "fs temp=25", "515.179"))),
                          "nfet_01v8 at 25 C is 515.178 uA/um at ff, not above 515.179 at fs", ("ff", "fs"))

    # Missing and garbled input

    def test_missing_corner(self):
        result = self.run_check(CASES / "missing_corner.csv")
        self.assert_fail(result, "corner fs has no drive_nfet at -40/25/100/125 C")
        self.assertIn("corner fs has no drive_ratio at -40/25/100/125 C", result.stderr)

    def test_missing_figure(self):
        result = self.run_check(CASES / "missing_figure.csv")
        self.assert_fail(result, "corner sf has no drive_ratio at 100 C")
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    def test_garbled_line(self):
        self.assert_fail(self.run_check(CASES / "garbled_line.csv"), "garbled_line.csv:14: 4 fields, expected 5")

    def test_missing_file(self):
        self.assert_fail(self.run_check(self.root / "nowhere.csv"), "cannot be read")

    def test_garbled_inputs(self):
        line = "drive_ratio,sf temp=25,3.25006,-,layout\n"
        self.assertIn(line, GOOD)
        cases = {
            "empty file": ("", "file is empty"),
            "header only": (GOOD.splitlines(keepends=True)[0], "no drive_nfet or drive_ratio rows"),
            "other header": (GOOD.replace("row,where,value", "row,corner,value", 1), "header is"),
            "no corners rows": ("".join(l for l in GOOD.splitlines(keepends=True) if "drive_" not in l),
                                "no drive_nfet or drive_ratio rows"),
            "word value": (GOOD.replace(line, "drive_ratio,sf temp=25,high,-,layout\n"), "value 'high' is not a number"),
            "empty value": (GOOD.replace(line, "drive_ratio,sf temp=25,,-,layout\n"), "value '' is not a number"),
            "nan value": (GOOD.replace(line, "drive_ratio,sf temp=25,nan,-,layout\n"), "value 'nan' is not a number"),
            "inf value": (GOOD.replace(line, "drive_ratio,sf temp=25,inf,-,layout\n"), "value 'inf' is not a number"),
            "no temperature": (GOOD.replace(line, "drive_ratio,sf,3.25006,-,layout\n"), "where is 'sf'"),
            "word temperature": (GOOD.replace(line, "drive_ratio,sf temp=hot,3.25006,-,layout\n"), "where is 'sf temp=hot'"),
            "second condition": (GOOD.replace(line, "drive_ratio,sf temp=25 vdd=1.8,3.25006,-,layout\n"),
                                 "where is 'sf temp=25 vdd=1.8'"),
            "other unit": (GOOD.replace("drive_nfet,tt temp=25,476.884,uA/um", "drive_nfet,tt temp=25,476.884,mA/um"),
                           "unit is 'mA/um', expected 'uA/um'"),
            "row twice": (GOOD + line, "second drive_ratio at sf temp=25, first on line"),
            "six fields": (GOOD.replace(line, line.rstrip("\n") + ",extra\n"), "6 fields, expected 5"),
            "empty row name": (GOOD + ",tt temp=25,1.0,-,layout\n", "row or where is empty"),
            "field over the reader's limit": (GOOD + 'drive_ratio,"' + "x" * 200000 + '",1,-,layout\n',
                                              "values.csv: not CSV (field larger than field limit"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(name):
                self.assert_fail(self.run_text(text), message)


if __name__ == "__main__":
    unittest.main()

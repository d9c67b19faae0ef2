#!/usr/bin/env python3
"""Tests of scripts/check_opens.py."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_opens.py"
INVERTER = "omber12t__inv_1"
MUX = "omber12t__dmux4_1"

OTHER_ROWS = """\
# rows of other checks
omber12t:liberty  no pin capacitance until the characteriser is built
brief:cell:omber12t__mux8_1  not drawn yet
router:notes  key that only looks like ours
"""


def report(cell, nets=4, opens=(), tracks=0, budget=6, column=5):
    lines = [
        "# omber-gen route report",
        f"cell {cell}",
        "devices 2",
        "sites 3",
        "lower_bound 3",
        "order exact",
        "placements 1",
        "widths 1",
        f"nets {nets}",
        f"routed {nets - len(opens)}",
        "rounds 0",
        f"stop {'routed' if not opens else 'no_progress'}",
        f"met1_tracks {tracks}",
        f"met1_budget {budget}",
    ]
    if tracks > budget:
        lines.append(f"over_budget met1 {tracks} tracks at column {column}")
    lines += [f"open {net}" for net in opens]
    return "\n".join(lines) + "\n"


class CheckOpens(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.root = Path(self.folder.name)
        self.reports = self.root / "gen"
        self.pending = self.root / "pending"

    def write(self, reports, rows="", root=None):
        root = root or self.root
        (root / "gen").mkdir(parents=True, exist_ok=True)
        for cell, text in reports:
            (root / "gen" / f"{cell}.route").write_text(text)
        (root / "pending").write_text(OTHER_ROWS + rows)

    def run_check(self, reports=None, pending=None, more=()):
        command = [sys.executable, str(SCRIPT),
                   "--reports", str(reports or self.reports),
                   "--pending", str(pending or self.pending)]
        for folder in more:
            command += ["--reports", str(folder)]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def assert_pass(self, result, summary):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(len(result.stdout.splitlines()), 1, result.stdout)
        self.assertIn(summary, result.stdout)
        self.assertIn("all matched", result.stdout)

    def assert_fail(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    # Normal results

    # Two folders share one pending list

    def write_second(self, reports):
        folder = self.root / "gentest"
        folder.mkdir(exist_ok=True)
        for cell, text in reports:
            (folder / f"{cell}.route").write_text(text)
        return folder

    def test_two_folders_rows_of_both(self):
        self.write([(INVERTER, report(INVERTER, opens=("Y",)))], f"route:{INVERTER}:Y  left open\n"
                   f"route:{MUX}:S0  left open\n")
        second = self.write_second([(MUX, report(MUX, opens=("S0",)))])
        self.assert_pass(self.run_check(more=[second]), "2 reports, 2 open nets")

    def test_two_folders_row_of_the_second_is_stale_without_it(self):
        self.write([(INVERTER, report(INVERTER))], f"route:{MUX}:S0  left open\n")
        self.write_second([(MUX, report(MUX, opens=("S0",)))])
        self.assert_fail(self.run_check(), f"stale row 'route:{MUX}:S0'")

    def test_two_folders_open_without_row(self):
        self.write([(INVERTER, report(INVERTER))])
        second = self.write_second([(MUX, report(MUX, opens=("S0",)))])
        self.assert_fail(self.run_check(more=[second]), f"no row 'route:{MUX}:S0'")

    def test_two_folders_same_cell(self):
        self.write([(INVERTER, report(INVERTER))])
        second = self.write_second([(INVERTER, report(INVERTER))])
        self.assert_fail(self.run_check(more=[second]), f"cell {INVERTER} has a report in")

    def test_second_folder_missing(self):
        self.write([(INVERTER, report(INVERTER))])
        self.assert_fail(self.run_check(more=[self.root / "nowhere"]), "does not exist")

    def test_clean_pass(self):
        self.write([(INVERTER, report(INVERTER))])
        self.assert_pass(self.run_check(), "1 report, 0 open nets and 0 over-budget cells")

    def test_open_net_with_row(self):
        self.write([(INVERTER, report(INVERTER, opens=["Y"]))],
                   f"route:{INVERTER}:Y  the router could not reach the output pin\n")
        self.assert_pass(self.run_check(), "1 report, 1 open net and 0 over-budget cells")

    def test_open_net_without_row(self):
        self.write([(INVERTER, report(INVERTER, opens=["Y"]))])
        self.assert_fail(self.run_check(), f"no row 'route:{INVERTER}:Y'")

    def test_one_of_two_open_nets_without_row(self):
        self.write([(MUX, report(MUX, nets=12, opens=["S0", "S1"]))],
                   f"route:{MUX}:S0  select pin is boxed in by the keeper\n")
        result = self.run_check()
        self.assert_fail(result, f"no row 'route:{MUX}:S1'")
        self.assertNotIn(f"route:{MUX}:S0'", result.stderr)

    def test_stale_open_row(self):
        self.write([(INVERTER, report(INVERTER))],
                   f"route:{INVERTER}:Y  the router could not reach the output pin\n")
        self.assert_fail(self.run_check(), f"stale row 'route:{INVERTER}:Y'")

    def test_row_for_cell_without_report(self):
        self.write([(INVERTER, report(INVERTER))],
                   f"route:{MUX}:S0  select pin is boxed in by the keeper\n")
        self.assert_fail(self.run_check(), f"stale row 'route:{MUX}:S0'")

    def test_over_budget_with_row(self):
        self.write([(MUX, report(MUX, nets=12, tracks=7))],
                   f"route:{MUX}:met1_budget  seven met1 tracks over the select lines\n")
        self.assert_pass(self.run_check(), "1 report, 0 open nets and 1 over-budget cell")

    def test_over_budget_without_row(self):
        self.write([(MUX, report(MUX, nets=12, tracks=7))])
        result = self.run_check()
        self.assert_fail(result, f"no row 'route:{MUX}:met1_budget'")
        self.assertIn("7 tracks, budget 6", result.stderr)

    def test_stale_budget_row(self):
        self.write([(MUX, report(MUX, nets=12, tracks=6))],
                   f"route:{MUX}:met1_budget  seven met1 tracks over the select lines\n")
        self.assert_fail(self.run_check(), f"stale row 'route:{MUX}:met1_budget'")

    def test_comments_in_report_and_pending(self):
        text = report(INVERTER, opens=["Y"]).replace("open Y", "open Y   # left by round 50")
        self.write([(INVERTER, "# first line\n\n" + text + "# last line\n")],
                   f"\n  # indented comment\nroute:{INVERTER}:Y  output pin blocked, see issue#3  # trailing\n")
        self.assert_pass(self.run_check(), "1 report, 1 open net and 0 over-budget cells")

    def test_other_files_in_reports_folder(self):
        self.write([(INVERTER, report(INVERTER))])
        (self.reports / f"{MUX}.spice").write_text("* not a report\n")
        (self.reports / "old.route.bak").write_text("garbage\n")
        self.assert_pass(self.run_check(), "1 report, 0 open nets")

    # Order of reports and rows

    def test_order_does_not_matter(self):
        reports = [(INVERTER, report(INVERTER, opens=["Y"])), (MUX, report(MUX, nets=12, tracks=8))]
        rows = [f"route:{INVERTER}:Y  output pin blocked\n", f"route:{MUX}:met1_budget  eight tracks at the selects\n"]
        forward = self.root / "forward"
        backward = self.root / "backward"
        self.write(reports, "".join(rows), forward)
        self.write(reports[::-1], "".join(rows[::-1]), backward)
        first = self.run_check(forward / "gen", forward / "pending")
        second = self.run_check(backward / "gen", backward / "pending")
        self.assert_pass(first, "2 reports, 1 open net and 1 over-budget cell")
        self.assertEqual(first.stdout.replace("forward", "backward"), second.stdout)

    def test_order_does_not_matter_on_failure(self):
        reports = [(INVERTER, report(INVERTER, opens=["Y"])), (MUX, report(MUX, nets=12, opens=["S1"], tracks=8))]
        self.assert_same_failure_both_ways(reports, 3)

    def test_order_does_not_matter_with_garbled_reports(self):
        reports = [(INVERTER, report(INVERTER).replace("nets 4", "nets")),
                   (MUX, report(MUX, nets=12).replace("rounds 0", "rounds many"))]
        self.assert_same_failure_both_ways(reports, 2)

    def assert_same_failure_both_ways(self, reports, lines):
        forward = self.root / "forward"
        backward = self.root / "backward"
        self.write(reports, "", forward)
        self.write(reports[::-1], "", backward)
        first = self.run_check(forward / "gen", forward / "pending")
        second = self.run_check(backward / "gen", backward / "pending")
        self.assertEqual(first.returncode, 1)
        self.assertEqual(second.returncode, 1)
        self.assertEqual(first.stderr.replace("forward", "backward"), second.stderr)
        self.assertEqual(len(first.stderr.splitlines()), lines, first.stderr)

    # Missing inputs

    def test_missing_reports_folder(self):
        self.write([])
        self.assert_fail(self.run_check(reports=self.root / "nowhere"), "does not exist")

    def test_empty_reports_folder(self):
        self.write([])
        self.assert_fail(self.run_check(), "holds no .route files")

    def test_missing_pending_file(self):
        self.write([(INVERTER, report(INVERTER))])
        self.pending.unlink()
        self.assert_fail(self.run_check(), "pending file")

    # Garbled reports

    def test_garbled_report_lines(self):
        clean = report(INVERTER, opens=["Y"])
        cases = {
            "unknown keyword": (clean + "layers 2\n", "unknown keyword 'layers'"),
            "keyword misspelt": (clean.replace("routed", "routd"), "unknown keyword 'routd'"),
            "cell with no value": (clean.replace(f"cell {INVERTER}", "cell"), "'cell' has no value"),
            "nets with no value": (clean.replace("nets 4", "nets"), "'nets' has no value"),
            "open with no value": (clean + "open\n", "'open' has no value"),
            "two values": (clean.replace("rounds 0", "rounds 0 3"), "takes one value"),
            "word count": (clean.replace("nets 4", "nets four"), "needs a whole number"),
            "decimal count": (clean.replace("sites 3", "sites 3.5"), "needs a whole number"),
            "negative count": (clean.replace("rounds 0", "rounds -1"), "needs a whole number"),
            "bad order": (clean.replace("order exact", "order random"), "order is 'random'"),
            "bad stop": (clean.replace("stop no_progress", "stop tired"), "stop is 'tired'"),
            "stop in two words": (clean.replace("stop no_progress", "stop no progress"), "takes one value"),
            "no stop line": (clean.replace("stop no_progress\n", ""), "no 'stop' line"),
            "no lower bound line": (clean.replace("lower_bound 3\n", ""), "no 'lower_bound' line"),
            "word placements": (clean.replace("placements 1", "placements one"), "needs a whole number"),
            "no cell line": (clean.replace(f"cell {INVERTER}\n", ""), "no 'cell' line"),
            "no routed line": (clean.replace("routed 3\n", ""), "no 'routed' line"),
            "cell of another file": (clean.replace(f"cell {INVERTER}", f"cell {MUX}"), f"cell is '{MUX}'"),
            "second cell line": (clean + f"cell {INVERTER}\n", "second 'cell' line"),
            "open line too many": (clean + "open A\n", "plus 2 open lines is not nets 4"),
            "open line missing": (clean.replace("open Y\n", ""), "plus 0 open lines is not nets 4"),
            "open net twice": (clean + "open Y\n", "listed open twice"),
            "empty report": ("", "no 'cell' line"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(name):
                self.write([(INVERTER, text)], f"route:{INVERTER}:Y  output pin blocked\n")
                self.assert_fail(self.run_check(), message)

    def test_garbled_budget_lines(self):
        over = report(MUX, nets=12, tracks=7)
        cases = {
            "short over_budget": (over.replace(" at column 5", ""), "over_budget line is not"),
            "over_budget without count": (over.replace("met1 7 tracks", "met1 tracks"), "over_budget line is not"),
            "over_budget missing": (over.replace("over_budget met1 7 tracks at column 5\n", ""),
                                    "no over_budget line"),
            "over_budget disagrees": (over.replace("met1 7 tracks", "met1 9 tracks"), "met1_tracks is 7"),
            "over_budget within budget": (over.replace("met1_tracks 7", "met1_tracks 5").replace("met1 7", "met1 5"),
                                          "is within 6"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(name):
                self.write([(MUX, text)], f"route:{MUX}:met1_budget  seven tracks at the selects\n")
                self.assert_fail(self.run_check(), message)

    def test_garbled_report_among_clean_ones(self):
        self.write([(INVERTER, report(INVERTER)), (MUX, report(MUX, nets=12).replace("sites 3", "sites"))])
        result = self.run_check()
        self.assert_fail(result, f"{MUX}.route:4: 'sites' has no value")
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    # Garbled pending rows

    def test_bad_route_rows(self):
        cases = {
            "no item": (f"route:{INVERTER}  output pin blocked\n", "is not route:CELL:NET"),
            "empty cell": ("route::Y  output pin blocked\n", "is not route:CELL:NET"),
            "empty net": (f"route:{INVERTER}:  output pin blocked\n", "is not route:CELL:NET"),
            "four parts": (f"route:{INVERTER}:Y:extra  output pin blocked\n", "is not route:CELL:NET"),
            "bare prefix": ("route:  output pin blocked\n", "is not route:CELL:NET"),
            "wildcard net": (f"route:{INVERTER}:*  output pin blocked\n", "has a wildcard"),
            "wildcard cell": ("route:*:Y  output pin blocked\n", "has a wildcard"),
            "no reason": (f"route:{INVERTER}:Y\n", "has no reason"),
            "only a comment": (f"route:{INVERTER}:Y   # output pin blocked\n", "has no reason"),
            "row twice": (f"route:{INVERTER}:Y  output pin blocked\nroute:{INVERTER}:Y  again\n", "repeats line"),
        }
        for name, (rows, message) in cases.items():
            with self.subTest(name):
                self.write([(INVERTER, report(INVERTER, opens=["Y"]))], rows)
                self.assert_fail(self.run_check(), message)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of scripts/generator_table.py."""

import json
import random
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "generator_table.py"
CASES = ROOT / "tests" / "cases" / "gentable"
FIRST, SECOND, THIRD = "omber12t__ga_1", "omber12t__ga_2", "omber12t__gb_1"


class GeneratorTable(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        shutil.copytree(CASES, self.root, dirs_exist_ok=True)
        self.config = self.root / "generator.toml"
        self.routes = self.root / "gen"
        self.report_path = self.root / "report.json"
        self.report = json.loads(self.report_path.read_text())

    def save_report(self):
        self.report_path.write_text(json.dumps(self.report))

    def items(self, check):
        return self.report["checks"][check]["items"]

    def run_table(self, *extra, report=None):
        command = [sys.executable, str(SCRIPT), "--config", str(self.config), "--routes", str(self.routes),
                   "--report", str(report or self.report_path), *extra]
        return subprocess.run(command, capture_output=True, text=True, timeout=60)

    def row(self, result, cell):
        for line in result.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] == cell:
                return fields
        self.fail(f"no row for {cell} in:\n{result.stdout}")

    def assert_fail(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)

    # Normal results

    def test_table(self):
        result = self.run_table()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(len(result.stdout.splitlines()), 4)
        self.assertEqual(self.row(result, FIRST), [FIRST, "4", "7.51", "6", "0", "0", "0",
                                                   "pass", "pass", "pass", "fail", "(rows)"])
        self.assertEqual(self.row(result, SECOND), [SECOND, "9", "16.89", "7", "2", "50", "7",
                                                    "open", "fail", "pass", "fail", "(rows)", "A1,", "S"])
        self.assertEqual(self.row(result, THIRD)[7:], ["pass", "pass", "pass", "error"])

    def test_one_site_area(self):
        path = self.routes / f"{FIRST}.route"
        path.write_text(path.read_text().replace("sites 4", "sites 1"))
        self.assertEqual(self.row(self.run_table(), FIRST)[2], "1.88")

    def test_pending_fail_is_open(self):
        self.assertEqual(self.row(self.run_table(), SECOND)[7], "open")
        for item in self.items("drc"):
            item.pop("pending", None)
        self.save_report()
        self.assertEqual(self.row(self.run_table(), SECOND)[7], "fail")

    def test_pending_error_is_open(self):
        self.items("abutment")[0]["pending"] = "cell not drawn yet"
        self.save_report()
        self.assertEqual(self.row(self.run_table(), THIRD)[10], "open")

    # Worst item, in both orders

    def check_worst(self, check, cell, statuses, wanted):
        kept = [item for item in self.items(check) if not item["name"].startswith(cell)]
        for order in (statuses, list(reversed(statuses))):
            self.report["checks"][check]["items"] = kept + [
                {"name": f"{cell}/rule{k}", "status": status, "text": "x"} for k, status in enumerate(order)]
            self.save_report()
            result = self.run_table()
            column = 7 + ("drc", "lvs", "lef", "abutment").index(check)
            self.assertEqual(self.row(result, cell)[column], wanted, order)

    def test_fail_over_pass(self):
        self.check_worst("lef", FIRST, ["pass", "fail"], "fail")

    def test_error_over_fail(self):
        self.check_worst("lvs", THIRD, ["fail", "error"], "error")

    def test_fail_over_open(self):
        kept = [item for item in self.items("drc") if not item["name"].startswith(FIRST)]
        pending = {"name": f"{FIRST}/a", "status": "fail", "text": "x", "pending": "known and listed"}
        plain = {"name": f"{FIRST}/b", "status": "fail", "text": "x"}
        for order in ([pending, plain], [plain, pending]):
            self.report["checks"]["drc"]["items"] = kept + order
            self.save_report()
            self.assertEqual(self.row(self.run_table(), FIRST)[7], "fail")

    def test_own_abutment_item_over_rows(self):
        self.items("abutment").append({"name": FIRST, "status": "pass", "text": "x"})
        self.save_report()
        self.assertEqual(self.row(self.run_table(), FIRST)[10], "pass")

    # The RST document

    def test_rst_only_on_request(self):
        document = self.root / "cells.rst"
        self.assertEqual(self.run_table().returncode, 0)
        self.assertFalse(document.exists())
        result = self.run_table("--rst", str(document))
        self.assertEqual(result.returncode, 0, result.stderr)
        text = document.read_text()
        self.assertTrue(text.startswith(".. Generated by scripts/generator_table.py"))
        self.assertIn("signoff 1.6c at commit", text)
        self.assertIn(f"   * - ``{SECOND}``\n     - 9\n     - 16.89\n", text)

    # A cell the generator refused

    def test_missing_route_report(self):
        (self.routes / f"{THIRD}.route").unlink()
        result = self.run_table()
        self.assert_fail(result, f"not drawn, no route report in {self.routes}: {THIRD}")
        self.assertEqual(self.row(result, THIRD)[1:7], ["-"] * 6)

    # Bad inputs

    def test_no_report(self):
        self.assert_fail(self.run_table(report=self.root / "none.json"), "no signoff report")

    def test_garbled_report(self):
        self.assert_fail(self.run_table(report=self.root / "garbled.json"), "cannot be read")

    def test_check_not_in_report(self):
        del self.report["checks"]["lef"]
        self.save_report()
        self.assert_fail(self.run_table(), "check 'lef' is not in the report")

    def test_cell_missing_from_check(self):
        self.report["checks"]["lvs"]["items"] = [item for item in self.items("lvs") if not item["name"].startswith(THIRD)]
        self.save_report()
        self.assert_fail(self.run_table(), f"'lvs' has no item for {THIRD}")

    def test_abutment_without_any_item(self):
        self.report["checks"]["abutment"]["items"] = []
        self.save_report()
        self.assert_fail(self.run_table(), f"'abutment' has no item for {FIRST}")

    def test_unknown_status(self):
        self.items("drc")[0]["status"] = "passed"
        self.save_report()
        self.assert_fail(self.run_table(), "has status 'passed'")

    def test_item_without_name(self):
        del self.items("lef")[1]["name"]
        self.save_report()
        self.assert_fail(self.run_table(), "an item of 'lef' has no name")

    def test_no_routes_folder(self):
        shutil.rmtree(self.routes)
        self.assert_fail(self.run_table(), "no folder of route reports")

    def test_no_config(self):
        self.config.unlink()
        self.assert_fail(self.run_table(), "generator.toml: cannot be read")

    def test_config_without_cells(self):
        self.config.write_text('kind = "cells"\n[library]\nlayout = "x"\n')
        self.assert_fail(self.run_table(), "[library] has no list of cells")

    def assert_one_line_error(self, result, message):
        self.assert_fail(result, message)
        self.assertNotIn("Traceback", result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 1, result.stderr)

    def test_config_of_random_bytes(self):
        noise = random.Random(17)
        self.config.write_bytes(b"\xff" + bytes(noise.randrange(256) for _ in range(4000)))
        self.assert_one_line_error(self.run_table(), "generator.toml: cannot be read (")

    def test_config_garbled_toml(self):
        self.config.write_text('[library]\ncells = ["omber12t__ga_1",\n')
        self.assert_one_line_error(self.run_table(), "generator.toml: cannot be read (")

    def test_library_not_a_table(self):
        self.config.write_text("library = 3\n")
        self.assert_one_line_error(self.run_table(), "[library] has no list of cells")

    def test_cell_names(self):
        for name in ("omber12t__ga_1.", "../gen/omber12t__ga_1", "gen/omber12t__ga_1", "/tmp/omber12t__ga_1",
                     "omber12t__ga 1", "omber12t__gä_1", "omber12t__ga_1\n"):
            self.config.write_text(f"[library]\ncells = [{json.dumps(name)}]\n")
            self.assert_one_line_error(self.run_table(), f"cell name {name!r} is not made of letters, digits and "
                                                         f"underscores")
        self.config.write_text(f'[library]\ncells = ["{FIRST}", "{SECOND}", "{THIRD}"]\n')
        self.assertEqual(self.run_table().returncode, 0)

    def test_rst_cannot_be_written(self):
        document = self.root / "no_such_folder" / "cells.rst"
        self.assert_one_line_error(self.run_table("--rst", str(document)), "cells.rst: cannot be written (")

    def test_cell_listed_twice(self):
        self.config.write_text(f'[library]\ncells = ["{FIRST}", "{FIRST}"]\n')
        self.assert_fail(self.run_table(), "a cell is listed twice")

    def edit_route(self, old, new):
        path = self.routes / f"{SECOND}.route"
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_routed_one_short(self):
        self.edit_route("routed 5", "routed 4")
        self.assert_fail(self.run_table(), "routed 4 plus 2 open lines is not nets 7")

    def test_routed_one_over(self):
        self.edit_route("routed 5", "routed 6")
        self.assert_fail(self.run_table(), "routed 6 plus 2 open lines is not nets 7")

    def test_count_not_a_number(self):
        self.edit_route("sites 9", "sites 9.5")
        self.assert_fail(self.run_table(), "'sites' needs a whole number, found '9.5'")

    def test_missing_line(self):
        self.edit_route("rounds 50\n", "")
        self.assert_fail(self.run_table(), "no 'rounds' line")

    def test_unknown_keyword(self):
        self.edit_route("rounds 50", "rounds 50\nlayers 3")
        self.assert_fail(self.run_table(), "unknown keyword 'layers'")

    def test_second_line(self):
        self.edit_route("rounds 50", "rounds 50\nrounds 49")
        self.assert_fail(self.run_table(), "second 'rounds' line")

    def test_cell_of_another_file(self):
        self.edit_route(f"cell {SECOND}", f"cell {FIRST}")
        self.assert_fail(self.run_table(), f"cell is '{FIRST}' but the file is named for '{SECOND}'")


if __name__ == "__main__":
    unittest.main()

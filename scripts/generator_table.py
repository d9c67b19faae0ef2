#!/usr/bin/env python3
"""Table of the generator test cells: route reports and the signoff result of each check."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import check_opens  # noqa: E402

SITE_AREA_UM2 = 0.46 * 4.08
CHECKS = ("drc", "lvs", "lef", "abutment")
STATUSES = ("pass", "fail", "error")
CELL_NAME = re.compile(r"[A-Za-z0-9_]+")

# worst first; a fail or error on the pending list reads as open
RANK = {"error": 0, "fail": 1, "open": 2, "pass": 3}


class Problem(Exception):
    pass


def read_cells(config):
    # tomllib raises UnicodeDecodeError on bytes that are not UTF-8
    try:
        with open(config, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Problem(f"{config}: cannot be read ({error})")
    library = data.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise Problem(f"{config}: [library] has no list of cells")

    # a cell name becomes the name of its route report
    for cell in cells:
        if not CELL_NAME.fullmatch(cell):
            raise Problem(f"{config}: cell name {cell!r} is not made of letters, digits and underscores")
    if len(set(cells)) != len(cells):
        raise Problem(f"{config}: a cell is listed twice")
    return cells


def read_route(path):
    problems = []
    report = check_opens.read_report(path, problems)
    if problems:
        raise Problem("; ".join(problems))
    values = dict(report.values)
    values["opens"] = report.opens
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise Problem(f"{path}: no signoff report")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Problem(f"{path}: cannot be read ({error})")
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise Problem(f"{path}: no 'checks' in the report")
    for check in CHECKS:
        entry = report["checks"].get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise Problem(f"{path}: check '{check}' is not in the report")
        for item in entry["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise Problem(f"{path}: an item of '{check}' has no name")
            if item.get("status") not in STATUSES:
                raise Problem(f"{path}: item '{item['name']}' of '{check}' has status {item.get('status')!r}")
    return report


def item_result(item):
    return "open" if item["status"] != "pass" and item.get("pending") else item["status"]


def worst(items):
    return min((item_result(item) for item in items), key=RANK.__getitem__)


def results(report, cells, path):
    """Each cell's result per check. Abutment is judged on rows of every cell, so a
    cell that no abutment item names takes the result of the shared row items."""
    table = {}
    for check in CHECKS:
        items = report["checks"][check]["items"]
        owned = {cell: [] for cell in cells}
        shared = []
        for item in items:
            owner = next((cell for cell in cells if item["name"] == cell or item["name"].startswith(cell + "/")), None)
            (owned[owner] if owner else shared).append(item)
        for cell in cells:
            if owned[cell]:
                table[cell, check] = worst(owned[cell])
            elif check == "abutment" and shared:
                table[cell, check] = worst(shared) + " (rows)"
            else:
                raise Problem(f"{path}: '{check}' has no item for {cell}")
    return table


def rows(cells, routes, table):
    header = ["Cell", "Sites", "Area (um2)", "Nets", "Open", "Rounds", "Met1 tracks"] + list(CHECKS) + ["Open nets"]
    body = []
    for cell in cells:
        route = routes.get(cell)
        if route is None:
            drawn = ["-"] * 6
            opens = "not drawn"
        else:
            drawn = [str(route["sites"]), f"{route['sites'] * SITE_AREA_UM2:.2f}", str(route["nets"]),
                     str(len(route["opens"])), str(route["rounds"]), str(route["met1_tracks"])]
            opens = ", ".join(route["opens"])
        body.append([cell] + drawn + [table[cell, check] for check in CHECKS] + [opens])
    return header, body


def text_table(header, body):
    widths = [max(len(row[k]) for row in [header] + body) for k in range(len(header))]
    lines = []
    for row in [header] + body:
        lines.append("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def rst_document(header, body, run):
    lines = [
        ".. Generated by scripts/generator_table.py --rst after make gentest and",
        "   signoff run signoff/generator.toml --only drc,lvs,lef,abutment. Do not edit.",
        "",
        "Generator test cells",
        "====================",
        "",
        "The test cells in ``tests/cases/generator/`` carry the structures of the",
        "library's central cells, so that the generator is judged on more than the",
        "cells it draws today. Each family is drawn at drives 1, 2 and 4, the four",
        "large ones (``gmux4s``, ``gmux8s``, ``ginv64`` and ``glut4``) at drive 1 only,",
        "and ``gdraw08`` and ``gdraw17``, which need a refolded device for their poly",
        "contacts, at drive 2 only. The cells go into ``build/gentest/`` and are judged",
        "by ``signoff/generator.toml``. Sites, nets,",
        "open nets, rip-up rounds and met1 tracks come from the route reports in",
        "``build/gentest/gen/``, the area is the sites times 0.46 by 4.08 um, and the",
        "check columns come from signoff's ``report.json``. A check reads ``open``",
        "where every miss is on ``signoff/pending``. Abutment is judged on rows of",
        "all cells together, so a cell that no abutment item names shows the result",
        "of the rows, marked ``(rows)``.",
        "",
        f"The table below comes from {run}.",
        "",
    ]
    return "\n".join(lines + list_table(header, body)) + "\n"


def list_table(header, body):
    """RST list-table lines, with the first column of each body row as a literal."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}" if row is header else f"   * - ``{row[0]}``")
        lines.extend(f"     - {value}" if value else "     -" for value in row[1:])
    return lines


def describe_run(report):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        raise Problem(f"cannot read the commit for the document ({error})")
    version = report.get("version", "of unknown version")
    verdict = report.get("verdict", "unknown")
    return f"make gentest and signoff {version} at commit {commit} (verdict {verdict})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "generator.toml")
    parser.add_argument("--routes", type=Path, default=ROOT / "build" / "gentest" / "gen")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "generator" / "report.json")
    parser.add_argument("--rst", type=Path, help="also write the table as this RST document")
    args = parser.parse_args()

    try:
        cells = read_cells(args.config)
        report = read_report(args.report)
        table = results(report, cells, args.report)
        if not args.routes.is_dir():
            raise Problem(f"{args.routes}: no folder of route reports")
        routes = {}
        for cell in cells:
            path = args.routes / f"{cell}.route"
            if path.is_file():
                routes[cell] = read_route(path)
        header, body = rows(cells, routes, table)
        print(text_table(header, body))
        if args.rst:
            document = rst_document(header, body, describe_run(report))
            try:
                args.rst.write_text(document, encoding="utf-8")
            except OSError as error:
                raise Problem(f"{args.rst}: cannot be written ({error})")
    except Problem as problem:
        print(f"generator_table: {problem}", file=sys.stderr)
        return 1

    # a cell the generator refused has no route report
    missing = [cell for cell in cells if cell not in routes]
    if missing:
        print(f"generator_table: not drawn, no route report in {args.routes}: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Match the router's open nets and over-budget cells against signoff/pending."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COUNTS = ("devices", "sites", "lower_bound", "placements", "widths", "nets", "routed", "rounds", "met1_tracks",
          "met1_budget")
REQUIRED = ("cell", "order", "stop") + COUNTS
ORDERS = ("exact", "heuristic")
STOPS = ("routed", "no_progress", "round_limit")
BUDGET_ITEM = "met1_budget"
OVER_BUDGET = re.compile(r"met1 (\d+) tracks at column (\d+)")
COUNT = re.compile(r"\d+")

# In the pending list a '#' opens a comment only at the start of a word, because a reason may say issue#3.
PENDING_COMMENT = re.compile(r"(^|\s)#.*")


class Report:
    def __init__(self, path, values, opens):
        self.path = path
        self.values = values
        self.cell = values["cell"]
        self.opens = opens
        self.tracks = values["met1_tracks"]
        self.budget = values["met1_budget"]
        self.over_budget = self.tracks > self.budget

    def keys(self):
        keys = {f"route:{self.cell}:{net}": f"open net {net} of {self.cell}" for net in self.opens}
        if self.over_budget:
            keys[f"route:{self.cell}:{BUDGET_ITEM}"] = (
                f"{self.cell} over its met1 budget ({self.tracks} tracks, budget {self.budget})")
        return keys


def read_text(path, problems):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{path}: cannot be read ({error})")
        return None


def read_report(path, problems):
    text = read_text(path, problems)
    if text is None:
        return None

    found = []
    seen = set()
    values = {}
    opens = []
    over_budget = None

    # Lines
    for number, raw in enumerate(text.splitlines(), 1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        keyword, arguments = fields[0], fields[1:]

        if keyword == "over_budget":
            match = OVER_BUDGET.fullmatch(" ".join(arguments))
            if not match:
                found.append(f"{where}: over_budget line is not 'over_budget met1 N tracks at column C'")
            elif over_budget is not None:
                found.append(f"{where}: second over_budget line")
            else:
                over_budget = (int(match.group(1)), number)
            continue

        if keyword != "open" and keyword not in REQUIRED:
            found.append(f"{where}: unknown keyword '{keyword}'")
            continue
        seen.add(keyword)
        if not arguments:
            found.append(f"{where}: '{keyword}' has no value")
            continue
        if len(arguments) > 1:
            found.append(f"{where}: '{keyword}' takes one value, found '{' '.join(arguments)}'")
            continue
        value = arguments[0]

        if keyword == "open":
            if value in opens:
                found.append(f"{where}: net {value} is listed open twice")
            else:
                opens.append(value)
            continue
        if keyword in values:
            found.append(f"{where}: second '{keyword}' line")
            continue
        if keyword in COUNTS and not COUNT.fullmatch(value):
            found.append(f"{where}: '{keyword}' needs a whole number, found '{value}'")
            continue
        if keyword == "order" and value not in ORDERS:
            found.append(f"{where}: order is '{value}', expected exact or heuristic")
            continue
        if keyword == "stop" and value not in STOPS:
            found.append(f"{where}: stop is '{value}', expected one of {', '.join(STOPS)}")
            continue
        values[keyword] = int(value) if keyword in COUNTS else value

    # Whole report
    for keyword in REQUIRED:
        if keyword not in seen:
            found.append(f"{path}: report has no '{keyword}' line")
    if "cell" in values and values["cell"] != path.stem:
        found.append(f"{path}: cell is '{values['cell']}' but the file is named for '{path.stem}'")
    if "nets" in values and "routed" in values and values["routed"] + len(opens) != values["nets"]:
        found.append(f"{path}: routed {values['routed']} plus {len(opens)} open lines is not nets {values['nets']}")
    if "met1_tracks" in values and "met1_budget" in values:
        tracks, budget = values["met1_tracks"], values["met1_budget"]
        if tracks > budget and over_budget is None:
            found.append(f"{path}: met1_tracks {tracks} is over met1_budget {budget} but there is no over_budget line")
        if over_budget is not None and over_budget[0] != tracks:
            found.append(f"{path}:{over_budget[1]}: over_budget gives {over_budget[0]} tracks, met1_tracks is {tracks}")
        elif over_budget is not None and tracks <= budget:
            found.append(f"{path}:{over_budget[1]}: over_budget line, but met1_tracks {tracks} is within {budget}")

    if found:
        problems.extend(found)
        return None
    return Report(path, values, opens)


def read_pending(path, problems):
    text = read_text(path, problems)
    if text is None:
        return None

    rows = {}
    for number, raw in enumerate(text.splitlines(), 1):
        fields = PENDING_COMMENT.sub("", raw, count=1).split(None, 1)
        if not fields or not fields[0].startswith("route:"):
            continue
        where = f"{path}:{number}"
        key = fields[0]
        parts = key.split(":")

        if len(parts) != 3 or not all(parts):
            problems.append(f"{where}: key '{key}' is not route:CELL:NET or route:CELL:{BUDGET_ITEM}")
            continue
        # Each open net needs its own row, so that a new open is never hidden by an old wildcard.
        if "*" in key:
            problems.append(f"{where}: key '{key}' has a wildcard, route rows name one cell and one net")
            continue
        if len(fields) < 2 or not fields[1].strip():
            problems.append(f"{where}: row '{key}' has no reason")
            continue
        if key in rows:
            problems.append(f"{where}: row '{key}' repeats line {rows[key]}")
            continue
        rows[key] = number
    return rows


def check(reports_folders, pending_path):
    problems = []

    # Route reports, from every folder, since one pending list holds the rows of all
    paths = []
    for reports_folder in reports_folders:
        if not reports_folder.is_dir():
            return [f"reports folder {reports_folder} does not exist"], None
        found = sorted(path for path in reports_folder.glob("*.route") if path.is_file())
        if not found:
            return [f"reports folder {reports_folder} holds no .route files"], None
        paths += found
    cells = {}
    for path in paths:
        if path.stem in cells:
            problems.append(f"{path}: cell {path.stem} has a report in {cells[path.stem].parent} too")
        cells[path.stem] = path
    reports = [read_report(path, problems) for path in paths]

    # Pending list
    if not pending_path.exists():
        problems.append(f"pending file {pending_path} does not exist")
        return problems, None
    rows = read_pending(pending_path, problems)
    if problems:
        return problems, None

    # Both ways
    expected = {}
    for report in reports:
        expected.update(report.keys())
    for key in sorted(expected.keys() - rows.keys()):
        problems.append(f"{expected[key]} has no row '{key}' in {pending_path}")
    for key in sorted(rows.keys() - expected.keys()):
        problems.append(f"{pending_path}:{rows[key]}: stale row '{key}', no report shows that open net or over-budget cell")
    if problems:
        return problems, None

    opens = sum(len(report.opens) for report in reports)
    over = sum(report.over_budget for report in reports)
    return [], (len(reports), opens, over)


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, action="append",
                        help="folder of CELL.route files, given once for each folder (default build/gen)")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending", help="the pending list")
    args = parser.parse_args()

    problems, counts = check(args.reports or [ROOT / "build" / "gen"], args.pending)
    if problems:
        for problem in problems:
            print(f"check_opens: {problem}", file=sys.stderr)
        return 1

    reports, opens, over = counts
    print(f"check_opens: {plural(reports, 'report')}, {plural(opens, 'open net')} and "
          f"{plural(over, 'over-budget cell')}, all matched in {args.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

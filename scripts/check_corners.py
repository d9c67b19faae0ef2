#!/usr/bin/env python3
"""Confirm the kit's corner naming from the corners bench rows of signoff's spec/values.csv.

At their own temperatures the corners do not follow their names (ff at -40 C has a higher n to p
ratio than sf at 125 C, and fs at -40 C more nfet drive than sf), so every corner is compared with
the others at the same temperature, where only the process differs.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "ss", "ff", "sf", "fs")
FAST_N = ("ff", "sf")
SLOW_N = ("ss", "fs")
NFET = "drive_nfet"
RATIO = "drive_ratio"
UNITS = {NFET: "uA/um", RATIO: "-"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class Value:
    def __init__(self, text, line):
        self.text = text
        self.number = float(text)
        self.line = line


def parse_where(where):
    """'sf temp=25' gives ('sf', 25.0); None where it is not CORNER temp=NUMBER."""
    fields = where.split()
    if len(fields) != 2 or not fields[1].startswith("temp="):
        return None
    temp = fields[1][len("temp="):]
    if not NUMBER.fullmatch(temp):
        return None
    return fields[0], float(temp)


def read_values(path, problems):
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        problems.append(f"{path}: cannot be read ({error})")
        return None

    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        problems.append(f"{path}: not CSV ({error})")
        return None
    if not lines:
        problems.append(f"{path}: file is empty")
        return None
    if lines[0] != COLUMNS:
        problems.append(f"{path}:1: header is '{','.join(lines[0])}', expected '{','.join(COLUMNS)}'")
        return None

    # Rows of the corners bench
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(fields) != len(COLUMNS):
            problems.append(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
            continue
        row, place, value, unit, _ = fields
        if not row or not place:
            problems.append(f"{where}: row or where is empty")
            continue
        if row not in UNITS:
            continue

        parsed = parse_where(place)
        if parsed is None:
            problems.append(f"{where}: where is '{place}', expected 'CORNER temp=NUMBER'")
            continue
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            problems.append(f"{where}: {row} value '{value}' is not a number")
            continue
        if unit != UNITS[row]:
            problems.append(f"{where}: {row} unit is '{unit}', expected '{UNITS[row]}'")
            continue
        corner, temp = parsed
        if corner not in CORNERS:
            continue
        key = (row, corner, temp)
        if key in values:
            problems.append(f"{where}: second {row} at {place}, first on line {values[key].line}")
            continue
        values[key] = Value(value, number)
    return values


def complete(values, path, problems):
    temps = sorted({temp for (_, _, temp) in values})
    if not temps:
        problems.append(f"{path}: no {NFET} or {RATIO} rows of the corners {', '.join(CORNERS)}")
        return None
    for row in UNITS:
        for corner in CORNERS:
            missing = [temp for temp in temps if (row, corner, temp) not in values]
            if missing:
                problems.append(f"{path}: corner {corner} has no {row} at {celsius(missing)}")
    return None if problems else temps


def celsius(temps):
    return "/".join(f"{temp:g}" for temp in temps) + " C"


def order(values, temps):
    """Each wrong order as (corners involved, message)."""
    wrong = []
    for temp in temps:
        ratio = {corner: values[(RATIO, corner, temp)] for corner in CORNERS}
        nfet = {corner: values[(NFET, corner, temp)] for corner in CORNERS}
        at = f"{temp:g} C"

        highest = max((corner for corner in CORNERS if corner != "sf"), key=lambda corner: ratio[corner].number)
        if ratio[highest].number >= ratio["sf"].number:
            wrong.append((("sf", highest), f"n/p at {at} is {ratio['sf'].text} at sf, "
                                           f"not above {ratio[highest].text} at {highest}"))
        lowest = min((corner for corner in CORNERS if corner != "fs"), key=lambda corner: ratio[corner].number)
        if ratio[lowest].number <= ratio["fs"].number:
            wrong.append((("fs", lowest), f"n/p at {at} is {ratio['fs'].text} at fs, "
                                          f"not below {ratio[lowest].text} at {lowest}"))

        fast = min(FAST_N, key=lambda corner: nfet[corner].number)
        slow = max(SLOW_N, key=lambda corner: nfet[corner].number)
        if nfet[fast].number <= nfet[slow].number:
            wrong.append(((fast, slow), f"nfet_01v8 at {at} is {nfet[fast].text} uA/um at {fast}, "
                                        f"not above {nfet[slow].text} at {slow}"))
    return wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", type=Path, nargs="?",
                        default=ROOT / "build" / "signoff" / "omber12t" / "spec" / "values.csv",
                        help="spec/values.csv of a signoff run that included the corners rows")
    args = parser.parse_args()

    problems = []
    values = read_values(args.values, problems)
    temps = complete(values, args.values, problems) if values is not None and not problems else None
    if problems:
        for problem in problems:
            print(f"check_corners: {problem}", file=sys.stderr)
        return 1

    wrong = order(values, temps)

    # One line per corner
    roles = {
        "tt": "",
        "ss": "nfet below ff and sf",
        "ff": "nfet above ss and fs",
        "sf": "highest n/p, nfet above ss and fs",
        "fs": "lowest n/p, nfet below ff and sf",
    }
    for corner in CORNERS:
        nfet = "/".join(values[(NFET, corner, temp)].text for temp in temps)
        ratio = "/".join(values[(RATIO, corner, temp)].text for temp in temps)
        verdict = "wrong" if any(corner in involved for involved, _ in wrong) else "ok"
        role = f", {roles[corner]}" if roles[corner] else ""
        print(f"check_corners: {corner} at {celsius(temps)}: nfet_01v8 {nfet} uA/um, n/p {ratio}{role}: {verdict}")

    for _, message in wrong:
        print(f"check_corners: {message}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())

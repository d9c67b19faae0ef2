#!/usr/bin/env python3
"""Writes the dmux4 constraints of a Liberty file as ngspice parameters for benches/setup_hold.sp."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty import LibertyError, read_library

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "omber12t__tt_025C_1v80.lib"
OUTPUT = ROOT / "build" / "benches" / "dmux4_constraints.spice"
CELL = "omber12t__dmux4_1"
DATA_PINS = ("D0", "D1", "D2", "D3")
CLOCK = "CLK"
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}


class ConstraintError(Exception):
    pass


def only(found, what, where):
    if not found:
        raise ConstraintError(f"{where}: no {what}")
    if len(found) > 1:
        raise ConstraintError(f"{where}: {what} appears {len(found)} times")
    return found[0]


def scalar(group, where):
    values = group.complex.get("values", [])
    if len(values) != 1 or len(values[0]) != 1 or len(values[0][0].split(",")) != 1:
        raise ConstraintError(f"{where}: {group.kind} must hold one value")
    text = values[0][0].strip()
    try:
        value = float(text)
    except ValueError:
        raise ConstraintError(f"{where}: {group.kind} value '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ConstraintError(f"{where}: {group.kind} value '{text}' is not a positive number")
    return value


def constraint(pin, timing_type, edge, where):
    """The single value of the pin's timing group of this type against CLK, for one edge."""
    groups = [group for group in pin.children("timing")
              if group.attribute("timing_type") == timing_type and group.attribute("related_pin") == CLOCK]
    group = only(groups, f"{timing_type} timing against {CLOCK}", where)
    tables = group.children(f"{edge}_constraint")
    return scalar(only(tables, f"{edge}_constraint in the {timing_type} group", where), where)


def read_values(path):
    try:
        library = read_library(path)
    except LibertyError as error:
        raise ConstraintError(str(error)) from None
    where = str(path)
    unit = library.attribute("time_unit")
    if unit not in TIME_UNITS:
        raise ConstraintError(f"{where}: time_unit '{unit}' is not one of {', '.join(TIME_UNITS)}")
    scale = TIME_UNITS[unit]
    cell = only([group for group in library.children("cell") if group.args == [CELL]], f"cell {CELL}", where)
    pins = {group.args[0]: group for group in cell.children("pin") if group.args}

    values = {}
    for name in DATA_PINS + (CLOCK,):
        if name not in pins:
            raise ConstraintError(f"{where}: {CELL} has no pin {name}")
    # setup of D falling before CLK rises, and the low pulse of CLK
    for name in DATA_PINS:
        values[f"dmux4_setup_{name.lower()}"] = constraint(pins[name], "setup_rising", "fall", f"{where}: {name}") * scale
    values["dmux4_pulse_low"] = constraint(pins[CLOCK], "min_pulse_width", "fall", f"{where}: {CLOCK}") * scale
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="the Liberty file to read")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="the parameter file to write")
    args = parser.parse_args()
    try:
        values = read_values(args.liberty)
    except ConstraintError as error:
        print(f"bench_values: {error}", file=sys.stderr)
        return 1

    # .csparam makes each value a vector of the control section as well
    lines = [f"* {CELL} constraints from {args.liberty}, written by scripts/bench_values.py"]
    for name, value in values.items():
        lines.append(f".param {name}={value:.6g}")
        lines.append(f".csparam {name}={value:.6g}")
    text = "\n".join(lines) + "\n"
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        temporary = args.out.with_name(args.out.name + ".tmp")
        temporary.write_text(text)
        temporary.replace(args.out)
    except OSError as error:
        print(f"bench_values: cannot write {args.out} ({error.strerror})", file=sys.stderr)
        return 1
    shown = ", ".join(f"{re.sub('^dmux4_', '', name)} {value * 1e12:.4g} ps" for name, value in values.items())
    print(f"bench_values: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Compare cells of our Liberty file with the kit's on area, pins, delay, energy, leakage and constraints."""

import argparse
import math
import re
import sys
from pathlib import Path

# the scripts folder is on the path only when this file is run, not when a test loads it
sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty import LibertyError, read_library

DEFAULT_POINTS = ((0.1, 2.0), (0.1, 10.0))
DEFAULT_CONSTRAINT_SLEW = 0.05

SLEW = "slew"
LOAD = "load"
RELATED_SLEW = "related_slew"
CONSTRAINED_SLEW = "constrained_slew"
VARIABLES = {
    "input_net_transition": SLEW,
    "input_transition_time": SLEW,
    "total_output_net_capacitance": LOAD,
    "related_pin_transition": RELATED_SLEW,
    "constrained_pin_transition": CONSTRAINED_SLEW,
}
TIME_VARIABLES = (SLEW, RELATED_SLEW, CONSTRAINED_SLEW)

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

# SI factors of the printed units
PICOSECOND = 1e-12
NANOSECOND = 1e-9
FEMTOFARAD = 1e-15
FEMTOJOULE = 1e-15
PICOWATT = 1e-12

# A point within this fraction of a grid value is taken as that value, because unit conversion
# can leave 0.1 ns as 100.00000000000001 ps.
SNAP = 1e-9


class CompareError(Exception):
    pass


# Units

def unit_factor(text, base, what, library):
    found = re.fullmatch(r"\s*((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([fpnumk]?)" + base + r"\s*",
                         text or "")
    if not found:
        raise CompareError(f"{library}: {what} {text!r} is not a unit we read")
    scale = float(found.group(1))
    if not math.isfinite(scale) or scale <= 0:
        raise CompareError(f"{library}: {what} {text!r} is not a unit we read")
    return scale * PREFIXES[found.group(2)]


class Units:
    def __init__(self, group, library):
        missing = [key for key in ("time_unit", "voltage_unit", "leakage_power_unit") if group.attribute(key) is None]
        if "capacitive_load_unit" not in group.complex:
            missing.append("capacitive_load_unit")
        if missing:
            raise CompareError(f"{library}: the library header has no {', '.join(missing)}")

        self.time = unit_factor(group.attribute("time_unit"), "s", "time_unit", library)
        self.voltage = unit_factor(group.attribute("voltage_unit"), "V", "voltage_unit", library)
        self.leakage = unit_factor(group.attribute("leakage_power_unit"), "W", "leakage_power_unit", library)

        forms = group.complex["capacitive_load_unit"]
        if len(forms) != 1 or len(forms[0]) != 2:
            raise CompareError(f"{library}: capacitive_load_unit must be given once as (number, unit)")
        scale, name = forms[0]
        self.capacitance = unit_factor(f"{scale}{name.lower()}", "f", "capacitive_load_unit", library)

        # internal_power tables are in capacitance unit times voltage unit squared
        self.energy = self.capacitance * self.voltage ** 2


# Tables

def numbers(text, what):
    values = []
    for field in text.split(","):
        field = field.strip()
        try:
            value = float(field)
        except ValueError:
            raise CompareError(f"{what}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{what}: {field!r} is not a finite number")
        values.append(value)
    return values


class Table:
    """One lookup table, with its axes named by the variables of its template."""

    def __init__(self, group, templates, label):
        self.label = label
        template_name = group.name()
        if template_name == "scalar":
            variables, template_indices = [], {}
        elif template_name in templates:
            variables, template_indices = templates[template_name]
        else:
            raise CompareError(f"{label}: template {template_name!r} is not defined in the library")
        unknown = [variable for variable in variables if variable not in VARIABLES.values()]
        if unknown:
            raise CompareError(f"{label}: template {template_name} uses {', '.join(unknown)}, which we do not read")

        self.axes = []
        self.indices = []
        for number, variable in enumerate(variables, 1):
            key = f"index_{number}"
            forms = group.complex.get(key) or ([template_indices[key]] if key in template_indices else None)
            if not forms or len(forms) != 1 or len(forms[0]) != 1:
                raise CompareError(f"{label}: {key} is missing or not a single list")
            index = numbers(forms[0][0], f"{label} {key}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise CompareError(f"{label}: {key} does not increase")
            self.axes.append(variable)
            self.indices.append(index)
        allowed = {f"index_{number}" for number in range(1, len(variables) + 1)}
        extra = [key for key in group.complex if key.startswith("index_") and key not in allowed]
        if extra:
            raise CompareError(f"{label}: {', '.join(extra)} has no variable in template {template_name!r}")

        forms = group.complex.get("values")
        if not forms or len(forms) != 1:
            raise CompareError(f"{label}: values are missing or given twice")
        rows = [numbers(row, f"{label} values") for row in forms[0]]
        if len(self.axes) == 0:
            shape_ok = len(rows) == 1 and len(rows[0]) == 1
            expected = "1 value"
        elif len(self.axes) == 1:
            shape_ok = len(rows) == 1 and len(rows[0]) == len(self.indices[0])
            expected = f"1 row of {len(self.indices[0])}"
        elif len(self.axes) == 2:
            shape_ok = len(rows) == len(self.indices[0]) and all(len(row) == len(self.indices[1]) for row in rows)
            expected = f"{len(self.indices[0])} rows of {len(self.indices[1])}"
        else:
            raise CompareError(f"{label}: tables of {len(self.axes)} variables are not read")
        if not shape_ok:
            raise CompareError(f"{label}: values do not match the index ({expected} expected)")
        self.rows = rows

    def lookup(self, point, units):
        """Value at point, a dict of SI values by variable, never extrapolated."""
        positions = []
        for axis, index in zip(self.axes, self.indices):
            if axis not in point:
                raise CompareError(f"{self.label}: no value given for its variable {axis}")
            scale = units.time if axis in TIME_VARIABLES else units.capacitance
            value = point[axis] / scale
            positions.append(self.bracket(axis, index, value, point))
        if not positions:
            return self.rows[0][0]
        if len(positions) == 1:
            low, high, weight = positions[0]
            row = self.rows[0]
            return row[low] + weight * (row[high] - row[low])
        (row_low, row_high, row_weight), (column_low, column_high, column_weight) = positions
        low = self.rows[row_low][column_low] + column_weight * (
            self.rows[row_low][column_high] - self.rows[row_low][column_low])
        high = self.rows[row_high][column_low] + column_weight * (
            self.rows[row_high][column_high] - self.rows[row_high][column_low])
        return low + row_weight * (high - low)

    def bracket(self, axis, index, value, point):
        for position, grid in enumerate(index):
            if abs(value - grid) <= SNAP * max(abs(value), abs(grid)):
                return position, position, 0.0
        if value < index[0] or value > index[-1]:
            raise CompareError(f"{self.label}: {describe(point)} lies outside the table "
                               f"({axis} {value:g} against the index {index[0]:g} to {index[-1]:g} "
                               f"in library units)")
        upper = next(position for position, grid in enumerate(index) if grid > value)
        return upper - 1, upper, (value - index[upper - 1]) / (index[upper] - index[upper - 1])


def describe(point):
    parts = []
    for axis in (SLEW, RELATED_SLEW, CONSTRAINED_SLEW, LOAD):
        if axis in point:
            if axis == LOAD:
                parts.append(f"load {point[axis] / FEMTOFARAD:g} fF")
            else:
                parts.append(f"{axis.replace('_', ' ')} {point[axis] / NANOSECOND:g} ns")
    return "the point " + ", ".join(parts)


# Libraries

class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            self.group = read_library(path)
        except LibertyError as error:
            raise CompareError(str(error)) from None
        self.name = self.group.name() or str(path)
        self.units = Units(self.group, self.name)
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.children(kind):
                self.add_template(template)
        self.cells = {}
        for cell in self.group.children("cell"):
            if cell.name() in self.cells:
                raise CompareError(f"{self.name}: cell {cell.name()} is defined twice")
            self.cells[cell.name()] = cell

    def add_template(self, template):
        variables = []
        for number in range(1, 4):
            variable = template.attribute(f"variable_{number}")
            if variable is None:
                break
            variables.append(VARIABLES.get(variable, variable))
        indices = {key: forms[0] for key, forms in template.complex.items() if key.startswith("index_")}
        entry = (variables, indices)
        # omber-char writes a template once for each grid that uses it, so equal repeats are allowed
        if template.name() in self.templates and self.templates[template.name()] != entry:
            raise CompareError(f"{self.name}: template {template.name()} is defined twice, differently")
        self.templates[template.name()] = entry

    def cell(self, name):
        if name not in self.cells:
            raise CompareError(f"{self.name}: no cell {name}")
        return Cell(self, self.cells[name])


class Cell:
    def __init__(self, library, group):
        self.library = library
        self.group = group
        self.name = group.name()
        self.label = f"{library.name}: {self.name}"
        self.pins = {}
        for kind in ("bus", "bundle"):
            if group.children(kind):
                raise CompareError(f"{self.label}: {kind} pins are not read")
        for pin in group.children("pin"):
            if len(pin.args) != 1:
                raise CompareError(f"{self.label}: pin group ({', '.join(pin.args)}) names several pins")
            direction = pin.attribute("direction")
            if direction not in ("input", "output"):
                raise CompareError(f"{self.label}: pin {pin.name()} has direction {direction!r}")
            self.pins[pin.name()] = pin

    def number(self, group, key, what):
        text = group.attribute(key)
        if text is None:
            raise CompareError(f"{self.label}: no {what}")
        return numbers(text, f"{self.label} {what}")[0]

    def area(self):
        return self.number(self.group, "area", "area")

    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.attribute("direction") == "input"]

    def capacitances(self, pin_name):
        pin = self.pins[pin_name]
        units = self.library.units.capacitance
        figures = {"capacitance": self.number(pin, "capacitance", f"capacitance on pin {pin_name}") * units}
        for key in ("rise_capacitance", "fall_capacitance"):
            if pin.attribute(key) is not None:
                figures[key] = self.number(pin, key, f"{key} on pin {pin_name}") * units
        return figures

    def leakage(self):
        scale = self.library.units.leakage
        total = self.number(self.group, "cell_leakage_power", "cell_leakage_power") * scale
        states = [self.number(group, "value", "value of a leakage_power group") * scale
                  for group in self.group.children("leakage_power")]
        if not states:
            raise CompareError(f"{self.label}: no leakage_power states")
        return total, sum(states) / len(states), len(states)

    def timing_groups(self):
        """(related, pin, timing_type, when) -> timing group, over every pin."""
        found = {}
        for pin_name, pin in self.pins.items():
            for group in pin.children("timing"):
                related = group.attribute("related_pin")
                if related is None:
                    raise CompareError(f"{self.label}: a timing group of pin {pin_name} has no related_pin")
                timing_type = group.attribute("timing_type") or "combinational"
                when = group.attribute("when") or ""
                for name in related.split():
                    key = (name, pin_name, timing_type, when)
                    if key in found:
                        raise CompareError(f"{self.label}: two timing groups {arc_name(key)}")
                    found[key] = group
        return found

    def power_groups(self):
        """(related or None, pin, when) -> internal_power group."""
        found = {}
        for pin_name, pin in self.pins.items():
            for group in pin.children("internal_power"):
                related = group.attribute("related_pin")
                output = pin.attribute("direction") == "output"
                if output and related is None:
                    raise CompareError(f"{self.label}: an internal_power group of output {pin_name} "
                                       f"has no related_pin")
                key = (None if not output else related, pin_name, group.attribute("when") or "")
                if key in found:
                    raise CompareError(f"{self.label}: two internal_power groups {power_name(key)}")
                found[key] = group
        return found

    def table(self, group, kind, where):
        tables = group.children(kind)
        label = f"{self.label} {where} {kind}"
        if len(tables) != 1:
            raise CompareError(f"{label}: {'missing' if not tables else 'given twice'}")
        return Table(tables[0], self.library.templates, label)


def arc_name(key):
    related, pin, timing_type, when = key
    text = f"{related} to {pin} {timing_type}"
    return f"{text} when {when}" if when else text


def constraint_name(key):
    related, pin, timing_type, when = key
    text = f"{pin} {timing_type} against {related}"
    return f"{text} when {when}" if when else text


def power_name(key):
    related, pin, when = key
    text = f"{related} to {pin}" if related else f"input {pin}"
    return f"{text} when {when}" if when else text


# Comparison

class Rows:
    def __init__(self):
        self.rows = []
        self.notes = []

    def add(self, figure, unit, ours, kit):
        self.rows.append((figure, unit, ours, kit))

    def note(self, text):
        if text not in self.notes:
            self.notes.append(text)


def format_value(value, unit):
    decimals = {"um2": 4, "fF": 3, "ps": 2, "fJ": 3, "pW": 3}[unit]
    text = f"{value:.{decimals}f}"
    return "0." + "0" * decimals if float(text) == 0 else text


def ratio(ours, kit):
    # a ratio of negative energies or hold times reads the wrong way round
    if ours <= 0 or kit <= 0:
        return "-"
    return f"{ours / kit:.2f}"


def same_keys(ours_keys, kit_keys, ours, kit, what, name):
    for key in sorted(ours_keys - kit_keys, key=str):
        raise CompareError(f"{kit.label}: no {what} {name(key)}, which {ours.name} has")
    for key in sorted(kit_keys - ours_keys, key=str):
        raise CompareError(f"{ours.label}: no {what} {name(key)}, which {kit.name} has")


def point_text(point):
    parts = []
    if SLEW in point:
        parts.append(f"{point[SLEW] / NANOSECOND:g} ns")
    if LOAD in point:
        parts.append(f"{point[LOAD] / FEMTOFARAD:g} fF")
    return ", ".join(parts)


def compare(ours, kit, points, constraint_slew):
    rows = Rows()
    rows.add("area", "um2", ours.area(), kit.area())

    # pins
    if set(ours.pins) != set(kit.pins):
        for name in sorted(set(ours.pins) - set(kit.pins)):
            raise CompareError(f"{kit.label}: no pin {name}, which {ours.name} has")
        for name in sorted(set(kit.pins) - set(ours.pins)):
            raise CompareError(f"{ours.label}: no pin {name}, which {kit.name} has")
    for name in ours.inputs():
        if kit.pins[name].attribute("direction") != "input":
            raise CompareError(f"{kit.label}: pin {name} is not an input")
        ours_figures, kit_figures = ours.capacitances(name), kit.capacitances(name)
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in ours_figures or key in kit_figures:
                if key not in ours_figures or key not in kit_figures:
                    lacking = ours if key not in ours_figures else kit
                    raise CompareError(f"{lacking.label}: no {key} on pin {name}")
                rows.add(f"{name} {key}", "fF", ours_figures[key] / FEMTOFARAD, kit_figures[key] / FEMTOFARAD)

    # delay arcs and constraints
    ours_timing, kit_timing = ours.timing_groups(), kit.timing_groups()
    compared = {key for key in set(ours_timing) | set(kit_timing)
                if key[2] in CONSTRAINT_TYPES
                or any(side[key].children(kind) for side in (ours_timing, kit_timing) if key in side
                       for kind in DELAY_TABLES)}
    for key in sorted(set(ours_timing) | set(kit_timing), key=str):
        if key not in compared:
            owner = "both" if key in ours_timing and key in kit_timing else (
                ours.name if key in ours_timing else kit.name)
            rows.note(f"not compared: {arc_name(key)} ({owner})")
    same_keys({key for key in compared if key in ours_timing}, {key for key in compared if key in kit_timing},
              ours, kit, "timing arc", arc_name)

    delay_arcs = sorted((key for key in compared if key[2] not in CONSTRAINT_TYPES), key=str)
    for key in delay_arcs:
        where = arc_name(key)
        for kind in DELAY_TABLES:
            present = [bool(side[key].children(kind)) for side in (ours_timing, kit_timing)]
            if not any(present):
                continue
            ours_table = ours.table(ours_timing[key], kind, where)
            kit_table = kit.table(kit_timing[key], kind, where)
            for slew, load in points:
                point = {SLEW: slew, LOAD: load}
                rows.add(f"{where} {kind}, {point_text(point)}", "ps",
                         ours_table.lookup(point, ours.library.units) * ours.library.units.time / PICOSECOND,
                         kit_table.lookup(point, kit.library.units) * kit.library.units.time / PICOSECOND)

    # internal energy
    ours_power, kit_power = ours.power_groups(), kit.power_groups()
    same_keys(set(ours_power), set(kit_power), ours, kit, "internal_power group", power_name)
    arcs = sorted(key for key in ours_power if key[0] is not None)
    totals = {}
    for key in arcs:
        where = power_name(key)
        sides = [(side, side.table(groups[key], "rise_power", where), side.table(groups[key], "fall_power", where))
                 for side, groups in ((ours, ours_power), (kit, kit_power))]
        for slew, load in points:
            point = {SLEW: slew, LOAD: load}
            energies = []
            for side, rise, fall in sides:
                units = side.library.units
                energies.append((rise.lookup(point, units) + fall.lookup(point, units)) * units.energy / FEMTOJOULE)
            rows.add(f"{where} rise + fall energy, {point_text(point)}", "fJ", *energies)
            total = totals.setdefault((key[0], key[2], slew, load), [0.0, 0.0, []])
            total[0] += energies[0]
            total[1] += energies[1]
            total[2].append(key[1])
    for (related, when, slew, load), (ours_total, kit_total, outputs) in sorted(totals.items()):
        if len(outputs) > 1:
            condition = f" when {when}" if when else ""
            rows.add(f"{related}{condition} rise + fall energy, sum over {' and '.join(outputs)}, "
                     f"{point_text({SLEW: slew, LOAD: load})}", "fJ", ours_total, kit_total)

    slews = sorted({slew for slew, _ in points})
    for key in sorted((key for key in ours_power if key[0] is None), key=lambda key: key[1:]):
        where = power_name(key)
        for kind in ("rise_power", "fall_power"):
            tables = [side.table(groups[key], kind, where) for side, groups in ((ours, ours_power), (kit, kit_power))]
            for slew in slews:
                point = {SLEW: slew}
                rows.add(f"{where} {kind}, {point_text(point)}", "fJ",
                         *(table.lookup(point, side.library.units) * side.library.units.energy / FEMTOJOULE
                           for table, side in zip(tables, (ours, kit))))

    # leakage
    ours_leakage, kit_leakage = ours.leakage(), kit.leakage()
    rows.add("cell_leakage_power", "pW", ours_leakage[0] / PICOWATT, kit_leakage[0] / PICOWATT)
    rows.add("mean of the leakage states", "pW", ours_leakage[1] / PICOWATT, kit_leakage[1] / PICOWATT)
    rows.note(f"leakage states: {ours_leakage[2]} in {ours.name}, {kit_leakage[2]} in {kit.name}")

    # setup and hold
    slew = constraint_slew
    point = {RELATED_SLEW: slew, CONSTRAINED_SLEW: slew}
    for key in sorted(key for key in compared if key[2] in CONSTRAINT_TYPES):
        where = constraint_name(key)
        for kind in CONSTRAINT_TABLES:
            present = [bool(side[key].children(kind)) for side in (ours_timing, kit_timing)]
            if not any(present):
                continue
            values = []
            for side, groups in ((ours, ours_timing), (kit, kit_timing)):
                table = side.table(groups[key], kind, where)
                if table.axes:
                    rows.note(f"constraint tables of {side.name} are read at {slew / NANOSECOND:g} ns "
                              f"on {key[0]} and {key[1]}")
                else:
                    rows.note(f"constraints of {side.name} are single values")
                values.append(table.lookup(point, side.library.units) * side.library.units.time / PICOSECOND)
            rows.add(f"{where} {kind}, slews {slew / NANOSECOND:g} ns", "ps", *values)

    return rows


def render(ours, kit, rows):
    header = ("Figure", "Unit", "Ours", "Kit", "Ours / kit")
    body = [(figure, unit, format_value(value, unit), format_value(other, unit), ratio(value, other))
            for figure, unit, value, other in rows.rows]
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:], widths[2:])]
        return "  ".join(cells).rstrip()

    lines = [f"{ours.name} ({ours.library.name}) against {kit.name} ({kit.library.name})", "",
             rule, line(header), rule]
    lines += [line(row) for row in body]
    lines += [rule]
    if rows.notes:
        lines.append("")
        lines += [f"- {note}" for note in rows.notes]
    return "\n".join(lines) + "\n"


def parse_point(text):
    found = re.fullmatch(r"\s*([0-9.eE+-]+)\s*:\s*([0-9.eE+-]+)\s*", text)
    try:
        slew, load = float(found.group(1)), float(found.group(2))
    except (AttributeError, ValueError):
        raise argparse.ArgumentTypeError(f"{text!r} is not SLEW_NS:LOAD_FF") from None
    if not (math.isfinite(slew) and math.isfinite(load)) or slew <= 0 or load <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} needs a positive slew and load")
    return slew, load


def parse_pair(text):
    names = text.split("=")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not OURS=KIT")
    return names[0], names[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ours", help="our Liberty file")
    parser.add_argument("kit", help="the kit's Liberty file")
    parser.add_argument("--pair", type=parse_pair, action="append", required=True,
                        metavar="OURS=KIT", help="cell names to compare, repeatable")
    parser.add_argument("--point", type=parse_point, action="append", metavar="SLEW_NS:LOAD_FF",
                        help="input slew and output load of a delay and energy point, repeatable "
                             "(default 0.1:2 and 0.1:10)")
    parser.add_argument("--constraint-slew", type=float, default=DEFAULT_CONSTRAINT_SLEW, metavar="NS",
                        help="slew on both pins at which constraint tables are read (default 0.05)")
    arguments = parser.parse_args(argv)
    if not (math.isfinite(arguments.constraint_slew) and arguments.constraint_slew > 0):
        parser.error("--constraint-slew must be positive")
    points = [(slew * NANOSECOND, load * FEMTOFARAD) for slew, load in (arguments.point or DEFAULT_POINTS)]

    try:
        ours = Library(arguments.ours)
        kit = Library(arguments.kit)
        tables = []
        for ours_name, kit_name in arguments.pair:
            ours_cell, kit_cell = ours.cell(ours_name), kit.cell(kit_name)
            rows = compare(ours_cell, kit_cell, points, arguments.constraint_slew * NANOSECOND)
            tables.append(render(ours_cell, kit_cell, rows))
    except CompareError as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    sys.stdout.write("\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())

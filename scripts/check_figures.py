#!/usr/bin/env python3
"""Second simulations of the Liberty figures that signoff compares only loosely."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

# the scripts folder is on the path only when this file is run, not when a test loads it
sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty import LibertyError, read_library

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "figures"
MODELS = "models_tt.spice"
LIBERTY = ROOT / "lib" / "omber12t__tt_025C_1v80.lib"
INVERTER = "omber12t__inv_1"
LATCH = "omber12t__cfglatch_1"
MUX = "omber12t__dmux4_1"
TEMPERATURE = 25.0

LEAKAGE_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.10
CAPACITANCE_TOLERANCE = 0.15
SETUP_TOLERANCE = 0.10
SETUP_FLOOR = 5e-12
CAPTURE_TOLERANCE = 0.02
CAPTURE_FLOOR = 1e-12
SELECT_TOLERANCE = 0.02
SELECT_FLOOR = 1e-12
HOLD_TOLERANCE = 0.05
HOLD_FLOOR = 2e-12

# Two leakage states can be told apart only when they differ by more than both tolerances.
LEAKAGE_SPREAD = (1 + LEAKAGE_TOLERANCE) / (1 - LEAKAGE_TOLERANCE)

SETUP_SLEW = 50e-12
SETUP_LOAD_QN = 10e-15
SETUP_LONG = 0.5e-9
SETUP_SHORT = -0.3e-9
SETUP_STEPS = 12
HOLD_DATA_SLEW = 50e-12
HOLD_GATE_FAST = 50e-12
HOLD_GATE_RAIL_TO_RAIL = 1e-9
HOLD_EARLY = -0.5e-9
HOLD_LATE = 0.5e-9
HOLD_STEPS = 14
PUSHOUT = 0.01
PINCAP_FREQUENCY = 10e6
PINCAP_LEVELS = 720
RAIL = 0.10
SETTLED = 0.001
SETTLE_SLEW = 50e-12
NGSPICE_TIMEOUT = 900
MAX_JOBS = 2

TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
POWER_UNITS = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3, "W": 1.0}
VOLTAGE_UNITS = {"mV": 1e-3, "V": 1.0}
SLEW_VARIABLES = ("input_transition_time", "input_net_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)
RELATED_VARIABLE = "related_pin_transition"
CONSTRAINED_VARIABLE = "constrained_pin_transition"


class FigureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' is not a finite number")
    return value


# Liberty access

def attribute(group, name, where):
    value = group.attribute(name)
    if value is None:
        raise FigureError(f"{where}: {group.title()} has no {name}")
    return value


def attribute_number(group, name, where):
    return number(attribute(group, name, where), f"{where}: {name}")


def complex_args(group, name, where):
    found = group.complex.get(name, [])
    if not found:
        raise FigureError(f"{where}: {group.title()} has no {name}")
    if len(found) > 1:
        raise FigureError(f"{where}: {group.title()} has {name} {len(found)} times")
    return found[0]


def child(group, kind, arg, where):
    found = [each for each in group.children(kind) if each.args[:1] == [arg]]
    if not found:
        raise FigureError(f"{where}: no {kind} ({arg})")
    if len(found) > 1:
        raise FigureError(f"{where}: {kind} ({arg}) appears {len(found)} times")
    return found[0]


def unit(text, units, where):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2) not in units:
        raise FigureError(f"{where}: unit '{text}' is not one of {', '.join(units)}")
    return number(match.group(1), where) * units[match.group(2)]


class Library:
    def __init__(self, path):
        self.path = path
        try:
            self.group = read_library(path)
        except LibertyError as error:
            raise FigureError(str(error)) from None
        where = str(path)

        # Units and conditions
        self.time = unit(attribute(self.group, "time_unit", where), TIME_UNITS, f"{where}: time_unit")
        self.voltage_unit = unit(attribute(self.group, "voltage_unit", where), VOLTAGE_UNITS,
                                 f"{where}: voltage_unit")
        self.leakage = unit(attribute(self.group, "leakage_power_unit", where), POWER_UNITS,
                            f"{where}: leakage_power_unit")
        scale, name = complex_args(self.group, "capacitive_load_unit", where)
        if name.lower() not in CAPACITANCE_UNITS:
            raise FigureError(f"{where}: capacitive_load_unit '{name}' is not ff or pf")
        self.capacitance = number(scale, f"{where}: capacitive_load_unit") * CAPACITANCE_UNITS[name.lower()]
        self.energy = self.capacitance * self.voltage_unit ** 2
        self.vdd = attribute_number(self.group, "nom_voltage", where) * self.voltage_unit
        temperature = attribute_number(self.group, "nom_temperature", where)
        if temperature != TEMPERATURE:
            raise FigureError(f"{where}: nom_temperature is {temperature}, the decks run at {TEMPERATURE}")
        self.slew_share = {}
        for edge in ("rise", "fall"):
            lower = attribute_number(self.group, f"slew_lower_threshold_pct_{edge}", where)
            upper = attribute_number(self.group, f"slew_upper_threshold_pct_{edge}", where)
            if not 0 <= lower < upper <= 100:
                raise FigureError(f"{where}: slew thresholds {lower} and {upper} for {edge} are out of order")
            self.slew_share[edge] = (upper - lower) / 100

    def cell(self, name):
        return child(self.group, "cell", name, str(self.path))

    def templates(self):
        found = {}
        for group in self.group.groups:
            if group.kind.endswith("_template") and group.args:
                found[group.args[0]] = group
        return found

    def table(self, group, where):
        """Index values and rows of a table group, with each axis named by its variable."""
        where = f"{where}: {group.title()}"
        if not group.args:
            raise FigureError(f"{where}: table has no template")
        template = self.templates().get(group.args[0])
        if template is None:
            raise FigureError(f"{where}: no template named {group.args[0]}")
        axes = []
        for axis in (1, 2):
            variable = template.attribute(f"variable_{axis}")
            if variable is None:
                break
            source = group if f"index_{axis}" in group.complex else template
            values = split_numbers(complex_args(source, f"index_{axis}", where), f"{where}: index_{axis}")
            axes.append((variable, values))
        rows = [split_numbers([row], f"{where}: values") for row in complex_args(group, "values", where)]
        if len(axes) != 2:
            raise FigureError(f"{where}: expected a two-axis table, found {len(axes)} axes")
        if len(rows) != len(axes[0][1]) or any(len(row) != len(axes[1][1]) for row in rows):
            raise FigureError(f"{where}: values are not {len(axes[0][1])} rows of {len(axes[1][1])}")
        return axes, rows


def split_numbers(args, where):
    values = []
    for arg in args:
        for part in arg.split(","):
            if not part.strip():
                raise FigureError(f"{where}: empty entry in '{arg}'")
            values.append(number(part.strip(), where))
    if not values:
        raise FigureError(f"{where}: no values")
    return values


def slew_and_load(axes, where):
    names = [variable for variable, _ in axes]
    if names[0] not in SLEW_VARIABLES or names[1] not in LOAD_VARIABLES:
        raise FigureError(f"{where}: table variables are {names[0]} and {names[1]}, expected a slew and then a load")
    return axes[0][1], axes[1][1]


def pin(cell, name, where):
    return child(cell, "pin", name, f"{where}: {cell.title()}")


def related(groups, kind_name, related_pin, where, timing_type=None):
    found = []
    for group in groups:
        if group.attribute("related_pin") != related_pin:
            continue
        if timing_type and group.attribute("timing_type") != timing_type:
            continue
        found.append(group)
    what = f"{kind_name} related to {related_pin}" + (f" ({timing_type})" if timing_type else "")
    if not found:
        raise FigureError(f"{where}: no {what}")
    if len(found) > 1:
        raise FigureError(f"{where}: {what} appears {len(found)} times")
    return found[0]


def only(groups, kind, where):
    if len(groups) != 1:
        raise FigureError(f"{where}: expected one {kind}, found {len(groups)}")
    return groups[0]


def middle_point(library, where):
    """Slew and load at the middle of the inverter's energy grid."""
    cell = library.cell(INVERTER)
    power = related(pin(cell, "Y", where).children("internal_power"), "internal_power", "A",
                    f"{where}: {INVERTER} pin Y")
    table = only(power.children("rise_power"), "rise_power", f"{where}: {INVERTER} pin Y")
    axes, _ = library.table(table, f"{where}: {INVERTER} pin Y")
    slews, loads = slew_and_load(axes, f"{where}: {INVERTER} pin Y rise_power")
    return slews[len(slews) // 2] * library.time, loads[len(loads) // 2] * library.capacitance


def table_value(library, table, slew, load, where):
    """Entry of a slew and load table at one of its own grid points."""
    axes, rows = library.table(table, where)
    slews, loads = slew_and_load(axes, f"{where} {table.kind}")

    def position(values, wanted, scale, what):
        for index, value in enumerate(values):
            if math.isclose(value * scale, wanted, rel_tol=1e-9):
                return index
        raise FigureError(f"{where}: {table.kind} has no {what} index {wanted:.4g}")

    row = position(slews, slew, library.time, "slew")
    column = position(loads, load, library.capacitance, "load")
    return rows[row][column]


def constraint_value(library, table, related_slew, constrained_slew, where):
    """A setup or hold group at one pair of slews: its scalar, or its table interpolated."""
    where = f"{where} {table.kind}"
    if table.args == ["scalar"]:
        values = split_numbers(complex_args(table, "values", where), f"{where} values")
        if len(values) != 1:
            raise FigureError(f"{where}: scalar has {len(values)} values, expected one")
        return values[0] * library.time

    axes, rows = library.table(table, where)
    names = [variable for variable, _ in axes]
    if sorted(names) != sorted((RELATED_VARIABLE, CONSTRAINED_VARIABLE)):
        raise FigureError(f"{where}: table variables are {names[0]} and {names[1]}, "
                          f"expected {RELATED_VARIABLE} and {CONSTRAINED_VARIABLE}")
    wanted = {RELATED_VARIABLE: related_slew, CONSTRAINED_VARIABLE: constrained_slew}
    spans = [bracket(values, wanted[name] / library.time, f"{where} {name}") for name, values in axes]

    # bilinear between the four entries around the point
    (row, row_share), (column, column_share) = spans
    value = 0.0
    for row_step, row_weight in ((0, 1 - row_share), (1, row_share)):
        for column_step, column_weight in ((0, 1 - column_share), (1, column_share)):
            if row_weight and column_weight:
                value += row_weight * column_weight * rows[row + row_step][column + column_step]
    return value * library.time


def bracket(values, wanted, where):
    """Index of the last entry at or below a value, and its share of the way to the next."""
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise FigureError(f"{where}: index is not increasing")
    # ends within rounding count as on the grid
    close = 1e-9 * max(abs(values[0]), abs(values[-1]))
    if wanted < values[0] - close or wanted > values[-1] + close:
        raise FigureError(f"{where}: {wanted:.4g} is outside the index {values[0]:g} to {values[-1]:g}")
    if len(values) == 1 or wanted <= values[0]:
        return 0, 0.0
    if wanted >= values[-1]:
        return len(values) - 2, 1.0
    index = max(k for k, value in enumerate(values) if value <= wanted)
    return index, (wanted - values[index]) / (values[index + 1] - values[index])


def hold_gate_slews(library, where):
    """GATE slews of the hold deck: fast, 1 ns rail to rail, and the pin's max_transition."""
    gate = pin(library.cell(LATCH), "GATE", where)
    largest = attribute_number(gate, "max_transition", f"{where}: {LATCH} pin GATE") * library.time
    slews = (HOLD_GATE_FAST, HOLD_GATE_RAIL_TO_RAIL * library.slew_share["fall"], largest)
    if any(later <= earlier * (1 + 1e-9) for earlier, later in zip(slews, slews[1:])):
        raise FigureError(f"{where}: {LATCH} GATE max_transition {largest * 1e9:g} ns is not above "
                          f"{slews[1] * 1e9:g} ns, the slew of a 1 ns ramp")
    return slews


def light_load(library, where):
    """Least load index of the latch's Q delay tables."""
    cell = library.cell(LATCH)
    loads = []
    for timing in pin(cell, "Q", where).children("timing"):
        for table in timing.children("cell_rise") + timing.children("cell_fall"):
            axes, _ = library.table(table, f"{where}: {LATCH} pin Q")
            loads += slew_and_load(axes, f"{where}: {LATCH} pin Q {table.kind}")[1]
    if not loads:
        raise FigureError(f"{where}: {LATCH} pin Q has no cell_rise or cell_fall table")
    return min(loads) * library.capacitance


def select_arcs(library, where):
    """The S0 and S1 to Y timing groups of the MUX, and the middle point of their tables."""
    output = pin(library.cell(MUX), "Y", where)
    arcs = {}
    points = set()
    for name in ("S0", "S1"):
        arc = related(output.children("timing"), "timing", name, f"{where}: {MUX} pin Y")
        if arc.children("cell_fall") or arc.children("fall_transition"):
            raise FigureError(f"{where}: {MUX} {name} to Y has a falling table, but a select can only make Y rise")
        for kind in ("cell_rise", "rise_transition"):
            table = only(arc.children(kind), kind, f"{where}: {MUX} {name} to Y")
            axes, _ = library.table(table, f"{where}: {MUX} {name} to Y")
            slews, loads = slew_and_load(axes, f"{where}: {MUX} {name} to Y {kind}")
            points.add((slews[len(slews) // 2] * library.time, loads[len(loads) // 2] * library.capacitance))
        arcs[name] = arc
    if len(points) != 1:
        raise FigureError(f"{where}: the S0 and S1 to Y tables of {MUX} have different middle points")
    return arcs, points.pop()


def deck_parameters(library):
    """Cell and parameters of every deck, taken from the Liberty where it fixes them.

    A deck whose parameters cannot be read gets the error instead, and the others still run.
    """
    where = str(library.path)
    vdd = library.vdd
    parameters = {
        "leakage_inv": (INVERTER, {"vdd": vdd}),
        "leakage_cfglatch": (LATCH, {"vdd": vdd}),
    }

    try:
        slew, load = middle_point(library, where)
        ramp_rise = slew / library.slew_share["rise"]
        ramp_fall = slew / library.slew_share["fall"]
        half = 4e-9 + 4 * max(ramp_rise, ramp_fall)
        parameters["energy_inv"] = (INVERTER, {
            "vdd": vdd, "ramp_rise": ramp_rise, "ramp_fall": ramp_fall, "load": load,
            "t_rise": 1e-9, "t_fall": 1e-9 + half, "window_lead": 0.5e-9,
            "tstep": 1e-12, "maxstep": 5e-12})
    except FigureError as error:
        parameters["energy_inv"] = error

    try:
        light = light_load(library, where)
        parameters["pincap_cfglatch"] = (LATCH, {
            "vdd": vdd, "load": light, "levels": PINCAP_LEVELS, "frequency": PINCAP_FREQUENCY})
        parameters["setup_cfglatch"] = (LATCH, {
            "vdd": vdd, "tgate": SETUP_LONG + 1.5e-9,
            "ramp_gate": SETUP_SLEW / library.slew_share["fall"],
            "ramp_rise": SETUP_SLEW / library.slew_share["rise"],
            "ramp_fall": SETUP_SLEW / library.slew_share["fall"],
            "load_q": light, "load_qn": SETUP_LOAD_QN,
            "long_setup": SETUP_LONG, "short_setup": SETUP_SHORT, "steps": SETUP_STEPS,
            "pushout": PUSHOUT, "return_after": 1.5e-9, "end_after": 3e-9,
            "tstep": 1e-12, "maxstep": 5e-12})
    except FigureError as error:
        parameters["pincap_cfglatch"] = error
        parameters["setup_cfglatch"] = error

    try:
        values = {"vdd": vdd, "load": light_load(library, where),
                  "share_rise": library.slew_share["rise"], "share_fall": library.slew_share["fall"],
                  "data_slew": HOLD_DATA_SLEW}
        for number_, slew in enumerate(hold_gate_slews(library, where), 1):
            values[f"gate_slew_{number_}"] = slew
        values.update({"early": HOLD_EARLY, "late": HOLD_LATE, "lead": 0.5e-9, "end_after": 1e-9,
                       "steps": HOLD_STEPS, "tstep": 1e-12, "maxstep": 5e-12})
        parameters["hold_cfglatch"] = (LATCH, values)
    except FigureError as error:
        parameters["hold_cfglatch"] = error

    try:
        _, (slew, load) = select_arcs(library, where)
        parameters["select_dmux4"] = (MUX, {
            "vdd": vdd, "ramp_select": slew / library.slew_share["rise"],
            "ramp_data": SETTLE_SLEW / library.slew_share["rise"], "slew_share": library.slew_share["rise"],
            "load": load, "t_clock": 1e-9, "t_data": 2.5e-9, "t_select": 4e-9, "t_stop": 6e-9,
            "tstep": 1e-12, "maxstep": 5e-12})
    except FigureError as error:
        parameters["select_dmux4"] = error
    return parameters


# ngspice runs

def run_deck(deck, cell, values, extracted, work):
    netlist = (extracted / f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise FigureError(f"{deck}: {netlist} is missing (signoff extract signoff/omber12t.toml writes it)")
    folder = work / deck
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source in (DECKS / f"{deck}.sp", DECKS / MODELS):
        if not source.is_file():
            raise FigureError(f"{deck}: {source} is missing")
        shutil.copy(source, folder)
    lines = ["* generated by scripts/check_figures.py", f'.include "{netlist}"']
    for name, value in values.items():
        lines.append(f".param {name}={value:.12g}")
        lines.append(f".csparam {name}={value:.12g}")
    (folder / "point.spice").write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise FigureError(f"{deck}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FigureError(f"{deck}: ngspice still running after {NGSPICE_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / f"{deck}.out").write_text(output)
    if result.returncode != 0:
        raise FigureError(f"{deck}: ngspice exited with {result.returncode}, see {folder / deck}.out")
    return output


def run_decks(parameters, extracted, work, jobs):
    def one(deck):
        start = time.monotonic()
        if isinstance(parameters[deck], FigureError):
            return parameters[deck], 0.0
        try:
            output = run_deck(deck, *parameters[deck], extracted, work)
        except FigureError as error:
            return error, time.monotonic() - start
        return output, time.monotonic() - start

    # each deck is shown as it ends, since the setup deck runs for most of the time
    finished = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(one, deck): deck for deck in parameters}
        for future in as_completed(running):
            output, seconds = future.result()
            finished[running[future]] = output
            if not isinstance(output, FigureError):
                print(f"check_figures: ran {running[future]} in {seconds:.1f} s", flush=True)
    return {deck: finished[deck] for deck in parameters}


def read_outputs(folder, decks):
    outputs = {}
    for deck in decks:
        if isinstance(decks[deck], FigureError):
            outputs[deck] = decks[deck]
            continue
        path = folder / f"{deck}.out"
        if not path.exists() and (folder / deck / f"{deck}.out").exists():
            path = folder / deck / f"{deck}.out"
        try:
            outputs[deck] = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            outputs[deck] = FigureError(f"{deck}: {path} cannot be read ({error})")
    return outputs


# Result lines

RECORD = re.compile(r"figures: (\w+)((?: \w+=\S+)*)")
ERROR = re.compile(r"\berror\b", re.I)
WORD_FIELDS = ("edge", "input", "data")


class Record:
    def __init__(self, deck, line, kind, fields):
        self.deck = deck
        self.line = line
        self.kind = kind
        self.fields = fields

    def get(self, name):
        if name not in self.fields:
            raise FigureError(f"{self.deck}.out:{self.line}: {self.kind} line has no {name}")
        return self.fields[name]


def parse_output(deck, output):
    if isinstance(output, FigureError):
        raise output
    records = []
    ended = False
    for number_, raw in enumerate(output.splitlines(), 1):
        line = raw.strip()
        where = f"{deck}.out:{number_}"
        if ERROR.search(line):
            raise FigureError(f"{where}: ngspice reported '{line}'")
        if not line.startswith("figures:"):
            continue
        if line == "figures: end":
            ended = True
            continue
        if ended:
            raise FigureError(f"{where}: result after the end line")
        match = RECORD.fullmatch(line)
        if not match:
            raise FigureError(f"{where}: cannot read '{line}'")
        fields = {}
        for pair in match.group(2).split():
            name, value = pair.split("=", 1)
            if name in fields:
                raise FigureError(f"{where}: {name} given twice")
            fields[name] = value if name in WORD_FIELDS else number(value, f"{where}: {name}")
        records.append(Record(deck, number_, match.group(1), fields))
    if not ended:
        raise FigureError(f"{deck}: no 'figures: end' line, so ngspice stopped early")
    return records


def kind_records(records, kind, deck):
    found = [record for record in records if record.kind == kind]
    if not found:
        raise FigureError(f"{deck}: no {kind} lines")
    return found


def row_key(figure, name):
    return f"figures:{figure}:" + re.sub(r"[^A-Za-z0-9_.]+", "_", name).strip("_")


class Result:
    def __init__(self, figure, label, liberty, simulated, allowed, unit_name, scale, names=("liberty", "ngspice")):
        self.figure = figure
        self.label = label
        self.key = row_key(figure, label)
        self.ok = abs(liberty - simulated) <= allowed
        self.text = (f"{figure} {label}: {names[0]} {liberty / scale:.5g} {unit_name}, "
                     f"{names[1]} {simulated / scale:.5g} {unit_name}, "
                     f"differ {abs(liberty - simulated) / scale:.3g}, allowed {allowed / scale:.3g}")


class Spread:
    def __init__(self, cell, high, low):
        self.figure = "leakage"
        self.key = row_key("leakage", f"{cell} spread")
        self.ratio = high[1] / low[1] if low[1] > 0 else math.inf
        self.ok = self.ratio > LEAKAGE_SPREAD
        self.text = (f"leakage spread {cell}: {high[0]} {high[1] * 1e12:.5g} pW over {low[0]} "
                     f"{low[1] * 1e12:.5g} pW is {self.ratio:.3g}x, a swap shows above {LEAKAGE_SPREAD:.3g}x")


# Leakage

WHEN_LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*")


def parse_when(text, where):
    literals = []
    for part in re.split(r"[&*]", text):
        match = WHEN_LITERAL.fullmatch(part)
        if not match:
            raise FigureError(f"{where}: when '{text}' is not a product of pins")
        literals.append((match.group(2), not (match.group(1) or match.group(3))))
    return literals


def state_aliases(cell, where):
    """Internal state names of a latch or flop, as the output pin that carries each."""
    aliases = {}
    for kind in ("latch", "ff"):
        for group in cell.children(kind):
            for name in group.args:
                carriers = [p.args[0] for p in cell.children("pin")
                            if (p.attribute("function") or "").replace(" ", "") == name]
                if len(carriers) != 1:
                    raise FigureError(f"{where}: no single output pin has function {name}")
                aliases[name] = carriers[0]
    return aliases


def settled_states(records, vdd):
    states = []
    for record in records:
        state = {}
        for name, value in record.fields.items():
            if name in ("ipwr", "pinputs"):
                continue
            if min(abs(value), abs(value - vdd)) > RAIL * vdd:
                raise FigureError(f"{record.deck}.out:{record.line}: {name} at {value:.4g} V is off both rails")
            state[name] = value > vdd / 2
        states.append((state, -record.get("ipwr") * vdd + record.get("pinputs")))
    return states


def fitting_state(states, cell, when, where):
    """The one simulated state that a when names, and its mean supply power."""
    aliases = state_aliases(cell, where)
    wanted = {}
    for name, level in parse_when(when, where):
        name = aliases.get(name, name)
        if name not in states[0][0]:
            raise FigureError(f"{where}: when '{when}' names {name}, which the deck does not set")
        if wanted.get(name, level) != level:
            raise FigureError(f"{where}: when '{when}' contradicts itself")
        wanted[name] = level
    fits = [(state, power) for state, power in states if all(state[k] == v for k, v in wanted.items())]
    if not fits:
        raise FigureError(f"{where}: no simulated state fits when '{when}'")
    if len({tuple(sorted(state.items())) for state, _ in fits}) > 1:
        raise FigureError(f"{where}: when '{when}' fits more than one simulated state")
    return sum(power for _, power in fits) / len(fits)


def compare_leakage(library, parameters, outputs):
    results = []
    for cell_name, deck in ((INVERTER, "leakage_inv"), (LATCH, "leakage_cfglatch")):
        where = f"{library.path}: {cell_name}"
        cell = library.cell(cell_name)
        states = settled_states(kind_records(parse_output(deck, outputs[deck]), "leakage", deck), library.vdd)
        named = [group for group in cell.children("leakage_power") if "when" in group.attributes]
        if not named:
            raise FigureError(f"{where}: no leakage_power group with a when")
        simulated = []
        for group in named:
            when = attribute(group, "when", where)
            power = fitting_state(states, cell, when, where)
            liberty = attribute_number(group, "value", f"{where}: leakage_power {when}") * library.leakage
            results.append(Result("leakage", f"{cell_name} {when}", liberty, power,
                                  LEAKAGE_TOLERANCE * abs(liberty), "pW", 1e-12))
            simulated.append((when, power))
        results.append(Spread(cell_name, max(simulated, key=lambda item: item[1]),
                              min(simulated, key=lambda item: item[1])))
    return results


# Energy

def compare_energy(library, parameters, outputs):
    deck = "energy_inv"
    where = f"{library.path}: {INVERTER}"
    cell = library.cell(INVERTER)
    vdd = library.vdd
    slew, load = middle_point(library, str(library.path))
    power = related(pin(cell, "Y", where).children("internal_power"), "internal_power", "A", f"{where} pin Y")
    leakage = {}
    for group in cell.children("leakage_power"):
        if "when" in group.attributes:
            literals = tuple(sorted(parse_when(attribute(group, "when", where), where)))
            leakage[literals] = group
    records = {record.get("input"): record
               for record in kind_records(parse_output(deck, outputs[deck]), "energy", deck)}

    results = []
    # input rising discharges the load, input falling charges it
    for input_edge, output_edge, level, start, end in (("rise", "fall", True, vdd, 0.0),
                                                       ("fall", "rise", False, 0.0, vdd)):
        record = records.get(input_edge)
        if record is None:
            raise FigureError(f"{deck}: no energy line for input {input_edge}")
        for name, rail in (("y_start", start), ("y_end", end)):
            if abs(record.get(name) - rail) > SETTLED * vdd:
                raise FigureError(f"{deck}.out:{record.line}: Y {name} at {record.get(name):.4g} V has not settled")
        table = only(power.children(f"{output_edge}_power"), f"{output_edge}_power", f"{where} pin Y")
        internal = table_value(library, table, slew, load, f"{where} pin Y") * library.energy
        state = (("A", level),)
        if state not in leakage:
            raise FigureError(f"{where}: no leakage_power with when '{'' if level else '!'}A'")
        window = record.get("window")
        held = attribute_number(leakage[state], "value", where) * library.leakage * window
        expected = internal + held + (load * vdd ** 2 if output_edge == "rise" else 0.0)
        simulated = -record.get("charge") * vdd
        label = (f"{INVERTER} Y {output_edge} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF "
                 f"({output_edge}_power" + (" + C*VDD^2" if output_edge == "rise" else "") + " + leakage)")
        results.append(Result("energy", label, expected, simulated, ENERGY_TOLERANCE * abs(expected), "fJ", 1e-15))
    return results


# Pin capacitance

TRANSPARENT = re.compile(r"\btransparent\b", re.I)
OPAQUE = re.compile(r"\b(opaque|holding)\b", re.I)
GATE_HIGH = re.compile(r"\bGATE\s*(=\s*1|is\s+high|high)\b", re.I)
GATE_LOW = re.compile(r"\bGATE\s*(=\s*0|is\s+low|low)\b", re.I)


def published_state(notes):
    """GATE level that the Liberty says its D capacitance is for, or None."""
    text = " ".join(note for note in notes if "capacitance" in note.lower())
    for high, low in ((TRANSPARENT, OPAQUE), (GATE_HIGH, GATE_LOW)):
        says_high, says_low = bool(high.search(text)), bool(low.search(text))
        if says_high != says_low:
            return says_high
    return None


def mean_capacitance(points, vdd, where):
    points = sorted(points)
    if len(points) < 2 or abs(points[0][0]) > 1e-6 or abs(points[-1][0] - vdd) > 1e-6:
        raise FigureError(f"{where}: D levels do not run from 0 to {vdd} V")
    # A few points next to the inverters' threshold come out negative, because the
    # high-gain node lags at 10 MHz. They stay in the mean, which must still be positive.
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    if area <= 0:
        raise FigureError(f"{where}: mean capacitance {area / vdd:.4g} F is not positive")
    return area / vdd


def compare_pincap(library, parameters, outputs):
    deck = "pincap_cfglatch"
    where = f"{library.path}: {LATCH} pin D"
    vdd = library.vdd
    data = pin(library.cell(LATCH), "D", str(library.path))
    liberty = attribute_number(data, "capacitance", where) * library.capacitance

    points = {True: [], False: []}
    for record in kind_records(parse_output(deck, outputs[deck]), "pincap", deck):
        gate = record.get("GATE")
        if min(abs(gate), abs(gate - vdd)) > 1e-6:
            raise FigureError(f"{deck}.out:{record.line}: GATE at {gate} V is not a rail")
        points[gate > vdd / 2].append((record.get("D"), record.get("c")))
    means = {level: mean_capacitance(found, vdd, f"{deck} GATE={int(level)}") for level, found in points.items()}

    level = published_state(data.notes)
    if level is None:
        level = means[True] >= means[False]
        how = "the larger state, no comment names one"
    else:
        how = "as the Liberty comment says"
    other = means[not level]
    label = (f"{LATCH} D with GATE={int(level)} ({how}; GATE={int(not level)} gives "
             f"{other * 1e15:.4g} fF)")
    return [Result("pincap", label, liberty, means[level], CAPACITANCE_TOLERANCE * abs(liberty), "fF", 1e-15)]


# Setup with Q_N loaded

def compare_setup(library, parameters, outputs):
    deck = "setup_cfglatch"
    where = f"{library.path}: {LATCH} pin D"
    data = pin(library.cell(LATCH), "D", str(library.path))
    setup = related(data.children("timing"), "timing", "GATE", where, "setup_falling")
    records = {record.get("edge"): record
               for record in kind_records(parse_output(deck, outputs[deck]), "setup", deck)}
    results = []
    for edge in ("rise", "fall"):
        record = records.get(edge)
        if record is None:
            raise FigureError(f"{deck}: no setup line for D {edge}")
        at = f"{deck}.out:{record.line}"
        if record.get("long_pass") != 1:
            raise FigureError(f"{at}: D {edge} is not stored even {SETUP_LONG * 1e9:g} ns before GATE falls")
        if record.get("short_pass") != 0:
            raise FigureError(f"{at}: D {edge} is still stored {-SETUP_SHORT * 1e9:g} ns after GATE falls")
        for output in ("q", "qn"):
            tolerance = record.get(f"tolerance_{output}")
            if not tolerance > 0:
                raise FigureError(f"{at}: no push-out allowance for {output}, so the light-load long setup failed")
        if record.get("steps") != SETUP_STEPS:
            raise FigureError(f"{at}: bisection made {record.get('steps'):g} of {SETUP_STEPS} steps")
        table = only(setup.children(f"{edge}_constraint"), f"{edge}_constraint", where)
        liberty = constraint_value(library, table, SETUP_SLEW, SETUP_SLEW, where)
        allowed = max(SETUP_TOLERANCE * abs(liberty), SETUP_FLOOR)
        label = f"{LATCH} D {edge} setup, Q_N at {SETUP_LOAD_QN * 1e15:g} fF"
        results.append(Result("setup", label, liberty, record.get("setup"), allowed, "ps", 1e-12))
    return results


# Hold against GATE falling at several slews

def compare_hold(library, parameters, outputs):
    deck = "hold_cfglatch"
    where = f"{library.path}: {LATCH} pin D"
    data = pin(library.cell(LATCH), "D", str(library.path))
    hold = related(data.children("timing"), "timing", "GATE", where, "hold_falling")
    gate_slews = hold_gate_slews(library, str(library.path))
    records = kind_records(parse_output(deck, outputs[deck]), "hold", deck)

    results = []
    for edge in ("rise", "fall"):
        table = only(hold.children(f"{edge}_constraint"), f"{edge}_constraint", where)
        for gate_slew in gate_slews:
            found = [record for record in records if record.get("edge") == edge
                     and math.isclose(record.get("gate_slew"), gate_slew, rel_tol=1e-5)]
            if len(found) != 1:
                raise FigureError(f"{deck}: {len(found)} hold lines for D {edge} with GATE at "
                                  f"{gate_slew * 1e9:g} ns, expected one")
            record = found[0]
            at = f"{deck}.out:{record.line}"
            if not math.isclose(record.get("data_slew"), HOLD_DATA_SLEW, rel_tol=1e-5):
                raise FigureError(f"{at}: D slew {record.get('data_slew'):.4g} s, expected {HOLD_DATA_SLEW:g} s")
            safe, unsafe = record.get("safe"), record.get("unsafe")
            if record.get("safe_pass") != 1:
                raise FigureError(f"{at}: safe end fails, D {edge} {safe * 1e9:.4g} ns after GATE falls "
                                  f"still disturbs the latch")
            if record.get("unsafe_pass") != 0:
                raise FigureError(f"{at}: unsafe end passes, D {edge} {unsafe * 1e9:.4g} ns after GATE falls "
                                  f"leaves the stored value alone")
            steps = record.get("steps")
            if steps != HOLD_STEPS:
                raise FigureError(f"{at}: bisection made {steps:g} of {HOLD_STEPS} steps")
            boundary, failing = record.get("hold"), record.get("fail")
            if not unsafe <= failing < boundary <= safe:
                raise FigureError(f"{at}: hold {boundary:.4g} s and fail {failing:.4g} s are not in order "
                                  f"between {unsafe:.4g} and {safe:.4g} s")
            # ngspice prints six digits, hence the slack
            if boundary - failing > (safe - unsafe) / 2 ** HOLD_STEPS + 1e-5 * max(abs(safe), abs(unsafe)):
                raise FigureError(f"{at}: hold and fail are {(boundary - failing) * 1e12:.3g} ps apart "
                                  f"after {HOLD_STEPS} halvings of {(safe - unsafe) * 1e9:.4g} ns")

            liberty = constraint_value(library, table, gate_slew, HOLD_DATA_SLEW, where)
            allowed = max(HOLD_TOLERANCE * abs(liberty), HOLD_FLOOR)
            label = f"{LATCH} D {edge} hold, GATE slew {gate_slew * 1e9:.4g} ns, D slew {HOLD_DATA_SLEW * 1e9:.4g} ns"
            results.append(Result("hold", label, liberty, boundary, allowed, "ps", 1e-12))
    return results


# Where the storage loop takes the new value, judged on the stored value alone.
# With Q and Q_N outside the loop, 10 fF on Q_N must not move it.
def compare_capture(library, parameters, outputs):
    deck = "setup_cfglatch"
    records = {record.get("edge"): record
               for record in kind_records(parse_output(deck, outputs[deck]), "capture", deck)}
    results = []
    for edge in ("rise", "fall"):
        record = records.get(edge)
        if record is None:
            raise FigureError(f"{deck}: no capture line for D {edge}")
        if record.get("steps") != SETUP_STEPS:
            raise FigureError(f"{deck}.out:{record.line}: capture bisection made {record.get('steps'):g} "
                              f"of {SETUP_STEPS} steps")
        light, loaded = record.get("light"), record.get("loaded")
        allowed = max(CAPTURE_TOLERANCE * abs(light), CAPTURE_FLOOR)
        label = f"{LATCH} D {edge} capture, Q_N at {SETUP_LOAD_QN * 1e15:g} fF against the light load"
        results.append(Result("capture", label, light, loaded, allowed, "ps", 1e-12, ("light", "loaded")))
    return results


# Select to Y during evaluation. signoff reaches no select edge with CLK high, so it does not
# simulate these arcs. The arc is non_unate, so its rise tables hold for either select edge.

SELECT_CASES = (("S0", "rise", "D1"), ("S0", "fall", "D0"), ("S1", "rise", "D2"), ("S1", "fall", "D0"))


def compare_select(library, parameters, outputs):
    deck = "select_dmux4"
    where = str(library.path)
    vdd = library.vdd
    arcs, (slew, load) = select_arcs(library, where)
    records = {}
    for record in kind_records(parse_output(deck, outputs[deck]), "select", deck):
        case = (record.get("input").upper(), record.get("edge"), record.get("data").upper())
        if case in records:
            raise FigureError(f"{deck}.out:{record.line}: {case[0]} {case[1]} is given twice")
        records[case] = record

    results = []
    for case in SELECT_CASES:
        name, edge, data = case
        record = records.get(case)
        if record is None:
            raise FigureError(f"{deck}: no select line for {name} {edge} onto {data}")
        at = f"{deck}.out:{record.line}"
        if record.get("y_start") > RAIL * vdd:
            raise FigureError(f"{at}: Y starts at {record.get('y_start'):.4g} V, not low")
        if record.get("y_end") < (1 - RAIL) * vdd:
            raise FigureError(f"{at}: Y ends at {record.get('y_end'):.4g} V, not high")
        point = f"{slew * 1e12:.4g} ps, {load * 1e15:.4g} fF"
        for kind, field in (("cell_rise", "delay"), ("rise_transition", "slew")):
            table = only(arcs[name].children(kind), kind, f"{where}: {MUX} {name} to Y")
            liberty = table_value(library, table, slew, load, f"{where}: {MUX} {name} to Y") * library.time
            allowed = max(SELECT_TOLERANCE * abs(liberty), SELECT_FLOOR)
            label = f"{MUX} {name} {edge} onto {data} Y {kind} at {point}"
            results.append(Result("select", label, liberty, record.get(field), allowed, "ps", 1e-12))
    return results


COMPARISONS = (
    ("leakage", compare_leakage),
    ("energy", compare_energy),
    ("pincap", compare_pincap),
    ("setup", compare_setup),
    ("capture", compare_capture),
    ("hold", compare_hold),
    ("select", compare_select),
)


# Rows of signoff/pending that list a known miss, as 'figures:FIGURE:NAME reason'

PENDING_COMMENT = re.compile(r"(^|\s)#.*")


def read_pending(path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise FigureError(f"{path}: cannot be read ({error})") from None
    rows = {}
    for number_, raw in enumerate(text.splitlines(), 1):
        line = PENDING_COMMENT.sub("", raw).strip()
        if not line.startswith("figures:"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise FigureError(f"{path}:{number_}: row {key} gives no reason")
        if key in rows:
            raise FigureError(f"{path}:{number_}: row {key} is listed twice")
        rows[key] = number_
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="the Liberty under test")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "figures", help="run folders")
    parser.add_argument("--outputs", type=Path,
                        help="judge DECK.out or DECK/DECK.out in this folder instead of running ngspice")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--pending", type=Path,
                        help="signoff/pending, whose figures: rows list the misses that do not fail the check")
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    try:
        listed = read_pending(args.pending) if args.pending else {}
        library = Library(args.liberty)
        parameters = deck_parameters(library)
    except FigureError as error:
        print(f"check_figures: {error}", file=sys.stderr)
        return 1

    if args.outputs:
        outputs = read_outputs(args.outputs, parameters)
    else:
        outputs = run_decks(parameters, args.extracted, args.work, args.jobs)

    results = []
    errors = []
    for name, compare in COMPARISONS:
        try:
            results += compare(library, parameters, outputs)
        except FigureError as error:
            errors.append(f"{name}: {error}")

    keys = {result.key for result in results}
    for key, number_ in listed.items():
        if key not in keys:
            errors.append(f"{args.pending}:{number_}: row {key} names no figure of this run")
    for result in results:
        print(f"{result.text}  {'ok' if result.ok else 'MISS'}")
        if result.key in listed and result.ok:
            errors.append(f"{args.pending}:{listed[result.key]}: nothing misses under row {result.key}, remove it")
        elif not result.ok:
            state = "listed" if result.key in listed else "not listed"
            print(f"check_figures: miss {result.key} is {state} in signoff/pending")
    for error in errors:
        print(f"check_figures: {error}", file=sys.stderr)
    misses = sum(not result.ok for result in results)
    unlisted = sum(not result.ok and result.key not in listed for result in results)
    print(f"check_figures: {len(results)} figures, {misses} missed ({misses - unlisted} listed), "
          f"{len(errors)} could not be judged")
    return 1 if unlisted or errors else 0


if __name__ == "__main__":
    sys.exit(main())

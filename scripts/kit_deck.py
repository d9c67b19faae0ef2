#!/usr/bin/env python3
"""Our inverter, latch and domino MUX4 beside the kit's, simulated in one ngspice deck with the same models."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "figures" / "kit_deck.sp"
MODELS = ROOT / "tests" / "figures" / "models_tt.spice"
KIT_NETLIST = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

VDD = 1.8
RAIL = 0.10
# every figure must end before the next stimulus edge, 2 ns on
LONGEST = 1.8e-9
# gate voltages of the nfet drive points, the higher first
DRIVE_GATES = (1.8, 1.0)
NGSPICE_TIMEOUT = 120
# An input edge couples charge back into VPWR (2.6 fC as CLK rises on our dmux4), and a cell's own
# nodes draw charge beyond its load (16 fC at most in the latch). A window past either limit points
# to a fight or a broken run. A rising input pin takes its capacitance times VDD, also below INTERNAL.
RETURNED = 5e-15
INTERNAL = 50e-15


# instance tags of the deck: extracted, schematic and kit netlists at each load in fF
VARIANTS = ("ext", "sch", "kit")


class DeckError(Exception):
    pass


class Pair:
    def __init__(self, key, ours, kit, pins, kit_pins, loads, levels, inputs):
        self.key = key
        self.ours = ours
        self.kit = kit
        self.pins = {"ours": pins, "kit": kit_pins}
        self.loads = loads
        self.levels = levels
        self.outputs = tuple(levels["ours"])
        self.inputs = inputs
        self.tags = tuple(f"{variant}{load}" for variant in VARIANTS for load in loads)


# Levels are read before each stimulus edge and at the end. A level string gives one output,
# 1 for high, at each of these times.
LEVEL_TIMES = (0.9e-9, 2.9e-9, 4.9e-9, 6.9e-9, 8.9e-9, 10.9e-9, 12.9e-9, 14.9e-9, 17e-9)
# supply charge windows, from each stimulus edge to the next, in ns
WINDOWS = (1, 3, 5, 7, 9, 11, 13, 15)
WINDOW_LENGTH = 2e-9

PAIRS = (
    Pair("inv", "omber12t__inv_1", "sky130_fd_sc_hd__inv_1",
         ("A", "Y", "VPWR", "VGND"), ("A", "Y", "VPWR", "VGND"), (2, 10),
         {"ours": {"y": "101111111"}, "kit": {"y": "101111111"}},
         {"ours": ("A",), "kit": ("A",)}),
    Pair("latch", "omber12t__cfglatch_1", "sky130_fd_sc_hd__dlxbp_1",
         ("D", "GATE", "Q", "Q_N", "VPWR", "VGND"), ("D", "GATE", "Q", "Q_N", "VPWR", "VGND"), (2, 10),
         {"ours": {"q": "010001110", "qn": "101110001"}, "kit": {"q": "010001110", "qn": "101110001"}},
         {"ours": ("D", "GATE"), "kit": ("D", "GATE")}),
    Pair("mux", "omber12t__dmux4_1", "sky130_fd_sc_hd__mux4_1",
         ("CLK", "D0", "D1", "D2", "D3", "S0", "S0_N", "S1", "S1_N", "Y", "VPWR", "VGND"),
         ("A0", "A1", "A2", "A3", "S0", "S1", "X", "VPWR", "VGND"), (2, 5, 10),
         {"ours": {"y": "010010001"}, "kit": {"y": "010100101"}},
         {"ours": ("CLK", "D0"), "kit": ("A0", "S0")}),
)
CELLS = {pair.key: pair for pair in PAIRS}
# the kit's body pins, tied in the wrappers
BODY = {"VPB": "VPWR", "VNB": "VGND"}

# delays and transitions by name: the cell and the side that prints them
FIGURES = {
    **{name: ("inv", "both") for name in (
        "inv_rise_delay", "inv_fall_delay", "inv_rise_transition", "inv_fall_transition")},
    **{name: ("latch", "both") for name in (
        "d_q_rise_delay", "d_q_fall_delay", "d_qn_rise_delay", "d_qn_fall_delay",
        "gate_q_rise_delay", "gate_q_fall_delay", "gate_qn_rise_delay", "gate_qn_fall_delay",
        "gate_q_rise_transition", "gate_q_fall_transition")},
    **{name: ("mux", "ours") for name in ("clk_y_rise_delay", "clk_y_fall_delay", "d0_y_rise_delay")},
    **{name: ("mux", "kit") for name in (
        "a0_x_rise_delay", "a0_x_fall_delay", "s0_rise_x_rise_delay", "s0_fall_x_rise_delay",
        "s0_rise_x_fall_delay", "s0_fall_x_fall_delay")},
}


def delay(*names):
    return tuple(("figure", name) for name in names)


def supply(*windows):
    return tuple(("supply", window) for window in windows)


def pin(name):
    return (("pin", name),)


# Table rows of each cell: label, our figures and the kit's. A row of several figures gives the
# greatest, and a row with none on one side leaves that side empty.
ROWS = {
    "inv": (
        ("inv_1 A to Y cell_rise", delay("inv_rise_delay"), delay("inv_rise_delay")),
        ("inv_1 A to Y cell_fall", delay("inv_fall_delay"), delay("inv_fall_delay")),
        ("inv_1 A to Y rise_transition", delay("inv_rise_transition"), delay("inv_rise_transition")),
        ("inv_1 A to Y fall_transition", delay("inv_fall_transition"), delay("inv_fall_transition")),
        ("inv_1 supply energy, A rise (Y fall)", supply(1), supply(1)),
        ("inv_1 supply energy, A fall (Y rise)", supply(3), supply(3)),
        ("inv_1 input energy of A, A rise", pin("A"), pin("A")),
    ),
    "latch": (
        ("latch D to Q cell_rise", delay("d_q_rise_delay"), delay("d_q_rise_delay")),
        ("latch D to Q cell_fall", delay("d_q_fall_delay"), delay("d_q_fall_delay")),
        ("latch D to Q_N cell_rise", delay("d_qn_rise_delay"), delay("d_qn_rise_delay")),
        ("latch D to Q_N cell_fall", delay("d_qn_fall_delay"), delay("d_qn_fall_delay")),
        ("latch GATE to Q cell_rise", delay("gate_q_rise_delay"), delay("gate_q_rise_delay")),
        ("latch GATE to Q cell_fall", delay("gate_q_fall_delay"), delay("gate_q_fall_delay")),
        ("latch GATE to Q_N cell_rise", delay("gate_qn_rise_delay"), delay("gate_qn_rise_delay")),
        ("latch GATE to Q_N cell_fall", delay("gate_qn_fall_delay"), delay("gate_qn_fall_delay")),
        ("latch GATE to Q rise_transition", delay("gate_q_rise_transition"), delay("gate_q_rise_transition")),
        ("latch GATE to Q fall_transition", delay("gate_q_fall_transition"), delay("gate_q_fall_transition")),
        ("latch supply energy, D rise, GATE high (Q rise)", supply(1), supply(1)),
        ("latch supply energy, D fall, GATE high (Q fall)", supply(3), supply(3)),
        ("latch supply energy, GATE rise onto D high (Q rise)", supply(9), supply(9)),
        ("latch supply energy, GATE rise onto D low (Q fall)", supply(15), supply(15)),
        ("latch supply energy, GATE fall, worst of Q low and high", supply(5, 11), supply(5, 11)),
        ("latch supply energy, D edge, GATE low, worst of rise and fall", supply(7, 13), supply(7, 13)),
        ("latch input energy of D, D rise, GATE high", pin("D"), pin("D")),
        ("latch input energy of GATE, GATE rise onto D high", pin("GATE"), pin("GATE")),
    ),
    "mux": (
        ("dmux4 CLK to Y rise (D0 with CLK) / mux4_1 A0 to X rise", delay("clk_y_rise_delay"),
         delay("a0_x_rise_delay")),
        ("dmux4 D0 to Y rise (CLK high) / mux4_1 A0 to X rise", delay("d0_y_rise_delay"),
         delay("a0_x_rise_delay")),
        ("dmux4 CLK to Y fall (D0 with CLK) / mux4_1 A0 to X fall", delay("clk_y_fall_delay"),
         delay("a0_x_fall_delay")),
        ("mux4_1 S0 to X rise, worst of S0 rise and fall", (),
         delay("s0_rise_x_rise_delay", "s0_fall_x_rise_delay")),
        ("mux4_1 S0 to X fall, worst of S0 rise and fall", (),
         delay("s0_rise_x_fall_delay", "s0_fall_x_fall_delay")),
        ("supply energy, dmux4 CLK and D0 rise / mux4_1 A0 rise (output rise)", supply(1), supply(1)),
        ("supply energy, dmux4 D0 rise, CLK high / mux4_1 A0 rise (output rise)", supply(7), supply(1)),
        ("supply energy, dmux4 CLK and D0 fall / mux4_1 A0 fall (output fall)", supply(3), supply(3)),
        ("supply energy, dmux4 CLK rise, D low (Y low)", supply(5), ()),
        ("supply energy, dmux4 CLK and unselected D1 rise (Y low)", supply(11), ()),
        ("supply energy, dmux4 CLK and unselected D1 fall (Y low)", supply(13), ()),
        ("supply energy, mux4_1 unselected A1 fall (X low)", (), supply(9)),
        ("supply energy, mux4_1 S0 to X rise, worst of S0 rise and fall", (), supply(5, 15)),
        ("supply energy, mux4_1 S0 to X fall, worst of S0 rise and fall", (), supply(7, 13)),
        ("input energy, dmux4 D0 rise / mux4_1 A0 rise", pin("D0"), pin("A0")),
        ("input energy, dmux4 CLK rise", pin("CLK"), ()),
        ("input energy, mux4_1 S0 rise", (), pin("S0")),
    ),
}


def side(tag):
    return "kit" if tag.startswith("kit") else "ours"


def load(tag):
    return int(tag[3:]) * 1e-15


def figure_names(pair, tag):
    return [name for name, (key, sides) in FIGURES.items() if key == pair.key and sides in ("both", side(tag))]


def rising(pair, tag, window):
    """Outputs that rise in the window, from the levels before and after it."""
    index = WINDOWS.index(window)
    levels = pair.levels[side(tag)]
    return [output for output in pair.outputs if levels[output][index:index + 2] == "01"]


# Netlists

def logical_lines(text):
    """Lines with their '+' continuations joined, and the number of the first line of each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise DeckError(f"line {number}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.strip()))
    return lines


def keyword(line):
    return line.split()[0].lower() if line.split() else ""


def read_subckt(path, name):
    """Ports and body lines of one .subckt of a netlist file."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: cannot read the netlist of {name} ({error})") from None
    try:
        lines = logical_lines(text)
    except DeckError as error:
        raise DeckError(f"{path}: {error}") from None

    starts = [index for index, (_, line) in enumerate(lines)
              if keyword(line) == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == name.lower()]
    if not starts:
        raise DeckError(f"{path}: no .subckt {name}")
    if len(starts) > 1:
        raise DeckError(f"{path}: .subckt {name} appears {len(starts)} times")

    number, head = lines[starts[0]]
    ports = []
    for word in head.split()[2:]:
        if "=" in word:
            break
        ports.append(word.upper())
    if len(set(ports)) != len(ports):
        raise DeckError(f"{path}:{number}: .subckt {name} names a port twice")

    body = []
    for line_number, line in lines[starts[0] + 1:]:
        if keyword(line) == ".ends":
            break
        if keyword(line) == ".subckt":
            raise DeckError(f"{path}:{line_number}: .subckt inside {name}")
        body.append(line)
    else:
        raise DeckError(f"{path}:{number}: .subckt {name} has no .ends")
    if not any(keyword(line)[:1] in ("x", "m") for line in body):
        raise DeckError(f"{path}:{number}: .subckt {name} holds no device")
    return ports, body


def connection(port, pins, pair, cell, path):
    if port in pins:
        return port
    if port in BODY:
        return BODY[port]
    raise DeckError(f"{path}: port {port} of {cell} is neither a pin of {pair.key} nor VPB or VNB")


def wrapped(pair, variant, cell, path):
    """The cell renamed for its variant, and a wrapper with the deck's pin order."""
    pins = pair.pins["kit" if variant == "kit" else "ours"]
    ports, body = read_subckt(path, cell)
    for name in pins:
        if name not in ports:
            raise DeckError(f"{path}: {cell} has no port {name}")
    inner = f"{variant}__{cell}"
    connected = [connection(port, pins, pair, cell, path) for port in ports]
    return "\n".join([
        f"* {cell} from {path}",
        f".subckt {inner} {' '.join(ports)}",
        *body,
        f".ends {inner}",
        f".subckt {pair.key}_{variant} {' '.join(pins)}",
        f"x{variant} {' '.join(connected)} {inner}",
        f".ends {pair.key}_{variant}",
        "",
    ])


def write_cells(extracted, schematic, kit, target):
    blocks = ["* netlists of the kit deck, written by scripts/kit_deck.py", ""]
    for pair in PAIRS:
        blocks.append(wrapped(pair, "extracted", pair.ours, extracted / f"{pair.ours}.spice"))
        blocks.append(wrapped(pair, "schematic", pair.ours, schematic / f"{pair.ours}.spice"))
        blocks.append(wrapped(pair, "kit", pair.kit, kit))
    target.write_text("\n".join(blocks))


# ngspice run

def run_deck(work, ngspice):
    for source in (DECK, MODELS):
        if not source.is_file():
            raise DeckError(f"{source} is missing")
        shutil.copy(source, work)
    try:
        result = subprocess.run([ngspice, "-b", DECK.name], cwd=work, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise DeckError(f"{ngspice} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"ngspice still running after {NGSPICE_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    path = work / "kit_deck.out"
    path.write_text(output)
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode}, see {path}")
    return output


# Results

LINE = re.compile(r"kit_deck: (level|figure|charge|pin|drive)((?: \w+=\S*)+)")
ERROR = re.compile(r"\berror\b", re.I)
FIELDS = {
    "figure": ("tag", "name", "value"),
    "charge": ("cell", "tag", "from", "value"),
    "pin": ("cell", "tag", "name", "value"),
    "drive": ("vgs", "current"),
}


class Results:
    def __init__(self):
        self.figures = {}
        self.charges = {}
        self.pins = {}
        self.drive = {}
        self.levels = set()


def number(text, where):
    if not text:
        raise DeckError(f"{where}: no value, so the meas failed")
    try:
        value = float(text)
    except ValueError:
        raise DeckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DeckError(f"{where}: '{text}' is not a finite number")
    return value


def fields(text, where):
    found = {}
    for pair in text.split():
        name, _, value = pair.partition("=")
        if name in found:
            raise DeckError(f"{where}: {name} given twice")
        found[name] = value
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    extra = [name for name in found if name not in names]
    if missing or extra:
        raise DeckError(f"{where}: fields are {', '.join(found)}, expected {', '.join(names)}")


def cell_and_tag(found, where):
    pair = CELLS.get(found.get("cell"))
    if pair is None:
        raise DeckError(f"{where}: unknown cell {found.get('cell')}")
    if found.get("tag") not in pair.tags:
        raise DeckError(f"{where}: unknown tag {found.get('tag')} of {pair.key}")
    return pair, found["tag"]


def check_level(found, where):
    pair, tag = cell_and_tag(found, where)
    need(found, ("cell", "tag", "at", *pair.outputs), where)
    at = number(found["at"], f"{where}: at")
    index = next((index for index, when in enumerate(LEVEL_TIMES) if math.isclose(when, at, rel_tol=1e-6)), None)
    if index is None:
        raise DeckError(f"{where}: no level is expected at {at:g} s")
    for node in pair.outputs:
        value = number(found[node], f"{where}: {node}")
        rail = VDD if pair.levels[side(tag)][node][index] == "1" else 0.0
        if abs(value - rail) > RAIL * VDD:
            raise DeckError(f"{where}: {node} of {pair.key} {tag} is {value:.4g} V at {at:g} s, "
                            f"more than {RAIL:.0%} of VDD from {rail:g} V")
    return pair.key, tag, index


def check_figure(found, where):
    tag, name = found["tag"], found["name"]
    if name not in FIGURES:
        raise DeckError(f"{where}: unknown figure {name}")
    pair = CELLS[FIGURES[name][0]]
    if tag not in pair.tags:
        raise DeckError(f"{where}: unknown tag {tag}")
    if name not in figure_names(pair, tag):
        raise DeckError(f"{where}: {name} is not a figure of {tag}")
    value = number(found["value"], f"{where}: {name} of {tag}")
    if not 0 < value < LONGEST:
        raise DeckError(f"{where}: {name} of {tag} is {value:.4g} s, outside 0 to {LONGEST:g} s")
    return (tag, name), value


def check_charge(found, where):
    """Charge drawn from the supply in one window, which the deck prints as the source's integral."""
    pair, tag = cell_and_tag(found, where)
    start = number(found["from"], f"{where}: from")
    window = next((window for window in WINDOWS if math.isclose(window * 1e-9, start, rel_tol=1e-6)), None)
    if window is None:
        raise DeckError(f"{where}: no charge window starts at {start:g} s")
    drawn = -number(found["value"], f"{where}: charge of {pair.key} {tag} from {window} ns")
    what = f"{where}: {pair.key} {tag} from {window} ns"
    outputs = rising(pair, tag, window)
    ceiling = len(outputs) * load(tag) * VDD + INTERNAL
    if drawn < -RETURNED:
        raise DeckError(f"{what} gives {-drawn * 1e15:.4g} fC back to the supply, "
                        f"more than {RETURNED * 1e15:g} fC")
    if outputs and not drawn > 0:
        raise DeckError(f"{what} draws {drawn * 1e15:.4g} fC while {', '.join(outputs)} rises")
    if drawn > ceiling:
        raise DeckError(f"{what} draws {drawn * 1e15:.4g} fC, more than {ceiling * 1e15:.4g} fC")
    return (pair.key, tag, window), drawn


def check_pin(found, where):
    pair, tag = cell_and_tag(found, where)
    name = found["name"]
    if name not in pair.inputs[side(tag)]:
        raise DeckError(f"{where}: no input charge of {name} is expected from {pair.key} {tag}")
    charge = number(found["value"], f"{where}: charge into {name} of {pair.key} {tag}")
    if not 0 < charge < INTERNAL:
        raise DeckError(f"{where}: {name} of {pair.key} {tag} takes {charge * 1e15:.4g} fC, "
                        f"outside 0 to {INTERNAL * 1e15:g} fC")
    return (pair.key, tag, name), charge


def check_drive(found, where):
    gate = number(found["vgs"], f"{where}: vgs")
    if not any(math.isclose(gate, wanted) for wanted in DRIVE_GATES):
        raise DeckError(f"{where}: no drive is expected at VGS = {gate:g} V")
    current = number(found["current"], f"{where}: current")
    if not current > 0:
        raise DeckError(f"{where}: drive at VGS = {gate:g} V is {current:.4g} A, not positive")
    return gate, current


def store(table, key, value, where, name):
    if key in table:
        raise DeckError(f"{where}: {name} given twice")
    table[key] = value


def read_line(kind, found, results, where):
    if kind == "level":
        key = check_level(found, where)
        if key in results.levels:
            raise DeckError(f"{where}: level of {key[0]} {key[1]} at {LEVEL_TIMES[key[2]]:g} s given twice")
        results.levels.add(key)
        return
    need(found, FIELDS[kind], where)
    if kind == "drive":
        gate, current = check_drive(found, where)
        store(results.drive, gate, current, where, f"drive at VGS = {gate:g} V")
    elif kind == "figure":
        key, value = check_figure(found, where)
        store(results.figures, key, value, where, f"{key[1]} of {key[0]}")
    elif kind == "charge":
        key, value = check_charge(found, where)
        store(results.charges, key, value, where, f"charge of {key[0]} {key[1]} from {key[2]} ns")
    else:
        key, value = check_pin(found, where)
        store(results.pins, key, value, where, f"charge into {key[2]} of {key[0]} {key[1]}")


def check_complete(results, source):
    missing = []
    for pair in PAIRS:
        for tag in pair.tags:
            missing += [f"level of {pair.key} {tag} at {when:g} s" for index, when in enumerate(LEVEL_TIMES)
                        if (pair.key, tag, index) not in results.levels]
            missing += [f"{name} of {tag}" for name in figure_names(pair, tag)
                        if (tag, name) not in results.figures]
            missing += [f"charge of {pair.key} {tag} from {window} ns" for window in WINDOWS
                        if (pair.key, tag, window) not in results.charges]
            missing += [f"charge into {name} of {pair.key} {tag}" for name in pair.inputs[side(tag)]
                        if (pair.key, tag, name) not in results.pins]
    if missing:
        raise DeckError(f"{source}: no {', '.join(missing)}")
    absent = [f"{gate:g} V" for gate in DRIVE_GATES if gate not in results.drive]
    if absent:
        raise DeckError(f"{source}: no nfet drive at VGS = {', '.join(absent)}")
    if not results.drive[DRIVE_GATES[0]] > results.drive[DRIVE_GATES[1]]:
        raise DeckError(f"{source}: nfet drive at VGS = {DRIVE_GATES[0]:g} V is not above that at "
                        f"{DRIVE_GATES[1]:g} V")


def parse_output(output, source):
    """Every result of the run, after every line has been checked."""
    results = Results()
    ended = False
    for line_number, raw in enumerate(output.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{line_number}"
        if ERROR.search(line):
            raise DeckError(f"{where}: ngspice reported '{line}'")
        if not line.startswith("kit_deck:"):
            continue
        if ended:
            raise DeckError(f"{where}: result after the end line")
        if line == "kit_deck: end":
            ended = True
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise DeckError(f"{where}: cannot read '{line}'")
        read_line(match.group(1), fields(match.group(2), where), results, where)
    if not ended:
        raise DeckError(f"{source}: no 'kit_deck: end' line, so ngspice stopped early")
    check_complete(results, source)
    return results


def value(results, pair, tag, sources):
    """The greatest of the row's figures, in ps or fJ."""
    values = []
    for kind, name in sources:
        if kind == "figure":
            values.append(results.figures[(tag, name)] * 1e12)
        elif kind == "supply":
            values.append(results.charges[(pair.key, tag, name)] * VDD * 1e15)
        else:
            values.append(results.pins[(pair.key, tag, name)] * VDD * 1e15)
    return max(values) if values else None


def table(results, pair):
    header = ("Figure", "Unit", "Ours extracted", "Ours schematic", "Kit netlist", "Extracted / kit",
              "Schematic / kit")
    rows = []
    for label, ours, kit in ROWS[pair.key]:
        unit = "ps" if (ours or kit)[0][0] == "figure" else "fJ"
        for size in pair.loads:
            values = [value(results, pair, f"ext{size}", ours), value(results, pair, f"sch{size}", ours),
                      value(results, pair, f"kit{size}", kit)]
            ratios = ["-" if mine is None or values[2] is None or mine <= 0 or values[2] <= 0
                      else f"{mine / values[2]:.2f}" for mine in values[:2]]
            rows.append((f"{label}, 0.1 ns, {size} fF", unit,
                         *("-" if figure is None else f"{figure:.2f}" for figure in values), *ratios))
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        cells = [row[0].ljust(widths[0]), row[1].ljust(widths[1])]
        cells += [cell.rjust(width) for cell, width in zip(row[2:], widths[2:])]
        return "  ".join(cells).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule]) + "\n"


def main(argv=None):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build" / "schematic",
                        help="folder of CELL.spice from omber-gen, without parasitics")
    parser.add_argument("--kit", type=Path, default=pdk_root / KIT_NETLIST, help="the kit's hd netlist file")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "kit_deck", help="run folder")
    parser.add_argument("--ngspice", default="ngspice", help="the ngspice command")
    parser.add_argument("--output", type=Path, help="judge this stored ngspice output instead of running the deck")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.output:
            source = arguments.output
            try:
                output = source.read_text(encoding="utf-8")
            except (OSError, UnicodeDecodeError) as error:
                raise DeckError(f"{source}: cannot read ({error})") from None
        else:
            if arguments.work.exists():
                shutil.rmtree(arguments.work)
            arguments.work.mkdir(parents=True)
            write_cells(arguments.extracted, arguments.schematic, arguments.kit, arguments.work / "cells.spice")
            output = run_deck(arguments.work, arguments.ngspice)
            source = arguments.work / "kit_deck.out"
        results = parse_output(output, source)
    except DeckError as error:
        print(f"kit_deck: {error}", file=sys.stderr)
        return 1

    print(f"kit_deck: {DECK.relative_to(ROOT)} at tt, {VDD:g} V, 25 C, one ngspice thread, "
          f"0.1 ns input slew (20% to 80%), 50% delays, 20% to 80% transitions")
    print(f"kit_deck: supply energy is VDD times the charge through VPWR in the {WINDOW_LENGTH * 1e9:g} ns "
          f"after the edge, input energy VDD times the charge into the rising pin")
    for pair in PAIRS:
        print(f"kit_deck: {pair.ours} against {pair.kit}")
        sys.stdout.write(table(results, pair))
    print(f"kit_deck: nfet_01v8 W/L 0.65/0.15 at VDS = {VDD:g} V: "
          + ", ".join(f"{results.drive[gate] * 1e6:.1f} uA at VGS = {gate:g} V" for gate in DRIVE_GATES))
    if not arguments.output:
        print(f"kit_deck: {len(results.figures)} figures and {len(results.charges) + len(results.pins)} "
              f"charges in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Our inverter and latch beside the kit's, simulated in one ngspice deck with the same models."""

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


class DeckError(Exception):
    pass


class Pair:
    def __init__(self, key, ours, kit, pins):
        self.key = key
        self.ours = ours
        self.kit = kit
        self.pins = pins


PAIRS = (
    Pair("inv", "omber12t__inv_1", "sky130_fd_sc_hd__inv_1", ("A", "Y", "VPWR", "VGND")),
    Pair("latch", "omber12t__cfglatch_1", "sky130_fd_sc_hd__dlxbp_1", ("D", "GATE", "Q", "Q_N", "VPWR", "VGND")),
)
# the kit's body pins, tied in the wrappers
BODY = {"VPB": "VPWR", "VNB": "VGND"}

# instance tags of the deck: extracted, schematic and kit netlists at each load in fF
VARIANTS = ("ext", "sch", "kit")
LOADS = (2, 10)
TAGS = tuple(f"{variant}{load}" for variant in VARIANTS for load in LOADS)

# Levels the deck reads before each stimulus edge and at the end: Y, Q and Q_N high or low
LEVELS = {
    0.9e-9: (1, 0, 1),
    2.9e-9: (0, 1, 0),
    4.9e-9: (1, 0, 1),
    6.9e-9: (1, 0, 1),
    8.9e-9: (1, 0, 1),
    10.9e-9: (1, 1, 0),
    12.9e-9: (1, 1, 0),
    14.9e-9: (1, 1, 0),
    17e-9: (1, 0, 1),
}

FIGURES = (
    ("inv_rise_delay", "inv_1 A to Y cell_rise"),
    ("inv_fall_delay", "inv_1 A to Y cell_fall"),
    ("inv_rise_transition", "inv_1 A to Y rise_transition"),
    ("inv_fall_transition", "inv_1 A to Y fall_transition"),
    ("d_q_rise_delay", "latch D to Q cell_rise"),
    ("d_q_fall_delay", "latch D to Q cell_fall"),
    ("d_qn_rise_delay", "latch D to Q_N cell_rise"),
    ("d_qn_fall_delay", "latch D to Q_N cell_fall"),
    ("gate_q_rise_delay", "latch GATE to Q cell_rise"),
    ("gate_q_fall_delay", "latch GATE to Q cell_fall"),
    ("gate_qn_rise_delay", "latch GATE to Q_N cell_rise"),
    ("gate_qn_fall_delay", "latch GATE to Q_N cell_fall"),
    ("gate_q_rise_transition", "latch GATE to Q rise_transition"),
    ("gate_q_fall_transition", "latch GATE to Q fall_transition"),
)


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


def connection(port, pair, cell, path):
    if port in pair.pins:
        return port
    if port in BODY:
        return BODY[port]
    raise DeckError(f"{path}: port {port} of {cell} is neither a pin of {pair.key} nor VPB or VNB")


def wrapped(pair, variant, cell, path):
    """The cell renamed for its variant, and a wrapper with the deck's pin order."""
    ports, body = read_subckt(path, cell)
    for pin in pair.pins:
        if pin not in ports:
            raise DeckError(f"{path}: {cell} has no port {pin}")
    inner = f"{variant}__{cell}"
    connected = [connection(port, pair, cell, path) for port in ports]
    return "\n".join([
        f"* {cell} from {path}",
        f".subckt {inner} {' '.join(ports)}",
        *body,
        f".ends {inner}",
        f".subckt {pair.key}_{variant} {' '.join(pair.pins)}",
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

LINE = re.compile(r"kit_deck: (level|figure|drive)((?: \w+=\S*)+)")
ERROR = re.compile(r"\berror\b", re.I)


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


def check_level(found, where):
    tag = found["tag"]
    if tag not in TAGS:
        raise DeckError(f"{where}: unknown tag {tag}")
    at = number(found["at"], f"{where}: at")
    expected = next((levels for when, levels in LEVELS.items() if math.isclose(when, at, rel_tol=1e-6)), None)
    if expected is None:
        raise DeckError(f"{where}: no level is expected at {at:g} s")
    for node, high in zip(("y", "q", "qn"), expected):
        value = number(found[node], f"{where}: {node}")
        rail = VDD if high else 0.0
        if abs(value - rail) > RAIL * VDD:
            raise DeckError(f"{where}: {node} of {tag} is {value:.4g} V at {at:g} s, "
                            f"more than {RAIL:.0%} of VDD from {rail:g} V")
    return tag, at


def check_figure(found, where):
    tag, name = found["tag"], found["name"]
    if tag not in TAGS:
        raise DeckError(f"{where}: unknown tag {tag}")
    if name not in dict(FIGURES):
        raise DeckError(f"{where}: unknown figure {name}")
    value = number(found["value"], f"{where}: {name} of {tag}")
    if not 0 < value < LONGEST:
        raise DeckError(f"{where}: {name} of {tag} is {value:.4g} s, outside 0 to {LONGEST:g} s")
    return (tag, name), value


def check_drive(found, where):
    gate = number(found["vgs"], f"{where}: vgs")
    if not any(math.isclose(gate, wanted) for wanted in DRIVE_GATES):
        raise DeckError(f"{where}: no drive is expected at VGS = {gate:g} V")
    current = number(found["current"], f"{where}: current")
    if not current > 0:
        raise DeckError(f"{where}: drive at VGS = {gate:g} V is {current:.4g} A, not positive")
    return gate, current


def parse_output(output, source):
    """Figures by (tag, name) and nfet drive by VGS, after every line has been checked."""
    figures = {}
    drive = {}
    levels = set()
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
        found = fields(match.group(2), where)
        if match.group(1) == "level":
            need(found, ("tag", "at", "y", "q", "qn"), where)
            key = check_level(found, where)
            if key in levels:
                raise DeckError(f"{where}: level of {key[0]} at {key[1]:g} s given twice")
            levels.add(key)
        elif match.group(1) == "drive":
            need(found, ("vgs", "current"), where)
            gate, current = check_drive(found, where)
            if gate in drive:
                raise DeckError(f"{where}: drive at VGS = {gate:g} V given twice")
            drive[gate] = current
        else:
            need(found, ("tag", "name", "value"), where)
            key, value = check_figure(found, where)
            if key in figures:
                raise DeckError(f"{where}: {key[1]} of {key[0]} given twice")
            figures[key] = value
    if not ended:
        raise DeckError(f"{source}: no 'kit_deck: end' line, so ngspice stopped early")

    missing_levels = [f"{tag} at {at:g} s" for tag in TAGS for at in LEVELS
                      if not any(tag == seen and math.isclose(at, when, rel_tol=1e-6) for seen, when in levels)]
    if missing_levels:
        raise DeckError(f"{source}: no level of {', '.join(missing_levels)}")
    missing = [f"{name} of {tag}" for tag in TAGS for name, _ in FIGURES if (tag, name) not in figures]
    if missing:
        raise DeckError(f"{source}: no {', '.join(missing)}")
    absent = [f"{gate:g} V" for gate in DRIVE_GATES if gate not in drive]
    if absent:
        raise DeckError(f"{source}: no nfet drive at VGS = {', '.join(absent)}")
    if not drive[DRIVE_GATES[0]] > drive[DRIVE_GATES[1]]:
        raise DeckError(f"{source}: nfet drive at VGS = {DRIVE_GATES[0]:g} V is not above that at "
                        f"{DRIVE_GATES[1]:g} V")
    return figures, drive


def table(figures):
    header = ("Figure", "Unit", "Ours extracted", "Ours schematic", "Kit netlist", "Extracted / kit",
              "Schematic / kit")
    rows = []
    for name, label in FIGURES:
        for load in LOADS:
            values = [figures[(f"{variant}{load}", name)] * 1e12 for variant in VARIANTS]
            rows.append((f"{label}, 0.1 ns, {load} fF", "ps", *(f"{value:.2f}" for value in values),
                         f"{values[0] / values[2]:.2f}", f"{values[1] / values[2]:.2f}"))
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
        figures, drive = parse_output(output, source)
    except DeckError as error:
        print(f"kit_deck: {error}", file=sys.stderr)
        return 1

    print(f"kit_deck: {DECK.relative_to(ROOT)} at tt, {VDD:g} V, 25 C, one ngspice thread, "
          f"0.1 ns input slew (20% to 80%), 50% delays, 20% to 80% transitions")
    sys.stdout.write(table(figures))
    print(f"kit_deck: nfet_01v8 W/L 0.65/0.15 at VDS = {VDD:g} V: "
          + ", ".join(f"{drive[gate] * 1e6:.1f} uA at VGS = {gate:g} V" for gate in DRIVE_GATES))
    if not arguments.output:
        print(f"kit_deck: {len(figures)} figures in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

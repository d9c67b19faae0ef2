#!/usr/bin/env python3
"""Keeper bench of omber12t__dmux4_1 against leakage times time over capacitance, at sf, 125 C, 1.95 V."""

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "figures" / "keeper_dmux4.sp"
CELL = "omber12t__dmux4_1"
COPY = "keeperless"

# the corner where the keeper bench is worst
PROCESS = "sf"
TEMPERATURE = 125.0
VDD = 1.95

# evaluation timing of the deck
RELEASE_AT = 1e-6
WINDOW = 50e-9
HOLD_END = 10.002e-6
MAX_STEP = 2e-9
FREQUENCY = 10e6

# I*t/C must lie within this share of the droop of the copy without a keeper, and that
# droop must be small enough that the leakage hardly changes over the window
TOLERANCE = 0.20
DROOP_LEAST = 0.002
DROOP_MOST = 0.05
NGSPICE_TIMEOUT = 300

MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
MODEL_SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
                  "mismatch_factor=1")
FIELDS = ("vdd", "current", "capacitance", "window", "droop", "kept_droop", "kept_span")


class KeeperError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise KeeperError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise KeeperError(f"{where}: '{text}' is not a finite number")
    return value


# Copy of the cell without its keeper

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def keeperless(text, where):
    """The cell's subcircuit without the keeper, named COPY, with its dynamic node as a last port.

    The keeper is the one pfet whose gate is Y and whose drain and source are dyn and VPWR.
    """
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL.lower()]]
    if len(starts) != 1:
        raise KeeperError(f"{where}: {len(starts)} subcircuits named {CELL}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise KeeperError(f"{where}: {CELL} has no .ends")
    body = lines[start + 1:ends[0]]

    keepers = []
    nodes = set()
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        nodes.update(field.lower() for field in fields[1:5])
        if len(fields) < 6 or "pfet" not in fields[5].lower():
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate == "y" and {drain, source} == {"dyn", "vpwr"}:
            keepers.append(index)
    if "dyn" not in nodes:
        raise KeeperError(f"{where}: {CELL} has no device on net dyn")
    if len(keepers) != 1:
        raise KeeperError(f"{where}: {CELL} has {len(keepers)} pfets from dyn to VPWR with gate Y, expected one keeper")

    header = lines[start].split()
    copy = [" ".join([header[0], COPY] + header[2:] + ["dyn"])]
    copy += [line for index, line in enumerate(body) if index != keepers[0]]
    copy.append(f".ends {COPY}")
    return "\n".join(copy) + "\n"


# The run

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git did not run)"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown (not a git checkout)"


def point_file(netlist, pdk_root):
    kit = pdk_root / "sky130A" / "libs.tech" / "combined"
    lines = [f"* {PROCESS}, {TEMPERATURE:g} C, {VDD:g} V, written by scripts/check_keeper.py"]
    lines += [f".param {switch}" for switch in MODEL_SWITCHES]
    for name in MODEL_FILES:
        path = kit / name.format(process=PROCESS)
        if not path.is_file():
            raise KeeperError(f"{path} is missing (PDK_ROOT is {pdk_root})")
        lines.append(f".include {path}")
    lines.append(f".temp {TEMPERATURE:g}")
    values = {"vdd": VDD, "release_at": RELEASE_AT, "window": WINDOW, "hold_end": HOLD_END,
              "max_step": MAX_STEP, "frequency": FREQUENCY}
    for name, value in values.items():
        lines.append(f".param {name}={value:.12g}")
        lines.append(f".csparam {name}={value:.12g}")
    lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n"


def run(netlist, work, pdk_root):
    try:
        text = netlist.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KeeperError(f"{netlist}: cannot be read ({error}); signoff extract signoff/omber12t.toml writes it") from None
    copy = keeperless(text, str(netlist))

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not DECK.is_file():
        raise KeeperError(f"{DECK} is missing")
    shutil.copy(DECK, work)
    (work / "point.spice").write_text(point_file(netlist.resolve(), pdk_root) + copy)

    try:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=work, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise KeeperError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise KeeperError(f"ngspice still running after {NGSPICE_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (work / "keeper_dmux4.out").write_text(output)
    if result.returncode != 0:
        raise KeeperError(f"ngspice exited with {result.returncode}, see {work / 'keeper_dmux4.out'}")
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    return output, f"ngspice {DECK.name} in {work} on {netlist} (sha256 {digest}) at commit {commit()}"


# Result line

def parse(output, where):
    records = []
    ended = False
    for line_number, raw in enumerate(output.splitlines(), 1):
        line = raw.strip()
        at = f"{where}:{line_number}"
        if re.search(r"\berror\b", line, re.I):
            raise KeeperError(f"{at}: ngspice reported '{line}'")
        if not line.startswith("figures:"):
            continue
        if line == "figures: end":
            ended = True
            continue
        if ended:
            raise KeeperError(f"{at}: result after the end line")
        words = line.split()
        if words[1:2] != ["keeper"]:
            raise KeeperError(f"{at}: cannot read '{line}'")
        fields = {}
        for pair in words[2:]:
            name, equals, value = pair.partition("=")
            if not equals or name not in FIELDS:
                raise KeeperError(f"{at}: cannot read '{pair}'")
            if name in fields:
                raise KeeperError(f"{at}: {name} given twice")
            fields[name] = number(value, f"{at}: {name}")
        missing = [name for name in FIELDS if name not in fields]
        if missing:
            raise KeeperError(f"{at}: no {', '.join(missing)}")
        records.append(fields)
    if not ended:
        raise KeeperError(f"{where}: no 'figures: end' line, so ngspice stopped early")
    if len(records) != 1:
        raise KeeperError(f"{where}: {len(records)} keeper lines, expected one")
    return records[0]


def judge(figures, where):
    """Lines to print and whether I*t/C agrees with the droop."""
    if not math.isclose(figures["vdd"], VDD, rel_tol=1e-9):
        raise KeeperError(f"{where}: the deck ran at {figures['vdd']:g} V, not {VDD:g} V")
    for name in ("current", "capacitance", "window", "droop", "kept_span"):
        if figures[name] <= 0:
            raise KeeperError(f"{where}: {name} is {figures[name]:g}, not positive")
    share = figures["droop"] / VDD
    if not DROOP_LEAST <= share <= DROOP_MOST:
        raise KeeperError(f"{where}: the copy without a keeper droops {100 * share:.3g}% of VDD over the window, "
                          f"outside {100 * DROOP_LEAST:g} to {100 * DROOP_MOST:g}%, so I*t/C does not apply")

    current, capacitance = figures["current"], figures["capacitance"]
    expected = current * figures["window"] / capacitance
    ratio = figures["droop"] / expected
    ok = abs(figures["droop"] - expected) <= TOLERANCE * expected
    held = current * figures["kept_span"] / capacitance
    lines = [
        f"keeper: {PROCESS}, {TEMPERATURE:g} C, {VDD:g} V, select 1: leakage out of DYN {current * 1e9:.4g} nA, "
        f"DYN capacitance {capacitance * 1e15:.4g} fF, window {figures['window'] * 1e9:.4g} ns",
        f"keeper: I*t/C {expected * 1e3:.4g} mV, droop without the keeper {figures['droop'] * 1e3:.4g} mV, "
        f"ratio {ratio:.3f}, allowed {1 - TOLERANCE:g} to {1 + TOLERANCE:g}  {'ok' if ok else 'MISS'}",
        f"keeper: with the keeper DYN droops {figures['kept_droop'] * 1e3:.4g} mV "
        f"({100 * figures['kept_droop'] / VDD:.3g}% of VDD) over {figures['kept_span'] * 1e6:.4g} us, "
        f"where I*t/C without it would be {held:.3g} V",
    ]
    return lines, ok


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice",
                        help="the cell's extracted netlist")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "keeper", help="run folder")
    parser.add_argument("--output", type=Path, help="judge this stored ngspice output instead of running ngspice")
    args = parser.parse_args()

    try:
        if args.output:
            try:
                output = args.output.read_text(encoding="utf-8")
            except (OSError, UnicodeDecodeError) as error:
                raise KeeperError(f"{args.output}: cannot be read ({error})") from None
            where, source = str(args.output), f"stored output {args.output}"
        else:
            pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            output, source = run(args.netlist, args.work, pdk_root)
            where = str(args.work / "keeper_dmux4.out")
        lines, ok = judge(parse(output, where), where)
    except KeeperError as error:
        print(f"check_keeper: {error}", file=sys.stderr)
        return 1

    print(f"keeper: run {source}")
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""OpenSTA on four chained dmux4 against an ngspice run of the same chain.

measure: the chain in ngspice (precharge arrivals and the least CLK low phase), and OpenSTA's
arrival of the precharge at the last stage against it. sta --low NS: OpenSTA with that CLK low
phase, exit 1 when a setup check is violated.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from check_figures import FigureError, Library, kind_records, parse_output, run_deck

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "omber12t__tt_025C_1v80.lib"
NETLIST = ROOT / "tests" / "cases" / "chain" / "dmux4_chain.v"
SCRIPT = ROOT / "tests" / "chain_sta.tcl"
WORK = ROOT / "build" / "chain"
DECK = "chain_dmux4"
CELL = "omber12t__dmux4_1"
STAGES = 4

# Both tools see the same chain: slews of CLK and the first D (20% to 80%), wire on Y1 to Y3
# beside the next D0, and the load on the last Y.
SLEW = 60e-12
WIRE = 3e-15
LAST_LOAD = 5e-15
HIGH = 2e-9
LONG_LOW = 2e-9
STEPS = 12

# OpenSTA's arrival may be later than ngspice's (safe) by up to half, and earlier by 10%
ARRIVAL_BOUNDS = (0.9, 1.5)
STA_TIMEOUT = 120

SUMMARY = re.compile(r"chain: (\d+) setup checks, (\d+) violated, (\d+) pulse width checks, (\d+) violated")
ARRIVAL = re.compile(r"chain: fall arrival at stage_(\d+)/Y (\S+) ns")
CHECK = re.compile(r"chain: setup check at (\S+) slack (\S+) ns")
PULSE = re.compile(r"chain: pulse width check at (\S+) (low|high) slack (\S+) ns")


class ChainError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ChainError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ChainError(f"{where}: '{text}' is not a finite number")
    return value


# OpenSTA

def sdc_text(low):
    return (f"# CLK low for {low * 1e9:.4f} ns, written by scripts/chain_timing.py\n"
            f"create_clock -name clk -period {(HIGH + low) * 1e9:.4f} -waveform {{0 {HIGH * 1e9:.4f}}} "
            f"[get_ports clk]\n"
            f"set_input_transition {SLEW * 1e9:.4f} [get_ports {{clk din}}]\n"
            f"# the first D falls with CLK, as a domino output does\n"
            f"set_input_delay -clock clk -clock_fall 0 [get_ports din]\n"
            f"set_load {WIRE * 1e12:.4f} [get_nets {{y1 y2 y3}}]\n"
            f"set_load {LAST_LOAD * 1e12:.4f} [get_ports dout]\n")


def run_sta(low, liberty, work):
    work.mkdir(parents=True, exist_ok=True)
    name = f"low_{low * 1e12:.0f}ps"
    sdc = work / f"{name}.sdc"
    sdc.write_text(sdc_text(low))
    log = work / f"{name}.log"
    environment = dict(os.environ, CHAIN_LIB=str(liberty), CHAIN_NETLIST=str(NETLIST), CHAIN_SDC=str(sdc))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise ChainError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"sta still running after {STA_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        stops = [line for line in result.stdout.splitlines() if line.startswith("chain: ")]
        reason = stops[-1][len("chain: "):] if stops else f"sta exited with {result.returncode}"
        raise ChainError(f"{reason} (see {log})")
    return log


class Report:
    """Arrivals and setup checks of one OpenSTA log of tests/chain_sta.tcl."""

    def __init__(self, text, where):
        self.arrivals = {}
        self.checks = {}
        self.pulses = {}
        summaries = []
        for line in text.splitlines():
            line = line.strip()
            if not line.startswith("chain: "):
                continue
            found = ARRIVAL.fullmatch(line)
            if found:
                stage = int(found.group(1))
                if stage in self.arrivals:
                    raise ChainError(f"{where}: stage_{stage}/Y has two arrivals")
                self.arrivals[stage] = number(found.group(2), where) * 1e-9
                continue
            found = CHECK.fullmatch(line)
            if found:
                if found.group(1) in self.checks:
                    raise ChainError(f"{where}: {found.group(1)} has two setup checks")
                self.checks[found.group(1)] = number(found.group(2), where) * 1e-9
                continue
            found = PULSE.fullmatch(line)
            if found:
                key = f"{found.group(1)} {found.group(2)}"
                if key in self.pulses:
                    raise ChainError(f"{where}: {key} has two pulse width checks")
                self.pulses[key] = number(found.group(3), where) * 1e-9
                continue
            found = SUMMARY.fullmatch(line)
            if found:
                summaries.append(tuple(int(group) for group in found.groups()))
                continue
            raise ChainError(f"{where}: cannot read '{line}'")

        if len(summaries) != 1:
            raise ChainError(f"{where}: {len(summaries)} summary lines, expected one")
        checks, violated, pulses, pulses_violated = summaries[0]
        for stage in range(1, STAGES + 1):
            if stage not in self.arrivals:
                raise ChainError(f"{where}: no arrival at stage_{stage}/Y")
            if f"stage_{stage}/D0" not in self.checks:
                raise ChainError(f"{where}: stage_{stage}/D0 has no timed setup check")
        self.violated = sorted(pin for pin, slack in self.checks.items() if slack < 0)
        self.pulses_violated = sorted(pin for pin, slack in self.pulses.items() if slack < 0)
        if checks != len(self.checks) or violated != len(self.violated):
            raise ChainError(f"{where}: the summary gives {checks} setup checks and {violated} violated, "
                             f"the check lines {len(self.checks)} and {len(self.violated)}")
        if pulses != len(self.pulses) or pulses_violated != len(self.pulses_violated):
            raise ChainError(f"{where}: the summary gives {pulses} pulse width checks and {pulses_violated} "
                             f"violated, the check lines {len(self.pulses)} and {len(self.pulses_violated)}")

        # the full report above the summary must show the same slacks
        shown = {"VIOLATED": len(re.findall(r"slack \(VIOLATED\)", text)), "MET": len(re.findall(r"slack \(MET\)", text))}
        if shown["VIOLATED"] != violated or shown["MET"] != checks - violated:
            raise ChainError(f"{where}: the full report shows {shown['MET']} met and {shown['VIOLATED']} violated "
                             f"paths, the summary {checks - violated} and {violated}")
        self.worst = min(self.checks, key=self.checks.get)


def read_report(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ChainError(f"{path}: cannot be read ({error})") from None
    return Report(text, str(path))


# ngspice

def measure_chain(liberty, extracted, work):
    try:
        vdd = Library(liberty).vdd
    except FigureError as error:
        raise ChainError(str(error)) from None
    values = {"vdd": vdd, "ramp": SLEW / 0.6, "wire": WIRE, "last_load": LAST_LOAD, "t_rise": 1e-9,
              "t_data": 1.3e-9, "t_fall": 4e-9, "t_high": 3e-9, "long_low": LONG_LOW, "steps": STEPS,
              "tstep": 1e-12, "maxstep": 4e-12}
    try:
        return run_deck(DECK, CELL, values, extracted, work)
    except FigureError as error:
        raise ChainError(str(error)) from None


def read_chain(output):
    try:
        records = parse_output(DECK, output)
        arrivals = {}
        for record in kind_records(records, "arrival", DECK):
            stage = int(record.get("stage"))
            if stage in arrivals:
                raise ChainError(f"{DECK}.out:{record.line}: stage {stage} is given twice")
            arrivals[stage] = record.get("delay")
        phases = kind_records(records, "low_phase", DECK)
        if len(phases) != 1:
            raise ChainError(f"{DECK}: {len(phases)} low_phase lines, expected one")
        phase = phases[0]
        for stage in range(1, STAGES + 1):
            if stage not in arrivals:
                raise ChainError(f"{DECK}: no arrival of stage {stage}")
            if not arrivals[stage] > 0:
                raise ChainError(f"{DECK}: stage {stage} arrives at {arrivals[stage]:.4g} s, not after CLK falls")
        at = f"{DECK}.out:{phase.line}"
        if phase.get("long_right") != 1:
            raise ChainError(f"{at}: the last Y is not low even after a {LONG_LOW * 1e9:g} ns low phase")
        if phase.get("short_right") != 0:
            raise ChainError(f"{at}: the last Y is low even without a low phase")
        if phase.get("steps") != STEPS:
            raise ChainError(f"{at}: the search made {phase.get('steps'):g} of {STEPS} steps")
        return arrivals, phase.get("needed")
    except FigureError as error:
        raise ChainError(str(error)) from None


def measure(args):
    if args.ngspice_output:
        try:
            output = args.ngspice_output.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise ChainError(f"{args.ngspice_output}: cannot be read ({error})") from None
    else:
        output = measure_chain(args.liberty, args.extracted, args.work)
    arrivals, needed = read_chain(output)
    report = read_report(args.report or run_sta(LONG_LOW, args.liberty, args.work))

    for stage in range(1, STAGES + 1):
        sta = report.arrivals[stage] - HIGH
        print(f"chain: stage {stage} precharge arrival, OpenSTA {sta * 1e12:.1f} ps, ngspice "
              f"{arrivals[stage] * 1e12:.1f} ps")
    sta = report.arrivals[STAGES] - HIGH
    ratio = sta / arrivals[STAGES]
    low, high = ARRIVAL_BOUNDS
    verdict = "ok" if low <= ratio <= high else "MISS"
    print(f"chain: last stage, OpenSTA over ngspice {ratio:.3f}, allowed {low:g} to {high:g}  {verdict}")
    print(f"chain: least CLK low phase {needed * 1e9:.4f} ns (ngspice)")
    return 0 if verdict == "ok" else 1


def judge_sta(args):
    if args.report:
        report = read_report(args.report)
        what = str(args.report)
    else:
        report = read_report(run_sta(args.low * 1e-9, args.liberty, args.work))
        what = f"CLK low {args.low:.4f} ns"
    worst = report.worst
    summary = (f"{len(report.checks)} setup checks, {len(report.violated)} violated, worst slack "
               f"{report.checks[worst] * 1e9:.4f} ns at {worst}; {len(report.pulses)} pulse width checks, "
               f"{len(report.pulses_violated)} violated")
    if report.violated or report.pulses_violated:
        print(f"chain: {what}: VIOLATED, {summary}")
        return 1
    print(f"chain: {what}: met, {summary}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=("measure", "sta"))
    parser.add_argument("--low", type=float, help="sta: the CLK low phase in ns")
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="the Liberty under test")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder")
    parser.add_argument("--report", type=Path, help="judge this OpenSTA log instead of running sta")
    parser.add_argument("--ngspice-output", type=Path, help="measure: judge this ngspice output instead of running it")
    args = parser.parse_args()
    if args.mode == "sta" and (args.low is None) == (args.report is None):
        parser.error("sta takes --low or --report")
    if args.low is not None and not args.low > 0:
        parser.error("--low must be positive")
    try:
        return measure(args) if args.mode == "measure" else judge_sta(args)
    except ChainError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

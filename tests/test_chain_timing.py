#!/usr/bin/env python3
"""Tests of scripts/chain_timing.py on stored OpenSTA logs and ngspice results, without either tool."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS.parent / "scripts" / "chain_timing.py"
CASES = TESTS / "cases" / "chain"
LONG = (CASES / "sta_long.txt").read_text()
SHORT = (CASES / "sta_short.txt").read_text()
NGSPICE = (CASES / "chain_dmux4.out").read_text()

# OpenSTA's last arrival in sta_long.txt, after the CLK fall at 2 ns
STA_LAST_PS = 778.8


class ChainTiming(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)

    def write(self, name, text):
        path = self.root / name
        path.write_text(text)
        return path

    def run_script(self, *args, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, args), "--work", str(self.root / "work")],
                              capture_output=True, text=True, timeout=60, env=environment)

    def measure(self, ngspice=NGSPICE, report=LONG):
        return self.run_script("measure", "--ngspice-output", self.write("chain.out", ngspice),
                               "--report", self.write("sta.log", report))

    def judge(self, report):
        return self.run_script("sta", "--report", self.write("sta.log", report))

    def edited(self, text, old, new, count=1):
        self.assertEqual(text.count(old), count, old)
        return text.replace(old, new)

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    # Arrival of the precharge at the last stage

    def test_stored_run_is_within_bounds(self):
        result = self.measure()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("chain: stage 4 precharge arrival, OpenSTA 778.8 ps, ngspice 559.3 ps", result.stdout)
        self.assertIn("chain: last stage, OpenSTA over ngspice 1.393, allowed 0.9 to 1.5  ok", result.stdout)
        self.assertIn("chain: least CLK low phase 0.6050 ns (ngspice)", result.stdout)

    def test_ratio_either_side_of_both_bounds(self):
        for ratio, verdict in ((1.499, "ok"), (1.501, "MISS"), (0.901, "ok"), (0.899, "MISS")):
            with self.subTest(ratio=ratio):
                ngspice = self.edited(NGSPICE, "stage=4 delay=5.59265E-10",
                                      f"stage=4 delay={STA_LAST_PS / ratio * 1e-12:.9E}")
                result = self.measure(ngspice)
                self.assertTrue(any(line.startswith("chain: last stage") and line.endswith(f"  {verdict}")
                                    for line in result.stdout.splitlines()), result.stdout + result.stderr)
                self.assertEqual(result.returncode, 0 if verdict == "ok" else 1)

    def test_twice_the_ngspice_arrival_misses(self):
        ngspice = self.edited(NGSPICE, "stage=4 delay=5.59265E-10", f"stage=4 delay={STA_LAST_PS / 2 * 1e-12:.9E}")
        self.assertEqual(self.measure(ngspice).returncode, 1)

    def test_last_stage_alone_misses(self):
        # an STA that stopped at the first stage would give its CLK to Y arc alone
        report = self.edited(LONG, "chain: fall arrival at stage_4/Y 2.7788 ns", "chain: fall arrival at stage_4/Y 2.1935 ns")
        self.assertEqual(self.measure(report=report).returncode, 1)

    # Violations

    def test_short_phase_is_violated(self):
        result = self.judge(SHORT)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("VIOLATED, 4 setup checks, 2 violated, worst slack -0.2612 ns at stage_4/D0", result.stdout)

    def test_long_phase_is_met(self):
        result = self.judge(LONG)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("met, 4 setup checks, 0 violated, worst slack 1.3153 ns at stage_4/D0", result.stdout)

    def test_slack_just_either_side_of_zero(self):
        for slack, code in (("-0.0001", 1), ("0.0000", 0), ("0.0001", 0)):
            with self.subTest(slack=slack):
                report = self.edited(LONG, "stage_4/D0 slack 1.3153 ns", f"stage_4/D0 slack {slack} ns")
                report = report.replace("0 violated, 0 pulse", f"{code} violated, 0 pulse")
                if code:
                    report = self.edited(report, "1.3153   slack (MET)", "-0.0001   slack (VIOLATED)")
                self.assertEqual(self.judge(report).returncode, code)

    def test_worst_slack_either_order(self):
        for first, second in (("0.2000", "0.1000"), ("0.1000", "0.2000")):
            with self.subTest(first=first):
                report = self.edited(LONG, "stage_4/D0 slack 1.3153 ns", f"stage_4/D0 slack {first} ns")
                report = self.edited(report, "stage_3/D0 slack 1.5084 ns", f"stage_3/D0 slack {second} ns")
                pin = "stage_4/D0" if first < second else "stage_3/D0"
                self.assertIn(f"worst slack 0.1000 ns at {pin}", self.judge(report).stdout)

    def test_pulse_width_violation_alone_fails(self):
        report = self.edited(LONG, "chain: 4 setup checks, 0 violated, 0 pulse width checks, 0 violated",
                             "chain: pulse width check at stage_1/CLK low slack -0.0220 ns\n"
                             "chain: pulse width check at stage_2/CLK low slack 0.0100 ns\n"
                             "chain: 4 setup checks, 0 violated, 2 pulse width checks, 1 violated")
        result = self.judge(report)
        self.assertEqual(result.returncode, 1)
        self.assertIn("2 pulse width checks, 1 violated", result.stdout)

    # Garbled and missing logs

    def test_missing_log_fails(self):
        self.assert_fails(self.run_script("sta", "--report", self.root / "none.log"), "cannot be read")

    def test_truncated_log_fails(self):
        self.assert_fails(self.judge(LONG[:LONG.index("chain: setup check at stage_2/D0")]), "0 summary lines")

    def test_two_summaries_fail(self):
        line = "chain: 4 setup checks, 0 violated, 0 pulse width checks, 0 violated\n"
        self.assert_fails(self.judge(LONG + line), "2 summary lines")

    def test_garbled_slack_fails(self):
        self.assert_fails(self.judge(self.edited(LONG, "slack 1.3153 ns", "slack 1.31S3 ns")), "'1.31S3' is not a number")

    def test_unknown_line_fails(self):
        self.assert_fails(self.judge(LONG + "chain: something else\n"), "cannot read 'chain: something else'")

    def test_stage_without_check_fails(self):
        report = self.edited(LONG, "chain: setup check at stage_3/D0 slack 1.5084 ns\n", "")
        report = report.replace("chain: 4 setup checks", "chain: 3 setup checks")
        self.assert_fails(self.judge(report), "stage_3/D0 has no timed setup check")

    def test_stage_without_arrival_fails(self):
        self.assert_fails(self.judge(self.edited(LONG, "chain: fall arrival at stage_2/Y 2.3866 ns\n", "")),
                          "no arrival at stage_2/Y")

    def test_summary_against_check_lines_fails(self):
        self.assert_fails(self.judge(self.edited(LONG, "4 setup checks, 0 violated", "4 setup checks, 1 violated")),
                          "the summary gives 4 setup checks and 1 violated")

    def test_full_report_against_summary_fails(self):
        self.assert_fails(self.judge(self.edited(LONG, "1.3153   slack (MET)", "1.3153   slack (VIOLATED)")),
                          "the full report shows 3 met and 1 violated paths")

    def test_stop_line_of_the_script_fails(self):
        self.assert_fails(self.judge("chain: cannot read lib/none.lib\n"), "cannot read 'chain: cannot read lib/none.lib'")

    # ngspice results

    def test_ngspice_long_phase_wrong_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "long_right=1", "long_right=0")),
                          "the last Y is not low even after a 2 ns low phase")

    def test_ngspice_short_phase_right_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "short_right=0", "short_right=1")),
                          "the last Y is low even without a low phase")

    def test_ngspice_search_short_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "steps=12", "steps=11")), "made 11 of 12 steps")

    def test_ngspice_missing_stage_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "figures: arrival stage=3 delay=4.35209E-10\n", "")),
                          "no arrival of stage 3")

    def test_ngspice_stage_twice_fails(self):
        line = "figures: arrival stage=2 delay=3.15685E-10\n"
        self.assert_fails(self.measure(self.edited(NGSPICE, line, line + line)), "stage 2 is given twice")

    def test_ngspice_without_end_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "figures: end\n", "")), "no 'figures: end' line")

    def test_ngspice_error_fails(self):
        self.assert_fails(self.measure(self.edited(NGSPICE, "figures: end", "Error: no such vector y4\nfigures: end")),
                          "ngspice reported")

    def test_missing_ngspice_output_fails(self):
        self.assert_fails(self.run_script("measure", "--ngspice-output", self.root / "none.out",
                                          "--report", self.write("sta.log", LONG)), "cannot be read")

    # Runs of OpenSTA that cannot be had

    def stand_in(self, script):
        folder = self.root / "bin"
        folder.mkdir()
        (folder / "sta").write_text("#!/bin/sh\n" + script)
        (folder / "sta").chmod(0o755)
        return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")

    def test_stop_of_the_sta_script_fails(self):
        environment = self.stand_in("echo 'chain: cannot read /nokit/omber.lib'\nexit 1\n")
        self.assert_fails(self.run_script("sta", "--low", "0.5", environment=environment),
                          "chain: cannot read /nokit/omber.lib (see ")

    def test_crash_of_sta_fails(self):
        environment = self.stand_in("kill -SEGV $$\n")
        self.assert_fails(self.run_script("sta", "--low", "0.5", environment=environment), "sta exited with -11")

    def test_sta_not_on_path_fails(self):
        environment = dict(os.environ, PATH=str(self.root))
        self.assert_fails(self.run_script("sta", "--low", "0.5", environment=environment),
                          "sta (OpenSTA) is not on PATH")

    def test_low_phase_or_log_needed(self):
        result = self.run_script("sta")
        self.assertEqual(result.returncode, 2)
        self.assertIn("sta takes --low or --report", result.stderr)

    def test_written_sdc_has_the_low_phase(self):
        environment = self.stand_in("exit 1\n")
        self.run_script("sta", "--low", "0.4235", environment=environment)
        sdc = (self.root / "work" / "low_424ps.sdc").read_text()
        self.assertIn("create_clock -name clk -period 2.4235 -waveform {0 2.0000} [get_ports clk]", sdc)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of the environment that the Makefile passes to the tools it starts, and of its Magic command."""

import os
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE = 'environment_probe: ; @echo "PDK_ROOT=$$PDK_ROOT"'


def probe(environment):
    return subprocess.run(["make", "--no-print-directory", "-s", "--eval", PROBE, "environment_probe"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


class Environment(unittest.TestCase):
    def test_default_pdk_root_reaches_tools(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = probe(environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/opt/pdk\n")

    def test_own_pdk_root_kept(self):
        result = probe({**os.environ, "PDK_ROOT": "/nokit"})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/nokit\n")

    def test_command_line_pdk_root_reaches_tools(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = subprocess.run(["make", "--no-print-directory", "-s", "--eval", PROBE, "environment_probe",
                                 "PDK_ROOT=/nokit"], cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/nokit\n")


class MagicRc(unittest.TestCase):
    def magic(self, environment):
        return subprocess.run(["make", "--no-print-directory", "-s", "--eval", 'magic_probe: ; @echo "$(MAGIC)"',
                               "magic_probe"], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)

    def test_rc_file_of_the_kit(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        result = self.magic(environment)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout,
                         "magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc\n")

    def test_no_rc_file_stops_make(self):
        result = self.magic({**os.environ, "PDK_ROOT": "/nokit"})
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertIn("*** PDK_ROOT is /nokit, which has no sky130A/libs.tech/magic/sky130A.magicrc.  Stop.",
                      result.stderr)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of the environment that the Makefile passes to the tools it starts."""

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


if __name__ == "__main__":
    unittest.main()

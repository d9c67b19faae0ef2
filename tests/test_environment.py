#!/usr/bin/env python3
"""Tests of the environment that the Makefile passes to the tools it starts, and of its Magic command."""

import os
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROBE = 'environment_probe: ; @echo "PDK_ROOT=$$PDK_ROOT FLOW_HOME=$$FLOW_HOME"'
UNSET = ("PDK_ROOT", "FLOW_HOME")


def probe(environment):
    return subprocess.run(["make", "--no-print-directory", "-s", "--eval", PROBE, "environment_probe"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


class Environment(unittest.TestCase):
    def test_defaults_reach_tools(self):
        result = probe({key: value for key, value in os.environ.items() if key not in UNSET})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow\n")

    def test_own_values_kept(self):
        result = probe({**os.environ, "PDK_ROOT": "/nokit", "FLOW_HOME": "/nokit/flow"})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/nokit FLOW_HOME=/nokit/flow\n")

    def test_command_line_values_reach_tools(self):
        environment = {key: value for key, value in os.environ.items() if key not in UNSET}
        result = subprocess.run(["make", "--no-print-directory", "-s", "--eval", PROBE, "environment_probe",
                                 "PDK_ROOT=/nokit", "FLOW_HOME=/nokit/flow"], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "PDK_ROOT=/nokit FLOW_HOME=/nokit/flow\n")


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


class ToolsWithoutTheirSetting(unittest.TestCase):
    def test_views_need_the_kit_technology(self):
        environment = {**os.environ, "CELL": "omber12t__inv_1", "MAGDIR": "/nonexistent", "OUTDIR": "/nonexistent"}
        result = subprocess.run(["magic", "-dnull", "-noconsole", str(ROOT / "scripts" / "mag2views.tcl")],
                                cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=60)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("mag2views: Magic has loaded the technology minimum, not sky130A", result.stdout + result.stderr)

    def test_views_need_a_cell(self):
        environment = {key: value for key, value in os.environ.items() if key != "CELL"}
        rc = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/magic/sky130A.magicrc"
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                                 str(ROOT / "scripts" / "mag2views.tcl")], cwd=ROOT, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("mag2views: CELL is not set", result.stdout + result.stderr)

    def test_merge_needs_flow_home(self):
        environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
        python = os.environ.get("PYTHON_EXE", "python3")
        result = subprocess.run([python, str(ROOT / "tile" / "merge_gds.py")], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stderr.strip(), "merge_gds: FLOW_HOME is not set; it must name the OpenROAD flow "
                                                "folder that holds platforms/sky130hd")


if __name__ == "__main__":
    unittest.main()

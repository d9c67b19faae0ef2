#!/usr/bin/env python3
"""Tests of the closing lines of scripts/run_tests.sh, with every tool it starts replaced by a stub."""

import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "run_tests.sh"
CHECKS = 11

# Each stub fails when its step's key is in $FAIL. make's unit-tests target
# prints a ctest count of 5 tests, with one failed when it fails.
MAKE = """#!/usr/bin/env bash
for word in "$@"; do
    case $word in
        tools|unit-tests|library|gentest|verilog|tile-connectivity|tile|lib|check-figures|check-keeper|kit-deck|bench-values|tile-sta) target=$word ;;
    esac
done
echo "make $target"
[ "$target" = tools ] && mkdir -p build
if [ "$target" = unit-tests ]; then
    case " $FAIL " in
        *" unit-tests "*) echo "80% tests passed, 1 tests failed out of 5"; exit 2 ;;
        *" no-summary "*) exit 0 ;;
    esac
    echo "100% tests passed, 0 tests failed out of 5"
fi
case " $FAIL " in *" $target "*) exit 2 ;; esac
exit 0
"""
CTEST = """#!/usr/bin/env bash
echo "Total Tests: 0"
"""
SIGNOFF = """#!/usr/bin/env bash
if [ "$2" = signoff/generator.toml ]; then
    echo "SIGNOFF PARTIAL generator (not signed off): 4 passed"
    exit 0
fi
case " $FAIL " in *" signoff "*) echo "SIGNOFF FAIL omber12t (not signed off): lvs"; exit 1 ;; esac
echo "SIGNOFF OPEN omber12t (not signed off): 11 passed; open: spec"
"""
PYTHON_STUB = """import os, sys
sys.exit(1 if "{key}" in os.environ.get("FAIL", "").split() else 0)
"""
STA_CASES = """#!/usr/bin/env bash
case " $FAIL " in *" sta-cases "*) exit 1 ;; esac
"""
CHAIN_CASES = """#!/usr/bin/env bash
case " $FAIL " in *" chain-cases "*) exit 1 ;; esac
"""


class RunTests(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.root = Path(folder.name)
        for path in ("scripts", "signoff", "tests", "bin"):
            (self.root / path).mkdir()
        shutil.copy(SCRIPT, self.root / "scripts")
        (self.root / "signoff" / "pending").write_text("# open items\nbrief:cell:omber12t__inv_2   not drawn yet\n")
        self.stub("bin/make", MAKE)
        self.stub("bin/ctest", CTEST)
        self.stub("bin/signoff", SIGNOFF)
        self.stub("tests/sta_cases.sh", STA_CASES)
        self.stub("tests/chain_cases.sh", CHAIN_CASES)
        for name in ("generator_table", "check_opens", "check_corners"):
            self.stub(f"scripts/{name}.py", PYTHON_STUB.format(key=name))

    def stub(self, name, text):
        path = self.root / name
        path.write_text(text)
        path.chmod(0o755)

    def run_script(self, *failing):
        environment = {**os.environ, "PATH": f"{self.root / 'bin'}:{os.environ['PATH']}", "FAIL": " ".join(failing),
                       "NUM_CORES": "1"}
        result = subprocess.run(["bash", str(self.root / "scripts" / "run_tests.sh")], env=environment,
                                capture_output=True, text=True, timeout=60)
        lines = result.stdout.splitlines()
        self.assertGreaterEqual(len(lines), 2, result.stdout + result.stderr)
        return result, lines[-2], lines[-1]

    def test_healthy(self):
        result, health, tests = self.run_script()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(health, "health: healthy, every step and check passed (SIGNOFF OPEN)")
        self.assertEqual(tests, f"tests: {5 + CHECKS} passed, 0 failed")

    def test_failed_steps_and_checks_named(self):
        result, health, tests = self.run_script("unit-tests", "tile-sta")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: unit tests, tile timing (SIGNOFF OPEN)")
        self.assertEqual(tests, f"tests: {4 + CHECKS - 1} passed, 2 failed")

    def test_every_kind_of_failure_named(self):
        result, health, tests = self.run_script("verilog", "check-figures", "check-keeper", "chain-cases",
                                                "generator_table", "check_opens", "check_corners", "sta-cases",
                                                "signoff")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: generator table, Verilog views, second simulations, "
                                 "keeper hand calculation, chain timing, router opens, signoff run, corner naming, "
                                 "tile timing cases (SIGNOFF FAIL)")
        self.assertEqual(tests, f"tests: {5 + CHECKS - 6} passed, 6 failed")

    def test_stop_at_the_tile(self):
        result, health, tests = self.run_script("tile")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: tile; the run stopped at tile")
        self.assertEqual(tests, "tests: 7 passed, 0 failed")
        self.assertNotIn("make lib\n", result.stdout)
        self.assertIn("== signoff/pending\nbrief:cell:omber12t__inv_2   not drawn yet\n", result.stdout)

    def test_stop_at_the_build(self):
        result, health, tests = self.run_script("tools")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: C++ build; the run stopped at C++ build")
        self.assertEqual(tests, "tests: 0 passed, 1 failed")

    def test_no_ctest_summary(self):
        result, health, tests = self.run_script("no-summary")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: ctest summary (SIGNOFF OPEN)")
        self.assertEqual(tests, f"tests: {CHECKS} passed, 1 failed")
        self.assertIn("make test: no ctest summary found", result.stderr)

    def test_verdicts_explained(self):
        result, _, _ = self.run_script()
        lines = result.stdout.splitlines()
        self.assertTrue(lines[-3].startswith("verdicts: SIGNOFF PASS alone is signed off. SIGNOFF OPEN"), lines[-3])
        self.assertIn("SIGNOFF PARTIAL (the generator cells, judged with --only)", lines[-3])

    def test_tile_connectivity_named(self):
        result, health, tests = self.run_script("tile-connectivity")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: tile connectivity (SIGNOFF OPEN)")
        self.assertEqual(tests, f"tests: {5 + CHECKS - 1} passed, 1 failed")
        self.assertIn("make tile\n", result.stdout)

    def test_bench_values_named(self):
        result, health, tests = self.run_script("bench-values")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: bench values (SIGNOFF OPEN)")
        self.assertIn("make bench-values\n", result.stdout)
        self.assertLess(result.stdout.index("make bench-values\n"), result.stdout.index("SIGNOFF OPEN"))

    def test_kit_deck_named(self):
        result, health, tests = self.run_script("kit-deck")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(health, "health: NOT healthy, failed: kit deck (SIGNOFF OPEN)")
        self.assertEqual(tests, f"tests: {5 + CHECKS - 1} passed, 1 failed")


if __name__ == "__main__":
    unittest.main()

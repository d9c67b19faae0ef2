#!/usr/bin/env bash
# make test: unit tests, a full rebuild from source, signoff and the pending list
set -uo pipefail
cd "$(dirname "$0")/.."

cores=${NUM_CORES:-$(nproc 2>/dev/null || echo 2)}
status=0
checks_passed=0
checks_failed=0
declare -a times

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    "$@"
    local rc=$?
    times+=("$(printf '%-22s %5d s  exit %d' "$name" $((SECONDS - start)) "$rc")")
    return $rc
}

# a project check counts as one test
check() {
    if step "$@"; then
        checks_passed=$((checks_passed + 1))
    else
        checks_failed=$((checks_failed + 1))
        status=1
    fi
}

within_budget() {
    local what=$1 seconds=$2 budget=$3
    echo "$what: $seconds s of a $budget s budget"
    [ "$seconds" -le "$budget" ]
}

# full rebuild from source
rm -rf build
step "C++ build" make --no-print-directory tools NUM_CORES="$cores" || exit 1
step "unit tests" make --no-print-directory unit-tests NUM_CORES="$cores" > >(tee build/unit-tests.txt) 2>&1 || status=1

# known misses are run and shown, and do not fail the run. With none labelled,
# ctest would close on "No tests were found", which reads as a run of no test.
known_misses() {
    local listed
    listed=$(ctest --test-dir build/cmake -N -L known_miss | sed -nE 's/^Total Tests: ([0-9]+)$/\1/p')
    if [ -z "$listed" ]; then
        echo "known misses: ctest did not list the known_miss label" >&2
        return 1
    fi
    if [ "$listed" -eq 0 ]; then
        echo "known misses: none labelled"
        return 0
    fi
    # the per-test lines only; ctest's closing count would read as the run's own
    ctest --test-dir build/cmake -L known_miss --output-on-failure > build/known-misses.txt 2>&1
    grep -E 'Test +#[0-9]+:' build/known-misses.txt
    echo "known misses: $listed run, output in build/known-misses.txt"
}
step "known misses" known_misses || status=1

step "cells and views" make --no-print-directory -j "$cores" library NUM_CORES="$cores" || exit 1

# generator test cells; -k so that signoff still judges every cell that was drawn
generator_cells() {
    local rc=0
    make --no-print-directory -k -j "$cores" gentest NUM_CORES="$cores" || rc=1
    signoff run signoff/generator.toml --only drc,lvs,lef,abutment -j "$cores" || rc=1
    return $rc
}
check "generator cells" generator_cells
step "generator table" python3 scripts/generator_table.py || status=1

step "Verilog views" make --no-print-directory -k verilog NUM_CORES="$cores" || status=1
step "tile" make --no-print-directory tile NUM_CORES="$cores" || exit 1
char_start=$SECONDS
step "characterisation" make --no-print-directory lib NUM_CORES="$cores" || exit 1
check "characterisation budget" within_budget "characterisation at tt" $((SECONDS - char_start)) 720
check "second simulations" make --no-print-directory check-figures
check "router opens" python3 scripts/check_opens.py --reports build/gen --reports build/gentest/gen --pending signoff/pending
step "signoff run" signoff run signoff/omber12t.toml || status=1
check "corner naming" python3 scripts/check_corners.py build/signoff/omber12t/spec/values.csv
check "tile timing" make --no-print-directory tile-sta
check "tile timing cases" tests/sta_cases.sh

echo
echo "== step times"
printf '%s\n' "${times[@]}"
echo
echo "== signoff/pending"
grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$/d'

# ctest's count and the project checks, as the last line
summary=$(grep -E '^[0-9]+% tests passed, [0-9]+ tests failed out of [0-9]+' build/unit-tests.txt | tail -n 1)
if [ -z "$summary" ]; then
    echo "make test: no ctest summary found" >&2
    echo "tests: 0 passed, 1 failed"
    exit 1
fi
failed=$(sed -E 's/.* ([0-9]+) tests failed out of ([0-9]+).*/\1/' <<< "$summary")
total=$(sed -E 's/.* tests failed out of ([0-9]+).*/\1/' <<< "$summary")
echo "tests: $((total - failed + checks_passed)) passed, $((failed + checks_failed)) failed"
exit $status

#!/usr/bin/env bash
# make test: unit tests, a full rebuild from source, signoff and the pending list
set -uo pipefail
cd "$(dirname "$0")/.."

cores=${NUM_CORES:-$(nproc 2>/dev/null || echo 2)}
status=0
checks_passed=0
checks_failed=0
times=()
failed=()

# Python steps print each line as it comes, not when they end
export PYTHONUNBUFFERED=1

step() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== $name"
    "$@"
    local rc=$?
    times+=("$(printf '%-22s %5d s  exit %d' "$name" $((SECONDS - start)) "$rc")")
    [ $rc -eq 0 ] || failed+=("$name")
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

# Step times, the pending list, the health line and, as the last line, ctest's
# count with the project checks. A run that stops early ends the same way.
finish() {
    local stopped=${1:-}
    echo
    echo "== step times"
    printf '%s\n' "${times[@]}"
    echo
    echo "== signoff/pending"
    grep -v '^[[:space:]]*#' signoff/pending | sed '/^[[:space:]]*$/d'
    echo

    local summary passed=0 failures=1 total
    summary=$(grep -E '^[0-9]+% tests passed, [0-9]+ tests failed out of [0-9]+' build/unit-tests.txt 2>/dev/null \
              | tail -n 1)
    if [ -n "$summary" ]; then
        failures=$(sed -E 's/.* ([0-9]+) tests failed out of ([0-9]+).*/\1/' <<< "$summary")
        total=$(sed -E 's/.* tests failed out of ([0-9]+).*/\1/' <<< "$summary")
        passed=$((total - failures))
    else
        echo "make test: no ctest summary found" >&2
        status=1
        [ -n "$stopped" ] || failed+=("ctest summary")
    fi

    local verdict list
    verdict=$(grep -oE '^SIGNOFF [A-Z]+' build/signoff-run.txt 2>/dev/null | tail -n 1)
    echo "verdicts: SIGNOFF PASS alone is signed off. SIGNOFF OPEN (the whole run) and SIGNOFF PARTIAL" \
         "(the generator cells, judged with --only) both mean that every failing item is on signoff/pending;" \
         "PARTIAL adds that the checks left out were not run. Neither signs anything off."
    list=$(printf '%s, ' "${failed[@]}")
    list=${list%, }
    if [ -n "$stopped" ]; then
        echo "health: NOT healthy, failed: $list; the run stopped at $stopped"
    elif [ $status -eq 0 ] && [ ${#failed[@]} -eq 0 ]; then
        echo "health: healthy, every step and check passed${verdict:+ ($verdict)}"
    else
        echo "health: NOT healthy, failed: $list${verdict:+ ($verdict)}"
    fi
    echo "tests: $((passed + checks_passed)) passed, $((failures + checks_failed)) failed"
    exit $status
}

# after a step that the rest cannot do without
stop_at() {
    status=1
    finish "$1"
}

# full rebuild from source
rm -rf build
step "C++ build" make --no-print-directory tools NUM_CORES="$cores" || stop_at "C++ build"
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
    # the per-test lines only, as each ends; ctest's closing count would read as the run's own
    ctest --test-dir build/cmake -L known_miss --output-on-failure 2>&1 | tee build/known-misses.txt \
        | grep --line-buffered -E 'Test +#[0-9]+:'
    echo "known misses: $listed run, output in build/known-misses.txt"
}
step "known misses" known_misses || status=1

step "cells and views" make --no-print-directory -j "$cores" library NUM_CORES="$cores" || stop_at "cells and views"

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
check "tile connectivity" make --no-print-directory tile-connectivity
step "tile" make --no-print-directory tile NUM_CORES="$cores" || stop_at "tile"
char_start=$SECONDS
step "characterisation" make --no-print-directory lib NUM_CORES="$cores" || stop_at "characterisation"
check "characterisation budget" within_budget "characterisation at tt" $((SECONDS - char_start)) 720
check "second simulations" make --no-print-directory check-figures
check "keeper hand calculation" make --no-print-directory check-keeper
check "chain timing" tests/chain_cases.sh
check "kit deck" make --no-print-directory kit-deck
check "router opens" python3 scripts/check_opens.py --reports build/gen --reports build/gentest/gen --pending signoff/pending
step "bench values" make --no-print-directory bench-values || status=1
# the verdict is kept for the health line
signoff_run() {
    signoff run signoff/omber12t.toml | tee build/signoff-run.txt
}
step "signoff run" signoff_run || status=1
check "corner naming" python3 scripts/check_corners.py build/signoff/omber12t/spec/values.csv
check "tile timing" make --no-print-directory tile-sta
check "tile timing cases" tests/sta_cases.sh

finish

#!/usr/bin/env bash
# Timing check of the tile on cases that must fail, each with its own message,
# and the borrowing margin on cases that must pass
set -uo pipefail
cd "$(dirname "$0")/.."

failed=0
expect_failure() {
    local name=$1 message=$2
    shift 2
    local log=build/tile/sta_$name.log
    if make --no-print-directory tile-sta TILE_STA_LOG="$log" "$@" > /dev/null 2>&1; then
        echo "sta case $name: passed, but must fail"
        failed=1
    elif grep -q "^sta: .*$message" "$log"; then
        echo "sta case $name: fails as it must ($message)"
    else
        echo "sta case $name: failed without '$message'"
        tail -n 5 "$log"
        failed=1
    fi
}

mkdir -p build/tile
printf 'library (garbled) {\n  cell (omber12t__inv_1 {\n' > build/tile/garbled.lib

expect_failure late_bit_lines "negative slack" TILE_SDC=tests/cases/sta/late_bit_lines.sdc
expect_failure missing_liberty "cannot read" TILE_LIB=build/tile/no_such.lib
expect_failure garbled_liberty "Liberty build/tile/garbled.lib" TILE_LIB=build/tile/garbled.lib
FLOW_HOME= expect_failure no_flow_home "FLOW_HOME is not set"
expect_failure borrow_limit "negative borrowing margin" TILE_SDC=tests/cases/sta/borrow_limit.sdc
expect_failure no_clock "not every latch D pin has a timed path (0 of 40)" TILE_SDC=tests/cases/sta/no_clock.sdc

# report reading, without the tile
if openroad -exit -no_init tests/sta_borrow.tcl > build/tile/sta_borrow.log 2>&1; then
    grep '^sta borrow' build/tile/sta_borrow.log
else
    grep '^sta borrow' build/tile/sta_borrow.log || tail -n 5 build/tile/sta_borrow.log
    echo "sta borrow cases: failed"
    failed=1
fi

# printed margin of a run that must pass, or nothing
margin() {
    local name=$1
    shift
    local log=build/tile/sta_$name.log
    if ! make --no-print-directory tile-sta TILE_STA_LOG="$log" "$@" > /dev/null 2>&1; then
        echo "sta case $name: failed, but must pass" >&2
        tail -n 5 "$log" >&2
        return 1
    fi
    sed -nE 's/^sta: .*borrowing margin (-?[0-9]+\.[0-9]+) ns.*/\1/p' "$log"
}

# The bit lines 3 ns later must take exactly 3 ns off the margin, to the printed digit.
base=$(margin base) && later=$(margin later_bit_lines TILE_SDC=tests/cases/sta/later_bit_lines.sdc)
if [ -z "$base" ] || [ -z "$later" ]; then
    echo "sta case later_bit_lines: no borrowing margin read"
    failed=1
elif awk -v base="$base" -v later="$later" 'BEGIN { d = base - later - 3; exit !(d <= 0.0011 && d >= -0.0011) }'; then
    echo "sta case later_bit_lines: margin $later ns against $base ns, 3 ns less as it must"
else
    echo "sta case later_bit_lines: margin $later ns against $base ns, not 3 ns less"
    failed=1
fi

# The printed margin against the borrow figures of the full report that the log
# ends with, which is the least-margin path
if [ -n "$base" ]; then
    figures=$(awk '/^sta:/ { exit }
                   /^(user )?max time borrow/ { limit = $NF }
                   /^actual time borrow/ { taken = $NF }
                   / slack \((MET|VIOLATED)\)$/ { slack = $1 }
                   END { if (limit == "" || taken == "" || slack == "") exit 1
                         printf "%.3f %s %s %s", limit - taken + slack, limit, taken, slack }' build/tile/sta_base.log)
    if [ -z "$figures" ]; then
        echo "sta case report_figures: no borrow figures in build/tile/sta_base.log"
        failed=1
    else
        read -r computed limit taken slack <<< "$figures"
        if awk -v a="$computed" -v b="$base" 'BEGIN { d = a - b; exit !(d <= 0.002 && d >= -0.002) }'; then
            echo "sta case report_figures: max borrow $limit - borrow $taken + slack $slack = $computed ns, printed $base ns"
        else
            echo "sta case report_figures: max borrow $limit - borrow $taken + slack $slack = $computed ns, but $base ns printed"
            failed=1
        fi
    fi
fi
exit $failed

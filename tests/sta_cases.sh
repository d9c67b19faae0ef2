#!/usr/bin/env bash
# Timing check of the tile on cases that must fail, each with its own message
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
exit $failed

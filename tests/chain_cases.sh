#!/usr/bin/env bash
# OpenSTA on four chained dmux4 against ngspice: a CLK low phase 30% short of what the chain
# needs must be reported, one 30% over it must pass, and logs that cannot be read must fail
set -uo pipefail
cd "$(dirname "$0")/.."

failed=0
mkdir -p build/chain
printf 'library (garbled) {\n  cell (omber12t__dmux4_1 {\n' > build/chain/garbled.lib
sed 's/slack 1.3153 ns/slack 1.31S3 ns/' tests/cases/chain/sta_long.txt > build/chain/garbled.log

# the chain in ngspice, and OpenSTA's arrival at the last stage against it
if ! python3 scripts/chain_timing.py measure > build/chain/measure.txt 2>&1; then
    failed=1
fi
cat build/chain/measure.txt
needed=$(sed -nE 's/^chain: least CLK low phase ([0-9.]+) ns.*/\1/p' build/chain/measure.txt)
if [ -z "$needed" ]; then
    echo "chain cases: no least CLK low phase from ngspice, so the OpenSTA cases cannot run"
    exit 1
fi
short=$(awk -v needed="$needed" 'BEGIN { printf "%.4f", 0.7 * needed }')
long=$(awk -v needed="$needed" 'BEGIN { printf "%.4f", 1.3 * needed }')

expect() {
    local name=$1 status=$2 message=$3
    shift 3
    local output rc
    output=$(python3 scripts/chain_timing.py "$@" 2>&1)
    rc=$?
    if [ $rc -eq "$status" ] && grep -q -- "$message" <<< "$output"; then
        echo "chain case $name: exit $rc as it must ($message)"
    else
        echo "chain case $name: exit $rc, wanted $status with '$message'"
        echo "$output" | tail -n 5
        failed=1
    fi
}

# The CLK to Y edge arcs end the clock at each CLK pin, where OpenSTA checks the
# min_pulse_width: 30% short of the Liberty's low pulse every check must fail.
python3 scripts/bench_values.py --liberty lib/omber12t__tt_025C_1v80.lib --out build/chain/constraints.spice \
    > /dev/null || failed=1
pulse=$(sed -nE 's/^\.param dmux4_pulse_low=([0-9.eE+-]+)$/\1/p' build/chain/constraints.spice)
if [ -z "$pulse" ]; then
    echo "chain cases: no CLK low pulse in the Liberty, so the pulse case cannot run"
    exit 1
fi
pulse_short=$(awk -v pulse="$pulse" 'BEGIN { printf "%.4f", 0.7 * pulse * 1e9 }')

expect short_phase 1 "VIOLATED" sta --low "$short"
expect long_phase 0 ": met, 4 setup checks, 0 violated.*4 pulse width checks, 0 violated" sta --low "$long"
expect pulse_short 1 "4 pulse width checks, 4 violated" sta --low "$pulse_short"
expect garbled_log 1 "'1.31S3' is not a number" sta --report build/chain/garbled.log
expect missing_log 1 "cannot be read" sta --report build/chain/no_such.log
expect missing_liberty 1 "cannot read build/chain/no_such.lib" sta --low "$long" --liberty build/chain/no_such.lib
expect garbled_liberty 1 "Liberty build/chain/garbled.lib" sta --low "$long" --liberty build/chain/garbled.lib
exit $failed

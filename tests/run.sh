#!/usr/bin/env bash
# REBOS tests: measurement code and the calibration logic
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

run() {
    local name=$1
    shift
    echo "-- $name"
    if "$@"; then
        passed=$((passed + 1))
    else
        echo "FAILED: $name"
        failed=$((failed + 1))
    fi
}

# loop-gain measurement of the stability bench
run loopgain python3 -m unittest -v tests.test_loopgain

# calibration sequence around a comparator model, in Icarus
logic_tb() {
    mkdir -p build/tests
    iverilog -g2012 -o build/tests/rebos_cal_tb.vvp rtl/rebos_cal.sv tests/rebos_cal_tb.sv || return 1
    vvp -n build/tests/rebos_cal_tb.vvp | tee build/tests/rebos_cal_tb.log
    grep -q '^failures = 0$' build/tests/rebos_cal_tb.log &&
        grep -q '^unknown_outputs = 0$' build/tests/rebos_cal_tb.log
}
run rebos_cal_tb logic_tb

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

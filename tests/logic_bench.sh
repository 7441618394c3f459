#!/usr/bin/env bash
# REBOS calibration logic around the real-number model, in Icarus: failures and unknown outputs
# Prints only the two figures; the whole log goes to $SIGNOFF_DIR (or build/logic).
set -u
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
netlist=${1:-rtl/rebos_cal.sv}

if ! iverilog -g2012 -I model -s rebos_cal_model_tb -o "$out/logic.vvp" \
        "$netlist" model/rebos_model.sv tests/rebos_cal_model_tb.sv >"$out/iverilog.log" 2>&1; then
    cat "$out/iverilog.log" >&2
    echo "logic bench: compile failed" >&2
    exit 1
fi
vvp -n "$out/logic.vvp" >"$out/logic.log" 2>&1
status=$?
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/logic.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/logic.log")
if [ $status -ne 0 ] || [ -z "$failures" ] || [ -z "$unknown" ]; then
    tail -n 20 "$out/logic.log" >&2
    echo "logic bench: the simulation did not finish (vvp status $status)" >&2
    exit 1
fi
grep '^FAIL' "$out/logic.log" | head -n 20 >&2
echo "failures = $failures"
echo "unknown_outputs = $unknown"

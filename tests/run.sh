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

# reading of the OpenROAD flow's reports
run flow_reports python3 -m unittest -v tests.test_flow_reports

# figures read out of logs (model benches, characterisation)
run figures python3 -m unittest -v tests.test_figures
run characterise_fits python3 -m unittest -v tests.test_characterise
run model_check python3 -m unittest -v tests.test_model_check

# reading of the datasheet script (no matplotlib)
run plot_datasheet python3 -m unittest -v tests.test_plot_datasheet

# calibration sequence around a comparator model, in Icarus
logic_tb() {
    mkdir -p build/tests
    iverilog -g2012 -o build/tests/rebos_cal_tb.vvp rtl/rebos_cal.sv tests/rebos_cal_tb.sv || return 1
    vvp -n build/tests/rebos_cal_tb.vvp | tee build/tests/rebos_cal_tb.log
    grep -q '^failures = 0$' build/tests/rebos_cal_tb.log &&
        grep -q '^unknown_outputs = 0$' build/tests/rebos_cal_tb.log
}
run rebos_cal_tb logic_tb

# calibration sequence around the real-number model: the logic bench of signoff/rebos.toml
logic_model() {
    local out
    out=$(bash tests/logic_bench.sh) || return 1
    echo "$out"
    grep -q '^failures = 0$' <<<"$out" && grep -q '^unknown_outputs = 0$' <<<"$out"
}
run rebos_cal_model_tb logic_model

# the routed netlist of the flow under the same benches (make test runs the flow first)
gates() {
    local routed=build/flow/results/ihp-sg13g2/rebos_cal/base/6_final.v
    [ -f "$routed" ] && [ "$routed" -nt rtl/rebos_cal.sv ] ||
        { echo "no routed netlist newer than rtl/rebos_cal.sv: run make flow"; return 1; }
    bash tests/gates.sh "$routed"
}
run gates gates

# the real-number model around the calibration logic, at each corner
model_tb() {
    local corner status=0
    mkdir -p build/tests
    for corner in tt slow_cold fast_hot slow_hot; do
        iverilog -g2012 -I model -DCORNER_NAME=\"$corner\" -o build/tests/rebos_model_tb_$corner.vvp \
            rtl/rebos_cal.sv model/rebos_model.sv tests/rebos_model_tb.sv || return 1
        vvp -n build/tests/rebos_model_tb_$corner.vvp | tee build/tests/rebos_model_tb_$corner.log
        grep -q '^failures = 0$' build/tests/rebos_model_tb_$corner.log || status=1
    done
    return $status
}
run rebos_model_tb model_tb

# the project's own layout rules: unit tests, then every drawn GDS
run layout_rules_unit "${PYTHON_EXE:-python3}" -m unittest -v tests.test_layout_rules
layout_rules() {
    local gds status=0
    compgen -G "build/gds/*.gds" >/dev/null || { echo "no GDS in build/gds: run make layout"; return 1; }
    for gds in build/gds/*.gds; do
        "${PYTHON_EXE:-python3}" tools/layout_rules.py "$gds" || status=1
    done
    return $status
}
run layout_rules layout_rules

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

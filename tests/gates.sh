#!/usr/bin/env bash
# REBOS calibration logic: the routed netlist under the logic's benches, with the kit's cell models
# Zero-delay (specify blocks off): the flow's timer judges the delays.
set -u
cd "$(dirname "$0")/.."
netlist=${1:-build/flow/results/ihp-sg13g2/rebos_cal/base/6_final.v}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=build/gates
[ -f "$netlist" ] || { echo "no routed netlist $netlist: run make flow"; exit 1; }
mkdir -p $out
status=0

# bench TOP, its log NAME, its files
gate_bench() {
    local top=$1 name=$2
    shift 2
    # Icarus says 'sorry' for each ifnone on an edge in the kit's specify blocks, which -gno-specify drops
    if ! iverilog -g2012 -gno-specify -I model -s "$top" -o "$out/$name.vvp" \
            "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist" "$@" 2>"$out/$name.iverilog.log"; then
        cat "$out/$name.iverilog.log"
        return 1
    fi
    grep -v 'sorry: ifnone with an edge-sensitive path' "$out/$name.iverilog.log"
    vvp -n "$out/$name.vvp" >"$out/$name.log"
    grep -E '^(FAIL|failures|unknown_outputs|runs)' "$out/$name.log" | head -n 30
    grep -q '^failures = 0$' "$out/$name.log" && grep -q '^unknown_outputs = 0$' "$out/$name.log"
}

echo "routed netlist $netlist, around the comparator of tests/rebos_cal_tb.sv"
gate_bench rebos_cal_tb rebos_cal_tb tests/rebos_cal_tb.sv || status=1
echo "routed netlist $netlist, around the real-number model"
gate_bench rebos_cal_model_tb rebos_cal_model_tb model/rebos_model.sv tests/rebos_cal_model_tb.sv || status=1
exit $status

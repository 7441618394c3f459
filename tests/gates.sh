#!/usr/bin/env bash
# REBOS calibration logic: the routed netlist under the RTL bench, with the kit's cell models
# Zero-delay (specify blocks off): the flow's timer judges the delays.
set -u
cd "$(dirname "$0")/.."
netlist=${1:-build/flow/results/ihp-sg13g2/rebos_cal/base/6_final.v}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=build/gates
[ -f "$netlist" ] || { echo "no routed netlist $netlist: run make flow"; exit 1; }
mkdir -p $out

# Icarus says 'sorry' for each ifnone on an edge in the kit's specify blocks, which -gno-specify drops
if ! iverilog -g2012 -gno-specify -s rebos_cal_tb -o $out/rebos_cal_tb.vvp \
        "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" "$netlist" tests/rebos_cal_tb.sv \
        2>$out/iverilog.log; then
    cat $out/iverilog.log
    exit 1
fi
grep -v 'sorry: ifnone with an edge-sensitive path' $out/iverilog.log
vvp -n $out/rebos_cal_tb.vvp | tee $out/rebos_cal_tb.log
grep -q '^failures = 0$' $out/rebos_cal_tb.log && grep -q '^unknown_outputs = 0$' $out/rebos_cal_tb.log

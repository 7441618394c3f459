bg_core: bandgap voltage, its tap ratio and temperature coefficient in regulation
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
op
let vbg = v(x1.xana.xc.xcore.vb)
let tap = (v(vout) - vbg) / vbg
let icore = 1e6 * v(x1.xana.xc.a) / 48e3
echo "vbg_v = $&vbg"
echo "tap_ratio = $&tap"
echo "core_ua_per_side = $&icore"
set vbg27 = "$&vbg"
option temp=-40
op
set cold = "$&v(x1.xana.xc.xcore.vb)"
option temp=125
op
let hot = v(x1.xana.xc.xcore.vb)
let tc = 1e6 * (hot - $cold) / ($vbg27 * 165)
echo "vbg_tc_ppm = $&tc"
.endc
.end

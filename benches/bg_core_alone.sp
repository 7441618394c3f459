bg_core alone: output and bandgap voltage with the loop closed by an ideal amplifier
* The amplifier drives VOUT so that a = b (gain about 1.5e5, 1.2 V at a = b); vcas from a source as the bias gives it,
* start switch off (st_en low), 1 uA drawn from ib_st as the bias draws it, 1 mA load at VOUT.
Vsup vdd 0 {vdd}
Vcas vcas 0 2.0
Vst st_en 0 0
Ist ib_st 0 1u
X1 vdd 0 vout a b vcas st_en ib_st bg_core
* smooth and bounded, 0 to 3.3 V; 1.2 V at a = b
Bamp vout 0 v = 1.65*(1 + tanh(1e5*(v(b) - v(a)) - 0.2819))
Il vout 0 1m
.nodeset v(vout)=1.2 v(a)=0.4 v(b)=0.4 v(x1.vb)=1.04

.control
set num_threads=1
op
let vbg = v(x1.vb)
let tap = (v(vout) - vbg) / vbg
let ierr = 1e6 * (v(a) - v(b))
let ia = 1e6 * v(a) / 48e3
echo "vout_v = $&v(vout)"
echo "vbg_v = $&vbg"
echo "tap_ratio = $&tap"
echo "ab_uv = $&ierr"
echo "core_ua_per_side = $&ia"
.endc
.end

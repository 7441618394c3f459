ea_psr: the offset of error_amp against VDD33 and against a current drawn from eo, at code 32, for the model
* The ea_dac circuit (eo held near 2.3 V by a DC loop) at the corner's supply, 100 mV above it, and with
* 5 uA drawn from eo.
.include $ROOT/design/error_amp.spice
.param dvdd = 0
.param vcm = 0.34
.param ieo = 0
vs vdd 0 {vdd + dvdd}
rs vdd vdd33 1
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
bs ib_s2 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal calh 0 0
veq eq 0 0
vlo lo 0 0
vhi hi 0 {vdd + dvdd}
xea vdd33 0 inp inn eo calh eq lo lo lo lo lo hi ib_tail ib_s2 iz_dac error_amp
vp inp 0 {vcm}
efb inn 0 eo 0 {vcm / 2.313}
* a DC current drawn from eo, as out_stage draws it from vg
ieo eo 0 {ieo}
.save v(eo) v(inn) v(inp)
.control
set num_threads=1
set numdgt=12
op
let vos = (v(inn) - v(inp)) * 1000
echo "vos_mv = $&vos"
set vos0 = "$&vos"
alterparam dvdd = 0.1
reset
op
let dvos = ((v(inn) - v(inp)) * 1000 - $vos0) / 0.1
echo "dvos_dvdd_mv_v = $&dvos"
alterparam dvdd = 0
alterparam ieo = 5u
reset
op
let rout = ((v(inn) - v(inp)) * 1000 - $vos0) / 5u
echo "dvos_dieo_mv_a = $&rout"
.endc
.end

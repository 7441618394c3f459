ea_psr: the offset of error_amp against VDD33 at code 32, for the model
* The ea_dac circuit (eo held near 2.3 V by a DC loop) at the corner's supply and 100 mV above it.
.include $ROOT/design/error_amp.spice
.param dvdd = 0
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
vp inp 0 0.34
efb inn 0 eo 0 0.147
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
.endc
.end

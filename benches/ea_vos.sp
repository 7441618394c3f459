ea_vos: input offset of error_amp at mid-scale code
.include $ROOT/design/error_amp.spice
vs vdd 0 {vdd}
rs vdd vdd33 1
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
bs ib_s2 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal calh 0 0
veq eq 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
xea vdd33 0 inp inn eo calh eq t0 t1 t2 t3 t4 t5 ib_tail ib_s2 iz_dac error_amp
vp inp 0 0.34
efb inn 0 eo 0 0.147
.save v(eo) v(inn) v(inp)
.control
set num_threads=1
op
let vos = (v(inn) - v(inp)) * 1000
echo "vos_mv = $&vos"
.endc
.end

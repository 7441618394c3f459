ea_ac: open-loop gain and phase of error_amp, 2 pF on eo
.include $ROOT/design/error_amp.spice
.param code = 32
vs vdd 0 {vdd}
rs vdd vdd33 1
* bias emulation: PTAT ib_tail, ib_s2; zero-TC iz_dac (sunk from the pins)
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
bs ib_s2 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal cal 0 0
veq eq 0 0
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
xea vdd33 0 inp inn eo cal eq t0 t1 t2 t3 t4 t5 ib_tail ib_s2 iz_dac error_amp
cl eo 0 2p
* pull-up and pull-down available: copies overdriven by 300 mV, eo held at 2.3 V
vs2 vdd2 0 {vdd}
xpu vdd2 0 inhi inlo eu cal eq t0 t1 t2 t3 t4 t5 ib_tail2 ib_s22 iz_dac2 error_amp
xpd vdd2 0 inlo inhi ed cal eq t0 t1 t2 t3 t4 t5 ib_tail3 ib_s23 iz_dac3 error_amp
bt2 ib_tail2 0 i = 1u * (273.15 + temper) / 300.15
bs2 ib_s22 0 i = 1u * (273.15 + temper) / 300.15
iz2 iz_dac2 0 1u
bt3 ib_tail3 0 i = 1u * (273.15 + temper) / 300.15
bs3 ib_s23 0 i = 1u * (273.15 + temper) / 300.15
iz3 iz_dac3 0 1u
vhi inhi 0 0.64
vlo inlo 0 0.34
veu eu 0 2.3
ved ed 0 2.3
* DC feedback from eo to inn holds eo near 2.3 V
* cmx < 0: the core's common mode at the corner's temperature; else cmx
.param cmx = -1
binp inpdc 0 v = cmx < 0 ? 0.34 + 0.00115 * (temper - 27) : cmx
vp inp inpdc dc 0 ac 1
bfb fb 0 v = 0.147 * v(eo) - 0.34 + v(inpdc)
lfb fb inn 1e9
cfb inn 0 1
.save v(eo) v(inn) v(inp) v(inpdc) i(vs) i(veu) i(ved) v(xea.o1) v(xea.xin.cs)
.control
set num_threads=1
op
let vo = v(eo)
let idd = -i(vs) * 1e6
echo "eo_op_v = $&vo"
let cmv = v(inpdc)
echo "cm_v = $&cmv"
echo "idd_ua = $&idd"
let ipu = i(veu) * 1e6
let ipd = -i(ved) * 1e6
echo "pullup_ua = $&ipu"
echo "pulldown_ua = $&ipd"
* ea_input is drawn and its devices lose their names: the pair is read through ea_gain's diode XM3
let gl3 = @n.xea.xg.xm3.nsg13_hv_nmos[gm] + @n.xea.xg.xm3.nsg13_hv_nmos[gds]
set gl3s = "$&gl3"
let is1 = (@n.xea.xg.xm3.nsg13_hv_nmos[ids] + @n.xea.xg.xm4.nsg13_hv_nmos[ids]) * 1e6
let gm6 = @n.xea.xg.xm6.nsg13_hv_nmos[gm] * 1e6
let id6 = @n.xea.xg.xm6.nsg13_hv_nmos[ids] * 1e6
let id9 = @n.xea.xg.xm9.nsg13_hv_pmos[ids] * 1e6
let id8 = @n.xea.xg.xm8.nsg13_hv_nmos[ids] * 1e6
let id7 = -@n.xea.xg.xm7.nsg13_hv_pmos[ids] * 1e6
* first-stage current: the tail and the DAC's 64 units
echo "id7_ua = $&id7 id8_ua = $&id8 is1_ua = $&is1"
echo "gm6_us = $&gm6 id6_ua = $&id6 id9_ua = $&id9"
ac dec 40 1 1e9
* M1's gm + gmb at 1 Hz: inn is held by cfb, the tail node drives M1's source, its current goes into XM3
let vo1 = mag(v(xea.o1))
let vcs = mag(v(xea.xin.cs))
let gms1 = vo1[0] / vcs[0] * $gl3s * 1e6
echo "gms1_us = $&gms1"
let gdb = vdb(eo)
let ph = cph(v(eo)) * 180 / pi
meas ac a0_db find gdb at=1
meas ac ugf_hz when gdb=0
meas ac f20_hz when gdb=20
meas ac ph20 find ph when gdb=20
meas ac ph0 find ph when gdb=0
let pm20 = 180 + ph20
let pm0 = 180 + ph0
echo "pm20_deg = $&pm20"
echo "pm0_deg = $&pm0"
alterparam cmx = 0
reset
ac dec 10 1 100
meas ac a0_cm0_db find vdb(eo) at=1
alterparam cmx = 0.5
reset
ac dec 10 1 100
meas ac a0_cm05_db find vdb(eo) at=1
.endc
.end

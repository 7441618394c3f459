vout_load: output against load current, 0 to 10 mA, at code 32, for the datasheet
* Writes vout_load.dat (load current, VOUT) in the run folder.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 0
.nodeset v(vout)=1.2

.control
set num_threads=1
dc Il 0 10m 0.25m
meas dc vout_0ma find v(vout) at=0
meas dc vout_1ma find v(vout) at=1m
meas dc vout_10ma find v(vout) at=10m
let reg = 1000 * (vout_0ma - vout_10ma)
echo "load_reg_mv = $&reg"

* the curve for the datasheet
let iload_ma = 1000 * "i-sweep"
let vout = v(vout)
setscale iload_ma
set wr_singlescale
set wr_vecnames
wrdata vout_load.dat vout
.endc
.end

loadstep: output deviation for a 1 to 10 mA load step and back, 100 ns edges
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 pwl(0 1m 10u 1m 10.1u 10m 30u 10m 30.1u 1m 50u 1m)
.nodeset v(vout)=1.2
.option method=gear
.save v(vout)

.control
set num_threads=1
tran 5n 50u
meas tran vout_v find v(vout) at=9.9u
meas tran vmin min v(vout) from=10u to=30u
meas tran vmax max v(vout) from=30u to=50u
meas tran vend find v(vout) at=49.9u
let v0 = vout_v
let down = v0 - vmin
let up = vmax - v0
let dv = 1000 * down
if up gt down
  let dv = 1000 * up
end
if (v0 lt 1.176) | (v0 gt 1.224)
  echo "loadstep: VOUT outside 1.176 to 1.224 V before the step"
  let dv = 1000
end
let down = 1000 * down
let up = 1000 * up
echo "dv_down_mv = $&down"
echo "dv_up_mv = $&up"
echo "dv_mv = $&dv"
* the release peak
let vout_peak_v = vmax
echo "vout_peak_v = $&vout_peak_v"
* the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat v(vout)
.endc
.end

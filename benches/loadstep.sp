loadstep: output deviation for a 1 to 10 mA load step and back, 100 ns edges
* Each dwell's figure is the largest |VOUT - V0| over the whole dwell, V0 the settled level at 1 mA before
* the step; each dwell must end settled (VOUT moved at most 0.5 mV in its last 2 us).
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
meas tran v0 find v(vout) at=9.9u
let dev = abs(v(vout) - v0)
meas tran d1 max dev from=10u to=30u
meas tran d2 max dev from=30u to=50u
meas tran vmin min v(vout) from=10u to=50u
meas tran vmax max v(vout) from=10u to=50u
meas tran e1 find v(vout) at=29.9u
meas tran e1b find v(vout) at=27.9u
meas tran e2 find v(vout) at=49.9u
meas tran e2b find v(vout) at=47.9u
let dv = 1000 * max(d1, d2)
if abs(e1 - e1b) gt 0.5e-3
  echo "loadstep: the 10 mA dwell did not settle"
  let dv = 1000
end
if abs(e2 - e2b) gt 0.5e-3
  echo "loadstep: the 1 mA dwell after the release did not settle"
  let dv = 1000
end
if (v0 lt 1.176) | (v0 gt 1.224)
  echo "loadstep: VOUT outside 1.176 to 1.224 V before the step"
  let dv = 1000
end
let dev_step_mv = 1000 * d1
let dev_release_mv = 1000 * d2
let dv_down_mv = 1000 * (v0 - vmin)
let dv_up_mv = 1000 * (vmax - v0)
echo "dev_step_mv = $&dev_step_mv"
echo "dev_release_mv = $&dev_release_mv"
echo "dv_down_mv = $&dv_down_mv"
echo "dv_up_mv = $&dv_up_mv"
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

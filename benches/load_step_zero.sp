load_step_zero: output deviation for a 0 to 10 mA load step and back, 100 ns edges
* The operating point is taken at zero load; VOUT must hold still for the 4 us before the step.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 pwl(0 0 5u 0 5.1u 10m 25u 10m 25.1u 0 35u 0)
.nodeset v(vout)=1.2
.option method=gear
.save v(vout)

.control
set num_threads=1
tran 5n 35u
meas tran vout_1u find v(vout) at=1u
meas tran vout_v find v(vout) at=4.9u
meas tran vmin min v(vout) from=5u to=25u
meas tran vmax max v(vout) from=25u to=35u
meas tran vend find v(vout) at=34.9u
let v0 = vout_v
let down = v0 - vmin
let up = vmax - v0
let dv = 1000 * down
if up gt down
  let dv = 1000 * up
end
if (v0 lt 1.176) | (v0 gt 1.224)
  echo "load_step_zero: VOUT outside 1.176 to 1.224 V before the step"
  let dv = 1000
end
if abs(v0 - vout_1u) gt 1e-3
  echo "load_step_zero: VOUT not settled at zero load before the step"
  let dv = 1000
end
let down = 1000 * down
let up = 1000 * up
echo "dv_down_mv = $&down"
echo "dv_up_mv = $&up"
echo "dv_mv = $&dv"
.endc
.end

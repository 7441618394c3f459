load_step_zero: steps from and to zero load, 100 ns edges, then 2 us pulses
* The operating point is taken at zero load and VOUT must hold still for the 4 us before the first step.
* Load: 0 -> 10 mA at 5 us (20 us dwell), -> 0 at 25 us (10 us dwell), then pulses 0 -> 10 -> 0 mA with
* 2 us dwells from 35 us and a last 10 mA dwell of 10 us. A pulse 2 us after a release finds the output
* stage's detectors where the release left them.
* Each dwell's figure is the largest |VOUT - V0| over the whole dwell, V0 the settled level at zero load.
* A dwell must end settled: a long dwell moved at most 0.5 mV in its last 2 us; a 2 us dwell ends within
* 1 % of the level that its load settles to (V0, or V10 from the end of the 20 us dwell).
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 pwl(0 0 5u 0 5.1u 10m 25u 10m 25.1u 0 35u 0 35.1u 10m 37.1u 10m 37.2u 0 39.2u 0 39.3u 10m 49.3u 10m)
.nodeset v(vout)=1.2
.option method=gear
.save v(vout)

.control
set num_threads=1
tran 5n 49.3u
meas tran vout_1u find v(vout) at=1u
meas tran v0 find v(vout) at=4.9u
let dev = abs(v(vout) - v0)
* the dwells: from each edge's start to the next edge's start
meas tran d1 max dev from=5u to=25u
meas tran d2 max dev from=25u to=35u
meas tran d3 max dev from=35u to=37.1u
meas tran d4 max dev from=37.1u to=39.2u
meas tran d5 max dev from=39.2u to=49.3u
* the levels at each dwell's end
meas tran v10 find v(vout) at=24.9u
meas tran v10b find v(vout) at=22.9u
meas tran v0e find v(vout) at=34.9u
meas tran v0eb find v(vout) at=32.9u
meas tran e3 find v(vout) at=37.05u
meas tran e4 find v(vout) at=39.15u
meas tran v10e find v(vout) at=49.25u
meas tran v10eb find v(vout) at=47.25u
meas tran vmin min v(vout) from=5u to=49.3u
meas tran vmax max v(vout) from=5u to=49.3u
let dv = 1000 * max(max(d1, d2), max(max(d3, d4), d5))
let unsettled = 0
if abs(v10 - v10b) gt 0.5e-3
  echo "load_step_zero: the 10 mA dwell from 5 us did not settle"
  let unsettled = 1
end
if abs(v0e - v0eb) gt 0.5e-3
  echo "load_step_zero: the zero-load dwell from 25 us did not settle"
  let unsettled = 1
end
if abs(e3 - v10) gt 0.01 * v10
  echo "load_step_zero: the 2 us 10 mA pulse from 35 us ended outside 1 % of V10"
  let unsettled = 1
end
if abs(e4 - v0) gt 0.01 * v0
  echo "load_step_zero: the 2 us zero-load dwell from 37.1 us ended outside 1 % of V0"
  let unsettled = 1
end
if abs(v10e - v10eb) gt 0.5e-3
  echo "load_step_zero: the last 10 mA dwell did not settle"
  let unsettled = 1
end
if unsettled gt 0
  let dv = 1000
end
if (v0 lt 1.176) | (v0 gt 1.224)
  echo "load_step_zero: VOUT outside 1.176 to 1.224 V before the step"
  let dv = 1000
end
if abs(v0 - vout_1u) gt 1e-3
  echo "load_step_zero: VOUT not settled at zero load before the step"
  let dv = 1000
end
let dev_step_mv = 1000 * d1
let dev_release_mv = 1000 * d2
let dev_pulse_mv = 1000 * max(d3, d5)
let dev_pulse_release_mv = 1000 * d4
let dv_down_mv = 1000 * (v0 - vmin)
let dv_up_mv = 1000 * (vmax - v0)
echo "dev_step_mv = $&dev_step_mv"
echo "dev_release_mv = $&dev_release_mv"
echo "dev_pulse_mv = $&dev_pulse_mv"
echo "dev_pulse_release_mv = $&dev_pulse_release_mv"
echo "dv_down_mv = $&dv_down_mv"
echo "dv_up_mv = $&dv_up_mv"
echo "vout_peak_v = $&vmax"
echo "dv_mv = $&dv"
.endc
.end

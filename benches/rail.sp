rail: power-up, calibration and regulation of the whole IP with its logic
* VDD33 ramps in 10 us with the 1 mA load (headroom-limited), EN rises at 1 us; the load steps to 0, 0.1 and 10 mA after 115 us
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc
* the load draws its current only with 0.1 V of headroom, as a chip's load does: nothing from a parked VOUT.
* A B-source pwl extrapolates past its last point, so the last point is held to 1 s.
Bl vout 0 i = pwl(time, 0, 0, 10u, 1m, 115u, 1m, 115.1u, 0, 135u, 0, 135.1u, 0.1m, 155u, 0.1m, 155.1u, 10m, 1, 10m)
+ * min(max(v(vout), 0) / 0.1, 1)

.option method=gear
.save v(vout) v(done) v(en) v(vdd12) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.trim4) v(x1.trim5)
+ v(x1.xana.xc.xcore.c1) v(x1.xana.xc.a) v(x1.xana.xc.xcore.c2) v(x1.xana.xc.xcore.e2)
.tran 100n 175u

.control
set num_threads=1
run
let en_share = v(en) / v(vdd12)
let done_share = v(done) / v(vdd12)
meas tran t_en when en_share=0.5 rise=1
meas tran t_done when done_share=0.5 rise=1
meas tran vout_v find v(vout) at=114u
meas tran v_0 find v(vout) at=134u
meas tran v_100u find v(vout) at=154u
meas tran v_10m find v(vout) at=174u
meas tran vout_peak_v max v(vout) from=0 to=114u
meas tran vout_min_v min v(vout) from=0 to=114u
echo "vout_min_v = $&vout_min_v"

* the core's collector-emitter voltages, Q1 (c1 - a) and Q2 (c2 - e2), over the whole run
let vce1 = v(x1.xana.xc.xcore.c1) - v(x1.xana.xc.a)
let vce2 = v(x1.xana.xc.xcore.c2) - v(x1.xana.xc.xcore.e2)
meas tran vce1_max max vce1
meas tran vce2_max max vce2
let vce_max_v = vce1_max
if vce2_max gt vce_max_v
  let vce_max_v = vce2_max
end
echo "vce_max_v = $&vce_max_v"

* ready: done raised and VOUT inside 1% of its value at 114 us for good
let lo = 0.99 * vout_v
let hi = 1.01 * vout_v
meas tran t_lo when v(vout)=lo cross=last from=0 to=114u
let t_ready = t_lo
if t_done gt t_ready
  let t_ready = t_done
end
if vout_peak_v gt hi
  meas tran t_hi when v(vout)=hi cross=last from=0 to=114u
  if t_hi gt t_ready
    let t_ready = t_hi
  end
end
let t_ready_us = 1e6 * (t_ready - t_en)
echo "t_ready_us = $&t_ready_us"

* largest error from 1.20 V over the four loads
let e1 = abs(vout_v - 1.2)
let e2 = abs(v_0 - 1.2)
let e3 = abs(v_100u - 1.2)
let e4 = abs(v_10m - 1.2)
let err = e1
if e2 gt err
  let err = e2
end
if e3 gt err
  let err = e3
end
if e4 gt err
  let err = e4
end
let vout_err_pct = 100 * err / 1.2
echo "vout_err_pct = $&vout_err_pct"

* trim code held at the end
meas tran v12 find v(vdd12) at=174u
let half = v12 / 2
meas tran b0 find v(x1.trim0) at=174u
meas tran b1 find v(x1.trim1) at=174u
meas tran b2 find v(x1.trim2) at=174u
meas tran b3 find v(x1.trim3) at=174u
meas tran b4 find v(x1.trim4) at=174u
meas tran b5 find v(x1.trim5) at=174u
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "code = $&code"

* the curve for the datasheet, on a 0.1 us grid (the whole run would be 2 MB)
set tplot = $curplot
setplot new
let time = 1e-7 * vector(1751)
setscale time
let vout = interpolate({$tplot}.vout)
let done = interpolate({$tplot}.done)
let en = interpolate({$tplot}.en)
set wr_singlescale
set wr_vecnames
wrdata rail.dat vout done en
.endc
.end

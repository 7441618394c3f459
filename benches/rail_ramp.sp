rail_ramp: power-up on a 1 ms VDD33 ramp with EN already high
* The search must wait for bias_ok: a search on a dead rail would end at code 0 or 63.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 1m {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc
* 1 mA that needs 0.1 V of headroom
Bl vout 0 i = 1m * min(max(v(vout), 0) / 0.1, 1)

.option method=gear
.save v(vout) v(done) v(vdd12) v(vdd) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.trim4) v(x1.trim5)
+ v(x1.xana.xc.xcore.c1) v(x1.xana.xc.a) v(x1.xana.xc.xcore.c2) v(x1.xana.xc.xcore.e2)
.tran 100n 1.12m

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
meas tran t_done when done_share=0.5 rise=1
meas tran vdd_done find v(vdd) when done_share=0.5 rise=1
meas tran vout_v find v(vout) at=1.119m
meas tran vout_peak_v max v(vout)
meas tran vout_min_v min v(vout)
let t_done_us = 1e6 * t_done
echo "t_done_us = $&t_done_us"
echo "vdd_at_done_v = $&vdd_done"
meas tran v12 find v(vdd12) at=1.119m
let half = v12 / 2
meas tran b0 find v(x1.trim0) at=1.119m
meas tran b1 find v(x1.trim1) at=1.119m
meas tran b2 find v(x1.trim2) at=1.119m
meas tran b3 find v(x1.trim3) at=1.119m
meas tran b4 find v(x1.trim4) at=1.119m
meas tran b5 find v(x1.trim5) at=1.119m
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "code = $&code"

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
.endc
.end

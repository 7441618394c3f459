model_rail: the transistors' calibration and output at 0, 1 and 10 mA, against which the model is run
* The whole IP with its logic (d_cosim), as in rail: VDD33 ramps in 10 us, EN rises at 1 us, 1 mA load through
* calibration, then 0 and 10 mA. benches/model_bench.py puts the corner's header and netlist in front.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc
* a load that draws its current only with 0.1 V of headroom; the last point held to 1 s
Bl vout 0 i = pwl(time, 0, 0, 10u, 1m, 115u, 1m, 115.1u, 0, 135u, 0, 135.1u, 10m, 1, 10m)
+ * min(max(v(vout), 0) / 0.1, 1)

* rshunt 1e11: the extracted bg_core holds 36 nets that only capacitance holds (the rppd bodies). With
* the configuration's 1e12 the supply ramp at slow_hot crawled once R1 was 3 % long (the first 8 us took
* 241 s, 50 s with 1e11) and the whole run passed 30 minutes; 1e10 moved VOUT by up to 0.37 mV (slow_cold).
.option method=gear rshunt=1e11
.save v(vout) v(done) v(vdd12) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.trim4) v(x1.trim5)
.tran 100n 155u

.control
set num_threads=1
run
meas tran vout_1m find v(vout) at=114u
meas tran vout_0m find v(vout) at=134u
meas tran vout_10m find v(vout) at=154u
meas tran done_v find v(done) at=114u
echo "vout_1m_v = $&vout_1m"
echo "vout_0m_v = $&vout_0m"
echo "vout_10m_v = $&vout_10m"
meas tran v12 find v(vdd12) at=114u
let done_hi = done_v gt (v12 / 2)
echo "done = $&done_hi"
* trim code held after calibration
let half = v12 / 2
meas tran b0 find v(x1.trim0) at=114u
meas tran b1 find v(x1.trim1) at=114u
meas tran b2 find v(x1.trim2) at=114u
meas tran b3 find v(x1.trim3) at=114u
meas tran b4 find v(x1.trim4) at=114u
meas tran b5 find v(x1.trim5) at=114u
let code = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "code = $&code"
.endc
.end

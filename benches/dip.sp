dip: VDD33 dips after DONE at 10 mA, and the rail's return
* After DONE the load steps to 10 mA; VDD33 then dips to vdip twice, with 1 us and then 10 us edges,
* for 10 us each. The code is held through the dips. DONE falls with bias_ok, and the rail is parked while
* bias_ok is low and released again with the held code when it returns.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc
.param vdip = 2.5

Vsup vsup 0 pwl(0 0 10u {vdd} 100u {vdd} 101u {vdip} 111u {vdip} 112u {vdd}
+ 150u {vdd} 160u {vdip} 170u {vdip} 180u {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc
* the load needs 0.1 V of headroom; a B-source pwl extrapolates, so its last point is held to 1 s
Bl vout 0 i = pwl(time, 0, 0, 10u, 1m, 85u, 1m, 86u, 10m, 1, 10m) * min(max(v(vout), 0) / 0.1, 1)

.option method=gear
.save v(vout) v(done) v(vdd12) v(vdd) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.trim4) v(x1.trim5)
+ v(x1.xana.xc.xcore.c1) v(x1.xana.xc.a) v(x1.xana.xc.xcore.c2) v(x1.xana.xc.xcore.e2)
.tran 100n 230u

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
meas tran t_done when done_share=0.5 rise=1
meas tran vout_v find v(vout) at=99u

* each dip: lowest VOUT, peak from the start of the return on, DONE at the end of its window
meas tran d1_min_v min v(vout) from=100u to=150u
meas tran d1_peak_v max v(vout) from=111u to=150u
meas tran d1_done find done_share at=149u
meas tran d1_drop min done_share from=100u to=115u
meas tran d2_min_v min v(vout) from=150u to=230u
meas tran d2_peak_v max v(vout) from=170u to=230u
meas tran d2_done find done_share at=229u
meas tran d2_drop min done_share from=150u to=185u
meas tran v_end find v(vout) at=229u

let vout_min_v = d1_min_v
if d2_min_v lt vout_min_v
  let vout_min_v = d2_min_v
end
let vout_peak_v = d1_peak_v
if d2_peak_v gt vout_peak_v
  let vout_peak_v = d2_peak_v
end
let done_fell = (d1_drop lt 0.5) & (d2_drop lt 0.5)
let done_back = (d1_done gt 0.5) & (d2_done gt 0.5)
echo "vout_min_v = $&vout_min_v"
echo "vout_peak_v = $&vout_peak_v"
echo "done_fell = $&done_fell"
echo "done_back = $&done_back"

* code before and after the dips
meas tran v12 find v(vdd12) at=229u
let half = v12 / 2
meas tran a0 find v(x1.trim0) at=99u
meas tran a1 find v(x1.trim1) at=99u
meas tran a2 find v(x1.trim2) at=99u
meas tran a3 find v(x1.trim3) at=99u
meas tran a4 find v(x1.trim4) at=99u
meas tran a5 find v(x1.trim5) at=99u
meas tran b0 find v(x1.trim0) at=229u
meas tran b1 find v(x1.trim1) at=229u
meas tran b2 find v(x1.trim2) at=229u
meas tran b3 find v(x1.trim3) at=229u
meas tran b4 find v(x1.trim4) at=229u
meas tran b5 find v(x1.trim5) at=229u
let code = (a0 gt half) + 2*(a1 gt half) + 4*(a2 gt half) + 8*(a3 gt half) + 16*(a4 gt half) + 32*(a5 gt half)
let code_end = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half)
echo "code = $&code"
echo "code_end = $&code_end"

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

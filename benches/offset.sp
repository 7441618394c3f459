offset: amplifier offset before and after calibration, in one mismatch draw
* Both supplies ramp up within 1 us from an all-zero start (no operating point), before EN. EN with SKIP
* reads the untrimmed offset at mid-scale code; EN falls; EN again without SKIP calibrates, and the
* residual is read in regulation at 1 mA. Both are read in windows taken from DONE, and a run whose DONE
* comes too late for its window, or whose VOUT is not regulating there, gives no figure and fails.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
V12 s12 0 pwl(0 0 1u {vdd12})
R12 s12 vdd12 1
Vdrv drv 0 {vdd12}
Ven en_s 0 pwl(0 0 2u 0 2.01u {vdd12} 55u {vdd12} 55.01u 0 58u 0 58.01u {vdd12})
Vsk sk_s 0 pwl(0 0 1u {vdd12} 56u {vdd12} 56.01u 0)
Xb_en en en_s drv 0 sg13g2_buf_1
Xb_sk skip sk_s drv 0 sg13g2_buf_1
Vclk clk_s 0 pulse(0 {vdd12} 0.5u 10n 10n 490n 1u)
Rclk clk_s clk 1k
Cclk clk 0 10f
X1 vdd 0 vout vdd12 en clk skip done rebos_ip
CL vout 0 50p
* 1 mA that needs 0.1 V of headroom: a parked VOUT is not pulled below ground
Bl vout 0 i = 1m * min(max(v(vout), 0) / 0.1, 1)

.option method=gear
.save v(vout) v(done) v(vdd12) v(x1.xana.xc.a) v(x1.xana.xc.b)
+ v(x1.xana.xc.xcore.c1) v(x1.xana.xc.xcore.c2) v(x1.xana.xc.xcore.e2)
.tran 100n 149u uic

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
meas tran t_skip when done_share=0.5 rise=1 td=3u
meas tran t_cal when done_share=0.5 rise=1 td=58u

* windows from DONE: the raw offset 2 to 5 us after it, the residual 10 to 14 us after it
if (t_skip gt 50u) | (t_cal gt 134u)
  echo "offset: DONE too late for its window (SKIP $&t_skip s, calibrated $&t_cal s): no figure"
  quit 1
end
let w1 = t_skip + 2u
let w2 = t_skip + 5u
let w3 = t_cal + 10u
let w4 = t_cal + 14u
let ab = v(x1.xana.xc.a) - v(x1.xana.xc.b)
meas tran ab_raw avg ab from=$&w1 to=$&w2
meas tran ab_res avg ab from=$&w3 to=$&w4
meas tran vout_raw find v(vout) at=$&w2
meas tran vout_v find v(vout) at=$&w4

* regulating: the loop holds VOUT near 1.2 V (the core's own mismatch, which no trim sees, may move it
* past the 2 % of the vout rows; those rows judge it)
if (vout_raw lt 1.1) | (vout_raw gt 1.3) | (vout_v lt 1.1) | (vout_v gt 1.3)
  echo "offset: not regulating (VOUT $&vout_raw V at mid-scale code, $&vout_v V calibrated): no figure"
  quit 1
end
let vos_raw_mv = 1000 * ab_raw
let vos_res_mv = 1000 * abs(ab_res)
echo "vos_raw_mv = $&vos_raw_mv"
echo "vos_res_mv = $&vos_res_mv"

* the core's collector-emitter voltages, Q1 (c1 - a) and Q2 (c2 - e2), over both enables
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

vce_park: the core's collector-emitter voltages with VOUT parked, DC
* EN, cal, eq and park high (the search's state while VOUT is parked), trim at code 32, 1.2 kohm on VOUT.
* Levels come through kit buffers on VDD12, as from the calibration logic.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice

Vsup vdd 0 {vdd}
V12 vdd12 0 {vdd12}
Vhi hi 0 {vdd12}
Vlo lo 0 0
Xb_en en hi vdd12 0 sg13g2_buf_1
Xb_cal cal hi vdd12 0 sg13g2_buf_1
Xb_eq eq hi vdd12 0 sg13g2_buf_1
Xb_park park hi vdd12 0 sg13g2_buf_1
Xb_t0 trim0 lo vdd12 0 sg13g2_buf_1
Xb_t1 trim1 lo vdd12 0 sg13g2_buf_1
Xb_t2 trim2 lo vdd12 0 sg13g2_buf_1
Xb_t3 trim3 lo vdd12 0 sg13g2_buf_1
Xb_t4 trim4 lo vdd12 0 sg13g2_buf_1
Xb_t5 trim5 hi vdd12 0 sg13g2_buf_1
X1 vdd 0 vout vdd12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok rebos
RL vout 0 1.2k

* KLU, as the benches with the logic use it (cosim.inc): with the default solver this state had no
* operating point at fast_hot
.option klu

.control
set num_threads=1
op
let vce1 = v(x1.xc.xcore.c1) - v(x1.xc.a)
let vce2 = v(x1.xc.xcore.c2) - v(x1.xc.xcore.e2)
let vce_max_v = vce1
if vce2 gt vce1
  let vce_max_v = vce2
end
let vout_v = v(vout)
let vcas_v = v(x1.xc.vcas)
echo "vout_v = $&vout_v"
echo "vcas_v = $&vcas_v"
echo "vce1_v = $&vce1"
echo "vce2_v = $&vce2"
echo "vce_max_v = $&vce_max_v"
.endc
.end

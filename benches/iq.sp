iq: supply currents with no load after calibration, from a transient
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
V12 s12 0 {vdd12}
R12 s12 vdd12 1
Vdrv drv 0 {vdd12}
Ven en_s 0 pwl(0 0 1u 0 1.01u {vdd12})
Xb_en en en_s drv 0 sg13g2_buf_1
Xb_sk skip 0 drv 0 sg13g2_buf_1
Vclk clk_s 0 pulse(0 {vdd12} 0.5u 10n 10n 490n 1u)
Rclk clk_s clk 1k
Cclk clk 0 10f
X1 vdd 0 vout vdd12 en clk skip done rebos_ip
CL vout 0 50p

.option method=gear
.save v(vout) v(done) v(vdd12) i(vsup) i(v12)
.tran 10n 110u

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
meas tran t_done when done_share=0.5 rise=1
meas tran vout_v find v(vout) at=109u
let i33 = -i(vsup)
let i12 = -i(v12)
meas tran i33_avg avg i33 from=95u to=109u
meas tran i12_avg avg i12 from=95u to=109u
let iq_ua = 1e6 * i33_avg
let iq12_ua = 1e6 * i12_avg
if t_done gt 95u
  echo "iq: done was not raised before the current was taken"
  let iq_ua = 1e6
end
echo "iq_ua = $&iq_ua"
echo "iq12_ua = $&iq12_ua"
.endc
.end

cal_stub: calibration logic (d_cosim) around the analog stub
* VDD33 ramps in 10 us; EN at 1 us; a search (code 37 expected); EN low at 100 us;
* SKIP high, EN at 105 us (code 32 expected)

.include $ROOT/tests/cases/rebos_stub.spice
.include $ROOT/benches/cosim.inc

Vs33 s33 0 PWL(0 0 10u {vdd})
R33 s33 v33 1
Vs12 s12 0 {vdd12}
R12 s12 v12 1
Vdrv sdrv 0 {vdd12}
Rdrv sdrv drv 1
Ven en_s 0 PWL(0 0 1u 0 1.01u {vdd12} 100u {vdd12} 100.01u 0 105u 0 105.01u {vdd12})
Xb_en en en_s drv 0 sg13g2_buf_1
Vsk sk_s 0 PWL(0 0 102u 0 102.01u {vdd12})
Xb_sk skip sk_s drv 0 sg13g2_buf_1
Vclk clk_s 0 PULSE(0 {vdd12} 0.5u 10n 10n 490n 1u)
Rclk clk_s clk 1k
Cclk clk 0 10f
X1 v33 0 vout v12 en clk skip done rebos_ip
Cl vout 0 50p

.option method=gear reltol=1e-4
.save v(en) v(clk) v(skip) v(done) v(vout) v(x1.trim0) v(x1.trim1) v(x1.trim2) v(x1.trim3) v(x1.trim4) v(x1.trim5)
+ v(x1.cal_o) v(x1.eq_o) v(x1.park_o) v(x1.en_o) v(x1.sign) v(x1.bias_ok) v(v33) v(s12)
.tran 10n 170u

.control
set num_threads=1
run
meas tran v12 find v(s12) at=1u
let h12 = v12/2
let bits = (v(x1.trim0) gt h12) + 2*(v(x1.trim1) gt h12) + 4*(v(x1.trim2) gt h12) + 8*(v(x1.trim3) gt h12) + 16*(v(x1.trim4) gt h12) + 32*(v(x1.trim5) gt h12)
meas tran code find bits at=99u
meas tran code_skip find bits at=169u
meas tran td when v(done)=$&h12 rise=1
meas tran tds when v(done)=$&h12 rise=2
meas tran tc1 when v(x1.cal_o)=$&h12 rise=1
meas tran tc0 when v(x1.cal_o)=$&h12 fall=1
meas tran ncal_skip max v(x1.cal_o) from=101u to=169u
let t_done_us = (td-1.01u)*1e6
let t_done_skip_us = (tds-105.01u)*1e6
let t_cal_us = (tc0-tc1)*1e6
let cal_in_skip = ncal_skip gt h12
echo "code = $&code"
echo "t_done_us = $&t_done_us"
echo "t_cal_us = $&t_cal_us"
echo "code_skip = $&code_skip"
echo "t_done_skip_us = $&t_done_skip_us"
echo "cal_in_skip = $&cal_in_skip"
.endc
.end

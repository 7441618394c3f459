supply_order: VDD33 up while VDD12 is absent, then VDD12 up with EN low; VOUT must stay off
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
V12 s12 0 pwl(0 0 40u 0 50u {vdd12})
R12 s12 vdd12 1
Xb_en en 0 vdd12 0 sg13g2_buf_1
Xb_sk skip 0 vdd12 0 sg13g2_buf_1
Vclk clk_s 0 pulse(0 {vdd12} 0.5u 10n 10n 490n 1u)
Rclk clk_s clk 1k
Cclk clk 0 10f
X1 vdd 0 vout vdd12 en clk skip done rebos_ip
CL vout 0 50p
Rl vout 0 100k

.option method=gear
.save v(vout) v(vdd) v(vdd12) v(x1.xana.xc.en_h) v(x1.xana.vg)
.tran 100n 70u

.control
set num_threads=1
run
meas tran vout_max_v max v(vout) from=0 to=70u
meas tran vg_max_v max v(x1.xana.vg) from=0 to=70u
meas tran en_h_max_v max v(x1.xana.xc.en_h) from=0 to=70u
.endc
.end

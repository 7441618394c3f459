* REBOS IP with its pins driven as a chip drives them
* VDD12 through 1 Ohm, EN high at 1 us and SKIP low through kit buffers, a 1 MHz clock through 1 kOhm,
* 50 pF on VOUT. The bench supplies VDD33 on node vdd and the load.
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

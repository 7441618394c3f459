ptat_bias_en: bias_ok after enable, and its VDD33 thresholds, for the model
* Loads as in ptat_bias_ok. First run: VDD33 up, en_h high at 10 us; the time to bias_ok_h. Second run:
* en_h high, VDD33 from 2.2 to 3.2 V and back, 200 us each way; VDD33 where bias_ok_h crosses.
.param ramp = 0
vsup vs 0 pwl(0 0 5u {ramp > 0.5 ? 2.2 : vdd} 20u {ramp > 0.5 ? 2.2 : vdd} 220u {ramp > 0.5 ? 3.2 : vdd}
+ 240u {ramp > 0.5 ? 3.2 : vdd} 440u {ramp > 0.5 ? 2.2 : vdd})
rs vs vdd 1
ven en 0 pwl(0 0 10u 0 10.01u 1)
ben enh 0 V = v(vdd)*(ramp > 0.5 ? 1 : v(en))
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X1 vdd 0 enh ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
Xl1 ib_tail ib_tail vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl2 ib_s2 ib_s2 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl3 ib_out ib_out vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl4 ib_sd ib_sd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl5 ib_st ib_st vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl6 iz_dac iz_dac vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
cvc vcas 0 50f
cvcm vcm 0 100f
Xi1 okb bias_ok_h vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xi2 okb bias_ok_h 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.option method=gear
.save v(vdd) v(bias_ok_h) v(enh)
.control
set num_threads=1
tran 10n 60u
let half = v(vdd) / 2
meas tran t_ok when v(bias_ok_h)=half rise=1 td=10u
let t_ok_us = (t_ok - 10u) * 1e6
echo "t_ok_us = $&t_ok_us"
alterparam ramp = 1
reset
tran 50n 440u
meas tran vth_rise find v(vdd) when v(bias_ok_h)=1.3 rise=1 td=20u
meas tran vth_fall find v(vdd) when v(bias_ok_h)=1.3 fall=1 td=240u
echo "vth_rise_v = $&vth_rise"
echo "vth_fall_v = $&vth_fall"
.endc
.end

ptat_bias bias_ok threshold on a slow VDD33 ramp, and en_h off
vsup vs 0 PWL(0 0 2m 3.2 2.2m 3.2 3.2m 2.2 3.4m 2.2 3.5m {vdd})
rs vs vdd 1
ven en 0 PWL(0 0 10n 0 20n 1 3.7m 1 3.70001m 0 3.8m 0 3.80001m 1)
ben enh 0 V = v(vdd)*v(en)
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X1 vdd 0 enh ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
Xl1 dt dt vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vmt dt ib_tail 0
Xl2 ib_s2 ib_s2 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl3 ib_out ib_out vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl4 ib_sd ib_sd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl5 ib_st ib_st vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl6 dz dz vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vmz dz iz_dac 0
cvc vcas 0 50f
cvcm vcm 0 100f
Xi1 okb bias_ok_h vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xi2 okb bias_ok_h 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.option method=gear noinit
.save v(vdd) i(vmt) i(vmz) v(bias_ok_h) i(vsup)
.control
set num_threads=1
tran 50n 4m 0 0.25u
meas tran vth_rise find v(vdd) when v(bias_ok_h)=1.3 rise=1 td=1.25m
meas tran vth_fall find v(vdd) when v(bias_ok_h)=1.3 fall=1 td=1.25m
let hyst_mv = (vth_rise - vth_fall)*1e3
echo "vth_rise_v = $&vth_rise"
echo "vth_fall_v = $&vth_fall"
echo "hyst_mv = $&hyst_mv"
meas tran ok_max_early max v(bias_ok_h) from=0 to=1.5m
echo "ok_max_below_2v4_v = $&ok_max_early"
meas tran ok_max_mid max v(bias_ok_h) from=0.95m to=1.5m
echo "ok_max_1v5_to_2v4_v = $&ok_max_mid"
meas tran ib_off avg i(vmt) from=3.75m to=3.8m
meas tran iz_off avg i(vmz) from=3.75m to=3.8m
meas tran iq_off avg i(vsup) from=3.75m to=3.8m
meas tran ok_off max v(bias_ok_h) from=3.701m to=3.8m
let a = ib_off*1e9
echo "ib_off_na = $&a"
let a = iz_off*1e9
echo "iz_off_na = $&a"
let a = -iq_off*1e9
echo "iq_off_na = $&a"
echo "ok_off_v = $&ok_off"
meas tran ib_on avg i(vmt) from=3.95m to=4m
meas tran ok_on find v(bias_ok_h) at=4m
let a = ib_on*1e6
echo "ib_reenable_ua = $&a"
echo "ok_reenable_v = $&ok_on"
.endc
.end

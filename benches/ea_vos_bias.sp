ea_vos_bias: the offset of error_amp at code 32 fed by ptat_bias, for the model
* As ea_psr, with the amplifier's tail, stage-2 and DAC currents from ptat_bias in place of ideal 1 uA
* sources; ptat_bias's other outputs loaded as in ptat_bias_ok. Started by a transient (VDD33 ramp).
vsup vs 0 pwl(0 0 5u {vdd})
rs vs vdd 1
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X1 vdd 0 vdd ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
Xl3 ib_out ib_out vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl4 ib_sd ib_sd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl5 ib_st ib_st vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
cvc vcas 0 50f
cvcm vcm 0 100f
.include $ROOT/design/error_amp.spice
vcal calh 0 0
veq eq 0 0
vlo lo 0 0
bhi hi 0 v = v(vdd)
xea vdd 0 inp inn eo calh eq lo lo lo lo lo hi ib_tail ib_s2 iz_dac error_amp
vp inp 0 0.34
efb inn 0 eo 0 0.147
.option method=gear
.save v(eo) v(inn) v(inp) v(vdd)
.control
set num_threads=1
tran 10n 40u
meas tran vinn find v(inn) at=40u
meas tran veo find v(eo) at=40u
let vos = (vinn - 0.34) * 1000
echo "vos_mv = $&vos"
echo "eo_v = $&veo"
.endc
.end

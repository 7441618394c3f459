ea_lsb_temp: the trim step of error_amp fed by ptat_bias at -40, 27 and 125 C, for the model
* Two copies of the ea_vos_bias circuit (error_amp with its tail, stage-2 and DAC currents from its own
* ptat_bias, eo held near 2.3 V by a DC loop) at codes 0 and 63; the step is the difference of their
* offsets over 63. ptat_bias's zero-TC DAC current is not the ideal 1 uA of ea_dac: fed by it the step
* is 0.3 % smaller at 27 C and 0.7 % smaller at -40 C (tt). Started by a transient (VDD33 ramp).
vsup vs 0 pwl(0 0 5u {vdd})
rs vs vdd 1
.include $ROOT/design/error_amp.spice
vcal calh 0 0
veq eq 0 0
vlo lo 0 0
bhi hi 0 v = v(vdd)
vp inp 0 0.34
* code 0
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X0 vdd 0 vdd ib_tail0 ib_s20 ib_out0 ib_sd0 ib_st0 iz_dac0 vcas0 vcm0 bias_ok_h0 0 0 ptat_bias
Xl30 ib_out0 ib_out0 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl40 ib_sd0 ib_sd0 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl50 ib_st0 ib_st0 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
cvc0 vcas0 0 50f
cvcm0 vcm0 0 100f
xea0 vdd 0 inp inn0 eo0 calh eq lo lo lo lo lo lo ib_tail0 ib_s20 iz_dac0 error_amp
efb0 inn0 0 eo0 0 0.147
* code 63
X1 vdd 0 vdd ib_tail1 ib_s21 ib_out1 ib_sd1 ib_st1 iz_dac1 vcas1 vcm1 bias_ok_h1 0 0 ptat_bias
Xl31 ib_out1 ib_out1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl41 ib_sd1 ib_sd1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl51 ib_st1 ib_st1 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
cvc1 vcas1 0 50f
cvcm1 vcm1 0 100f
xea1 vdd 0 inp inn1 eo1 calh eq hi hi hi hi hi hi ib_tail1 ib_s21 iz_dac1 error_amp
efb1 inn1 0 eo1 0 0.147
.option method=gear
.save v(inn0) v(inn1) v(eo0) v(eo1)
.control
set num_threads=1
option temp=-40
tran 10n 40u
meas tran i0 find v(inn0) at=40u
meas tran i1 find v(inn1) at=40u
let lsb = (i1 - i0) * 1000 / 63
echo "lsb_cold_mv = $&lsb"
option temp=27
tran 10n 40u
meas tran i0 find v(inn0) at=40u
meas tran i1 find v(inn1) at=40u
let lsb = (i1 - i0) * 1000 / 63
echo "lsb_room_mv = $&lsb"
option temp=125
tran 10n 40u
meas tran i0 find v(inn0) at=40u
meas tran i1 find v(inn1) at=40u
let lsb = (i1 - i0) * 1000 / 63
echo "lsb_hot_mv = $&lsb"
.endc
.end

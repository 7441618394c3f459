lvl_up: delays, static currents, VDD12 absent
* X1: 0.5 pF (a trim line), X2: 10 fF; in from a kit cell on VDD12
* X3: VDD12 = 0 while VDD33 ramps in 10 us; X4: as X3 with a 100 us ramp
* X5: out high, then VDD12 falls to 0 with VDD33 up, and returns

Vs33 s33 0 {vdd}
R33 s33 v33 1
Vs12 s12 0 {vdd12}
R12 s12 v12 1
Vdrv drv 0 {vdd12}
Va a 0 PULSE(0 {vdd12} 2u 1n 1n 3u 10u)
Xb1 in1 a drv 0 sg13g2_buf_1
X1 v33 0 v12 in1 out1 lvl_up
C1 out1 0 0.5p
Xb2 in2 a drv 0 sg13g2_buf_1
Vs33b s33b 0 {vdd}
R33b s33b v33b 1
Vs12b s12b 0 {vdd12}
R12b s12b v12b 1
X2 v33b 0 v12b in2 out2 lvl_up
C2 out2 0 10f

Vr3 r3 0 PWL(0 0 10u {vdd})
R3 r3 v33c 1
X3 v33c 0 0 0 out3 lvl_up
C3 out3 0 10f
Vr4 r4 0 PWL(0 0 100u {vdd})
R4 r4 v33d 1
X4 v33d 0 0 0 out4 lvl_up
C4 out4 0 10f

Vs33e s33e 0 {vdd}
R33e s33e v33e 1
Vc12 c12 0 PWL(0 {vdd12} 20u {vdd12} 21u 0 40u 0 41u {vdd12})
R12e c12 v12e 1
Vhi hi 0 {vdd12}
Xb5 in5 hi v12e 0 sg13g2_buf_1
X5 v33e 0 v12e in5 out5 lvl_up
C5 out5 0 10f

.option method=gear reltol=1e-4
.save v(a) v(s33) v(s12) v(out1) v(out2) v(out3) v(out4) v(out5) v(in5) v(v33c) v(v33d) v(x3.f) v(x4.f) v(x5.f) i(Vs33) i(Vs12) i(Vs33b) i(Vs12b) i(Vs33e)
.tran 2n 110u

.control
set num_threads=1
run
meas tran v33 find v(s33) at=1u
meas tran v12 find v(s12) at=1u
let h33 = v33/2
let h12 = v12/2
meas tran tplh trig v(a) val=$&h12 rise=1 targ v(out1) val=$&h33 rise=1
meas tran tphl trig v(a) val=$&h12 fall=1 targ v(out1) val=$&h33 fall=1
meas tran tplhs trig v(a) val=$&h12 rise=1 targ v(out2) val=$&h33 rise=1
meas tran tphls trig v(a) val=$&h12 fall=1 targ v(out2) val=$&h33 fall=1
meas tran i33lo avg i(Vs33b) from=1.0u to=1.9u
meas tran i33hi avg i(Vs33b) from=4.0u to=4.9u
meas tran i12lo avg i(Vs12b) from=1.0u to=1.9u
meas tran i12hi avg i(Vs12b) from=4.0u to=4.9u
meas tran out3max max v(out3) from=0 to=20u
meas tran out4max max v(out4) from=0 to=110u
meas tran out5pre find v(out5) at=19u
meas tran tlow5 when v(out5)=$&h33 fall=1
meas tran thigh5 when v(out5)=$&h33 rise=1
let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let tplh_light_ns = tplhs*1e9
let tphl_light_ns = tphls*1e9
let iq33_low_ua = -i33lo*1e6
let iq33_high_ua = -i33hi*1e6
let iq12_low_ua = -i12lo*1e6
let iq12_high_ua = -i12hi*1e6
let t_out_low_after_vdd12_loss_us = (tlow5-20u)*1e6
let t_out_high_after_vdd12_return_us = (thigh5-40u)*1e6
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tplh_light_ns = $&tplh_light_ns"
echo "tphl_light_ns = $&tphl_light_ns"
echo "iq33_low_ua = $&iq33_low_ua"
echo "iq33_high_ua = $&iq33_high_ua"
echo "iq12_low_ua = $&iq12_low_ua"
echo "iq12_high_ua = $&iq12_high_ua"
echo "out_ramp10u_max_v = $&out3max"
echo "out_ramp100u_max_v = $&out4max"
echo "out_before_vdd12_loss_v = $&out5pre"
echo "t_out_low_after_vdd12_loss_us = $&t_out_low_after_vdd12_loss_us"
echo "t_out_high_after_vdd12_return_us = $&t_out_high_after_vdd12_return_us"
.endc
.end

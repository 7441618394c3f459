* rebos: capacitor-less 1.20 V supply, analog top
* rebos_core holds every block, with the amplifier's output vg and the follower's gate vg_o as two ports;
* rebos joins them. The stability bench opens the loop between the two with its own probe.
.subckt rebos_core VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok
+ vg vg_o

* logic in, 1.2 V to 3.3 V
xlu_en    VDD33 VSS VDD12 en    en_h    lvl_up
xlu_cal   VDD33 VSS VDD12 cal   cal_h   lvl_up
xlu_eq    VDD33 VSS VDD12 eq    eq_h    lvl_up
xlu_park  VDD33 VSS VDD12 park  park_h  lvl_up
xlu_t0    VDD33 VSS VDD12 trim0 trim_h0 lvl_up
xlu_t1    VDD33 VSS VDD12 trim1 trim_h1 lvl_up
xlu_t2    VDD33 VSS VDD12 trim2 trim_h2 lvl_up
xlu_t3    VDD33 VSS VDD12 trim3 trim_h3 lvl_up
xlu_t4    VDD33 VSS VDD12 trim4 trim_h4 lvl_up
xlu_t5    VDD33 VSS VDD12 trim5 trim_h5 lvl_up

* logic out, 3.3 V to 1.2 V
xld_bias  VDD33 VSS VDD12 bias_ok_h bias_ok lvl_down
xld_sign  VDD33 VSS VDD12 sign_h    sign    lvl_down

* bias
xbias VDD33 VSS en_h ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h VOUT park_h ptat_bias

* core and loop
xcore VDD33 VSS VOUT a b vcas st_en ib_st bg_core
xsw   VDD33 VSS en_h cal_h park_h a b vcm inp inn eo vg cal_switch
xamp  VDD33 VSS inp inn eo cal_h eq_h trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5
+     ib_tail ib_s2 iz_dac error_amp
xsd   VDD33 VSS eo ib_sd sign_h sign_det
xout  VDD33 VSS vg_o VOUT ib_out st_en out_stage

.ends rebos_core

.subckt rebos VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok
xc VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok vg vg rebos_core
.ends rebos

* error_amp: two-stage Miller amplifier with offset trim
.subckt error_amp VDD33 VSS inp inn eo cal_h eq_h trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5
+ ib_tail ib_s2 iz_dac
xin VDD33 VSS inp inn o1 o2 cal_h trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5 ib_tail iz_dac
+ ea_input
xg VDD33 VSS o1 o2 eo cal_h eq_h ib_s2 ea_gain
.ends

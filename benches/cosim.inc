* REBOS IP for benches: the analog top and its calibration logic (d_cosim running Icarus)
* needs .param vdd12 and build/rtl/rebos_cal.vvp, built by
*   iverilog -g2012 -s rebos_cal_cosim -o build/rtl/rebos_cal.vvp rtl/rebos_cal.sv rtl/rebos_cal_cosim.sv

* KLU for the benches of the IP with its logic, which start from zero supplies: one offset run at tt took
* 331 s with it against 445 s without (trtol 7 in both), with the same figures. No operating point at a live
* supply is solved with it: there, the trim_drift bench met a NaN in an npn13G2 at fast_hot with KLU and
* converged without.
.option klu

.subckt rebos_ip VDD33 VSS VOUT VDD12 EN CLK SKIP DONE

* pins and analog flags into the logic, thresholds at half of VDD12
Ain [EN CLK SKIP bias_ok sign] [d_en d_clk d_skip d_bok d_sign] cosim_in
.model cosim_in adc_bridge in_low={vdd12/2} in_high={vdd12/2} rise_delay=100p fall_delay=100p

* rebos_cal_cosim: din = {en, clk, skip, bias_ok, sign}, dout = {en_o, cal_o, eq_o, park_o, trim_o[5:0], done}
Acal [d_en d_clk d_skip d_bok d_sign]
+ [d_en_o d_cal d_eq d_park d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done] cosim_cal
.model cosim_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rebos_cal.vvp"]

* logic outputs as levels, then through kit cells on VDD12 for real edges
Aout [d_en_o d_cal d_eq d_park d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_done]
+ [l_en l_cal l_eq l_park l_t0 l_t1 l_t2 l_t3 l_t4 l_t5 l_done] cosim_out
.model cosim_out dac_bridge out_low=0 out_high={vdd12} out_undef={vdd12/2} t_rise=1n t_fall=1n
Xb_en en_o l_en VDD12 VSS sg13g2_buf_1
Xb_cal cal_o l_cal VDD12 VSS sg13g2_buf_1
Xb_eq eq_o l_eq VDD12 VSS sg13g2_buf_1
Xb_park park_o l_park VDD12 VSS sg13g2_buf_1
Xb_t0 trim0 l_t0 VDD12 VSS sg13g2_buf_1
Xb_t1 trim1 l_t1 VDD12 VSS sg13g2_buf_1
Xb_t2 trim2 l_t2 VDD12 VSS sg13g2_buf_1
Xb_t3 trim3 l_t3 VDD12 VSS sg13g2_buf_1
Xb_t4 trim4 l_t4 VDD12 VSS sg13g2_buf_1
Xb_t5 trim5 l_t5 VDD12 VSS sg13g2_buf_1
Xb_done DONE l_done VDD12 VSS sg13g2_buf_1

* nets en_o .. park_o: ngspice reads names without case, so en would be the pin EN
Xana VDD33 VSS VOUT VDD12 en_o cal_o eq_o park_o trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok rebos

.ends

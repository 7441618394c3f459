* REBOS analog top with its logic levels held: enabled, regulating, trim at a fixed code
* Levels come through kit buffers on VDD12, as from the calibration logic.

.subckt rebos_levels VDD12 VSS en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 params: code=32
Vlo lo VSS 0
Vhi hi VSS {vdd12}
Vt0 s0 VSS {vdd12*(floor(code/1)-2*floor(code/2))}
Vt1 s1 VSS {vdd12*(floor(code/2)-2*floor(code/4))}
Vt2 s2 VSS {vdd12*(floor(code/4)-2*floor(code/8))}
Vt3 s3 VSS {vdd12*(floor(code/8)-2*floor(code/16))}
Vt4 s4 VSS {vdd12*(floor(code/16)-2*floor(code/32))}
Vt5 s5 VSS {vdd12*(floor(code/32)-2*floor(code/64))}
Xb_en en hi VDD12 VSS sg13g2_buf_1
Xb_cal cal lo VDD12 VSS sg13g2_buf_1
Xb_eq eq lo VDD12 VSS sg13g2_buf_1
Xb_park park lo VDD12 VSS sg13g2_buf_1
Xb_t0 trim0 s0 VDD12 VSS sg13g2_buf_1
Xb_t1 trim1 s1 VDD12 VSS sg13g2_buf_1
Xb_t2 trim2 s2 VDD12 VSS sg13g2_buf_1
Xb_t3 trim3 s3 VDD12 VSS sg13g2_buf_1
Xb_t4 trim4 s4 VDD12 VSS sg13g2_buf_1
Xb_t5 trim5 s5 VDD12 VSS sg13g2_buf_1
.ends

.subckt rebos_fixed VDD33 VSS VOUT VDD12 params: code=32
Xlev VDD12 VSS en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 rebos_levels code={code}
Xana VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok rebos
.ends

* the same with the loop open between the amplifier's output vg and the follower's gate vg_o
.subckt rebos_core_fixed VDD33 VSS VOUT VDD12 vg vg_o params: code=32
Xlev VDD12 VSS en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 rebos_levels code={code}
Xana VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok vg vg_o rebos_core
.ends

* the same with the trim levels driven by the bench (s0 to s5, bit 0 first, 0 or VDD12), through the same
* buffers: a code the bench can step in time
.subckt rebos_stepped VDD33 VSS VOUT VDD12 s0 s1 s2 s3 s4 s5
Vlo lo VSS 0
Vhi hi VSS {vdd12}
Xb_en en hi VDD12 VSS sg13g2_buf_1
Xb_cal cal lo VDD12 VSS sg13g2_buf_1
Xb_eq eq lo VDD12 VSS sg13g2_buf_1
Xb_park park lo VDD12 VSS sg13g2_buf_1
Xb_t0 trim0 s0 VDD12 VSS sg13g2_buf_1
Xb_t1 trim1 s1 VDD12 VSS sg13g2_buf_1
Xb_t2 trim2 s2 VDD12 VSS sg13g2_buf_1
Xb_t3 trim3 s3 VDD12 VSS sg13g2_buf_1
Xb_t4 trim4 s4 VDD12 VSS sg13g2_buf_1
Xb_t5 trim5 s5 VDD12 VSS sg13g2_buf_1
Xana VDD33 VSS VOUT VDD12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok rebos
.ends

* The whole IP with its logic levels held (fixed.inc) at 1 mA, for the model's fixed-code benches
* (model_codes.sp, model_check.sp). It finds its operating point at code 32; the benches step the code
* in a transient, 15 us a code, as the trim sources below do.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc
.csparam vdd0 = {vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
* trim: code 32 to 1 us, then 0, 8, 56 and 63 for 15 us each
Vs0 s0 0 pwl(0 0 46u 0 46.01u {vdd12})
Vs1 s1 0 pwl(0 0 46u 0 46.01u {vdd12})
Vs2 s2 0 pwl(0 0 46u 0 46.01u {vdd12})
Vs3 s3 0 pwl(0 0 16u 0 16.01u {vdd12})
Vs4 s4 0 pwl(0 0 31u 0 31.01u {vdd12})
Vs5 s5 0 pwl(0 {vdd12} 1u {vdd12} 1.01u 0 31u 0 31.01u {vdd12})
X1 vdd 0 vout vdd12 s0 s1 s2 s3 s4 s5 rebos_stepped
CL vout 0 50p
* 1 mA that needs 0.1 V of headroom, as in rail
Bl vout 0 i = 1m * min(max(v(vout), 0) / 0.1, 1)
.nodeset v(vout)=1.2

* rshunt stays at the configuration's 1e12: it ties every MOS's internal gate node to ground too, and at
* 1e11 the 96 gates on the DAC's 125 nA reference line (pz) draw 2.5 nA more through its diode, which
* raises the trim step by 1.5 % (ea_dac at tt: 0.3378 mV, against 0.3328 mV at 1e12)
.option method=gear
.save v(vout)

model_check: the whole IP at fixed codes, temperatures and supplies, against which the model is run
* The analog top with its logic levels held (fixed.inc), 1 mA load, no calibration. benches/model_check.py
* puts the corner's header and netlist in front and runs the model at the same points.
* Each run finds its operating point at code 32 and then steps the code in a transient, 15 us a code.
* Below code 32 no operating point comes from scratch: at code 0 (tt, 27 C) the start current's 8.5 mV
* on RB is less than the 10.7 mV that the code asks of a - b, so the rail held off is a DC solution too,
* and at codes 8 and 16 the operating point failed. Stepped from code 32, the loop carries the rail to
* the code as it does after calibration.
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

.control
set num_threads=1
* figures: VOUT - 1.2 V in mV, whose six digits reach the uV
* supply, code 32, the corner's temperature: operating points
alter vsup dc = 3.0
op
let v = (v(vout) - 1.2) * 1e3
echo "vdd_lo_c32_mv = $&v"
alter vsup dc = 3.6
op
let v = (v(vout) - 1.2) * 1e3
echo "vdd_hi_c32_mv = $&v"
alter vsup dc = $&vdd0

* codes, the corner's temperature and supply; each code read at its end and 3 us before
tran 10n 61u
let vmv = (v(vout) - 1.2) * 1e3
meas tran c32 find vmv at=1u
meas tran c0 find vmv at=16u
meas tran c0e find vmv at=13u
meas tran c8 find vmv at=31u
meas tran c8e find vmv at=28u
meas tran c56 find vmv at=46u
meas tran c56e find vmv at=43u
meas tran c63 find vmv at=61u
meas tran c63e find vmv at=58u
echo "c32_mv = $&c32"
echo "c0_mv = $&c0"
echo "c0_3us_mv = $&c0e"
echo "c8_mv = $&c8"
echo "c8_3us_mv = $&c8e"
echo "c56_mv = $&c56"
echo "c56_3us_mv = $&c56e"
echo "c63_mv = $&c63"
echo "c63_3us_mv = $&c63e"

* temperatures, the corner's supply: code 32, then code 0
option temp=-40
tran 10n 16u
let vmv = (v(vout) - 1.2) * 1e3
meas tran c32 find vmv at=1u
meas tran c0 find vmv at=16u
meas tran c0e find vmv at=13u
echo "cold_c32_mv = $&c32"
echo "cold_c0_mv = $&c0"
echo "cold_c0_3us_mv = $&c0e"
option temp=125
tran 10n 16u
let vmv = (v(vout) - 1.2) * 1e3
meas tran c32 find vmv at=1u
meas tran c0 find vmv at=16u
meas tran c0e find vmv at=13u
echo "hot_c32_mv = $&c32"
echo "hot_c0_mv = $&c0"
echo "hot_c0_3us_mv = $&c0e"
.endc
.end

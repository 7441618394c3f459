model_codes: the whole IP at codes 0, 8, 56 and 63, against which the model is run
* No calibration; benches/model_check.py puts the corner's header and netlist in front and runs the model at
* the same codes. The code is stepped from 32, where the operating point is found (model_check.sp says
* why no operating point comes from scratch below it).
.include $ROOT/benches/model_check.inc

.control
set num_threads=1
* figures: VOUT - 1.2 V in mV, whose six digits reach the uV; each code read at its end and 3 us before
* Keep the largest step at 20 ns: with 100 ns the step from code 0 to 8 at slow_cold stopped with
* 'timestep too small' at an npn13G2 of ptat_bias, as the trim buffers switched.
tran 100n 61u 0 20n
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
.endc
.end

model_check: the whole IP at -40 and 125 C and at VDD33 3.0 and 3.6 V, against which the model is run
* No calibration; benches/model_check.py puts the corner's header and netlist in front and runs the model at
* the same points. Below code 32 no operating point comes from scratch: at code 0 (tt, 27 C) the start
* current's 8.5 mV on RB is less than the 10.7 mV that the code asks of a - b, so the rail held off is a DC
* solution too, and at codes 8 and 16 the operating point failed. Stepped from code 32, the loop carries
* the rail to the code as it does after calibration.
.include $ROOT/benches/model_check.inc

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

* temperatures, the corner's supply: code 32, then code 0
option temp=-40
tran 100n 16u
let vmv = (v(vout) - 1.2) * 1e3
meas tran c32 find vmv at=1u
meas tran c0 find vmv at=16u
meas tran c0e find vmv at=13u
echo "cold_c32_mv = $&c32"
echo "cold_c0_mv = $&c0"
echo "cold_c0_3us_mv = $&c0e"
option temp=125
tran 100n 16u
let vmv = (v(vout) - 1.2) * 1e3
meas tran c32 find vmv at=1u
meas tran c0 find vmv at=16u
meas tran c0e find vmv at=13u
echo "hot_c32_mv = $&c32"
echo "hot_c0_mv = $&c0"
echo "hot_c0_3us_mv = $&c0e"
.endc
.end

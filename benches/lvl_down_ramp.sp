lvl_down_ramp: output on a slow VDD33 ramp whose input follows VDD33
* Below about 1.3 V the bias_ok comparator cannot drive a valid low, so its output follows VDD33; the shifter
* must still read low there. VDD12 is up first; VDD33 ramps from 0 in 1 ms.
Vs33 s33 0 pwl(0 0 1m {vdd})
R33 s33 v33 1
Vs12 s12 0 {vdd12}
R12 s12 v12 1
Vdrv drv 0 {vdd12}
X1 v33 0 v12 v33 out lvl_down
Xl1 l1 out drv 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(v33) v(out) v(s12)
.tran 100n 1m

.control
set num_threads=1
run
meas tran v12 find v(s12) at=1u
let half = v12 / 2
meas tran out_start find v(out) at=1u
meas tran t_set when v(out)=half rise=1
meas tran vdd33_set_v find v(v33) when v(out)=half rise=1
echo "out_start_v = $&out_start"
.endc
.end

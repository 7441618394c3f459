lvl_down: delays and static currents
* X1: fast input edges (10 ns), X2: slow input edges (1 us, as from a comparator)
* each output loads a kit cell on VDD12

Vs33 s33 0 {vdd}
R33 s33 v33 1
Vs12 s12 0 {vdd12}
R12 s12 v12 1
Vdrv drv 0 {vdd12}
Va a 0 PULSE(0 {vdd} 2u 10n 10n 3u 10u)
X1 v33 0 v12 a out1 lvl_down
Xl1 l1 out1 drv 0 sg13g2_buf_1
Vb b 0 PULSE(0 {vdd} 2u 1u 1u 3u 10u)
Vs33b s33b 0 {vdd}
R33b s33b v33b 1
Vs12b s12b 0 {vdd12}
R12b s12b v12b 1
X2 v33b 0 v12b b out2 lvl_down
Xl2 l2 out2 drv 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(a) v(b) v(s33) v(s12) v(out1) v(out2) i(Vs33) i(Vs12)
.tran 1n 9u

.control
set num_threads=1
run
meas tran v33 find v(s33) at=1u
meas tran v12 find v(s12) at=1u
let h33 = v33/2
let h12 = v12/2
meas tran tplh trig v(a) val=$&h33 rise=1 targ v(out1) val=$&h12 rise=1
meas tran tphl trig v(a) val=$&h33 fall=1 targ v(out1) val=$&h12 fall=1
meas tran tplhs trig v(b) val=$&h33 rise=1 targ v(out2) val=$&h12 rise=1
meas tran tphls trig v(b) val=$&h33 fall=1 targ v(out2) val=$&h12 fall=1
meas tran i33lo avg i(Vs33) from=1.0u to=1.9u
meas tran i33hi avg i(Vs33) from=4.0u to=4.9u
meas tran i12lo avg i(Vs12) from=1.0u to=1.9u
meas tran i12hi avg i(Vs12) from=4.0u to=4.9u
meas tran outhi find v(out1) at=4.5u
meas tran outlo find v(out1) at=8.5u
let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let tplh_slow_ns = tplhs*1e9
let tphl_slow_ns = tphls*1e9
let iq33_low_ua = -i33lo*1e6
let iq33_high_ua = -i33hi*1e6
let iq12_low_ua = -i12lo*1e6
let iq12_high_ua = -i12hi*1e6
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tplh_slow_ns = $&tplh_slow_ns"
echo "tphl_slow_ns = $&tphl_slow_ns"
echo "iq33_low_ua = $&iq33_low_ua"
echo "iq33_high_ua = $&iq33_high_ua"
echo "iq12_low_ua = $&iq12_low_ua"
echo "iq12_high_ua = $&iq12_high_ua"
echo "out_high_v = $&outhi"
echo "out_low_v = $&outlo"
.endc
.end

ptat_bias start-up on a 10 us and a 1 ms VDD33 ramp
.param tr=10u
vsup vs 0 PWL(0 0 {tr} {vdd})
rs vs vdd 1
viq vdd vddb 0
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X1 vddb 0 vddb ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
* real loads: diode-connected hv pmos 2u/2u to VDD33 on each sink
Xl1 dt dt vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
vmt dt ib_tail 0
Xl2 ib_s2 ib_s2 vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl3 ib_out ib_out vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl4 ib_sd ib_sd vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl5 ib_st ib_st vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl6 dz dz vddb vddb sg13_hv_pmos w=2u l=2u ng=1 m=1
vmz dz iz_dac 0
* vcas: the core's two cascodes, 4u/1u at 8 uA, from their own supply
vdc vdc 0 {vdd}
Xc1 vdc vcas cs1 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xc2 vdc vcas cs2 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
rc1 cs1 0 170k
rc2 cs2 0 170k
* vcm: 100 fF; bias_ok_h: an hv inverter
cvcm vcm 0 100f
Xi1 okb bias_ok_h vddb vddb sg13_hv_pmos w=1u l=0.45u ng=1 m=1
Xi2 okb bias_ok_h 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.option method=gear noinit
.save v(vdd) i(vmt) i(vmz) i(viq) v(vcas) v(vcm) v(bias_ok_h) v(cs1)
.control
set num_threads=1
* ramp 1: 10 us
tran 10n 100u
meas tran vfin1 find v(vdd) at=100u
let vth1 = 0.9*vfin1
meas tran t90a when v(vdd)=$&vth1 cross=1
meas tran ifin1 avg i(vmt) from=90u to=100u
let err1 = abs(i(vmt)/ifin1 - 1)
meas tran tla when err1=0.05 cross=last
let ts1 = (tla - t90a)*1e6
if ts1 < 0
  let ts1 = 0
end
set ts1s = "$&ts1"
* ramp 2: 1 ms
alterparam tr=1m
reset
tran 100n 1.1m
meas tran vfin2 find v(vdd) at=1.1m
let vth2 = 0.9*vfin2
meas tran t90b when v(vdd)=$&vth2 cross=1
meas tran ifin2 avg i(vmt) from=1.08m to=1.1m
let err2 = abs(i(vmt)/ifin2 - 1)
meas tran tlb when err2=0.05 cross=last
let ts2 = (tlb - t90b)*1e6
if ts2 < 0
  let ts2 = 0
end
let ts1 = $ts1s
let ts = ts1
if ts2 > ts1
  let ts = ts2
end
meas tran ibf avg i(vmt) from=1.08m to=1.1m
meas tran izf avg i(vmz) from=1.08m to=1.1m
meas tran iqf avg i(viq) from=1.08m to=1.1m
meas tran vcasf find v(vcas) at=1.1m
meas tran vsrcf find v(cs1) at=1.1m
meas tran vcmf find v(vcm) at=1.1m
meas tran okf find v(bias_ok_h) at=1.1m
let ib_ua = ibf*1e6
let iz_ua = izf*1e6
let iq_ua = iqf*1e6
echo "t_start_10us_us = $ts1s"
echo "t_start_1ms_us = $&ts2"
echo "t_start_us = $&ts"
echo "ib_ua = $&ib_ua"
echo "iz_ua = $&iz_ua"
echo "vcas_v = $&vcasf"
echo "vcas_src_v = $&vsrcf"
echo "vcm_v = $&vcmf"
echo "bias_ok_v = $&okf"
echo "iq_bias_ua = $&iq_ua"
.endc
.end

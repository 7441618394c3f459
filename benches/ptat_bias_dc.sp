ptat_bias over temperature and pin voltage
vsup vdd 0 {vdd}
* VOUT and park_h at 0: the park follower off, as while the rail regulates
X1 vdd 0 vdd ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
vt ib_tail 0 2.5
Xl2 ib_s2 ib_s2 vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl3 ib_out ib_out vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl4 ib_sd ib_sd vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl5 ib_st ib_st vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
Xl6 dz dz vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vmz dz iz_dac 0

Xc1 vdd vcas cs1 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
rc1 cs1 0 170k
.control
set num_threads=1
op
let vtop = v(vdd) - 0.5
let ib0 = -i(vt)*1e6
echo "op_ib_ua = $&ib0"
echo "op_vx = $&v(x1.vx)"
echo "op_tap = $&v(x1.tap)"
echo "op_va = $&v(x1.va)"
echo "op_vb = $&v(x1.vb)"
echo "op_cv = $&v(x1.cv)"
echo "op_cc = $&v(x1.cc)"
echo "op_stx = $&v(x1.stx)"
echo "op_s1 = $&v(x1.s1)"
echo "op_s2 = $&v(x1.s2)"
echo "op_ok = $&v(bias_ok_h)"
let ist = abs(@n.x1.xms2.nsg13_hv_pmos[ids])*1e6
echo "i_startup_ua = $&ist"
dc vt 1.5 $&vtop 0.05
let ib = -i(vt)
let ibmax = vecmax(ib)
let ibmin = vecmin(ib)
let ib_var_pct = (ibmax-ibmin)/ibmax*100
echo "ib_pin_var_pct = $&ib_var_pct"
let iz = i(vmz)
let izmax = vecmax(iz)
let izmin = vecmin(iz)
dc temp -40 125 5
let iz = i(vmz)*1e6
let ib = -i(vt)*1e6
meas dc iz_m40 find iz at=-40
meas dc iz_27 find iz at=25
meas dc iz_125 find iz at=125
meas dc iz_max max iz
meas dc iz_min min iz
let izdev_hi = (iz_max/iz_27-1)*100
let izdev_lo = (iz_min/iz_27-1)*100
meas dc ib_m40 find ib at=-40
meas dc ib_125 find ib at=125
meas dc vcm_m40 find v(vcm) at=-40
meas dc vcm_125 find v(vcm) at=125
meas dc vx_m40 find v(x1.vx) at=-40
meas dc vx_125 find v(x1.vx) at=125
meas dc vx_max max v(x1.vx)
meas dc vx_min min v(x1.vx)
meas dc cs_m40 find v(cs1) at=-40
meas dc cs_125 find v(cs1) at=125
echo "iz_dev_hi_pct = $&izdev_hi"
echo "iz_dev_lo_pct = $&izdev_lo"
dc vsup 2.9 3.6 0.05
meas dc cs_vmin min v(cs1)
meas dc cs_vmax max v(cs1)
meas dc ib_vmin min i(vt)
meas dc ib_vmax max i(vt)
let psr = (ib_vmax-ib_vmin)/ib_vmax*100
echo "ib_vdd_var_pct = $&psr"
.endc
.end

ea_cmp: comparator decision of error_amp and sign_det for a half-LSB input
.include $ROOT/design/error_amp.spice
.param code = 32
.param fb = 1
.param vtrip = 0
.param s = 1
.option method=gear
vs vdd 0 {vdd}
rs vdd vdd33 1
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
bs ib_s2 0 i = 1u * (273.15 + temper) / 300.15
bd ib_sd 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal calh 0 {vdd}
veq eq 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
xea vdd33 0 inp inn eo calh eq t0 t1 t2 t3 t4 t5 ib_tail ib_s2 iz_dac error_amp
vsd vsd 0 {vdd}
xsd vsd 0 eo ib_sd sign sign_det
ceo eo 0 0.5p
* threshold of sign_det: a copy on a swept input
bd2 ib_sd2 0 i = 1u * (273.15 + temper) / 300.15
vsw esw 0 2
xsd2 vdd33 0 esw ib_sd2 sign2 sign_det
csg sign 0 10f
vp inp 0 0.34
* fb = 1: DC loop finds the trip input; fb = 0: inn driven, first 5 mV the wrong way, then -s * 0.17 mV past the trip
efb fbn 0 eo 0 0.147
rfb fbn inn {1 + 1e12 * (1 - fb)}
vn vn 0 pwl(0 {0.34 + vtrip + s * 5m} 1u {0.34 + vtrip + s * 5m} 1.01u {0.34 + vtrip - s * 0.17m})
rn vn inn {1 + 1e12 * fb}
.save v(eo) v(sign) v(inn) v(inp) v(eq) v(vdd33) i(vsd) v(sign2)
.control
set num_threads=1
op
let vtr = v(inn) - v(inp)
let vtrm = vtr * 1000
echo "vtrip_mv = $&vtrm"
set vtrs = "$&vtr"
let vh = v(vdd33) / 2
set vhs = "$&vh"
dc vsw 1 3.6 0.002
meas dc vthr when v(sign2)=$vhs rise=1
set vths = "$&vthr"
alterparam fb = 0
alterparam vtrip = $vtrs
alterparam s = 1
reset
tran 2n 5u
meas tran tup when v(sign)=$vhs rise=last
meas tran eoup find v(eo) at=4.9u
meas tran isu avg i(vsd) from=4u to=5u
set isus = "$&isu"
let tu = (tup - 2.01u) * 1e6
if tu < 0
  let tu = 0
end
set tus = "$&tu"
set eous = "$&eoup"
alterparam s = -1
reset
tran 2n 5u
meas tran tdn when v(sign)=$vhs fall=last
meas tran eodn find v(eo) at=4.9u
meas tran isd avg i(vsd) from=4u to=5u
let td = (tdn - 2.01u) * 1e6
if td < 0
  let td = 0
end
let tw = td
if $tus > td
  let tw = $tus
end
echo "t_up_us = $tus"
echo "t_dn_us = $&td"
echo "eo_up_v = $eous"
echo "eo_dn_v = $&eodn"
echo "t_decide_us = $&tw"
echo "sd_thr_v = $vths"
let isdu = -$isus * 1e6
let isdd = -isd * 1e6
echo "isd_hi_ua = $&isdu"
echo "isd_lo_ua = $&isdd"
.endc
.end

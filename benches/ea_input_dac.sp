ea_input_dac: input-referred DAC step of ea_input alone
.param code = 0
vs vdd33 0 {vdd}
* bias as ptat_bias feeds it: PTAT tail, zero-TC unit current
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal calh 0 0
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
xin vdd33 0 inp inn o1 o2 calh t0 t1 t2 t3 t4 t5 ib_tail iz_dac ea_input
* o1, o2 held at the first stage's load voltage: a replica of ea_gain's nmos diode at half the tail
br 0 vr i = 3u * (273.15 + temper) / 300.15
xmr vr vr 0 0 sg13_hv_nmos w=8u l=4u ng=1 m=1
eo1 o1x 0 vr 0 1
eo2 o2x 0 vr 0 1
vo1 o1 o1x 0
vo2 o2 o2x 0
* ideal loop, bounded to +-50 mV: inn moves until the currents into o1 and o2 are equal
vp inp 0 0.34
bfb inn 0 v = 0.34 + 0.05 * tanh(2e8 * (i(vo1) - i(vo2)))
.nodeset v(inn) = 0.34
.save v(inn) v(inp) v(vr) i(vo1) i(vo2)
.control
set num_threads=1
let vt = vector(64)
let c = 0
while c < 64
  alterparam code = $&c
  reset
  op
  let vt[c] = (v(inn) - v(inp)) * 1000
  let c = c + 1
end
let lsb = (vt[63] - vt[0]) / 63
let vmid = vt[32]
let dmax = 0
let dmin = 10
let c = 1
while c < 64
  let d = (vt[c] - vt[c - 1]) / lsb
  if d > dmax
    let dmax = d
  end
  if d < dmin
    let dmin = d
  end
  let c = c + 1
end
let vo = v(vr)
echo "lsb_mv = $&lsb"
echo "vos_mid_mv = $&vmid"
echo "step_min_lsb = $&dmin"
echo "step_max_lsb = $&dmax"
echo "vo_v = $&vo"
.endc
.end

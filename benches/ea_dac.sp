ea_dac: input-referred trim of error_amp against code
.include $ROOT/design/error_amp.spice
.param code = 32
.param cal = 0
vs vdd 0 {vdd}
rs vdd vdd33 1
bt ib_tail 0 i = 1u * (273.15 + temper) / 300.15
bs ib_s2 0 i = 1u * (273.15 + temper) / 300.15
iz iz_dac 0 1u
vcal calh 0 {vdd * cal}
veq eq 0 0
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 t4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 t5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
xea vdd33 0 inp inn eo calh eq t0 t1 t2 t3 t4 t5 ib_tail ib_s2 iz_dac error_amp
* DC loop holds eo near 2.3 V: v(inn) - v(inp) is the trim plus offset
vp inp 0 0.34
efb inn 0 eo 0 0.147
.save v(eo) v(inn) v(inp)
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
alterparam code = 32
reset
op
* a string, since the next op starts a new plot
set eo_mid = "$&v(eo)"
alterparam cal = 1
reset
op
let hv = (v(inn) - v(inp)) * 1000
let lsb = (vt[63] - vt[0]) / 63
let vmid = vt[32]
let rlo = vt[0] - vt[32]
let rhi = vt[63] - vt[32]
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
let halfl = (hv - vmid) / lsb
echo "lsb_mv = $&lsb"
echo "vos_mid_mv = $&vmid"
echo "range_lo_mv = $&rlo"
echo "range_hi_mv = $&rhi"
echo "step_min_lsb = $&dmin"
echo "step_max_lsb = $&dmax"
echo "half_lsb = $&halfl"
echo "eo_mid_v = $eo_mid"
.endc
.end

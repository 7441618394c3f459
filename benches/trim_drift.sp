trim_drift: an input offset trimmed at -40 C and held to 125 C
* A threshold-like offset of +-6.6 mV at the amplifier's input does not move with temperature; the code that
* nulls it best at -40 C is held, and the residual read again at 125 C. The amplifier runs on ptat_bias,
* so the tail's and the DAC unit's drifts are both in. A DC loop holds eo near 2.3 V, so that
* v(inn) - v(inp) is the trim plus the amplifier's own offset.
.include $ROOT/design/error_amp.spice

vs vdd 0 {vdd}
rs vdd vdd33 1
* VOUT and park_h at 0: the park follower off, as while the rail regulates
xbias vdd33 0 vdd33 ib_tail ib_s2 ib_out ib_sd ib_st iz_dac vcas vcm bias_ok_h 0 0 ptat_bias
xl3 ib_out ib_out vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1
xl4 ib_sd ib_sd vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1
xl5 ib_st ib_st vdd33 vdd33 sg13_hv_pmos w=2u l=2u ng=1 m=1
vcal calh 0 0
veq eq 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
xea vdd33 0 inp inn eo calh eq t0 t1 t2 t3 t4 t5 ib_tail ib_s2 iz_dac error_amp
vp inp 0 0.34
efb inn 0 eo 0 0.147
.save v(eo) v(inn) v(inp) v(vdd)

.control
set num_threads=1
let vt = vector(64)
let c = 0
let k = 0
let vh = 0
let n = 0
let lsb_cold = 0
let change = 0
let target = vector(2)
let target[0] = 6.6
let target[1] = -6.6
let best = vector(2)
let res_cold = vector(2)
let res_hot = vector(2)

* up at 27 C, then cold by continuation
op
let vh = v(vdd)
option temp=-40
op

* trials 0 to 63: the trim at every code, cold; 64 and 65: the code that nulls each offset best, hot
while n lt 66
  if n eq 64
    while k lt 2
      let c = 0
      let best[k] = 0
      while c lt 64
        if abs(vt[c] - target[k]) lt abs(vt[best[k]] - target[k])
          let best[k] = c
        end
        let c = c + 1
      end
      let res_cold[k] = vt[best[k]] - target[k]
      let k = k + 1
    end
    option temp=125
  end
  let c = n
  if n ge 64
    let c = best[n - 64]
  end
  let b0 = vh * (c - 2 * floor(c / 2))
  let b1 = vh * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vh * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vh * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vh * (floor(c / 16) - 2 * floor(c / 32))
  let b5 = vh * (floor(c / 32) - 2 * floor(c / 64))
  alter @vt0[dc] = $&b0
  alter @vt1[dc] = $&b1
  alter @vt2[dc] = $&b2
  alter @vt3[dc] = $&b3
  alter @vt4[dc] = $&b4
  alter @vt5[dc] = $&b5
  op
  if n lt 64
    let vt[n] = 1000 * (v(inn) - v(inp))
  else
    let res_hot[n - 64] = 1000 * (v(inn) - v(inp)) - target[n - 64]
  end
  let n = n + 1
end
let lsb_cold = (vt[63] - vt[0]) / 63

let d0 = abs(res_hot[0] - res_cold[0])
let d1 = abs(res_hot[1] - res_cold[1])
let change = d0
if d1 gt change
  let change = d1
end
let code_pos = best[0]
let code_neg = best[1]
let rc0 = res_cold[0]
let rh0 = res_hot[0]
let rc1 = res_cold[1]
let rh1 = res_hot[1]
echo "lsb_cold_mv = $&lsb_cold"
echo "code_pos = $&code_pos"
echo "res_cold_pos_mv = $&rc0"
echo "res_hot_pos_mv = $&rh0"
echo "code_neg = $&code_neg"
echo "res_cold_neg_mv = $&rc1"
echo "res_hot_neg_mv = $&rh1"
echo "res_change_mv = $&change"
.endc
.end

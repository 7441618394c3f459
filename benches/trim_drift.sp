trim_drift: residual offset trimmed at -40 C and held to 125 C, in one mismatch draw
* The code is found at -40 C bit by bit on the sign of the residual, as the search does, and the nearer of
* the two codes about the null is kept, as the half-LSB unit makes the search choose; it is then held while
* the die is taken to 125 C. The residual is V(a) - V(b) in regulation at 1 mA. Each trial code is set at
* 27 C and the die then cooled, because a cold operating point does not converge from a changed code (the
* level shifters' latches flip).
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
let n = 0
let t = 0
let c = 0
let bit = 32
let r = 0
let r0 = 0
let r63 = 0
let rc = 0
let rising = 1
let v12 = 0
let res_cold = 0
let vout_cold = 0
op
let v12 = v(vdd12)

* trials 0 and 1: codes 0 and 63 for the trim's direction; 2 to 7: the six bits; 8 and 9: the code found
* and the one above it; 10: the nearer of the two, cold, then hot
while n lt 11
  if n eq 0
    let t = 0
  end
  if n eq 1
    let t = 63
  end
  if (n ge 2) & (n le 7)
    let t = c + bit
  end
  if n eq 8
    let t = c
  end
  if n eq 9
    let t = c + 1
  end
  if n eq 10
    let t = c
  end
  let l0 = v12 * (t - 2 * floor(t / 2))
  let l1 = v12 * (floor(t / 2) - 2 * floor(t / 4))
  let l2 = v12 * (floor(t / 4) - 2 * floor(t / 8))
  let l3 = v12 * (floor(t / 8) - 2 * floor(t / 16))
  let l4 = v12 * (floor(t / 16) - 2 * floor(t / 32))
  let l5 = v12 * (floor(t / 32) - 2 * floor(t / 64))
  alter @v.x1.xlev.vt0[dc] = $&l0
  alter @v.x1.xlev.vt1[dc] = $&l1
  alter @v.x1.xlev.vt2[dc] = $&l2
  alter @v.x1.xlev.vt3[dc] = $&l3
  alter @v.x1.xlev.vt4[dc] = $&l4
  alter @v.x1.xlev.vt5[dc] = $&l5
  option temp=27
  op
  option temp=-40
  op
  let r = 1000 * (v(x1.xana.xc.a) - v(x1.xana.xc.b))
  if n eq 0
    let r0 = r
  end
  if n eq 1
    let r63 = r
    let rising = r63 gt r0
  end
  if (n ge 2) & (n le 7)
    if ((rising gt 0.5) & (r le 0)) | ((rising lt 0.5) & (r ge 0))
      let c = t
    end
    let bit = bit / 2
  end
  if n eq 8
    let rc = r
    if c ge 63
      let n = 9
    end
  end
  if n eq 9
    if abs(r) lt abs(rc)
      let c = t
    end
  end
  let n = n + 1
end

let res_cold = r
let vout_cold = v(vout)
option temp=125
op
let res_hot = 1000 * (v(x1.xana.xc.a) - v(x1.xana.xc.b))
let change = abs(res_hot - res_cold)
let lsb = abs(r63 - r0) / 63
echo "code = $&c"
echo "lsb_cold_mv = $&lsb"
echo "res_cold_mv = $&res_cold"
echo "res_hot_mv = $&res_hot"
echo "res_change_mv = $&change"
echo "vout_cold_v = $&vout_cold"
echo "vout_hot_v = $&v(vout)"
.endc
.end

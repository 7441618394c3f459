trim_drift: residual offset trimmed at -40 C and held to 125 C, in one mismatch draw
* The code is the one of least residual at -40 C, as the search with its half-LSB unit finds it; it is held
* while the die is taken to 125 C. The residual is V(a) - V(b) in regulation at 1 mA. The code comes from a
* swept source, so that each step starts from the last solution: a cold operating point from nothing does
* not converge.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
Ven en 0 {vdd12}
Vcal cal 0 0
Veq eq 0 0
Vpark park 0 0

* trim levels from the swept code
Vcode code 0 32
B0 trim0 0 v = {vdd12} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
B1 trim1 0 v = {vdd12} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
B2 trim2 0 v = {vdd12} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
B3 trim3 0 v = {vdd12} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
B4 trim4 0 v = {vdd12} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
B5 trim5 0 v = {vdd12} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))

X1 vdd 0 vout vdd12 en cal eq park trim0 trim1 trim2 trim3 trim4 trim5 sign bias_ok rebos
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
let res = vector(64)
let best = 32
let c = 0

* up at 27 C, then the codes above and below mid-scale at -40 C
op
option temp=-40
dc vcode 32 63 1
let c = 32
while c lt 64
  let res[c] = 1000 * (v(x1.xc.a)[c - 32] - v(x1.xc.b)[c - 32])
  let c = c + 1
end
dc vcode 32 0 -1
let c = 0
while c lt 32
  let res[c] = 1000 * (v(x1.xc.a)[32 - c] - v(x1.xc.b)[32 - c])
  let c = c + 1
end
let c = 0
while c lt 64
  if abs(res[c]) lt abs(res[best])
    let best = c
  end
  let c = c + 1
end
let res_cold = res[best]
let lsb = abs(res[63] - res[0]) / 63

* the code held, hot
option temp=125
alter vcode dc = $&best
op
let res_hot = 1000 * (v(x1.xc.a) - v(x1.xc.b))
let change = abs(res_hot - res_cold)
echo "code = $&best"
echo "lsb_cold_mv = $&lsb"
echo "res_cold_mv = $&res_cold"
echo "res_hot_mv = $&res_hot"
echo "res_change_mv = $&change"
echo "vout_hot_v = $&v(vout)"
.endc
.end

drift: output over temperature at a fixed trim code, box method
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
let vmax = 0
let vmin = 10
let bad = 0
foreach t -40 -20 0 27 50 75 100 125
  option temp=$t
  op
  let vt = v(vout)
  echo "vout at $t C = $&vt"
  if (vt lt 1.176) | (vt gt 1.224)
    let bad = 1
  end
  if vt gt vmax
    let vmax = vt
  end
  if vt lt vmin
    let vmin = vt
  end
end
let drift = 1e6 * (vmax - vmin) / (1.2 * 165)
if bad
  echo "drift: VOUT outside 1.176 to 1.224 V at some temperature"
  let drift = 1e6
end
echo "drift_ppm = $&drift"
.endc
.end

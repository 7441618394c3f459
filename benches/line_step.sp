line_step: VOUT through a VDD33 step vdd -> vdd + 0.6 V -> vdd with 1 us edges, at 0 and at 10 mA, code 32
* The rows run it at vdd = 3.0 V, so 3.0 -> 3.6 -> 3.0 V. The operating point is taken at vdd; the step
* rises at 5 us and falls at 16 us, each level held 10 us.
* dv_mv is the largest |VOUT - V0| from the rise to the end (V0 at 4.9 us) of both runs, vout_max_v the
* highest VOUT. The run ends at vdd again: VOUT must end within 0.5 mV of V0.
.param il = 0
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 pwl(0 {vdd} 5u {vdd} 6u {vdd + 0.6} 16u {vdd + 0.6} 17u {vdd} 27u {vdd})
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 {il}
.nodeset v(vout)=1.2
.option method=gear
.save v(vout)

.control
set num_threads=1
* the figures are kept in variables: each run makes a new plot, and vectors stay in their own
set dv = 0
set vtop = 0
set bad = 0
foreach iload 0 10m
  alterparam il = $iload
  reset
  tran 5n 27u
  meas tran v0 find v(vout) at=4.9u
  meas tran vend find v(vout) at=26.9u
  let dev = abs(v(vout) - v0)
  meas tran d max dev from=5u to=27u
  meas tran vmax max v(vout) from=5u to=27u
  if (v0 lt 1.176) | (v0 gt 1.224)
    echo "line_step: VOUT outside 1.176 to 1.224 V before the step at $iload A"
    set bad = 1
  end
  if abs(vend - v0) gt 0.5e-3
    echo "line_step: VOUT did not return to V0 at $iload A"
    set bad = 1
  end
  let dmv = 1000 * d
  echo "line_step at $iload A: dev $&dmv mV, highest $&vmax V"
  if d gt $dv
    set dv = "$&d"
  end
  if vmax gt $vtop
    set vtop = "$&vmax"
  end
end
let dv_mv = 1000 * $dv
let vout_max_v = $vtop
if $bad gt 0
  let dv_mv = 1000
  let vout_max_v = 10
end
echo "dv_mv = $&dv_mv"
echo "vout_max_v = $&vout_max_v"
.endc
.end

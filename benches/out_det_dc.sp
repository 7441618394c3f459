out_det_dc: what the output stage's detectors do to VOUT at rest, at 0, 1 and 10 mA, code 32
* Each load is solved twice: with the stage as drawn, then with the detectors' bias source MQ and their two
* output mirrors MPO and MNO scaled to 1e-6 of their size (every detector device then carries about
* nothing), which is the stage without the detectors at DC. dvout_mv is the largest |VOUT(with) -
* VOUT(without)| of the three loads; i_det_ua is the detectors' own supply current at zero load.
.param il = 0
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
Il vout 0 {il}
.nodeset v(vout)=1.2

.control
set num_threads=1
* the figures are kept in variables: each op makes a new plot, and vectors stay in their own
set worst = 0
set idet = 0
set bad = 0
foreach iload 0 1m 10m
  alterparam il = $iload
  reset
  op
  let vw = v(vout)
  let iw = -i(vsup)
  set vw = "$&vw"
  set iw = "$&iw"
  alter @n.x1.xana.xc.xout.xmq.nsg13_hv_pmos[mult] = 1e-6
  alter @n.x1.xana.xc.xout.xmpo.nsg13_hv_pmos[mult] = 1e-6
  alter @n.x1.xana.xc.xout.xmno.nsg13_hv_nmos[mult] = 1e-6
  op
  let vn = v(vout)
  let d = 1000 * ($vw - vn)
  let di = 1e6 * ($iw + i(vsup))
  echo "out_det_dc at $iload A: VOUT $vw V with the detectors, $&vn V without, $&d mV; their current $&di uA"
  if ($vw lt 1.176) | ($vw gt 1.224)
    echo "out_det_dc: VOUT outside 1.176 to 1.224 V at $iload A"
    set bad = 1
  end
  if abs(d) gt $worst
    let dd = abs(d)
    set worst = "$&dd"
  end
  if $iload eq 0
    set idet = "$&di"
  end
end
let dvout_mv = $worst
let i_det_ua = $idet
if $bad gt 0
  let dvout_mv = 1000
end
echo "dvout_mv = $&dvout_mv"
echo "i_det_ua = $&i_det_ua"
.endc
.end

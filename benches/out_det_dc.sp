out_det_dc: what the output stage's detectors do to VOUT at rest, at 0, 1 and 10 mA, code 32
* Each load is solved twice: with the stage as drawn, then with the detectors' two output mirrors MPO and
* MNO scaled to 1e-6 of their size, so that nothing of the detectors reaches vg: the stage without the
* detectors at DC. (Scaling their bias source MQ as well left the replica's nodes without a current, and
* the sweep at slow_cold then ended 10 mV off at 10 mA.) dvout_mv is the largest |VOUT(with) -
* VOUT(without)| of the three loads; i_det_ua is the supply current of the two mirrors' path at zero load
* (the chain and the replica draw about 1.25 uA more).
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
Il vout 0 dc 0
.nodeset v(vout)=1.2

.control
set num_threads=1
* each configuration is one DC sweep of the load, 0 to 10 mA in 1 mA steps, so that every load starts
* from the solution of the one before (an operating point solved afresh at 1 mA failed at slow_cold)
dc il 0 10m 1m
let vw = v(vout)
let iw = -i(vsup)
let vw0 = vw[0]
let vw1 = vw[1]
let vw10 = vw[10]
let iw0 = iw[0]
set vw0 = "$&vw0"
set vw1 = "$&vw1"
set vw10 = "$&vw10"
set iw0 = "$&iw0"
alter @n.x1.xana.xc.xout.xmpo.nsg13_hv_pmos[mult] = 1e-6
alter @n.x1.xana.xc.xout.xmno.nsg13_hv_nmos[mult] = 1e-6
dc il 0 10m 1m
let vn = v(vout)
let in = -i(vsup)
let vn0 = vn[0]
let vn1 = vn[1]
let vn10 = vn[10]
let d0 = 1000 * ($vw0 - vn0)
let d1 = 1000 * ($vw1 - vn1)
let d10 = 1000 * ($vw10 - vn10)
let i_det_ua = 1e6 * ($iw0 - in[0])
echo "out_det_dc at 0 A: VOUT $vw0 V with the detectors, $&vn0 V without, $&d0 mV"
echo "out_det_dc at 1 mA: VOUT $vw1 V with the detectors, $&vn1 V without, $&d1 mV"
echo "out_det_dc at 10 mA: VOUT $vw10 V with the detectors, $&vn10 V without, $&d10 mV"
let dvout_mv = max(max(abs(d0), abs(d1)), abs(d10))
let vlo = min(min($vw0, $vw1), $vw10)
let vhi = max(max($vw0, $vw1), $vw10)
if (vlo lt 1.176) | (vhi gt 1.224)
  echo "out_det_dc: VOUT outside 1.176 to 1.224 V with the detectors"
  let dvout_mv = 1000
end
echo "dvout_mv = $&dvout_mv"
echo "i_det_ua = $&i_det_ua"
.endc
.end

iq: supply currents with no load after calibration, from a transient
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc

.option method=gear
.save v(vout) v(done) v(vdd12) i(vsup) i(v12)
.tran 100n 110u

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
meas tran t_done when done_share=0.5 rise=1
meas tran vout_v find v(vout) at=109u
let i33 = -i(vsup)
let i12 = -i(v12)
meas tran i33_avg avg i33 from=95u to=109u
meas tran i12_avg avg i12 from=95u to=109u
let iq_ua = 1e6 * i33_avg
let iq12_ua = 1e6 * i12_avg
if t_done gt 95u
  echo "iq: done was not raised before the current was taken"
  let iq_ua = 1e6
end
echo "iq_ua = $&iq_ua"
echo "iq12_ua = $&iq12_ua"
.endc
.end

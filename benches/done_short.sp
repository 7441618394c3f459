done_short: power-up with VOUT shorted to VSS through 10 ohm, to show what DONE reports
* VDD33 ramps in 10 us and EN rises at 1 us, as in rail, with the short in place from the start: the
* search runs (its inputs are on vcm, away from the core), DONE rises, and VOUT stays at the current limit.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/cosim.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
.include $ROOT/benches/pins.inc
Rsh vout 0 10

* the short's zero-current start stalls an npn13G2 as in the overload bench
.option method=gear rshunt=1e10
.save v(vout) v(done) v(en) v(vdd12)
.tran 100n 200u

.control
set num_threads=1
run
let done_share = v(done) / v(vdd12)
let en_share = v(en) / v(vdd12)
meas tran t_en when en_share=0.5 rise=1
meas tran t_done when done_share=0.5 rise=1
let t_done_us = 1e6 * (t_done - t_en)
meas tran vout_done_v find v(vout) at=195u
let i_short_ma = 100 * vout_done_v
echo "t_done_us = $&t_done_us"
echo "vout_done_v = $&vout_done_v"
echo "i_short_ma = $&i_short_ma"
.endc
.end

overload: VOUT shorted to VSS through 10 ohm for 20 us while regulating at 1 mA, then released
* The short goes in through an hv nmos switch whose gate ramps in 100 ns, at 3 us on and at 23 us off.
* Release is taken at 23 us, where the switch's gate starts to fall; the run ends 15 us later.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
* the 1 mA load needs 0.1 V of headroom, as a chip's load does
Bl vout 0 i = 1m * min(max(v(vout), 0) / 0.1, 1)

* short: 10 ohm and a switch of about 1 ohm
Rsh vout nsh 10
XMsh nsh gsh 0 0 sg13_hv_nmos w=400u l=0.45u ng=20 m=1
Vsh gsh 0 pwl(0 0 3u 0 3.1u {vdd} 23u {vdd} 23.1u 0)

.nodeset v(vout)=1.2
* rshunt: without it the run stops with 'timestep too small' at an npn13G2 soon after the short begins;
* 1e12 and 1e11 still stopped there with gear; trap and 1e10 run at tt and slow_cold, and move vout_v by 0.3 mV.
* With the limit's VGS/R reference, 5 ns steps stopped there again (tt), and 2 ns steps (slow_hot): steps of 1 ns at most.
* 1e9 moved vout_v by 3 mV and the limit by 1.2 mA (slow_cold): not used.
.option method=trap rshunt=1e10
.save v(vout) v(nsh) v(x1.xana.vg) v(x1.xana.xc.eo) v(x1.xana.xc.xout.lim) v(x1.xana.xc.a) v(x1.xana.xc.b) v(x1.xana.xc.xamp.o1) v(x1.xana.xc.xamp.o2) v(vdd)

.control
set num_threads=1
tran 5n 38u 0 1n
meas tran vout_v find v(vout) at=2.9u
meas tran vsh_end find v(vout) at=22.9u
meas tran vn_end find v(nsh) at=22.9u
let i_lim_ma = 1000 * (vsh_end - vn_end) / 10
echo "i_lim_ma = $&i_lim_ma"
meas tran vout_peak_v max v(vout) from=23u to=38u
meas tran vg_peak_v max v(x1.xana.vg) from=23u to=38u
meas tran vend find v(vout) at=37.9u

* recovery: VOUT back inside 1% of its value before the short, for good
let lo = 0.99 * vout_v
let hi = 1.01 * vout_v
meas tran t_lo when v(vout)=lo cross=last from=23u to=38u
let t_rec = t_lo
if vout_peak_v gt hi
  meas tran t_hi when v(vout)=hi cross=last from=23u to=38u
  if t_hi gt t_rec
    let t_rec = t_hi
  end
end
let t_rec_us = 1e6 * (t_rec - 23u)
if (vend lt lo) | (vend gt hi)
  echo "overload: VOUT not back within 1% at 38 us"
  let t_rec_us = 1000
end
echo "t_rec_us = $&t_rec_us"
if (vout_v lt 1.176) | (vout_v gt 1.224)
  echo "overload: VOUT outside 1.176 to 1.224 V before the short"
  let vout_peak_v = 10
  echo "vout_peak_v = $&vout_peak_v"
end
.endc
.end

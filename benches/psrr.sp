psrr: rejection of the 3.3 V rail at 1 mA load
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code=32
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
if (vout_v lt 1.176) | (vout_v gt 1.224)
  echo "psrr: VOUT outside 1.176 to 1.224 V, rejection not measured"
  echo "psrr_dc_db = 0"
  echo "psrr_100k_db = 0"
  quit 0
end
ac dec 20 1 10meg
let rej = -db(v(vout))
meas ac psrr_dc_db find rej at=10
meas ac psrr_100k_db find rej at=100k
* the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rej
.endc
.end

vout_temp: output against temperature at a fixed trim code, for the datasheet
* The code is held as by the logic after a search (fixed.inc); make datasheet runs it at codes 32,
* 48 and 63 (--at code=32,48,63). Operating points from -40 to 125 C in 15 C steps, as in drift. Writes
* vout_temp.dat (temperature, VOUT) in the run folder. Below code 32 (trim5 low: codes 0, 8, 16, 20, 24
* tried at tt) the operating point at -40 C fails every stepping method; the transient operating point
* that ngspice falls back to had not ended when stopped after about 10 minutes.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code={code}
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
let vt = vector(12)
let k = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
  let vt[k] = v(vout)
  let k = k + 1
end

* spread over temperature
let spread = 1000 * (vecmax(vt) - vecmin(vt))
echo "spread_mv = $&spread"

* the curve for the datasheet
setplot new
let temp_c = -40 + 15 * vector(12)
let vout = const.vt
setscale temp_c
set wr_singlescale
set wr_vecnames
wrdata vout_temp.dat vout
.endc
.end

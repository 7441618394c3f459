vout_temp: output against temperature at three fixed trim codes, for the datasheet
* The code is held as by the logic after a search (fixed.inc); 16 and 48 are half the trim range either
* side of mid-scale. Writes vout_temp.dat (temperature, VOUT at each code) in the run folder.
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

.param code=16
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 rebos_fixed code={code}
CL vout 0 50p
Il vout 0 1m
.nodeset v(vout)=1.2

.control
set num_threads=1
let vall = vector(36)
let j = 0
let i = 0
let n = 0

* codes 16, 32, 48; -40 to 125 C in 15 C steps, swept out from 20 and 35 C. After reset, an operating
* point from scratch at -40 C failed every stepping method (npn13G2 self-heating); a sweep starts each
* point from its neighbour.
foreach c 16 32 48
  alterparam code=$c
  reset
  dc temp 20 -40 -15
  let i = 0
  while i lt 5
    let n = 12 * j + 4 - i
    let vall[n] = v(vout)[i]
    let i = i + 1
  end
  dc temp 35 125 15
  let i = 0
  while i lt 7
    let n = 12 * j + 5 + i
    let vall[n] = v(vout)[i]
    let i = i + 1
  end
  let j = j + 1
end

* the curve for the datasheet
setplot new
let temp_c = -40 + 15 * vector(12)
let vout_16 = const.vall[0,11]
let vout_32 = const.vall[12,23]
let vout_48 = const.vall[24,35]
setscale temp_c
set wr_singlescale
set wr_vecnames
wrdata vout_temp.dat vout_16 vout_32 vout_48

* spread over temperature at each code
let d16 = 1000 * (vecmax(vout_16) - vecmin(vout_16))
let d32 = 1000 * (vecmax(vout_32) - vecmin(vout_32))
let d48 = 1000 * (vecmax(vout_48) - vecmin(vout_48))
echo "spread16_mv = $&d16"
echo "spread32_mv = $&d32"
echo "spread48_mv = $&d48"
.endc
.end

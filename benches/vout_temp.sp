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
let temps = vector(12)
let v16 = vector(12)
let v32 = vector(12)
let v48 = vector(12)
let k = 0
let j = 0

* codes 16, 32, 48; -40 to 125 C in 15 C steps
foreach c 16 32 48
  alterparam code=$c
  reset
  let k = 0
  foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
    option temp=$t
    op
    let vt = v(vout)
    let temps[k] = $t
    if j eq 0
      let v16[k] = vt
    end
    if j eq 1
      let v32[k] = vt
    end
    if j eq 2
      let v48[k] = vt
    end
    let k = k + 1
  end
  let j = j + 1
end

* spread over temperature at each code
let d16 = 1000 * (vecmax(v16) - vecmin(v16))
let d32 = 1000 * (vecmax(v32) - vecmin(v32))
let d48 = 1000 * (vecmax(v48) - vecmin(v48))
echo "spread16_mv = $&d16"
echo "spread32_mv = $&d32"
echo "spread48_mv = $&d48"

* the curve for the datasheet
setplot new
let temp_c = const.temps
let vout_16 = const.v16
let vout_32 = const.v32
let vout_48 = const.v48
setscale temp_c
set wr_singlescale
set wr_vecnames
wrdata vout_temp.dat vout_16 vout_32 vout_48
.endc
.end

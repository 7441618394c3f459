bg_core_model: the core's figures for the model, the loop closed by an ideal amplifier
* As bg_core_alone (vcas from a source, start switch off, 1 uA from ib_st, 1 mA load), with a set a - b
* (dab) to read the offset gain G, a raised supply (dvdd) to read its DC rejection, and the corner's
* process at -40, 27 and 125 C for the temperature law of VBE1 and for VOUT against a - b out to +-10 mV,
* the span of the trim.
.param dab = 0
.param dvdd = 0
Vsup vdd 0 pwl(0 0 5u {vdd + dvdd})
Vcas vcas 0 pwl(0 0 5u 2.0)
Vst st_en 0 0
Ist ib_st 0 1u
Vramp ramp 0 pwl(0 0 5u 0 15u 1)
* the set offset steps in at 20 us, once the loop runs: applied from the start, -1 mV holds it at zero
Vstep step 0 pwl(0 0 20u 0 21u 1)
X1 vdd 0 vout a b vcas st_en ib_st bg_core
* smooth and bounded, 0 to 3.3 V; balance at a - b = dab
Bamp vout 0 v = v(ramp)*1.65*(1 + tanh(1e5*(v(b) - v(a) + dab*v(step)) - 0.2819))
Il vout 0 1m
.option method=gear rshunt=1e12
.tran 10n 40u
.save v(vout) v(a) v(b) v(x1.vb) v(step)

.control
set num_threads=1
* at the corner's temperature
run
meas tran v0 find v(vout) at=40u
meas tran vb0 find v(x1.vb) at=40u
meas tran a0 find v(a) at=40u
echo "vout_v = $&v0"
echo "vbg_v = $&vb0"
echo "a_v = $&a0"
* values kept between runs as strings of 6 digits: in uV above 1.2 V, not to lose resolution
let v0u = (v0 - 1.2) * 1e6
set v0s = "$&v0u"
* offset gain: a - b = +-1 mV
alterparam dab = 1m
reset
run
meas tran v_pos find v(vout) at=40u
let vpu = (v_pos - 1.2) * 1e6
set vps = "$&vpu"
alterparam dab = -1m
reset
run
meas tran v_neg find v(vout) at=40u
let g_ab = ($vps - (v_neg - 1.2) * 1e6) * 1e-6 / 2m
echo "g_ab = $&g_ab"
* supply: 100 mV higher
alterparam dab = 0
alterparam dvdd = 0.1
reset
run
meas tran v_sup find v(vout) at=40u
let psr_dc = ((v_sup - 1.2) * 1e6 - $v0s) * 1e-6 / 0.1
echo "psr_dc = $&psr_dc"
alterparam dvdd = 0
reset
* At -40, 27 and 125 C: VBE1 = vb - a, a, VBG and the tap at a - b = 0, then VOUT's move for a - b = -10,
* -5, 5 and 10 mV (dv_cold_m10_mv ...), the offset gain's curvature; option temp after reset, since reset
* restores the deck's temperature
set v = _v
foreach t -40 27 125
  if $t = -40
    set k = _cold
  end
  if $t = 27
    set k = _room
  end
  if $t = 125
    set k = _hot
  end
  alterparam dab = 0
  reset
  option temp=$t
  tran 10n 40u
  meas tran vbt find v(x1.vb) at=40u
  meas tran ae find v(a) at=40u
  meas tran vot find v(vout) at=40u
  let vbe = vbt - ae
  * names put together from parts: ngspice reads $k_v as one variable
  echo "vbe1$k$v = $&vbe"
  echo "a$k$v = $&ae"
  echo "vbg$k$v = $&vbt"
  echo "vout$k$v = $&vot"
  let vou = (vot - 1.2) * 1e6
  set vos = "$&vou"
  foreach d -10 -5 5 10
    if $d = -10
      set n = _m10_mv
      alterparam dab = -10m
    end
    if $d = -5
      set n = _m5_mv
      alterparam dab = -5m
    end
    if $d = 5
      set n = _p5_mv
      alterparam dab = 5m
    end
    if $d = 10
      set n = _p10_mv
      alterparam dab = 10m
    end
    reset
    option temp=$t
    tran 10n 40u
    meas tran vod find v(vout) at=40u
    let dv = ((vod - 1.2) * 1e6 - $vos) * 1e-3
    echo "dv$k$n = $&dv"
  end
end
.endc
.end

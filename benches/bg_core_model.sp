bg_core_model: the core's figures for the model, the loop closed by an ideal amplifier
* As bg_core_alone (vcas from a source, start switch off, 1 uA from ib_st, 1 mA load), with a set a - b
* (dab) to read the offset gain G, a raised supply (dvdd) to read its DC rejection, and the corner's
* process at -40, 27 and 125 C for the temperature law of VBE1.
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
* VBE1 = vb - a, a and the tap at -40, 27 and 125 C; option temp then tran, since reset restores the deck's temperature
option temp=-40
tran 10n 40u
meas tran vb_cold find v(x1.vb) at=40u
meas tran a_cold find v(a) at=40u
meas tran vout_cold find v(vout) at=40u
let vbe = vb_cold - a_cold
echo "vbe1_cold_v = $&vbe"
echo "a_cold_v = $&a_cold"
echo "vbg_cold_v = $&vb_cold"
echo "vout_cold_v = $&vout_cold"
option temp=27
tran 10n 40u
meas tran vb_room find v(x1.vb) at=40u
meas tran a_room find v(a) at=40u
meas tran vout_room find v(vout) at=40u
let vbe = vb_room - a_room
echo "vbe1_room_v = $&vbe"
echo "a_room_v = $&a_room"
echo "vbg_room_v = $&vb_room"
echo "vout_room_v = $&vout_room"
option temp=125
tran 10n 40u
meas tran vb_hot find v(x1.vb) at=40u
meas tran a_hot find v(a) at=40u
meas tran vout_hot find v(vout) at=40u
let vbe = vb_hot - a_hot
echo "vbe1_hot_v = $&vbe"
echo "a_hot_v = $&a_hot"
echo "vbg_hot_v = $&vb_hot"
echo "vout_hot_v = $&vout_hot"
.endc
.end

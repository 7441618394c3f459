out_stage_dc: the output stage's DC figures for the model, the gate driven by an ideal loop
* ib_out sunk by a PTAT 1 uA as ptat_bias sinks it. An ideal amplifier (bounded 0 to 3.3 V, settled in a
* transient) sets vg so that VOUT = 1.2 V at the load il; prints vg - VOUT and the current drawn from vg at
* 0, 1 and 10 mA. Then vg is fed
* from VDD33 through 100 kOhm, as a stage 2 wound up high, and VOUT is shorted by 10 Ohm: the current limit.
.param il = 1m
.param rsh = 1e9
.param fbon = 1
Vsup vdd 0 pwl(0 0 5u {vdd})
bib ib_out 0 i = 1u * (273.15 + temper) / 300.15
Vramp ramp 0 pwl(0 0 5u 0 15u 1)
X1 vdd 0 vg vout ib_out st_en out_stage
Bvg vgi 0 v = v(ramp)*1.65*(1 + tanh(200*(1.2 - v(vout))))
Rvg vgi vgm {1 + 1e12 * (1 - fbon)}
* the current that the stage draws from its gate node (the class-AB bias, and what the load-step detectors'
* two mirrors leave uncancelled)
Vivg vgm vg 0
Rpu vdd vg {1e12 * fbon + 100k}
Il vout 0 {il}
Rsh vout 0 {rsh}
CL vout 0 50p
.option method=gear rshunt=1e12
.tran 10n 40u
.save v(vout) v(vg) i(vivg)

.control
set num_threads=1
alterparam il = 0
reset
run
meas tran g0 find v(vg) at=40u
meas tran ivg0 find i(vivg) at=40u
meas tran o0 find v(vout) at=40u
let vgs0 = g0 - o0
echo "vgs_0m_v = $&vgs0"
let ivg0u = ivg0 * 1e6
echo "ivg_0m_ua = $&ivg0u"
alterparam il = 1m
reset
run
meas tran g1 find v(vg) at=40u
meas tran ivg1 find i(vivg) at=40u
meas tran o1 find v(vout) at=40u
let vgs1 = g1 - o1
echo "vgs_1m_v = $&vgs1"
let ivg1u = ivg1 * 1e6
echo "ivg_1m_ua = $&ivg1u"
alterparam il = 10m
reset
run
meas tran g10 find v(vg) at=40u
meas tran ivg10 find i(vivg) at=40u
meas tran o10 find v(vout) at=40u
let vgs10 = g10 - o10
echo "vgs_10m_v = $&vgs10"
let ivg10u = ivg10 * 1e6
echo "ivg_10m_ua = $&ivg10u"
alterparam il = 0
alterparam fbon = 0
alterparam rsh = 10
reset
run
meas tran vsh find v(vout) at=40u
let ilim = vsh / 10 * 1000
echo "i_lim_ma = $&ilim"
.endc
.end

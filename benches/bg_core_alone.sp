bg_core alone: output and bandgap voltage with the loop closed by an ideal amplifier
* The amplifier drives VOUT so that a = b (gain about 1.5e5, 1.2 V at a = b); vcas from a source as the
* bias gives it, start switch off (st_en low), 1 uA drawn from ib_st as the bias draws it, 1 mA load at VOUT.
* Supply first, then the amplifier, ramp up in a transient: an operating point solved at once fails at
* -40 C on the extracted cell (NaN in the first iteration). Without rshunt the schematic's transient
* stalls at slow_hot ('timestep too small' at a Q1 unit).
Vsup vdd 0 pwl(0 0 5u {vdd})
Vcas vcas 0 pwl(0 0 5u 2.0)
Vst st_en 0 0
Ist ib_st 0 1u
Vramp ramp 0 pwl(0 0 5u 0 15u 1)
X1 vdd 0 vout a b vcas st_en ib_st bg_core
* smooth and bounded, 0 to 3.3 V
Bamp vout 0 v = v(ramp)*1.65*(1 + tanh(1e5*(v(b) - v(a)) - 0.2819))
Il vout 0 1m
.option method=gear rshunt=1e12
.tran 10n 35u
.save v(vout) v(a) v(b) v(x1.vb)

.control
set num_threads=1
run
meas tran m_vout find v(vout) at=35u
meas tran m_vbg find v(x1.vb) at=35u
meas tran m_a find v(a) at=35u
meas tran m_b find v(b) at=35u
meas tran m_vout30 find v(vout) at=30u
let tap = (m_vout - m_vbg) / m_vbg
let ab = 1e6 * (m_a - m_b)
let settle = 1e6 * abs(m_vout - m_vout30)
echo "vout_v = $&m_vout"
echo "vbg_v = $&m_vbg"
echo "tap_ratio = $&tap"
echo "ab_uv = $&ab"
echo "settle_uv = $&settle"
.endc
.end

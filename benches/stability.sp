stability: loop gain of the regulator at the follower gate (Tian probe)
.include $ROOT/design/error_amp.spice
.include $ROOT/design/rebos.spice
.include $ROOT/benches/fixed.inc

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
V12 vdd12 0 {vdd12}
X1 vdd 0 vout vdd12 vg vgo rebos_core_fixed code=32
* Tian probe: voltage in series between the amplifier's output and the follower's gate, current into vg
Vtian vg vgo dc 0 ac 0
CL vout 0 50p
Il vout 0 {iload}
Itian 0 vg dc 0 ac 0
.nodeset v(vout)=1.2
* 100 pS a node: at slow_cold the extracted core's shorted dummy npn13G2 leave the operating point singular
* (10 pS sufficed until the leaves were redrawn and the netlist order changed; at slow_cold pm moved under 0.1 deg against 10 pS)
.option rshunt=1e10

.control
set num_threads=1
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
if (vout_v lt 1.176) | (vout_v gt 1.224)
  echo "stability: VOUT outside 1.176 to 1.224 V, no loop to measure"
  echo "pm_deg = 0"
  quit 0
end
alter @vtian[acmag] = 1
alter @itian[acmag] = 0
ac dec 40 100 1g
let vx1 = v(vg)
let ii1 = i(vtian)
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 100 1g
let vx2 = v(vg)
let ii2 = i(vtian)
let vx1 = ac1.vx1
let ii1 = ac1.ii1
wrdata loopgain.dat vx1 ii1 vx2 ii2
.endc
.end

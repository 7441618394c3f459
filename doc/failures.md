# Design failures

Each failure met while the first cut was built, with its cause and its fix. Figures come from
development runs (`signoff sim signoff/rebos.toml BENCH --corner C`, or the same on a block's own bench)
on the schematic netlists of the time, in the bench and corner named, except where a CI run is named.

## Output kick at release (vout_peak_v 1.36 to 1.56 V)
The first whole-circuit runs peaked at 1.39 V (ideal logic levels) and 1.56 V (rail, with the logic) when the
parks opened. While eo was held at VSS, the start current left the first stage unbalanced, so the Miller
capacitor wound up and eo jumped by about 2 V within 100 ns of release. Fix: the logic holds eq high while
the parks are closed outside CAL, so stage 1 is balanced when they open. The base tap was also made four
times stiffer (4.8 to 19 uA), which speeds up the 144 bases on the tap node. The peak with ideal levels fell
to 1.21 V.

## Load step against the release kick
With Cc at 0.18 pF the 10 to 1 mA release of the load step overshot by 104.4 mV at tt and 105.7 mV at
slow_cold (loadstep, 100 mV limit). Cutting Cc to 0.12 pF brought the step to 88.4, 91.3 and 92.1 mV
(tt, slow_cold, fast_hot), but the faster amplifier slewed the follower gate at about 20 V/us after
release, and the CI run of commit 64bb802 showed vout_peak_v of 1.49 V (tt), 1.48 V (slow_cold) and
1.32 V (fast_hot) in rail. The cause of the kick was the core's lag: with 144 bases on the tap and low
currents in the emitter followers during the rise, a - b still read -145 mV when VOUT was only 75 mV
below its target.

Attempts, all on the schematic, loadstep dv_mv and the release peak of a bench with ideal logic levels
(which starts VOUT at -0.47 V and so reads high):
1. A 1.35 pF capacitor from the follower gate to the class-AB sink gate, Cc 0.18 pF: 105.9 mV at tt.
2. A 1.35 pF speed-up capacitor across RTT, Cc 0.18 pF: 87.0 mV at tt but 109.0 mV at fast_hot; peak 1.203 V.
3. A 4 pF speed-up capacitor, Cc 0.12 pF: 89.0 mV at fast_hot, peak 1.34 V.
4. The 1.35 pF speed-up capacitor and a follower of 1500 um, Cc 0.18 pF: 98.8 mV at fast_hot.
5. A 4 pF speed-up capacitor, a follower of 1500 um, Cc 0.15 pF: 84.4, 85.8 and 89.5 mV (tt, slow_cold,
   fast_hot), phase margin 73 to 92 degrees, peak 1.24 V. This is the design now.

## Net names that differ only in case
ngspice folds case, so the tap resistors Rt and Rb of bg_core collided with RA and RB ("device already
exists"). Renamed RTT and RTB. The same folding joined the pin EN and an internal net en of the
co-simulation harness, so the kit buffer fought the bench and the logic never started. Its internal nets
are now en_o, cal_o, eq_o and park_o.

## VOUT detector that never cut the start current
Two stacked hv nmos thresholds put the trip point at 1.39 V (tt) and 1.62 V (slow_cold), above the 1.20 V
output, so the 0.2 uA start current would have stayed on and shifted VOUT. One long device (1u/10u) on a
0.125 uA load trips at 0.73 V (tt), 0.83 V (slow_cold) and 0.60 V (fast_hot).

## Current limit below its window
With a 2 uA reference the limit acted at 12.8 mA (tt) and 11.0 mA (slow_cold), inside the 10 mA operating
range. A 3.5 uA reference (MLR 7u/2u) gives 24.0, 20.8 and 26.6 mA at 1.0 V output (tt, slow_cold,
fast_hot), inside the 15 to 40 mA window.
When the follower grew to 1500 um its 2 um replica was left as it was, so the ratio became 1/750 and the
limit moved to 36.0, 31.2 and 39.9 mA, at the edge of the window. The replica is now 3 um (1/500 again):
23.4, 20.0 and 26.2 mA (a development bench at 1.0 V output, after the CI run of 330a7d2).

## Trim LSB twice too large
The DAC unit was sized for a weak-inversion gm1 of about 80 uS. The input pair, with its bulk on VDD33, sits
in moderate inversion, where gm1 is 43 uS, so the LSB came out at 0.64 mV. A two-step division of the
zero-TC reference (8, then 18) gives 0.33 mV.

## Amplifier unity-gain frequency too low
With the second-stage nmos in strong inversion, its pole sat near 20 MHz and Cc had to be 0.39 pF, leaving
16.8 MHz. A wider stage-2 nmos and load at the same current density, Cc 0.18 pF and Rz 31 kohm give
25 to 26 MHz into 2 pF.

## Weak class-AB pull-up
A plain copy of the first-stage current drove the pull-up mirror, which then reached only twice its idle
current. Subtracting 3 uA (from ib_s2) from that copy lets it reach 2.6 times idle: 79 uA at tt and 62 uA at
slow_cold with stage 1 fully switched. For a small error the pull-up is still near its idle 30 uA.

## sign_det over its current budget
Drain-induced barrier lowering raised the second stage's current and sign_det drew 4.08 uA at tt. Its second
load is now 0.5 uA, and it draws 3.6 uA at most.

## bias_ok high on a dead rail
The first bias_ok comparator took its reference from the vcas stack, which needs about 2.3 V, so at low
VDD33 the reference collapsed and bias_ok read high at 1.45 V (fast_hot). A separate reference,
VBE + I*R9, stays valid down to about 1.3 V. Below roughly 1.15 V (tt), 1.47 V (slow_cold) and 0.65 V
(fast_hot), with pA currents in the core, bias_ok_h still follows VDD33; this is open (see the README).

## Zero-TC current that drifted
The CTAT share of iz_dac fell only about 1700 ppm/K, because the copying nmos's VGS shrinks as its current
falls when hot, and iz moved -4 % / +5.8 % over temperature. Rebalanced to about 0.35 uA PTAT and 0.65 uA
CTAT with a wider copying nmos: within +-0.4 %.

## Bias outputs that moved with the pin voltage
Plain 4u/4u sinks moved 2.8 % over pin voltages from 1.5 to 2.8 V. Cascodes on every sink, and one in the
reference branch, bring this to 0.18 %.

## lvl_up flag drawing 0.25 uA
The VDD12-absent flag's pull-up was four 10 um pmos gated by VDD12, which VDD33 - VDD12 still turns on
hard. Two diodes in the stack and a weak pmos that latches the flag bring it to 40 nA at fast_hot.

## lvl_down switching at a threshold, not mid-rail
The first lvl_down switched where its hv nmos turned on (about 1 V), so its delay from 50 % was negative
(-212 ns with 1 us edges). An hv inverter pair with a mid-rail threshold now drives both pull-downs.

## Offset bench with VDD33 up at time zero
With VDD33 at 3.3 V in the operating point, gmin and source stepping both failed ("timestep too small").
The bench now ramps VDD33 in 1 us and raises EN at 2 us.

## Start-up load that held VOUT below ground
The start-up benches loaded VOUT with an ideal 1 mA sink from time zero, which pulled the parked output to
about -0.45 V through the follower's junctions before release: no load on a chip does that. Every bench
that starts the rail from 0 V now loads it with a current that needs 0.1 V of headroom (a B-source scaled
by min(VOUT/0.1 V, 1)). With it, the lowest VOUT before release in the rail bench is -1.0 mV at tt
(`signoff sim signoff/rebos.toml rail --corner tt`, schematic).

## B-source pwl that ran on past its last point
The first headroom-limited load used a B-source `pwl(time, ...)` ending at the 10 mA step. Unlike a
current source's PWL, the B-source function extrapolates its last segment, so the load grew past 1 A and the
rail read 1.4 mV at 174 us (`rail`, tt, schematic). The last point is now held to 1 s in every such load.

## bias_ok high on a slow VDD33 ramp
On a 1 ms VDD33 ramp with EN already high, DONE rose at 185.5 us, with VDD33 at 0.61 V and VOUT dead
(`rail_ramp`, tt, schematic). Below about 1.15 V the bias_ok comparator cannot pull its output low, so
its high level is VDD33 itself; lvl_down's latch had nothing that held it low there. Its pull-up pmos lost
its hold as soon as VDD33 passed a threshold, and the set transistor then leaked the latch over. The
changes: a thick-gate pmos on VDD33 holds the output low while VDD33 is absent; the set transistor's gate
is fed through a follower, so that it takes about two thresholds of VDD33; an inverter on that gate holds
the reset side while it is low; and a weak sink empties that gate when VDD33 collapses (without it,
bias_ok stayed high through a dip of VDD33 to 0 V, `dip` at tt, because nothing discharged the gate). The
shifter now sets, with its input tied to a VDD33 ramping over 1 ms, at 1.42 V (tt), 1.60 V (slow_cold),
1.19 V (fast_hot) and 1.37 V (slow_hot) of VDD33 (`lvl_down_ramp`, schematic), with delays of 1.1 to
5.0 ns (`lvl_down`, schematic). On the 1 ms ramp DONE then rose at 893.5 us with VDD33 at 2.95 V and
code 32 (`rail_ramp`, tt, schematic, before the weak sink was added). A first try with a diode under the
set transistor left the latch's low node a threshold above ground, and it never set at slow_cold.

## Restart after DONE
The first logic parked VOUT and reset the trim to mid-scale whenever bias_ok fell, even after DONE, so a
VDD33 dip on a running rail dropped VOUT for a whole new 80 us sequence and could end at another code
(32, then 33 after a dip to 0 V at slow_cold, `dip`, schematic). The logic now holds the code after DONE;
DONE is the held flag and the synchronised bias_ok, and comes back WAIT_SETTLE cycles after bias_ok does.

## Rail stalled at slow_cold on the extracted core
With bg_core extracted, the rail bench at slow_cold did not finish within signoff's 30 minute limit; the
extracted netlist keeps the 52 shorted dummy npn13G2 of the array's ring, at zero current and -40 C, where
npn13G2's self-heating node stalls the solver. With `rshunt=1e12` in the configuration's options the same
run took 6.2 minutes (`signoff sim signoff/rebos.toml rail --corner slow_cold`, both leaves extracted).

## Load step over its limit at slow_hot
At ss, 3.0 V and 125 C the load step was 112.7 mV (`loadstep`, slow_hot, schematic). The follower's VGS step
hot is near its weak-inversion limit, so a larger follower helped little. A detector on VOUT (a capacitor
into a small nmos mirror that pulls the follower gate down while VOUT rises) catches the release edge:
89.0 mV with a 40 times mirror, 75.7 mV with the final 80 times mirror (slow_hot, ea_input extracted).

## Overshoot when a short on VOUT is removed
With 10 ohm on VOUT for 20 us and a 100 ns release, VOUT ran from 0.39 V to 1.74 V in about 40 ns
(`overload`, tt, schematic): the limit current charged 50 pF while the follower's gate rode up with VOUT
through its gate capacitance. The VOUT rise detector brought the peak to 1.389 V (0.5 pF), 1.340 V (1 pF),
1.293 V (2.4 pF) and 1.263 V (4.7 pF) at tt, but after the short the first-stage output o2 sat at 0.14 V
and took 0.3 to 0.4 us to come back once a = b, and the detector's gate spent the first 0.8 V of the
release below ground. A larger capacitor alone, or a wider mirror on half the bias, made it worse; a clamp
that held the detector near threshold met the peak but stretched recovery to 15.5 us. An anti-windup clamp
that holds o2 within about 0.4 V below o1 while stage 1 is saturated gives 1.224 to 1.230 V at the four
corners (ea_input extracted).

## Current limit outside its window
The limit compared the replica against a PTAT current, and the replica's own limit rises with temperature,
so it spread from 12.8 mA (slow_cold) to 41.4 mA (fast_hot). A reference of 0.3 uA PTAT plus a VGS/R
current, which falls with temperature and rises in slow silicon, gives 20.2 to 32.7 mA (`overload`, four
corners, ea_input extracted).

## Overload bench stopped at a ptat_bias npn13G2
A short ramped in by an hv nmos switch stopped with 'timestep too small' at an npn13G2 of ptat_bias about
40 ns after the short began, with gear and rshunt 1e12, at tt and slow_cold. trap integration with a step
limit of 1 ns runs at all four corners.

## ea_input's own DAC bench that did not converge
An unbounded ideal loop (1e6 to 1e8 V/A) round ea_input drove inn volts outside the pair's range: no
operating point at tt and slow_cold, and an LSB of 1785 mV hot. The loop is now bounded to +-50 mV (tanh)
with a gain of about 430, so the step reads about 0.2 % low.

## First DRC of ea_input
pSD spacing of 0.26 um between the pair's fingers and 0.30 um between switch rows broke pSD.b; the kit deck
also checks LU.a (P+ in an NWell within 20 um of an ntap), and the DAC's middle columns were 37 um from the
side ntaps. The finger pitch became 3.4 um, an ntap1 column splits the array symmetrically, and the ntaps
were lengthened to cover their via pads (M1.b, M1.d).

## Probes lost on the extracted amplifier
ea_ac read the pair's gm from @n.xea.xin.xm1, a device that the extracted netlist no longer has (the pair is
drawn as fingers). It now reads the pair through ea_gain's mirror (gm plus gmb, 56.35 uS at tt).

## bg_core layout
- pSD drawn over the whole npn array passed DRC, but Magic then found no npn13G2 at all. pSD now covers only
  the bands between unit rows.
- The Metal5 drop to MC2's source stopped 0.3 um short; LVS found c2 open.
- MS2's P+ was 28 um from the only ntap (LU.a in the kit deck): a second ntap1.
- Units of RA, RB and R1 joined by metal add each unit's end resistance (about 35 ohm an end at 1 um), so
  RA/R1 fell and VOUT dropped 3.7 mV at tt. The schematic now splits each resistor into the drawn units,
  and R1's halves are 12.84 um instead of 12.94 um: VOUT of bg_core alone is 1.2014, 1.2065, 1.1920 and
  1.2081 V (tt, slow_cold, fast_hot, slow_hot, schematic) and the same within 0.1 mV extracted.
- bg_core's own bench did not find an operating point at slow_cold on the extracted cell, and stalled at
  slow_hot on the schematic; it now ramps the supply and then the ideal amplifier, with rshunt 1e12.
In the first CI run with both leaves extracted, the stability bench's operating point at slow_cold and
10 mA was still singular at the dummies' internal nodes with rshunt 1e12; with 1e11 it converges (phase
margin 94.9 degrees, `signoff sim signoff/rebos.toml stability --corner slow_cold --at iload=10m`). The same
run found the planted Miller fault's patch stale after ea_gain gained its anti-windup clamp; the patch was
made again against the current schematic.

## The planted Miller fault stopped tripping
The planted fault that draws the Miller capacitor's output plate to VSS in ea_gain turned phase_margin
from pass to fail on the first circuit, but not after the out_stage rise detector and the ea_gain
anti-windup clamp went in (CI of 642bbcf: phase_margin met under the fault). The likely cause, read from
the circuit and not isolated by a run of its own: tied to VSS, the
0.15 pF with RZ loads stage 1's output o2 and compensates the loop there as a dominant pole, so the
loop stays stable. It stays in as a listed miss (`rebos:faults:miller_to_ground` in signoff/pending).
The Miller fault that trips is the capacitor drawn 1 um by 1 um in place of 10 um by 10 um
(tests/faults/miller_cap_size.patch): phase margin 19.0 degrees at tt, 0.1 mA (`signoff sim
signoff/rebos.toml stability --corner tt` on a patched schematic copy) and 18.5 degrees at slow_cold,
0.1 mA (the fault's run in `signoff run signoff/rebos.toml --only faults`, extracted core). A switch
S_cc driven by cal_h in place of cal_hb also tripped (7.9 degrees at tt) and was not chosen.

The regulator's phase margin under the fault stays at 56.9 degrees at tt (crossover 8.1 MHz against
2.1 MHz), but the amplifier's own phase margin at 20 dB of closed-loop gain (ea_ac's pm20_deg, 2 pF on eo)
falls from 72.0, 75.2, 67.1 and 75.4 degrees (tt, slow_cold, fast_hot, slow_hot) to 6.2, 7.4, 4.8 and
8.6 degrees (`signoff sim signoff/rebos.toml ea_ac --corner C` on 6128b0c, nominal and on a patched copy,
ea_input extracted). The row ea_pm (at least 45 degrees at every corner) now holds that figure, and the
fault names it; the listed miss is gone.

## Calibration logic: bench and flow
Met while the logic's bench around the model and its OpenROAD flow were built (runs of `signoff sim
signoff/rebos.toml flow --corner tt` and `logic`, and `make gates`):
- The flow's slack at the slow corner read -100.3 ns: the 100 ns `set_max_delay` on the asynchronous
  inputs counted their 200 ns input delay as well. The SDC now gives en, bias_ok and sign an input delay
  of 0 and keeps the 100 ns bound.
- The bench counted 75,895 unknown outputs while every output was known: Icarus's `$isunknown` returned 1
  on a known concatenation. The bench now tests whether the reduction XOR of the outputs is `1'bx`.
- The gate-level run did not compile: Icarus cannot compile `ifnone` on edge-sensitive paths in the kit's
  cell models. It runs with `-gno-specify` (zero delay); the flow's timer judges the delays.
- Icarus has no `@(x iff ...)`: the bench waits with `wait (x === level)`.

## Schematics redrawn
When the six typed-out leaves were redrawn as circuits, an input pin of ea_gain (eq_h) was placed without
its wire to ME's gate; the gate became `net1`, xschem exited with 10 and make deleted the netlist. The
comparison of the sorted netlists against the old ones found it. The two planted Miller faults were made
again against the redrawn ea_gain; each still changes the netlist as before (`XCC cm eo ... w=1u l=1u`
and `XCC cm VSS ...`).

## VOUT against temperature below code 32 (datasheet bench, not solved)
benches/vout_temp.sp (`signoff sim signoff/rebos.toml vout_temp --corner tt --at code=...`, bg_core and
ea_input extracted) finds VOUT from -40 to 125 C at codes 32 and 48. At codes 16, 20 and 24 the operating
point at -40 C failed dynamic gmin stepping, true gmin stepping and source stepping, with a singular
matrix at a shorted dummy npn13G2 of the extracted core, and the transient operating point that ngspice
then falls back on had not ended after about 10 minutes. rshunt 1e11 and 1e10, `alterparam` with `reset`,
and a nested sweep that walks the code down from 32 did not help (after `alterparam` and `reset` even the
-40 C point of code 32 failed, which drift, run without `reset`, never meets). Whether this is only
convergence or another solution of the circuit is not known. Later, codes 0, 8 and 16 again gave no
point after about 5 minutes at tt, while codes 40, 56 and 63 ran through (`signoff sim -j 5
signoff/rebos.toml vout_temp --corner tt --at code=0,8,16,40,56,63`); the datasheet shows codes 32, 48
and 63, the middle and the upper half of the trim, and none below the middle.

## The real-number model
Met while the model, its characterisation and its command bench were built (runs of `signoff sim` on the
block benches and on `model` at each corner, bg_core and ea_input extracted):
- bg_core_model read a loop gain G of 606: an offset applied from t = 0 held the ideal-amplifier loop at
  VOUT = 0. The offset now steps in at 20 us.
- VBE1 came out the same at 27 and 125 C: ngspice's `reset` restores the deck's temperature, so
  `option temp` followed by `reset` ran at the corner's. The bench sets the temperature, then runs `tran`.
- A `meas` read 0: the result names vp, vm and vs collide with ngspice functions (`vm()` is a
  magnitude). Renamed.
- eo_mid_v printed empty: a `let` vector is lost when the next `op` opens a new plot; kept as a string.
- The core's supply rejection read 3e-5 V/V: `$&` keeps six digits, so that was rounding. Values are
  carried in uV above 1.2 V; the figure is about 1e-15 V/V.
- Icarus 13 does not bind a string parameter passed from a parent's parameter, fails a string `case` at
  run time, and asserts on string parameters of different lengths. The model picks its corner's
  parameters at time 0 by a run-time compare, and its harness takes the corner as a define.
- `make model TEMP=...` broke iverilog, which takes TEMP as its temporary folder: the variable is TEMP_C.
- The command bench found neither the kit's buffer nor the logic: the buffer is listed in its `cell`, and
  the script fills `$ROOT` in its copies of the included benches.
- With RA/R1 constant over temperature the model at slow_hot taken to -40 C came out 11.5 mV above
  slow_cold: the effective ratio rises 3 % from -40 to 125 C. The ratios are quadratic in temperature.
- The model read 0.3 to 1.0 mV high (err_mv 0.55, 0.32, 1.02, 0.84 mV): out_stage draws 4.5 uA from vg,
  which shifts the amplifier's offset in regulation by about -45 uV, and the search runs with vg parked,
  so calibration cannot see it. With that term (R_EO I_VG) err_mv fell to 0.06, 0.01, 0.20, 0.004 mV.
- A model run failed after its 5-minute transistor run because the model was edited meanwhile and no
  longer matched the parameter file: the model is not to be edited during a model run.

## bias_ok held low in one mismatch sample of ten
In the CI run of 3d016a5 mismatch sample 4 of the offset bench never regulated, at every corner: DONE never
rose, VOUT stayed at 0 V and the sample gave no value, so vos_residual failed. The six redrawn leaves list
their devices in another order, which gives each device another draw of the fixed seed, so this run drew
a new set of samples; the previous set (CI of d4b09db) had no such sample. The rerun of that sample at tt
with more nodes saved showed the bias running (vcm 0.314 V) but bias_ok low: the current comparator of
ptat_bias read "bias not reached" with vb - va = 9.6 mV, inside the offset of its 2 um by 2 um hv pmos
pair and 1 um by 4 um nmos mirror at 0.1 uA of tail. Fix: both comparators (current and VDD33) now have
8 um by 4 um pairs and 4 um by 8 um mirrors, eight times the area. The same sample then calibrated and
regulated at tt (VOUT 1.2007 V, residual 0.165 mV, the deck of that run with ptat_bias's sizes changed);
bias_start at slow_cold went from 1.20 to 1.38 us and the VDD33 thresholds of the ptat_bias_ok bench at
slow_cold from 2.714/2.665 V to 2.718/2.661 V (`signoff sim`). The ptat_bias_ok bench stops at tt
('timestep too small' at an npn13G2) with the old sizes as well as the new; it is judged by no row.

## Stability at slow_cold after the redraw
The same run (3d016a5) lost both stability runs at slow_cold: the operating point failed gmin and source
stepping at the extracted core's shorted dummy npn13G2, with rshunt 1e11 in the deck, where d4b09db,
whose netlists hold the same devices in another order, had converged. With rshunt 1e10 in the stability
deck both converge: phase margin 91.3 and 95.0 degrees at 0.1 and 10 mA (`signoff sim
signoff/rebos.toml stability --corner slow_cold --at iload=100u,10m`), against 91.3 and 94.9 in the CI
of d4b09db; the same command with 1e11 again gave no value.
In the CI run of 1fc3962 the stability run at slow_cold and 10 mA found its operating point only by
ngspice's transient fallback (signoff notes that a node may then float or be unsettled); it gave VOUT
1.2068 V and a phase margin of 94.7 degrees, against 94.9 in the CI of d4b09db. The CI run of ad65e3a
again needed the fallback there and gave 94.7 degrees. Not solved.

## The model bench timed out under the planted R1 fault
In the CI run of a743991 the planted fault bg_core_r1_long (R1 drawn 3 % long) gave the model row no value
at slow_hot: the transistors' run of the model bench had not ended after 30 minutes, where the same run on
the nominal layout takes about 6 minutes, so the fault's check failed and the run ended SIGNOFF FAIL. The
same deck, rerun alone here, crawled through the supply ramp: its first 4 us took 107 s and its first
8 us 241 s, against 17 s for the first 4 us on the nominal layout. The extracted bg_core holds 36 nets that only capacitance holds, the
bodies of its rppd strips (net names at the strips' origins), tied to ground by 1e15 ohm, and the
configuration's rshunt of 1e12 left them ill-conditioned. Fix: the model deck sets rshunt 1e11 (the first
8 us then took 50 s). 1e10 was faster still (38 s) but moved VOUT by up to 0.37 mV (err_mv 0.38 mV at
slow_cold), and was not kept. With 1e11 (`signoff sim signoff/rebos.toml model --corner C`, one git worktree
for each corner and one for each corner with the fault's patch applied): err_mv 0.029, 0.048, 0.183, 0.031 mV
on the nominal layout (tt, slow_cold, fast_hot, slow_hot), and 13.97, 10.67, 18.98, 18.91 mV with the fault,
whose run at slow_hot took about 8.5 minutes.

## The model away from code 32
The model row ran the model only at the code that calibration chose (32 at every corner) and at the
corner's own temperature and supply, where the code, temperature and supply terms are zero; against the
datasheet bench the model was 3.21 mV high at code 63, -40 C (tt) and 5.33 mV at slow_hot. A first
fixed-code bench (model_check) gave codes / temperatures 4.35 / 5.23 mV at tt, 3.83 / 2.69 at slow_cold and
2.17 / 2.24 at slow_hot with the deck at rshunt 1e11, and 2.59 / 3.48, 5.27 / 1.04 and 6.00 / 6.68 mV at
tt, slow_cold and fast_hot with the configuration's 1e12 (the second set from the model rerun against the
stored transistor logs). Three causes, each found by a block bench:
- The bend per code is not the DAC's. In ea_dac (tt) each of the 63 steps lies within 0.25 % of their
  mean, and the two halves of the range give 0.33281 and 0.33277 mV a code. The core's VOUT flattens as
  a - b grows, because an offset moves both emitter currents in proportion to (a - b)/a: driven with a - b
  at 0, +-5 and +-10 mV (bg_core_model), the core alone predicts the whole IP's move from code 32 to code 0
  within 0.03 mV (-117.13 against -117.16 mV). Fix: the core law VOUT = (1 + Rt/Rb) VBG + G a PHI((a - b)/a)
  with a quartic PHI, fitted at -40, 27 and 125 C, and G quadratic in temperature.
- The trim step from ideal 1 uA sources (ea_dac) is off from the step with ptat_bias by -0.3, -2.7, +3.3
  and -2.3 % (tt, slow_cold, fast_hot, slow_hot). Fix: ea_lsb_temp runs the amplifier fed by ptat_bias.
- rshunt ties every internal gate node to ground too: at 1e11 the 96 gates on the DAC's 125 nA reference
  line draw about 2.5 nA more and the trim step rises 1.5 % (ea_dac at tt, 0.3378 against 0.3328 mV).
  Fix: model_check keeps the configuration's 1e12 (code 32 does not see it, so the row model is unmoved).
With these, model_codes, model_temps and model_supply are at most 0.42 mV at every corner (sim runs of
model_check on the circuit before the output stage's fall detector).

## Operating points away from code 32
At code 0 the rail held off is a true DC solution of the nominal circuit: the start current puts 8.5 mV
across RB, less than the 10.7 mV that code 0 asks of a - b when there is no offset to cancel. Operating
points at codes 8 and 16 failed at 27 C as well (tt), and a DC sweep of the code let a level shifter flip
like a latch and fell back to the rail-off solution. Fix in model_check: the operating point at code 32,
then the code stepped in a transient, 15 us a code, each checked to have moved at most 100 uV in its last
3 us (43 uV at worst). A die that calibrates to code 0 carries the offset that code 0 cancels, so its
start current sees a - b near zero as at code 32; this is reasoning from the circuit, not a run.

## Stale model parameters
The stored ptat_bias_en parameters predated the enlarged bias_ok comparators (their thresholds had moved
about 5 mV); `make characterise` rewrote them. tests/rebos_model_tb.sv then failed once at slow_cold,
because it ran the corner's parameters at 27 C and 3.3 V, where the residual it checks takes a supply term;
it now runs each corner at its own temperature and supply.

## Load steps from and to zero load
The output stage idles on its class-AB current alone (about 90 uA in the follower), so a step from zero
load finds the follower nearly off and a step to zero load leaves its gate charged.
benches/load_step_zero.sp (0 to 10 mA and back, 100 ns edges, 50 pF, code 32, settled at zero load first)
gave falls of 140.5, 146.0, 145.5 and 176.8 mV and rises of 96.1, 91.0, 108.0 and 119.4 mV at tt,
slow_cold, fast_hot and slow_hot (CI of bd4d81c), against 100 mV. 10 mA into 50 pF moves VOUT 0.2 V a
nanosecond, so the whole dip is over within about 20 ns of the edge's start (a run at tt with the load
current and the capacitor's current probed): no loop of a few MHz takes part, only what moves vg inside
those nanoseconds. At tt vg even fell 37 mV with VOUT through the follower's gate-source capacitance.
- Earlier, on copies of out_stage that never entered the product: a VOUT-fall detector, the twin of the
  rise detector (4.7 pF from VOUT into a diode-biased pmos mirror that sourced into vg), with the rise
  detector's sink made stronger, met the row on its bench at every corner on one set of sizes, but held
  VOUT at 1.136 to 1.157 V after DONE in the rail bench at tt (the two detectors' standing currents into
  and out of vg did not cancel), and on later sizes the rail bench at slow_hot stalled in the VDD33 ramp
  with a NaN in an npn13G2's temperature function.
- The mended stage (schematic out_stage, extracted core): one capacitor
  from VOUT into the joined sources of an nmos (MF) and a pmos (MR) whose gates a replica stack biases,
  so that one current flows through both at rest; MF feeds a pmos mirror into vg, MR an nmos mirror out
  of vg, both of the same ratio, so their standing currents cancel by construction and the node dx is
  referred to VSS. First sizes (136 nA in the chain, 1:40 mirrors of L = 1 um): 130.8 mV down and 108.9 mV
  up at tt (load_step_zero), the mirrors' gate nodes too slow for the 20 ns that matter. The sizes after
  it were compared on a quick deck (a copy of the signoff run folder, the load stepped 0 -> 10 -> 0 mA at
  5 and 8 us, 4.7 pF); in those copies a slip of the copying script also resized ptat_bias's enable switch
  XMPD (0.5/0.5 um to 2/0.45 um), a pmos that is off once EN is high; the signoff runs of the final sizes
  did not have it. 1:10 mirrors of L = 0.45 um at
  0.5 uA: 75.4 / 86.8 mV (tt); at 1 uA: 61.5 / 77.6 mV (tt) and 80.7 / 89.9 mV (slow_hot). The same at
  L = 1 um: 103.8 / 101.0 mV (slow_hot). 1:20 at 0.5 uA: 89.2 / 79.6 mV (slow_hot).
- A slip on the way: the chain's source node was first named x, the net that the class-AB shift already
  uses, and the chain's 1 uA ran into the shift (out_det_dc: VOUT 3.0 mV high at tt). Renamed dx.
- Without a cascode the nmos mirror's output sat at vg (1.9 to 2.2 V) against its diode's 0.5 V, and the
  detectors moved VOUT by 0.51 mV at 10 mA (fast_hot and slow_hot; out_det_dc, which solves each load
  with the detectors and with their bias and mirrors scaled to nothing); against the 0.5 mV that the stage
  may move. A cascode with its gate at the replica's middle node y held the offset to 0.16 mV but slowed
  the rise by 7 mV (slow_hot), because its source left MNO little headroom on large sinks; with its gate at
  vbn the offset is at most 0.22 mV and the rise 2 mV slower.
- The overload release then peaked at 1.2772 V at slow_hot and 1.2704 V at fast_hot with 9.4 pF (overload,
  row overload_peak, at most 1.26 V): after the short VOUT rises at about 0.3 V/us behind the amplifier's
  wound-up output, and the old 1:80 rise detector had pulled about 128 uA out of vg on that ramp. The
  capacitor sets the pull: 4.7, 9.4, 14 and 18.8 pF gave 1.3100, 1.2772, 1.2613 and 1.2519 V at slow_hot
  (copies of the overload run folder). 18.8 pF is kept. A 1:20 mirror at 0.5 uA, tried for a stronger
  pull at the same standing current, made the overload run at slow_hot crawl at 2 ns steps through the
  short; it was stopped after 12 minutes and not looked into.
- iq then read 179.8 uA at tt (at most 180): the detectors draw 11.2 uA, and the old rise detector's 4.8
  uA sink had stood in for part of the amplifier's own pull-down, so nothing of it came back. The class-AB
  shift's bias MB4 from 1 to 0.8 uA (L 2 to 2.5 um) lowered the follower's idle current and the replica
  went to a quarter of the chain's width and current: iq 166.5 uA (sim of iq at tt), the detectors 10.9 uA
  (out_det_dc). The lower idle cost the quick deck 1.7 mV of fall at tt and 2.8 mV at slow_hot.

## A looser truncation error with the logic in the deck
ngspice cuts trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, and in the benches with
the calibration logic those are only the bridges and d_cosim. `set xtrtol=7` keeps the default: one offset
run at tt took 445 s against 651 s (a copy of a `signoff sim` run folder, extracted bg_core and ea_input,
same options otherwise, runs side by side on a loaded machine) and gave the same residual to the tenth of
a uV. It was tried for every bench of the whole IP and dropped: with it,
rail_ramp stopped with 'timestep too small' at an npn13G2 at the release on the 1 ms ramp at tt (ptat_bias's
Q2A, 885.8 us) and slow_cold (a core unit, 967.9 us), dip stopped at slow_cold and fast_hot, and rail stopped
at three cold crossings of the corners (ff and ss at 3.0 V, -40 C, passives bcs; sf at -40 C). The same
rail_ramp at tt with trtol 1 and everything else alike ran to the end (DONE at 894.5 us, VOUT 1.2011 V).
Fix: not used; the benches keep ngspice's trtol of 1.

## A faster bench clock saves nothing
The cost of a whole-IP run follows the clock's edges, not the simulated time: each edge is a breakpoint
of the clock source, after which ngspice takes about 20 short steps, so a run with a steady clock takes
about 39 steps a microsecond where 10 would do. The offset bench at 2 MHz (86 us) took 344 and 359 s for
its two samples at tt against 316 and 327 s at 1 MHz (149 us; both with trtol 7), with the same residuals (0.189695 against
0.189745 mV). The clock stays at 1 MHz. A clock from a behavioural source with smooth edges, which sets no
breakpoints, took more steps, not fewer (3220 against 2321 in the first 30 us, both with trtol 7), because the truncation
error then resolves each edge; without the pin's 10 fF it took 1419, but the logic would then see each
edge up to one step late, and the bench keeps the pin load.

## The core's bench without an operating point at cold crossings
`make crossings`: the bg_core bench (the whole IP in regulation, an operating point at the corner's
temperature, then at -40 and 125 C) found no first operating point at fs, 3.3 V, -40 C, and at ss, 3.6 V,
-40 C, passives bcs: gmin and source stepping failed, and at ss the transient fallback had not ended after
an hour, so the run was stopped. At fs the next operating point, at the same -40 C, converged (VBG 1.0369
V), so the bench printed no VBG and no TC there. The rail bench, which starts the IP from zero, is the
crossings' test of the whole IP at both corners (the crossings table in doc/design_review.rst). Not
mended: no row reads this bench, and its operating point, not the core, is what failed.

## The detectors' DC bench without an operating point at slow_cold
In the CI run of a4f7a77, out_det_dc at slow_cold gave no figure: it solved each load afresh (alterparam
and reset), and the operating point at 1 mA failed gmin and source stepping and then the transient
fallback ('timestep too small'). A first mend, one DC sweep of the load a configuration, ended 10.09 mV
off at 10 mA without the detectors, because scaling their bias source MQ to nothing as well left the
replica's nodes with no current. Fix: one DC sweep 0 to 10 mA a configuration, so that each load starts
from the one before, and only the two output mirrors scaled for the stage without the detectors: 0.117,
0.065, 0.187 and 0.222 mV at tt, slow_cold, fast_hot and slow_hot (sim of out_det_dc on a4f7a77's
circuit); at slow_cold every operating point came by dynamic gmin stepping.

## A VDD33 step through the detectors (line_step)
CI run of a4f7a77: line_step (VDD33 3.0 -> 3.6 -> 3.0 V, 1 us edges, 0 and 10 mA) 29.99, 50.30, 22.99 and
40.16 mV at tt, slow_cold, fast_hot and slow_hot, against at most 50 mV. On copies of that run's folder at
slow_cold (10 mA figure): 16.98 mV with the detectors' output mirrors scaled to nothing, 23.53 mV with
their capacitor at 9.4 pF in place of 18.8 pF, 50.76 mV with the class-AB bias back at 1 uA, 46.00 mV with
the replica back at full size. The rise side's pmos MR and its replica MRP have their bodies on VDD33, so
the rest level of dx and y follows VDD33 through the body effect, and the capacitor turns that slew into
a current that the mirrors multiply by ten: a supply step read as a VOUT edge, through the body instead of
a diode. With both bodies on their sources the same copy gave 17.89 mV at 0 mA (49.17 mV as drawn), which
bears the reading out. But on the quick load-step deck the same change gave 59.1 / 76.4 mV at tt and
80.4 / 93.2 mV at slow_hot (fall / rise) against 61.0 / 68.1 and 81.9 / 81.1 mV: the rest level of dx
drops, and with it vbn, the gate of the nmos mirror's cascode, which starves the sink on a large rise.
The cascode four times wider (40 um) gave back only 2 mV of it (91.7 mV at slow_hot), and MRD 2 um long
raised vbp by only 40 mV, which points away from the cascode: with the well on its source the pmos loses
the body's steeper subthreshold slope, and a 70 mV rise of dx multiplies its current less.

Fix: both wells on vbn, a node that the replica refers to VSS and that stays about one nmos Vgs above dx.
The wells stay reverse-biased by that much, which keeps the slope, and nothing in the stack follows VDD33.
On copies of the runs: line_step 17.31 mV at slow_cold; load_step_zero 65.4 mV at tt and 82.3 mV at
slow_hot (68.1 and 82.7 mV before). `signoff sim` on the mended cell: line_step 16.42, 17.31, 14.80 and
17.60 mV (tt, slow_cold, fast_hot, slow_hot), out_det_offset 0.037, 0.055, 0.022 and 0.172 mV. The
supply rejection at DC fell with it, from 76.6 to 79.6 dB to 71.3 to 74.2 dB (CI runs of a4f7a77 and
89fd81f), still well above the 50 dB of psrr_dc; what couples VDD33 in through vbn was not traced.

## The Miller-size fault no longer seen by the phase margin
The planted fault miller_cap_size (the Miller capacitor drawn 1 um by 1 um) turned phase_margin from pass
to fail before the load-step detectors. In the CI run of a4f7a77 the regulator's phase margin with the
fault was 77.9 to 91.3 degrees (0.1 and 10 mA, four corners), higher than the 68.0 to 84.0 degrees
without it, so the fault's check failed. The detectors close a local loop from VOUT to the follower gate
that the Tian probe measures inside the plant. The amplifier's own margin sees it: with the fault, ea_pm
(the amplifier alone at 20 dB of closed-loop gain, 2 pF on eo) is -2.72, -2.64, -2.95 and -1.82 degrees at
tt, slow_cold, fast_hot and slow_hot against at least 45 (`signoff sim signoff/rebos.toml ea_ac` on a copy
with the patch applied), so the fault is now aimed at ea_pm, whose bench is an AC run of the amplifier
alone in place of the whole regulator's stability run.

## model_codes stopped at slow_cold after the detectors' wells moved
In the CI run of f7e8927, which put the rise side's wells on vbn, model_codes' transistor run at slow_cold
stopped at 16.003 us with 'timestep too small' at XQ2a, an npn13G2 of ptat_bias, as the trim buffers
switched from code 0 to 8; the row had no value at that corner, so it and both planted faults aimed at it
failed. On copies of that run: with trim edges of 100 ns in place of 10 ns it stopped at 16.03 us, with
KLU and with itl4 = 100 at 16.003 us, and with the 52 dummy npn13G2 of the extracted core taken out as
well, so neither the edge nor the dummies are the cause. With ptat_bias's npn13G2 self-heating off the run
finished, and so it did with the largest step at 20 ns in place of the 100 ns that `tran 100n` implies
(codes 0, 8, 56, 63 at -110.004, -79.826, 89.100 and 112.873 mV from 1.2 V; 82 s in place of about 40).

Fix: the bench keeps the largest step at 20 ns. The kit's self-heating stays on.

## Two statements of the documents that would mislead a user
README gave the core's offset gain as about eight and the datasheet as about 6.5. The characterisation of
the extracted core (bench bg_core_model, the model's G_AB in model/rebos_params.svh) gives dVOUT/d(a - b) =
10.596, 10.599, 10.597 and 10.623 at tt, slow_cold, fast_hot and slow_hot, and the datasheet's curve of
VOUT against temperature agrees (code 48 sits 56 mV above code 32). A user sizing the error of an
uncalibrated start (SKIP) from 6.5 would have found it a third too small. Both now say about 10.6.
Neither document said that EN must be low while VDD12 comes up. rebos_cal has no power-on reset: only EN
low resets its flops, so an EN that is high as VDD12 rises lets the logic start from the flops' power-up
states, which can end in DONE with a stray code and no search. The EN rows of both pin tables and the
datasheet's list of what to know before use now say so. No circuit or logic changed.

## The model bench lost its logic in a clone whose path has capitals
In a CI run made in a clone at /tmp/ci_A (a trial of a later change, on a branch), the model row had no
value at any corner: the transistors' run never left reset ("DONE was low when the loads were read"),
because ngspice lowercases a model's string parameters and the d_cosim image, named by its absolute path,
became /tmp/ci_a/..., which does not exist ("Unable to open input file"). signoff's own decks name the
image by a link in the run folder and were not hit. Fix: benches/model_bench.py links the image into its
run folder under a lowercase name and names it relative to the folder. In the CI run of 68d9fee, made in
a clone at /tmp/ci_C, the model row gave 0.033, 0.029, 0.155 and 0.007 mV (tt, slow_cold, fast_hot,
slow_hot).

## The core's collector-emitter voltage above 1.6 V while VOUT is parked and at release
The specification asks for sg13_hv cascodes that keep every collector-emitter voltage far below the 1.6 V
breakdown. vcas came from the bias stack alone and stood at about 2.36 V in every state, so while VOUT was
parked (bases and emitters at 0 V, cascodes nearly off) the collectors rose to vcas less a threshold:
1.64, 1.52, 1.77 and 1.73 V parked, DC, and up to 1.81, 1.75, 1.84 and 1.80 V over a power-up, the largest
1 to 4 us after the parks opened (tt, slow_cold, fast_hot, slow_hot; schematic with the extracted core, on
the circuit of 68d9fee). No bench read it: the note on bg_core's schematic spoke of the regulating state.

Attempts, on development branches that did not land:
1. vcas taken from VOUT, by an nmos diode and then by a pmos follower whose gate is VOUT in every state:
   low VCE, but some whole-IP operating point at slow_cold lost convergence in each variant (out_det_dc,
   stability at 10 mA, line_step, psrr); in regulation the follower sat near its own turn-off.
2. A park follower MPF (source and well on vcas, drain to VSS, gate on VOUT while parked, on VDD33 once
   open): stealing MP4's current starved vx and vcm while parked, and the search trimmed VOUT to 1.313 V
   at slow_cold. With the drain on vx that was mended, but the follower let go at once on release and
   1 pF from vcas to VOUT held VCE only to 1.31 to 1.51 V.
3. The same with 4 pF from vcas to VOUT and MPF 4 um by 8 um: VCE at most 1.33 V (CI run of faa2284), but
   the capacitor hung on the stack's top node, which MP4's 0.5 uA charges before vx comes up: bias_start
   12.4, 22.1, 6.4 and 14.3 us against at most 20 (0.43 to 1.38 before). In the same run out_det_offset
   found no operating point at slow_cold and overload took the transient fallback there.

Fix: the capacitor leaves the stack. MPF (source and well on vcas, drain on vx) keeps the park follower of
attempt 3, but its gate fg is a node of its own: MNG ties it to VOUT while parked; from release CBS (1 pF,
fg to VOUT) carries it up with VOUT, and MPR, a 60 nA copy of the bias current, ramps it on top until the
follower is off and fg rests at VDD33. In regulation the stack and vcas are as before, and in the DC
problem fg stands at VDD33 whatever VOUT does. In the CI run of c1d9177 (schematic with the extracted
core; tt, slow_cold, fast_hot, slow_hot): vce_park 0.656, 0.516, 0.757 and 0.677 V; rail's largest VCE
0.922, 1.029, 0.839 and 0.824 V; over the offset bench's two enables from zero, worst of 10 samples,
1.328, 1.338, 1.282 and 1.077 V, the largest in the slow rise of VOUT after the calibrating enable, while
the npn13G2 are barely on and the collectors sit near vcas; bias_start 0.43 and 1.38 us at tt and
slow_cold, as before; every other row within a few tenths of its unit of before, but for the mismatch
rows, whose ten samples are new draws (doc/datasheet.md, "Characteristics"). Outside CI
(benches/long.toml, slow_cold): 1.026 V on a 1 ms ramp and 1.042 V through two dips to 2.5 V at 10 mA,
code 32 held.

The first CI run of this circuit (6f20712) failed one item: vce_park at fast_hot found no operating
point (gmin and source stepping and the transient fallback all failed), although it had converged in
development runs whose netlist held the same four devices in another order. With KLU, as the benches with
the logic use it, all four corners converge by gmin stepping and give the same figures.

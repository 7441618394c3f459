# REBOS datasheet

Capacitor-less 1.20 V supply for IHP SG13G2, 0 to 10 mA, self-calibrating.

REBOS makes a 1.20 V rail for a quiet analog island from the 3.3 V pad rail, with no external capacitor: it
regulates into the 50 pF that the island itself puts on its supply. Its bandgap core is the regulator's
feedback network: two groups of npn13G2 emitter followers (16 and 128 units) with their bases on a tap of
VOUT set VOUT = VBG (1 + Rt/Rb). An error amplifier holds the core's two emitter nodes equal and drives an
nmos follower that sources the load. The amplifier's input offset, which the core multiplies about 10.6 times
into VOUT (dVOUT/d(a - b) = 10.60 to 10.62 at the four corners: bench bg_core_model on the extracted
core, the model's G_AB in model/rebos_params.svh), is measured and nulled at every enable: with its inputs
shorted the amplifier serves as its own comparator, and a 6-bit successive-approximation search sets a
current trim. The search runs in a small logic block (rebos_cal) on the chip's 1.2 V core supply, clocked
at 1 MHz. DONE tells the chip when the rail is ready.

What the designer must know before use:
- The rail is ready about 77 us after EN rises (DONE high). Before DONE the output is parked low, and a load
  on VOUT must draw no current from a rail near 0 V (a resistor, or a current source that needs some 0.1 V).
- VOUT is set by the core; the trim removes the amplifier's offset only. The core's own npn mismatch, which
  the trim cannot see, spreads VOUT by a few mV about its nominal (row vout_mismatch below).
- The trim code is kept until EN falls. A VDD33 dip below 2.7 V after DONE parks the output for the dip and
  about 19 us after it, with DONE low, and brings it back with the same code and no new search.
- With VDD12 absent, or with EN low, the output stays below 0.1 V while VDD33 rises (row supply_order).
- Hold EN low until VDD12 is up. The logic has no power-on reset, so an EN that is high as VDD12 rises can
  give DONE with a stray code and no search: the trim flops keep whatever state they took at power-up, and
  a code at an end of the range leaves VOUT about 107 mV off its trimmed level while DONE is high (code 63
  against code 32, bench vout_temp at tt, curve "VOUT against temperature" below).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD33 | supply | 3.0 to 3.6 V | pad rail; feeds every analog block and the load current |
| VSS | supply | 0 V | ground and substrate |
| VOUT | output | 1.20 V | regulated output, 0 to 10 mA, 50 pF on chip, no external capacitor |
| VDD12 | supply | 1.08 to 1.32 V | chip core supply: the calibration logic and the level shifters |
| EN | input | VDD12 | high enables; low resets the logic, turns the bias off and parks the output. Hold EN low until VDD12 is up: the logic has no power-on reset, so an EN that is high as VDD12 rises can give DONE with a stray code and no search |
| CLK | input | VDD12 | 1 MHz clock of the calibration |
| SKIP | input | VDD12 | high: no search, the trim stays at mid-scale code 32 (test and fast start) |
| DONE | output | VDD12 | high once the search has run and the loop has settled for 16 cycles after release; low while bias_ok is low; reports the calibration, not a good output (see "Operating sequence and timing") |

Inside, the analog top `rebos` (SPICE, design/rebos.spice) has the ports `VDD33 VSS VOUT VDD12 en cal eq park
trim0 .. trim5 sign bias_ok`, and the logic `rebos_cal` (rtl/rebos_cal.sv) joins them to the pins.

## Operating conditions

| condition | range |
|---|---|
| VDD33 | 3.0 to 3.6 V |
| VDD12 | 1.08 to 1.32 V (1.2 V nominal) |
| load current | 0 to 10 mA |
| load capacitance | 50 pF on chip |
| temperature | -40 to 125 C |
| CLK | 1 MHz |

These are the specification's conditions. The four corners of the sign-off (signoff/rebos.limits.toml):
tt (tt, 3.3 V, 27 C, VDD12 1.2 V); slow_cold (ss, 3.0 V, -40 C, passives wcs, VDD12 1.08 V); fast_hot (ff,
3.6 V, 125 C, passives bcs, VDD12 1.32 V); slow_hot (ss, 3.0 V, 125 C, passives wcs, VDD12 1.08 V).

## Operating sequence and timing

rebos_cal (rtl/rebos_cal.sv) runs this sequence on the 1 MHz clock. bias_ok and sign reach it through two
flops each.

1. EN low: logic in reset, bias off, amplifier output and follower gate parked at VSS, trim at code 32,
   DONE low.
2. EN high: the bias starts. The logic waits for bias_ok (bias present and VDD33 above 2.7 V), then 20
   cycles (WAIT_BIAS). If bias_ok falls before DONE, the sequence starts again here.
3. Search: the amplifier's inputs both go to vcm, its Miller capacitor is switched out and a half-LSB unit
   is on. For bit 5 down to 0: set the bit, equalise stage 1 for one cycle, wait three cycles, sample the
   sign through two flops, keep or clear the bit. Five cycles a bit, 30 in all. SKIP leaves this step out.
4. Release in two steps: one cycle with the inputs back on the core and the parks still closed, then the
   parks open. A 0.2 uA start current into the core lets the amplifier lift the follower gate; a detector on
   VOUT cuts it once VOUT passes about 0.7 V.
5. DONE rises 16 cycles (WAIT_SETTLE) after the parks open. The code then holds until EN falls, whatever
   bias_ok does. DONE is the held flag and the synchronised bias_ok. While bias_ok is low after DONE, stage 1
   is equalised and the parks close; after bias_ok returns, the two-step release runs again with the held
   code and DONE rises again 19 cycles later (two flops, one parked cycle, WAIT_SETTLE).
6. Overload: a short on VOUT is held at the current limit (15 to 40 mA), and the output stage's load-step
   detectors pull the follower gate down as VOUT rises after the short is released, so that VOUT returns
   without rising above 1.26 V.

DONE reports that the calibration has run and the loop is released. It does not report a good output: in a
run with VOUT shorted to VSS through 10 ohm from power-up, DONE rose as usual while the current limit held
VOUT low (bench done_short, see "Characteristics"). A chip that must know that VOUT is in regulation needs
its own VOUT monitor.

| step | cycles of CLK | time at 1 MHz |
|---|---|---|
| VDD33 ramp and bias_ok | | about 12 us (10 us ramp) |
| wait after bias_ok | 20 | 20 us |
| search, 6 bits | 30 | 30 us |
| release | 2 | 2 us |
| settle to DONE | 16 | 16 us |
| EN to DONE, VOUT within 1 % | | 76.5 to 77.5 us (row startup, limit 100 us) |

## Characteristics

Every row of the sign-off at each corner, with its limit and its margin (in brackets: the distance from the
worst value to the limit, positive where the row is met). All figures are from the CI run of commit c1d9177
(`.ci/run` in a clean clone: `signoff run` on signoff/rebos.toml; its outputs are
build/signoff/rebos/spec/values.csv and table.md), the run whose figures README.md "Results" lists. In that
run bg_core and ea_input are simulated from their extracted layouts (capacitance only) and every other
block from its schematic netlist; the logic runs in Icarus through ngspice's d_cosim. Rows marked stretch
are printed and gate nothing.

| row | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| function_typ: largest error from 1.20 V, 0 to 10 mA, after calibration | at most 2 % | 0.125 (+1.875) |  |  |  |
| function: the same at every corner | at most 2 % | 0.125 (+1.875) | 0.536 (+1.464) | 0.650 (+1.350) | 0.679 (+1.321) |
| vout: output at 1 mA after calibration | 1.176 to 1.224 V | 1.2015 (+22.5 mV) | 1.2064 (+17.6 mV) | 1.1923 (+16.3 mV) | 1.2081 (+15.9 mV) |
| vos_residual: residual offset, worst of 10 mismatch samples | at most 0.6 mV | 0.109 (+0.491) | 0.196 (+0.404) | 0.202 (+0.398) | 0.264 (+0.336) |
| vos_before: offset before calibration, sigma of 10 samples (stretch) | printed, mV | 1.47 | 1.42 | 1.48 | 1.47 |
| vout_mismatch: output over 10 samples, mean and 3 sigma (stretch) | 1.176 to 1.224 V | 1.1748 to 1.2272 (-3.2 mV, missed) | 1.1850 to 1.2260 (-2.0 mV, missed) | 1.1559 to 1.2260 (-20.1 mV, missed) | 1.1732 to 1.2402 (-16.2 mV, missed) |
| psrr_dc: rejection of VDD33 at DC, 1 mA | at least 50 dB | 73.7 (+23.7) | 74.2 (+24.2) | 71.3 (+21.3) | 73.6 (+23.6) |
| psrr_100k: rejection at 100 kHz (stretch) | at least 30 dB | 35.0 (+5.0) | 32.6 (+2.6) | 35.8 (+5.8) | 34.6 (+4.6) |
| load_step: 1 to 10 mA and back, 100 ns edges, 50 pF | at most 100 mV | 36.6 (+63.4) | 43.0 (+57.0) | 36.6 (+63.4) | 44.1 (+55.9) |
| phase_margin at 0.1 / 10 mA, 50 pF | at least 45 deg | 71.6 (+26.6) / 71.9 (+26.9) | 80.6 (+35.6) / 82.3 (+37.3) | 66.0 (+21.0) / 66.6 (+21.6) | 72.1 (+27.1) / 73.5 (+28.5) |
| startup: within 1 % and DONE high, after EN | at most 100 us | 76.5 (+23.5) | 77.5 (+22.5) | 76.5 (+23.5) | 77.5 (+22.5) |
| iq: VDD33 current, no load, after calibration | at most 180 uA | 167.4 (+12.6) |  |  |  |
| bias_start: PTAT bias within 5 %, worst of 10 us and 1 ms ramps | at most 20 us | 0.43 (+19.57) | 1.38 (+18.62) | 0.00 (+20.00) | 0.00 (+20.00) |
| drift: box method, -40 to 125 C, fixed code (stretch) | at most 30 ppm/C | 15.1 (+14.9) |  |  |  |
| model: real-number model against the transistors | at most 2 mV | 0.033 (+1.967) | 0.029 (+1.971) | 0.155 (+1.845) | 0.007 (+1.993) |
| logic_bench: failed checks of the logic's bench around the model | 0 | 0 (+0) |  |  |  |
| logic_reset: outputs unknown after reset | 0 | 0 (+0) |  |  |  |
| flow_violations: routing and DRC violations of the routed logic | 0 | 0 (+0) |  |  |  |
| slack_slow: worst slack at the slow corner, 5 % derate | at least 0 ns | 0.376 (+0.376) |  |  |  |
| slack_fast: worst slack at the fast corner, 5 % derate | at least 0 ns | 0.126 (+0.126) |  |  |  |
| supply_order: largest VOUT with VDD12 absent, then EN low (project's row) | at most 0.1 V | 0.0010 (+99.0 mV) | 0.0012 (+98.8 mV) | 0.0055 (+94.5 mV) | 0.0011 (+98.9 mV) |
| overload_limit: current into a 10 ohm short (project's row) | 15 to 40 mA | 26.3 (+11.3) | 20.2 (+5.2) | 32.7 (+7.3) | 30.9 (+9.1) |
| overload_peak: VOUT after the short is removed (project's row) | at most 1.26 V | 1.2396 (+20.4 mV) | 1.2348 (+25.2 mV) | 1.2459 (+14.1 mV) | 1.2533 (+6.7 mV) |
| startup_peak: highest VOUT through power-up, calibration and release (project's row) | at most 1.26 V | 1.2381 (+21.9 mV) | 1.2335 (+26.5 mV) | 1.2445 (+15.5 mV) | 1.2521 (+7.9 mV) |
| ea_pm: the amplifier's own phase margin at 20 dB of closed-loop gain, 2 pF (project's row) | at least 45 deg | 72.0 (+27.0) | 75.2 (+30.2) | 67.1 (+22.1) | 75.4 (+30.4) |
| load_step_zero: 0 to 10 mA and back, then 2 us pulses, from a settled zero load, 100 ns edges, largest deviation a dwell (project's row) | at most 100 mV | 65.4 (+34.6) | 73.2 (+26.8) | 66.7 (+33.3) | 82.1 (+17.9) |
| out_det_offset: VOUT moved by the load-step detectors at rest, 0, 1 and 10 mA (project's row) | at most 0.5 mV | 0.037 (+0.463) | 0.055 (+0.445) | 0.022 (+0.478) | 0.172 (+0.328) |
| line_step: VDD33 3.0 to 3.6 V and back, 1 us edges, 0 and 10 mA (project's row) | at most 50 mV | 16.3 (+33.7) | 17.2 (+32.8) | 14.6 (+35.4) | 17.2 (+32.8) |
| line_step_peak: highest VOUT through that step (project's row) | at most 1.26 V | 1.2176 (+42.4 mV) | 1.2235 (+36.5 mV) | 1.2066 (+53.4 mV) | 1.2252 (+34.8 mV) |
| model_codes: model against transistors at codes 0, 8, 56, 63 (project's row) | at most 2 mV | 0.215 (+1.785) | 0.165 (+1.835) | 0.312 (+1.688) | 0.392 (+1.608) |
| model_temps: the same at codes 32 and 0, -40 and 125 C (project's row) | at most 2 mV | 0.369 (+1.631) | 0.165 (+1.835) | 0.636 (+1.364) | 0.186 (+1.814) |
| model_supply: the same at code 32, VDD33 3.0 and 3.6 V (project's row) | at most 2 mV | 0.075 (+1.925) | 0.039 (+1.961) | 0.195 (+1.805) | 0.024 (+1.976) |
| vce_rail: largest collector-emitter voltage of the core over power-up, search, release, regulation and load steps (project's row) | at most 1.6 V | 0.922 (+0.678) | 1.029 (+0.571) | 0.839 (+0.761) | 0.824 (+0.776) |
| vce_park: the same with VOUT parked, code 32, 1.2 kohm (project's row) | at most 1.6 V | 0.656 (+0.944) | 0.516 (+1.084) | 0.757 (+0.843) | 0.677 (+0.923) |
| vce_enable: the same from an all-zero start through two enables, worst of 10 mismatch samples (project's row) | at most 1.6 V | 1.328 (+0.272) | 1.338 (+0.262) | 1.282 (+0.318) | 1.077 (+0.523) |

Rows with one corner
(function_typ, iq, drift, and the logic and flow rows) are held at that corner alone by the specification.
The locked load step's release (10 to 1 mA) peaks at 1.2381, 1.2494, 1.2289 and 1.2522 V (tt,
slow_cold, fast_hot, slow_hot); no row judges it. The stretch row vout_mismatch misses at every corner (high
edge 1.2260 to 1.2402 V, low edge down to 1.1559 V at fast_hot): the spread of the core's npn units, which
the trim cannot see. Its ten samples are not those of the runs before the park follower (CI run of 89fd81f:
met at tt and slow_cold): with the same seeds the offset before calibration changed in every sample, its
sigma from 1.20 to 1.22 mV to 1.42 to 1.48 mV, although the amplifier and its bias in regulation did not
change. The kit draws each device's mismatch from the run's seed, and four devices now come before the core
and the amplifier in the netlist.

Other figures of the same run: the nominal circuit calibrates to code 32 at every corner; the output peaks
at 1.2381, 1.2335, 1.2445 and 1.2521 V (tt, slow_cold, fast_hot, slow_hot) when the parks open; the loop
crosses over at 0.81, 0.79, 0.87 and 0.62 MHz at 0.1 mA; the load-step detectors draw 10.3, 5.1, 17.4
and 10.8 uA.

The drawn blocks' own configurations, in the same CI run (extracted layout, DRC clean, LVS match):
bg_core closed by an ideal amplifier gives 1.2014, 1.2065, 1.1920, 1.2081 V (row vout_alone, 1.185 to
1.215 V); ea_input's trim step at the input is 0.332, 0.339, 0.331, 0.337 mV (row lsb, 0.28 to 0.38 mV).

## Curves

Each curve comes from a simulation of the whole IP (transistors) with bg_core and ea_input from their
extracted layouts (capacitance only) and every other block from its schematic netlist. The pictures are
written by `tools/plot_datasheet.py` (`make datasheet RUN=...`). The psrr, load step, start-up and offset
pictures come from the CI run of c1d9177, which gave the figures of the table above. The two pictures
against temperature and load come from `make datasheet` after it, on the same netlists (`signoff sim
signoff/rebos.toml BENCH --corner tt --out build/sheet/BENCH`).

![VOUT against temperature at codes 32, 48 and 63](datasheet_vout_temp.png)

VOUT against temperature at 1 mA, at fixed trim codes 32, 48 and 63 (bench vout_temp, tt: tt process,
3.3 V, VDD12 1.2 V), from DC operating points every 15 C. At code 32 VOUT goes from 1.2010 V at -40 C
through 1.2015 V at 5 C to 1.1986 V at 125 C, 3.00 mV in all (the drift row of the CI run of c1d9177, on
8 temperatures: 15.1 ppm/C); code 48 sits 56 mV higher and moves 2.26 mV, code 63 sits 107 mV higher and
moves 1.50 mV.
No curve below mid-scale is shown: at codes 0, 8, 16, 20 and 24 the operating point at -40 C did not
converge (see benches/vout_temp.sp and doc/failures.md).

![VOUT against load](datasheet_vout_load.png)

VOUT against load current, 0 to 10 mA in 0.25 mA steps, at code 32 (bench vout_load, tt): 1.20149 V at no
load and 1.20140 V at 10 mA, 0.10 mV apart, from DC operating points.

![PSRR against frequency](datasheet_psrr.png)

Rejection of VDD33 at VOUT, 1 mA, 50 pF, code 32 (bench psrr, tt): 73.7 dB at DC and 35.0 dB at 100 kHz,
in the CI run of c1d9177.

![Load step](datasheet_loadstep.png)

VOUT for a load step from 1 to 10 mA at 10 us and back at 30 us, 100 ns edges, 50 pF, code 32 (bench
loadstep, tt): dv_mv 36.6 mV, the largest deviation of either dwell, in the CI run of c1d9177.

![Start-up with DONE](datasheet_startup.png)

Power-up, calibration and regulation with the logic (bench rail, tt): VDD33 ramps in 10 us, EN rises at
1 us; the search chose code 32, VOUT is within 1 % and DONE high 76.5 us after EN (the CI run of c1d9177); the load steps to 0, 0.1 and 10 mA from 115 us. The curve is on a 0.1 us grid.

![Offset before and after calibration](datasheet_offset.png)

The amplifier's input offset over the 10 fixed-seed mismatch samples at each corner (bench offset, the CI
run of c1d9177): before calibration, the signed offset with SKIP at code 32 (vos_raw_mv, from each
sample's log), and after calibration the magnitude |V(a) - V(b)| in regulation (row vos_residual, from
values.csv), against its limit of 0.6 mV.

## DONE with VOUT shorted

With VOUT shorted to VSS through 10 ohm from power-up (bench done_short, tt, `signoff sim
signoff/rebos.toml done_short --corner tt` on 0f15bb5, bg_core and ea_input extracted), DONE rose 76.5 us
after EN, as in a normal start, while the current limit held VOUT at 0.276 V with 27.6 mA in the short.
DONE reports the calibration, not the output.

## Area

| block | area | basis |
|---|---|---|
| bg_core | 23513 um2 | drawn cell (CI of ad65e3a, signoff/bg_core.toml, bg_core.area_um2) |
| ea_input | 7529.1 um2 | drawn cell (CI of ad65e3a, signoff/ea_input.toml, ea_input.area_um2) |
| other analog blocks | about 95000 um2 | estimate from device sizes, not drawn |
| rebos_cal | about 3000 um2 | estimate, not synthesised |
| whole IP | about 0.13 mm2 | sum; the estimated parts dominate |

Basis of the estimate: each undrawn block's devices from its schematic netlist (build/spice/*.spice), each
MOS as w (l + 1.2 um) of diffusion, each rppd and cap_cmim as its drawn w l, each npn13G2 at its 7.01 um
pitch. The MOS sum is multiplied by 10.1, the ratio of drawn area to that sum in the drawn ea_input; the
resistors by 3 (strip spacing and heads), the capacitors by 1.2, the npn units by 1.5. lvl_up counts ten
times and lvl_down twice, as instanced in design/rebos.spice. This gives out_stage about 55000 um2
(its 1500 um follower, 500 um sink and the detectors' 18.8 pF capacitor, 112 by 112 um), ptat_bias about 29900 um2 (mostly
its 7200 um2 of 0.5 um rppd strips, times 3; the park follower and its 1 pF add about 1200 um2), lvl_up 4800 um2 in all, ea_gain 4200 um2, and the rest under 1000 um2 each. The factor of
ea_input is likely high for out_stage's wide multi-finger devices, which pack more densely; take the whole
as 0.11 to 0.13 mm2 until the blocks are drawn. rebos_cal: about 30 flip-flops and their next-state logic
in sg13g2 standard cells, at a guessed 100 um2 a flip-flop with its logic.

## Using the model in a chip simulation

`model/rebos_model.sv` is a real-number SystemVerilog model of the analog side (Icarus, `timescale 1ns /
1ps`), for a chip simulation in which the calibration logic runs as RTL or as its netlist. It has the ports
of `rebos` that the logic drives and reads (inputs en, cal, eq, park, trim[5:0]; outputs sign, bias_ok) and
one parameter, CORNER ("tt", "slow_cold", "fast_hot", "slow_hot"), whose parameter set is in
`model/rebos_params.svh`, written by `make characterise` from block benches of the transistors. The
conditions are real variables that the chip's bench sets by hierarchical assignment at any time (vdd33 in V,
temp_c in C, iload in A, vos: the amplifier's random offset of one draw, in V); VOUT is the real variable
vout, and lsb the trim's step at that corner and temperature. Join it to rebos_cal as the pins are joined:

```systemverilog
rebos_cal u_cal (.clk(CLK), .en(EN), .skip(SKIP), .bias_ok(bias_ok), .sign(sign),
                 .en_o(en_h), .cal_o(cal_h), .eq_o(eq_h), .park_o(park_h), .trim_o(trim_h), .done(DONE));
rebos_model #(.CORNER("tt")) u_rebos (.en(en_h), .cal(cal_h), .eq(eq_h), .park(park_h), .trim(trim_h),
                                      .sign(sign), .bias_ok(bias_ok));
initial begin
  u_rebos.vdd33 = 3.3;  u_rebos.temp_c = 27.0;  u_rebos.iload = 1.0e-3;  u_rebos.vos = 0.0;
end
// the island reads u_rebos.vout (real, V)
```

Give CORNER as a literal: Icarus passes a string parameter to an instance only as a literal. The model
holds the core's equations (section "Model equations" below: VBG, the tap, the offset gain G), the trimmed
amplifier in regulation with its supply rejection and the load's effect, the comparator that the search
reads while cal is high, bias_ok after enable with its VDD33 thresholds, the parked output, the rise after
release and the current limit. The rise after release and its settling are fixed model choices, not
characterised: use the model for the sequence, the code and the DC output, not for the shape of transients.

### Model equations

T is in kelvin and T0 is the corner's temperature. The core's two npn groups are emitter followers on a tap
of VOUT; the amplifier holds a - b, and at a = b the current is VT ln 8 / R1 a side:

    VT    = k T / q
    VBE1  = EG - (EG - VBE1_0) T/T0 - (XTI - 1) VT ln(T/T0)
    a     = (RA/R1) VT ln 8
    VBG   = VBE1 + a
    VOUT  = (1 + Rt/Rb) VBG + G a PHI((a - b)/a),   PHI(x) = x + K2 x^2 + K3 x^3 + K4 x^4
    a - b = VOS_SYS + vos + (code - 32) LSB - (eo - EO_REF)/A0 + R_EO I_VG + PSR_EA (VDD33 - VDD0)
    LSB   = LSB_0 (1 + TC1 (T - T0) + TC2 (T - T0)^2)
    eo    = 1.2 V + VGS_1M + VGS_SLOPE ln((iload + I_FQ)/(1 mA + I_FQ))
    I_VG  = IVG_1M + IVG_SLOPE (iload - 1 mA)

RA/R1, Rt/Rb and G are effective values, each quadratic in T - T0. The core's own supply rejection
PSR_CORE adds to VOUT. The trim term is linear in the code, because each of the DAC's 63 steps lies within
0.3 % of their mean; the bend of VOUT with the code is the core's, through PHI.

How close it is: the row model runs the whole IP with rebos_cal, reads the code that the transistors chose
and VOUT at 0, 1 and 10 mA, runs the model at that code and the same conditions, and prints err_mv, the
largest difference (limit 2 mV): 0.029 (tt), 0.048 (slow_cold), 0.183 (fast_hot) and 0.031 mV (slow_hot)
in the CI run of ad65e3a, with code 32 at each corner. `make model CORNER=... CODE=... TEMP_C=... VDD33=...` runs the model alone;
`make model CORNER=tt CAL=1` lets rebos_cal search the code around it.

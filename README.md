# REBOS

REBOS is a capacitor-less 1.20 V supply for IHP SG13G2 in which the bandgap core is itself the regulator.
From the 3.3 V pad rail (VDD33, 3.0 to 3.6 V) it delivers 1.20 V at 0 to 10 mA into 50 pF on chip, from
-40 to 125 C, to a quiet analog island. The error amplifier's offset, which the bandgap core
multiplies about 10.6 times into the output, is nulled at every enable by a 6-bit successive-approximation
trim, with the amplifier serving as its own comparator. The calibration logic runs from the chip's 1.2 V
core supply (VDD12).

```
 VDD33 ─┬────────────┬───────────────────┬───────────────────────────┐
  ┌─────┴─────┐ ib,iz│ ┌─────────────────┴─┐ eo ┌─────┐ vg ┌──────────┴─┐
  │ ptat_bias ├──────┼►│ error_amp         ├────┤ S_g ├────┤ out_stage  ├──┬── VOUT 1.20 V
  │ start-up  │ vcas │ │ ea_input: P pair, │    └─────┘    │ N follower │ ═╧═ 50 pF
  │ bias_ok   │ vcm  │ │  6-bit DAC, ½LSB  │               │ P sink     │
  └──┬──┬─────┘      │ │ ea_gain: load, EQ,│               │ I limit    │
     │  │     ┌──────┴┐│  class-AB, Cc/S_cc│               └─────┬──────┘
     │  │     │bg_core│└──▲─────▲─────▲────┘                     │ VOUT
     │  │     │Q1 16x1├─a─┘     │     │ trim_h<5:0>, cal_h, eq_h │
     │  │     │Q2 128 ├─b───────┘     │                          │
     │  │     │casc,  │◄─ tap of VOUT (bases) ◄──────────────────┤
     │  │     │tap    │◄─ start current into b while VOUT < 0.7 V┘
     │  │     └───────┘         ┌─────────┐     ┌───────────┐
     │  └─ bias_ok ─► lvl_down ─►          │     │ rebos_cal ├─► DONE
     │      eo ─► sign_det ─► lvl_down ─►  │ ──► │ SAR (SV)  │◄─ CLK, EN, SKIP (VDD12)
     │                                    lvl_up ×10 ◄─────────┘
     └── cal_switch: a, b → vcm during CAL, vg and eo parked, S_g
```

## Results

Each figure comes from the CI run of commit c1d9177 (`.ci/run` in a clean clone, which runs `signoff run`
on signoff/rebos.toml, signoff/bg_core.toml and signoff/ea_input.toml), and the run writes its own table
to build/signoff/rebos/spec/table.md. bg_core and ea_input are
simulated from their extracted layouts (capacitance only); every other block from its schematic netlist,
with the kit's junction areas and estimated wire loads. The calibration logic runs in Icarus through ngspice's d_cosim.

| row | limit | tt | slow_cold | fast_hot | slow_hot | status |
|---|---|---|---|---|---|---|
| function_typ: largest output error from 1.20 V, 0 to 10 mA, after calibration | at most 2 % | 0.125 |  |  |  | met |
| function: the same at every corner | at most 2 % | 0.125 | 0.536 | 0.650 | 0.679 | met |
| vout: output at 1 mA after calibration | 1.176 to 1.224 V | 1.2015 | 1.2064 | 1.1923 | 1.2081 | met |
| vos_residual: residual offset, worst of 10 mismatch samples | at most 0.6 mV | 0.109 | 0.196 | 0.202 | 0.264 | met |
| vos_before: offset before calibration, sigma of 10 samples (stretch) | printed | 1.47 | 1.42 | 1.48 | 1.47 | printed |
| vout_mismatch: output over 10 samples, mean and 3 sigma (stretch) | 1.176 to 1.224 V | 1.1748 to 1.2272 | 1.1850 to 1.2260 | 1.1559 to 1.2260 | 1.1732 to 1.2402 | missed at every corner: over 1.224 V at each, under 1.176 V at tt, fast_hot and slow_hot |
| psrr_dc: rejection of VDD33 at DC, 1 mA | at least 50 dB | 73.7 | 74.2 | 71.3 | 73.6 | met |
| psrr_100k: rejection at 100 kHz (stretch) | at least 30 dB | 35.0 | 32.6 | 35.8 | 34.6 | met |
| load_step: 1 to 10 mA and back, 100 ns edges, largest deviation a dwell | at most 100 mV | 36.6 | 43.0 | 36.6 | 44.1 | met |
| phase_margin at 0.1 / 10 mA, 50 pF | at least 45 deg | 71.6 / 71.9 | 80.6 / 82.3 | 66.0 / 66.6 | 72.1 / 73.5 | met |
| startup: within 1 % and DONE raised, after EN | at most 100 us | 76.5 | 77.5 | 76.5 | 77.5 | met |
| iq: VDD33 current, no load, after calibration | at most 180 uA | 167.4 |  |  |  | met |
| bias_start: PTAT bias within 5 %, worst of 10 us and 1 ms ramps | at most 20 us | 0.43 | 1.38 | 0.00 | 0.00 | met |
| drift: box method, -40 to 125 C, fixed code (stretch) | at most 30 ppm/C | 15.1 |  |  |  | met |
| supply_order: largest VOUT with VDD12 absent, then EN low (project's own row) | at most 0.1 V | 0.0010 | 0.0012 | 0.0055 | 0.0011 | met |
| overload_limit: current into a 10 ohm short (project's own row) | 15 to 40 mA | 26.3 | 20.2 | 32.7 | 30.9 | met |
| overload_peak: VOUT after the short is removed (project's own row) | at most 1.26 V | 1.2396 | 1.2348 | 1.2459 | 1.2533 | met |
| startup_peak: highest VOUT through power-up, calibration and release (project's own row) | at most 1.26 V | 1.2381 | 1.2335 | 1.2445 | 1.2521 | met |
| ea_pm: the amplifier's own phase margin at 20 dB of closed-loop gain, 2 pF (project's own row) | at least 45 deg | 72.0 | 75.2 | 67.1 | 75.4 | met |
| load_step_zero: 0 to 10 mA and back, then 2 us pulses, 100 ns edges, from a settled zero load, largest deviation a dwell (project's own row) | at most 100 mV | 65.4 | 73.2 | 66.7 | 82.1 | met |
| out_det_offset: VOUT moved by the load-step detectors at rest, 0, 1 and 10 mA (project's own row) | at most 0.5 mV | 0.037 | 0.055 | 0.022 | 0.172 | met |
| line_step: VDD33 3.0 to 3.6 V and back, 1 us edges, 0 and 10 mA (project's own row) | at most 50 mV | 16.3 | 17.2 | 14.6 | 17.2 | met |
| line_step_peak: highest VOUT through that step (project's own row) | at most 1.26 V | 1.2176 | 1.2235 | 1.2066 | 1.2252 | met |
| vce_rail: largest collector-emitter voltage of the core over power-up, search, release, regulation and the load steps (project's own row) | at most 1.6 V | 0.922 | 1.029 | 0.839 | 0.824 | met |
| vce_park: the same with VOUT parked, code 32, 1.2 kohm (project's own row) | at most 1.6 V | 0.656 | 0.516 | 0.757 | 0.677 | met |
| vce_enable: the same from an all-zero start through two enables, worst of 10 mismatch samples (project's own row) | at most 1.6 V | 1.328 | 1.338 | 1.282 | 1.077 | met |
| model: real-number model against the transistors, at the code they chose, 0 to 10 mA | at most 2 mV | 0.033 | 0.029 | 0.155 | 0.007 | met |
| model_codes: the model against the transistors at codes 0, 8, 56 and 63, 1 mA (project's own row) | at most 2 mV | 0.215 | 0.165 | 0.312 | 0.392 | met |
| model_temps: the same at codes 32 and 0, -40 and 125 C (project's own row) | at most 2 mV | 0.369 | 0.165 | 0.636 | 0.186 | met |
| model_supply: the same at code 32, VDD33 3.0 and 3.6 V (project's own row) | at most 2 mV | 0.075 | 0.039 | 0.195 | 0.024 | met |
| logic_bench: failed checks of the logic's bench around the model (Icarus) | 0 | 0 |  |  |  | met |
| logic_reset: outputs unknown after reset (Icarus) | 0 | 0 |  |  |  | met |
| flow_violations: routing and DRC violations of the routed logic | 0 | 0 |  |  |  | met |
| slack_slow: worst setup and hold slack, slow corner, 5 % derate | at least 0 ns | 0.376 |  |  |  | met |
| slack_fast: worst setup and hold slack, fast corner, 5 % derate | at least 0 ns | 0.126 |  |  |  | met |

Other figures of the same run: the output peaks at 1.2381, 1.2335, 1.2445, 1.2521 V when the parks open
(tt, slow_cold, fast_hot, slow_hot), and its lowest value before release is -1.1, -1.4, -0.1, -0.6 mV;
the nominal circuit calibrates to code 32 at every corner; the loop crosses over at 0.81, 0.79, 0.87,
0.62 MHz at 0.1 mA (2.15, 1.86, 2.4, 1.62 MHz before the detectors, which close a local loop from VOUT to
the follower gate inside the probed plant); after a 20 us short VOUT is back within 1 % in 4.24, 6.01,
2.70, 4.28 us; the locked load step's release (10 to 1 mA) peaks at 1.2381, 1.2494, 1.2289 and 1.2522 V
(loadstep's vout_peak_v, judged by no row; 1.2603, 1.2641, 1.2564 and 1.2821 V before the detectors);
the load-step detectors draw 10.3, 5.1, 17.4 and 10.8 uA (out_det_dc). The CI run of c1d9177 took
48.3 minutes by its own clock and 350 CPU-minutes on 8 cores, alone on the machine; that of 6f20712,
which differs only in vce_park's solver, took 60.7 minutes and 430 CPU-minutes alone on the machine.
doc/design_review.rst, "Runs of CI", lists every run that it makes and what each costs.

| drawn block | DRC | LVS | own row | area |
|---|---|---|---|---|
| bg_core | clean | match | vout_alone, the core closed by an ideal amplifier: 1.185 to 1.215 V, met at every corner | 23513 um2 |
| ea_input | clean | match | lsb, the trim's step at the input: 0.28 to 0.38 mV, met at every corner | 7529.1 um2 |

Both drawn blocks' configurations end SIGNOFF PASS, and so does the whole IP's, with nothing in
`signoff/pending`. Each planted fault turned its row from pass to fail: the Miller capacitor drawn to VSS
(ea_pm 4.84 to 8.58 degrees against 45), the Miller capacitor drawn 1 um by 1 um (ea_pm -2.95 to -1.82 degrees), the cut emitter strap of bg_core
(its own configuration), R1 of bg_core drawn 3 % long (model_codes 13.22 to 21.62 mV against 2 mV), the model's trim bits 3 and 4
swapped (model_codes 28.70 to 29.82 mV) and the decision stored in the wrong bit (logic_bench).

Only a run whose last line is SIGNOFF PASS is signed off.

## Getting started

On a machine of the project's kind (chip: the IHP SG13G2 kit in $PDK_ROOT, xschem, ngspice 45, Icarus
Verilog, OpenROAD-flow-scripts in $FLOW_HOME and the `signoff` command), two commands set it up and run it:

    make rail      # netlists every leaf, draws bg_core and ea_input, compiles the logic, then powers up,
                   # calibrates and regulates at typical
    make test      # routes the calibration logic with the stock OpenROAD flow, then the project's
                   # tests (loop-gain measurement, calibration logic around a comparator and around
                   # the model, the routed netlist, the model's search at each corner, figure
                   # readers, layout rules, the datasheet script's reading)

`make rail` prints the trim code that the search chose, VOUT, the time to ready and the output error.
`make bench BENCH=psrr CORNER=slow_cold` runs any bench at one corner, `make long CORNER=tt` runs the
benches too long for CI (a 1 ms VDD33 ramp, VDD33 dips after DONE, the trim held from -40 to 125 C),
`make crossings` runs each block's shortest bench and the rail at the crossings of the corners,
`make datasheet` runs the datasheet benches (vout_temp, vout_load) at typical and draws the curves of
doc/datasheet.md from them and from a sign-off run's folder (`RUN=...`, default build/signoff/rebos/spec), and
`make signoff` runs the whole sign-off, which takes about 80 minutes on 8 cores. CI (`.ci/run`) runs the
build, the tests and the sign-off. The layout scripts and the layout rules need KLayout's Python module
(`$PYTHON_EXE`, python3 if unset).

`signoff` is a tool that the project needs and does not contain: it runs the benches at the corners of
the specification, with the mismatch samples where they are asked for, and holds each figure to its limit.
Its last line is its verdict.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD33 | supply | 3.0 to 3.6 V | pad rail, feeds every analog block |
| VSS | supply | 0 | ground and substrate |
| VOUT | output | 1.20 V | regulated output, 0 to 10 mA, 50 pF on chip, no external capacitor |
| VDD12 | supply | 1.08 to 1.32 V | core supply of the calibration logic and level shifters |
| EN | input | VDD12 | high enables; low resets the logic and parks the output. Hold EN low until VDD12 is up: the logic has no power-on reset, so an EN that is high as VDD12 rises can give DONE with a stray code and no search |
| CLK | input | VDD12 | 1 MHz bench clock for the calibration |
| SKIP | input | VDD12 | high skips the search and regulates at mid-scale code |
| DONE | output | VDD12 | high once the search has run and the loop has settled for 16 cycles after release; low while bias_ok is low; reports the calibration, not a good output (with VOUT shorted it rises while the current limit holds VOUT low) |

## Operation

With EN low the logic is in reset, the bias is off, and the follower gate and the amplifier output are
held at VSS. When EN rises the bias starts, and the logic waits for bias_ok (bias running and VDD33 above
2.7 V) and then 20 more cycles. During the search (cal high) the amplifier's inputs are both switched to
vcm, a replica of the core's node a, and its Miller capacitor is switched out, so that it decides like a
comparator. Each of the six bits takes five cycles: the trial bit is set, stage 1 is equalised for one
cycle, three cycles pass, and the sign is sampled through two flops; the bit is kept when eo is low. A
half-LSB unit is on during the search, so the code that remains leaves at most half an LSB.

Release takes two steps. For one cycle the inputs are back on the core with the parks still closed and
stage 1 still equalised; then the parks open. A 0.2 uA start current into node b makes the amplifier lift
the follower gate, and a detector on VOUT cuts it once VOUT passes about 0.7 V. DONE rises 16 cycles
after release, about 77 us after EN, and the code holds until EN falls. If bias_ok falls before DONE,
the sequence starts again.

After DONE the code is kept whatever bias_ok does, so a VDD33 dip never starts a new search. DONE is the
held flag and the synchronised bias_ok: it falls with bias_ok, and while bias_ok is low the output is
parked with stage 1 equalised. When bias_ok returns, the two-step release runs again with the held code,
and DONE rises 19 cycles later. A rail that came back from a collapsed VDD33 with its loop open would
overshoot (1.54 V at tt after a dip to 0 V with 1 us edges, `dip` in `make long`, ea_input extracted and
the rest schematic, before the parked release), which the 1.2 V island must never see.

The output stage idles on its class-AB current, so a step from zero load finds the follower nearly off,
and 10 mA into 50 pF moves VOUT 0.2 V a nanosecond: the dip is over long before the loop can answer. Two
load-step detectors in out_stage answer inside it. One 18.8 pF capacitor couples VOUT into the joined
sources (node dx) of an nmos and a pmos whose gates a replica stack biases from VSS, so that one current
of 1 uA flows through both at rest. A fall of VOUT turns the nmos on and the pmos off, and a 1:10 pmos
mirror sources into the follower gate; a rise does the opposite through a 1:10 nmos mirror (cascoded)
that sinks from it. At rest both mirrors carry 10 uA, into and out of the gate alike, so they cancel by
construction (out_det_dc in the CI run of c1d9177: VOUT moves at most 0.17 mV against the stage
without them), and dx is held near rest by the two devices themselves, so that a large rise or fall does
not leave the detectors blind. The wells of the rise side's pmos and its replica sit on vbn, a node
referred to VSS: on VDD33 the body effect made the rest level of dx follow the supply, and the capacitor
turned a 1 us VDD33 step into a current that moved VOUT by 50 mV. The sink side also keeps VOUT from
overshooting when a short on VOUT is removed, because the follower's gate otherwise rides up with VOUT
through its gate capacitance.

The core's two npn13G2 groups (16 and 128 single-emitter units) are emitter followers on a tap of VOUT,
with sg13_hv cascodes on their collectors. Where a = b, I = VT ln 8 / R1 (8 uA a side) and
VB = VBE1 + (RA/R1) VT ln 8, the zero-TC bandgap of about 1.037 V; the tap lifts it to 1.20 V.
The cascode gates, vcas, come from ptat_bias's stack at about 2.36 V, which in regulation sets each
collector-emitter voltage near 0.9 V. While VOUT is parked the bases sit at 0 V, and with vcas held there
the collectors would rise to about 1.7 V, above the npn13G2's 1.6 V breakdown. So a park follower in
ptat_bias (MPF, well on vcas, drain into the stack below it) holds vcas one pmos |VGS| above its gate fg,
which MNG ties to VOUT while parked; from release a 1 pF capacitor carries fg up with VOUT and a 60 nA
copy of the bias current ramps it on top, until the follower is off and fg rests at VDD33. The core's VCE
is then at most 1.34 V in the CI run of c1d9177 (rows vce_park, vce_rail and vce_enable), the largest in
the slow rise of VOUT after a calibrating enable, while the npn13G2 are barely on; 0.52 to 0.76 V parked;
1.03 V on a 1 ms VDD33 ramp and 1.04 V through two VDD33 dips to 2.5 V after DONE at 10 mA (slow_cold,
`signoff sim benches/long.toml rail_ramp` and `dip --at vdip=2.5`, outside CI, on the circuit of c1d9177).
All from the schematic with bg_core and ea_input extracted.

## Files

| path | contents |
|---|---|
| design/*.sch | leaf cells (xschem): ptat_bias, bg_core, ea_input, ea_gain, out_stage, cal_switch, sign_det, lvl_up, lvl_down |
| design/error_amp.spice, design/rebos.spice | the SPICE levels above them; rebos_core holds the blocks with the loop open between the amplifier and the follower, rebos joins them |
| layout/bg_core.py, layout/ea_input.py | the drawn leaves, one KLayout script each; layout/kit.py opens the kit's PCell library |
| rtl/rebos_cal.sv | calibration sequencer (synthesisable SystemVerilog); rebos_cal_cosim.sv packs its ports for d_cosim |
| flow/ | the logic's stock OpenROAD flow (ihp-sg13g2): config.mk, rebos_cal.sdc, tracks and routing layers, the per-corner slack report, run.sh, and read_reports.py, which reads the figures from the flow's reports |
| model/ | real-number model of the analog side (rebos_model.sv), its parameters (rebos_params.svh, generated by tools/characterise.py), and rebos_model_run.sv, which runs it at one code and condition |
| tools/characterise.py | runs the block benches at each corner and writes model/rebos_params.svh |
| benches/model_bench.py, benches/model_rail.sp | the model row's command bench: the transistors calibrate, the model runs at their code |
| benches/figures.py | reads figures out of simulation logs (model bench, characterisation) |
| benches/*.sp | ngspice benches; cosim.inc joins the analog top and the logic, pins.inc drives the IP's pins, fixed.inc holds the logic levels, model_check.inc is the fixed-code circuit of the model's benches |
| benches/loopgain.py | phase margin and crossover from the stability bench's Tian probe |
| benches/long.toml | runs too long for CI (1 ms ramp, supply dips, trim drift), run by `make long` |
| benches/crossings.toml | the crossings of the corners, for each block's shortest bench and the rail, run by `make crossings` |
| signoff/rebos.toml | the sign-off configuration of the whole IP; rebos.limits.toml is the locked copy of the specification's rows |
| signoff/bg_core.toml, signoff/ea_input.toml | the drawn leaves' own configurations (DRC, LVS, extraction, one row each) |
| signoff/pending | every row and part not met or not built yet, with its reason |
| tools/layout_rules.py | the project's own check of LU.b (contacted ties only) and wide-metal spacing, run by `make test` |
| tools/plot_layout.py | writes the layout pictures in doc/ |
| tools/plot_datasheet.py | draws the datasheet's curves (doc/datasheet_*.png) from the benches' run folders; `make datasheet` |
| tests/ | tests of the measurement code, the logic and the layout rules, planted faults, test inputs; rebos_cal_model_tb.sv is the logic's bench around the model, logic_bench.sh its command, gates.sh the routed netlist under both logic benches |
| doc/datasheet.md | the datasheet: pins, conditions, sequence, every row at the four corners, curves, area, the model |
| doc/design_review.rst | findings of the design reviews, what covers each, and its status |
| doc/failures.md | design failures met so far, with cause and fix |
| doc/*_layout.png | pictures of the drawn leaves (generated by tools/plot_layout.py) |

## Calibration logic: bench and flow

    make flow          # stock OpenROAD flow (ORFS in $FLOW_HOME, NUM_CORES=2) from rtl/rebos_cal.sv to a
                       # routed layout in build/flow, then violations, slack at each corner and area
    make gates         # the routed netlist (6_final.v) under both logic benches, with the kit's cell models
    bash tests/logic_bench.sh      # the logic around the real-number model: failures, unknown_outputs

`signoff sim signoff/rebos.toml logic --corner tt` and `... flow --corner tt` run the same two commands as
the configuration's command benches.

The logic bench (tests/rebos_cal_model_tb.sv) joins rebos_cal to the real-number model and holds every
clock edge to the sequence of the datasheet ("Operating sequence and timing"): each code 0 to 63 as the answer,
with the model's offset at that code's null and 0.48 LSB either side of it, offsets beyond either end of
the range, SKIP, EN falling at every edge from before bias_ok to after DONE and while parked after DONE,
bias_ok lost at every edge from bias_ok to three edges before DONE (a new search follows; a later
loss reaches the logic through its two flops after DONE) and for 3 to 40 cycles after it (code
held, DONE low, parks closed, DONE again 19 edges after bias_ok returns), and reset. The model's
bias_ok is moved by its VDD33 (2.5 V and back to 3.3 V). Outputs are checked for x and z every half
cycle after the first clock edge.

The flow runs ORFS with CORNERS = slow fast (the kit's sg13g2_stdcell_slow_1p08V_125C and
fast_1p32V_m40C), repairs at both, routes, and extracts; flow/corner_slack.tcl (POST_FINAL_REPORT_TCL)
writes the worst setup and hold slack of each corner to reports/.../6_corner_slack.rpt. The SDC sets the
1 MHz bench clock, 5 % early and late derates on cells and nets, and a 100 ns bound, with no hold check,
on the asynchronous inputs en, bias_ok and sign, each of which meets two flops.

Flow figures, `signoff sim signoff/rebos.toml flow --corner tt` on commits 1612b24 and 28de01c, the same in
both (routed, and extracted by the flow's OpenRCX):

| figure | value |
|---|---|
| violations (route DRC, antenna nets, slew, capacitance, fanout) | 0 |
| slack_slow_ns: worst of setup and hold at slow | 0.3756 (hold; setup 99.64, the async inputs' 100 ns bound) |
| slack_fast_ns: worst of setup and hold at fast | 0.1257 (hold; setup 99.86) |
| area_um2: standard cells, 227 instances, 33 flops | 3329.4 |
| die of the routed block, power ring included | 18156 um2 |

Logic figures, `signoff sim signoff/rebos.toml logic --corner tt` on commit 266d023 (rebos_cal RTL with
the model at its tt parameters): failures = 0, unknown_outputs = 0, over 349 enables. The planted fault
`tests/faults/logic_decision_bit.patch`, applied by hand to a copy of the same commit, gave
failures = 7919, as did its fault run in the CI run of ad65e3a.

The gate-level run is of the routed netlist (6_final.v, written from the routed database, fillers
aside), zero-delay: Icarus cannot read the kit's specify blocks (ifnone on an edge), so `-gno-specify`
drops them and the flow's timer judges the delays.
`make gates` on the netlist of the flow run above: failures = 0 and unknown_outputs = 0 under both
benches, the comparator bench and the bench around the model.

## Model

`model/rebos_model.sv` is a real-number SystemVerilog model (Icarus) of the analog side, with the ports of
`rebos` that the logic drives and reads (en, cal, eq, park, trim in; sign, bias_ok out) and the conditions
as real variables that a bench sets (vdd33, temp_c, iload, vos) and reads (vout, lsb). It models:

- the core: VBE1(T) = EG - (EG - VBE1_0) T/T0 - (XTI - 1) VT ln(T/T0), a = (RA/R1) VT ln 8 (Q1's emitter
  at balance), VBG = VBE1 + a, VOUT = (1 + Rt/Rb) VBG + G a PHI((a - b)/a) with PHI(x) = x + K2 x^2 +
  K3 x^3 + K4 x^4; RA/R1, Rt/Rb and G are effective, quadratic in T about the corner's T0 (the effective
  RA/R1 rises 3 % from -40 to 125 C). An offset moves both emitter currents in proportion to (a - b)/a, so
  VOUT bends with the offset: at code 0 (a - b = -10.7 mV) the bend is 2.9 mV at tt, 27 C, more when cold;
- the amplifier in regulation: a - b = VOS_SYS + vos + (code - 32) LSB - (eo - EO_REF) / A0
  + R_EO I_VG + PSR_EA (VDD33 - VDD0), where eo is VOUT plus the follower's VGS at the load and I_VG the
  current that out_stage draws from vg (its class-AB bias and what the detectors' mirrors leave, 1.1 uA
  at tt);
  LSB(T) is quadratic and one for all codes, because each of the DAC's 63 steps lies within 0.3 % of their
  mean (ea_dac at tt), so the step per code that shrinks with the code at VOUT is the core's bend. I_VG lowers a - b by about 11 uV (0.11 mV at VOUT) at tt in regulation, where the search,
  with vg parked, does not see it;
- the comparator during cal: sign high (code too high) when the offset with the half-LSB unit is above
  zero, valid T_CMP after eq falls, low while eq is high or eo is parked; in regulation, eo against
  sign_det's threshold;
- bias_ok T_BIAS after en when VDD33 is above its rising threshold, low below the falling one;
- VOUT parked (en low, park, cal), rising at a slew after release, and pulled down above the current limit.
An unknown logic input counts as off, parked and equalised, so sign and bias_ok are never unknown.

Its parameters, one set a corner, are in `model/rebos_params.svh`, written by `make characterise`
(`tools/characterise.py`), which runs block benches with `signoff sim` at each corner and reads their logs:
`bg_core_model` (signoff/bg_core.toml: the drawn core closed by an ideal amplifier: VBG, a and the tap at
-40, 27 and 125 C, and VOUT with a - b driven to 0, +-5 and +-10 mV at each, for G and the bend; its supply
rejection at the corner's temperature), `ea_dac` (offset at code 32, the half-LSB unit),
`ea_lsb_temp` (LSB at three temperatures, the amplifier fed by ptat_bias), `ea_psr` (offset against VDD33 and against a current drawn from
eo), `ea_ac` (A0), `ea_cmp` (decision time, sign_det's threshold), `out_stage_dc` (the follower's VGS and
the current drawn from vg at 0, 1 and 10 mA, the current limit into 10 ohm), `ptat_bias_en` (bias_ok after
enable, its thresholds). bg_core and ea_input are simulated from their extracted layouts, the other blocks
from their schematics, the amplifier from ideal 1 uA bias sources except in `ea_lsb_temp` (`ea_vos_bias`,
the amplifier fed by ptat_bias, gives the same offset at code 32 within 0.1 uV at tt; the trim step from
ideal sources is off by -0.3, -2.7, +3.3 and -2.3 % at tt, slow_cold, fast_hot and slow_hot, so LSB is
taken from the amplifier fed by ptat_bias). No row of the whole IP is read. The
parked discharge, the rise after release and its settling are fixed model choices, not characterised.

    make characterise                                    # about 12 minutes on 2 cores
    make model CORNER=slow_cold CODE=30 TEMP_C=0 VDD33=3.1  # the model alone: code, lsb, VOUT at 1, 0, 10 mA
    make model CORNER=tt CAL=1                           # rebos_cal searches the code around the model
    signoff sim signoff/rebos.toml model --corner tt     # the row model: err_mv against the transistors
    signoff sim signoff/rebos.toml model_codes model_check --corner tt  # rows model_codes, model_temps, model_supply

The row `model` (command bench `benches/model_bench.py`) runs the whole IP with rebos_cal through d_cosim
(`benches/model_rail.sp`: 10 us VDD33 ramp, EN at 1 us, 1 mA through calibration, then 0 and 10 mA), reads
the code it chose and VOUT at 0, 1 and 10 mA, runs the model at that code, the corner's temperature and
supply and the same loads, and prints err_mv, the largest difference.

In the CI run of ad65e3a (bg_core and ea_input extracted, the rest schematic) the transistors chose code
32 at each corner, and err_mv is 0.029 (tt), 0.048 (slow_cold), 0.183 (fast_hot) and 0.031 mV (slow_hot).
The deck sets rshunt 1e11 for the extracted core's capacitance-only nets (doc/failures.md, "The model bench
timed out under the planted R1 fault"). Before the out_stage draw on eo was modelled (the model before that of
d8562a7), runs of the same bench gave 0.55, 0.32, 1.02 and 0.84 mV (`signoff sim`, one corner at a time,
on the same views).
The rows `model_codes`, `model_temps` and `model_supply` (command benches `model_codes` and `model_check`,
both `benches/model_check.py`, on the decks `benches/model_codes.sp` and `benches/model_check.sp`) hold the
model where calibration never takes the nominal circuit: codes 0, 8, 56
and 63 at the corner's temperature and supply, codes 32 and 0 at -40 and 125 C, and code 32 at VDD33 3.0
and 3.6 V, all at 1 mA and each at most 2 mV from the transistors. The whole IP runs with its logic levels
held (`rebos_stepped` in benches/fixed.inc): each run takes its operating point at code 32 and steps the
code in a transient, 15 us a code, because at code 0 the rail held off is a true DC solution (the start
current puts 8.5 mV across RB, less than the 10.7 mV that code 0 asks of a - b with no offset to cancel),
and operating points at codes 8 and 16 failed even at 27 C. A code counts only when VOUT has moved at most
100 uV in its last 3 us. The supply points are operating points at code 32. The planted fault
`tests/faults/model_trim_bits_swapped.patch` (the model's trim weights of bits 3 and 4 swapped) leaves the
row model as it is, since calibration chooses code 32, and must fail model_codes.

Against `signoff sim signoff/rebos.toml drift --corner tt` (the whole IP at code 32, -40 to 125 C, the
same netlists), the model at tt is within 0.22 mV at every temperature of that bench (0.09 mV or less
from -40 to 100 C), with no parameter taken from that bench. The planted fault
`tests/faults/bg_core_r1_long.patch` (R1 drawn 3 % long) took err_mv to 13.97, 10.67, 18.98 and
18.91 mV (tt, slow_cold, fast_hot, slow_hot) in the faults step of the CI run of ad65e3a. It is now
aimed at model_codes, which sees it at fixed codes with no calibration: 16.55, 13.20, 21.63 and 20.94 mV
in the CI run of 2068946, for four runs of about a minute and a half in place of four calibrated runs.

## Known limits

- The core's own npn mismatch, which the trim cannot see, spreads VOUT over the 10 samples so that mean
  minus three sigma falls below 1.176 V at fast_hot (stretch row vout_mismatch, see Results).
- A VDD33 dip below bias_ok's 2.7 V after DONE parks the output for the dip and about 19 us after it;
  the code is kept, and the rail comes back through the two-step release with no new search.
- The ptat_bias comparator cannot drive bias_ok low below about 1.15 V of VDD33 (tt), 1.47 V (slow_cold)
  or 0.65 V (fast_hot); lvl_down reads its input low until VDD33 reaches 1.42 V (tt), 1.60 V (slow_cold),
  1.19 V (fast_hot) or 1.37 V (slow_hot) (`lvl_down_ramp`, schematic, a block bench outside CI).
- The loop crosses over at 1.6 to 2.4 MHz at 0.1 mA, under the 3 MHz that the plan budgets; every
  locked row that depends on it (load step, phase margin, start-up) is met at every corner.
- The second flop on sign samples on the falling clock edge, to leave the comparator three whole cycles
  after eq; this is a half-cycle (500 ns) path for the logic's timing.
- The block benches (bg_core, ptat_bias_dc, ptat_bias_ok, ea_ac, ea_dac, ea_cmp, lvl_up, lvl_down,
  lvl_down_ramp, cal_stub, the datasheet's vout_temp and vout_load, and for the model out_stage_dc,
  ptat_bias_en, ea_lsb_temp, ea_psr, ea_vos_bias, and bg_core_model in signoff/bg_core.toml) are listed in
  the configuration but judged by no row, so `signoff run` does not run them; run them with `make bench`,
  `make datasheet` or `make characterise`. The amplifier's benches feed it from ideal 1 uA bias sources.
- The runs of `make long` (1 ms ramp, supply dips, trim drift) and `make crossings` (each block's
  shortest bench and the rail at the crossings of the corners) are recorded in doc/design_review.rst, on
  the circuit named there; they are not part of CI.
- The bg_core block bench finds no operating point at -40 C at two crossings (fs, and ss at 3.6 V with
  passives bcs); the rail meets every row there (doc/failures.md).
- The model holds VOUT at its DC value whatever the headroom (no drop-out at low VDD33), its start-up
  rise and parked discharge are fixed choices, and its comparator decides exactly after T_CMP (no noise,
  no metastability); its parameters hold at the four corners, with temperature laws about each.

## Not done yet

- The two modes that the specification leaves for later are not built: a second output level (1.10 V)
  selected by a pin, and curvature correction of the core.
- Only bg_core and ea_input are drawn; every other block is simulated from its schematic, and the area of
  the whole IP is an estimate (doc/datasheet.md, "Area").
- The schematic of cal_switch is still devices joined by labels alone, not drawn with wires.
- The datasheet's VOUT against temperature has codes 32, 48 and 63, none below mid-scale: below code 32
  the operating point at -40 C does not converge (doc/failures.md).
- The benches model_check.py and model_bench.py share their run helpers as two copies.
- The stretch row vout_mismatch misses at every corner (the core's npn spread, which the trim cannot
  see). Its ten samples are other draws than before the park follower was added (doc/datasheet.md,
  "Characteristics").
- The planted fault of a Miller capacitor a hundredth of its size is caught by the amplifier's own margin
  ea_pm; the regulator's phase margin rises with it, because the load-step detectors close a local loop
  inside the probed plant (doc/failures.md).
- In the CI run of c1d9177 no bench of the sign-off needed ngspice's transient fallback for its operating
  point (offset starts from zero supplies with uic, by design). Most operating points converge by ngspice's
  gmin stepping after plain Newton iteration fails, and rail at slow_hot and slow_cold (and the model's
  transistor runs at three corners) give singular-matrix warnings on the way, at internal nodes of
  several devices (at slow_cold, of the park follower's pull-up MPR); their cause is not traced.
- CI took 48.3 minutes and 350 CPU-minutes alone on 8 cores (c1d9177; 60.7 and 430 in the run of
  6f20712), over its aim of 45 minutes and far over
  the 240 CPU-minutes in which it would land on a machine of 2 cores; the offset row alone simulates the
  whole IP 40 times (10 samples at four corners).
  doc/design_review.rst, "Runs of CI", says what was cut and what the rest would need.

# REBOS

REBOS is a capacitor-less 1.20 V supply for IHP SG13G2 in which the bandgap core is itself the regulator.
From the 3.3 V pad rail (VDD33, 3.0 to 3.6 V) it delivers 1.20 V at 0 to 10 mA into 50 pF on chip, from
-40 to 125 C, to a quiet analog island. The error amplifier's offset, which the bandgap's resistor ratio
multiplies about eight times into the output, is nulled at every enable by a 6-bit successive-approximation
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

Figures from the schematic netlists (with the kit's junction areas and estimated wire loads), with the
calibration logic running in Icarus through ngspice's d_cosim. No block is drawn yet, so no figure comes
from an extracted layout. Each figure comes from the CI run of commit 630510c (`.ci/run` in a clean
clone, which runs `signoff run signoff/rebos.toml`), and the run writes its own table to
build/signoff/rebos/spec/table.md.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| function_typ: largest output error from 1.20 V, 0 to 10 mA, after calibration | at most 2 % | 0.108 | | | met |
| function: the same at every corner | at most 2 % | 0.108 | 0.529 | 0.691 | met |
| vout: output at 1 mA after calibration | 1.176 to 1.224 V | 1.2013 | 1.2063 | 1.1918 | met |
| vos_residual: residual offset, worst of 10 mismatch samples | at most 0.6 mV | 0.200 | 0.172 | 0.175 | met |
| vos_before: offset before calibration, sigma of 10 samples (stretch) | printed | 1.57 | 1.54 | 1.55 | printed |
| vout_mismatch: output over 10 samples, mean and 3 sigma (stretch) | 1.176 to 1.224 V | 1.1776 to 1.2232 | 1.1882 to 1.2230 | 1.1623 to 1.2189 | missed at fast_hot |
| psrr_dc: rejection of VDD33 at DC, 1 mA | at least 50 dB | 78.8 | 80.6 | 75.2 | met |
| psrr_100k: rejection at 100 kHz (stretch) | at least 30 dB | 47.0 | 46.0 | 47.9 | met |
| load_step: 1 to 10 mA and back, 100 ns edges | at most 100 mV | 84.4 | 85.8 | 89.5 | met |
| phase_margin at 0.1 / 10 mA, 50 pF | at least 45 deg | 78.8 / 90.4 | 82.3 / 91.9 | 73.0 / 88.0 | met |
| startup: within 1 % and DONE raised, after EN | at most 100 us | 76.5 | 77.5 | 75.5 | met |
| iq: VDD33 current, no load, after calibration | at most 180 uA | 165.7 | | | met |
| bias_start: PTAT bias within 5 %, worst of 10 us and 1 ms ramps | at most 20 us | 0.27 | 1.20 | 0 | met |
| drift: box method, -40 to 125 C, fixed code (stretch) | at most 30 ppm/C | 19.3 | | | met |
| supply_order: largest VOUT with VDD12 absent, then EN low (a row of the project's own) | at most 0.1 V | 0.0010 | 0.0012 | 0.0054 | met |
| model: real-number model against the transistors | at most 2 mV | | | | not built yet |
| logic_bench, logic_reset: the logic's bench around the model (Icarus) | 0 | | | | not built yet |
| flow_violations, slack_slow, slack_fast: the routed logic | 0, at least 0 ns | | | | not built yet |

Other figures of the same run: the loop crosses over at 3.66, 3.02 and 4.36 MHz at 0.1 mA (tt,
slow_cold, fast_hot); the output peaks at 1.239, 1.264 and 1.192 V when the parks open; the nominal
circuit calibrates to code 32 at every corner; the logic draws 1.3 nA from VDD12 at rest. The CI run took
1493 s on 8 cores.

Only a run whose last line is SIGNOFF PASS is signed off. This design is not: the run ends with SIGNOFF
OPEN, and every item that is not met stands in `signoff/pending` with its reason.

## Getting started

On a machine of the project's kind (chip: the IHP SG13G2 kit in $PDK_ROOT, xschem, ngspice 45, Icarus
Verilog and the `signoff` command), two commands set it up and run it:

    make rail      # netlists every leaf, draws bg_core and ea_input, compiles the logic, then powers up,
                   # calibrates and regulates at typical
    make test      # the project's tests (loop-gain measurement, calibration logic, layout rules)

`make rail` prints the trim code that the search chose, VOUT, the time to ready and the output error.
`make bench BENCH=psrr CORNER=slow_cold` runs any bench at one corner, and `make signoff` runs the whole
sign-off, which takes about half an hour on 8 cores. CI (`.ci/run`) does all three.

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
| EN | input | VDD12 | high enables; low resets the logic and parks the output |
| CLK | input | VDD12 | 1 MHz bench clock for the calibration |
| SKIP | input | VDD12 | high skips the search and regulates at mid-scale code |
| DONE | output | VDD12 | high once VOUT is calibrated and settled; held until EN falls |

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
overshoot (1.54 V at tt after a dip to 0 V with 1 us edges), which the 1.2 V island must never see.

A detector on VOUT (a 4.7 pF capacitor into a small nmos mirror in out_stage) pulls the follower gate down
while VOUT rises fast. It shortens the load step's release and keeps VOUT from overshooting when a short
on VOUT is removed, because the follower's gate otherwise rides up with VOUT through its gate capacitance.

The core's two npn13G2 groups (16 and 128 single-emitter units) are emitter followers on a tap of VOUT,
with sg13_hv cascodes on their collectors. Where a = b, I = VT ln 8 / R1 (8 uA a side) and
VB = VBE1 + (RA/R1) VT ln 8, the zero-TC bandgap of about 1.037 V; the tap lifts it to 1.20 V.

## Files

| path | contents |
|---|---|
| design/*.sch | leaf cells (xschem): ptat_bias, bg_core, ea_input, ea_gain, out_stage, cal_switch, sign_det, lvl_up, lvl_down |
| design/error_amp.spice, design/rebos.spice | the SPICE levels above them; rebos_core holds the blocks with the loop open between the amplifier and the follower, rebos joins them |
| layout/bg_core.py, layout/ea_input.py | the drawn leaves, one KLayout script each; layout/kit.py opens the kit's PCell library |
| rtl/rebos_cal.sv | calibration sequencer (synthesisable SystemVerilog); rebos_cal_cosim.sv packs its ports for d_cosim |
| benches/*.sp | ngspice benches; cosim.inc joins the analog top and the logic, pins.inc drives the IP's pins, fixed.inc holds the logic levels |
| benches/loopgain.py | phase margin and crossover from the stability bench's Tian probe |
| benches/long.toml | runs too long for CI (1 ms ramp, supply dips, trim drift), run by `make long` |
| signoff/rebos.toml | the sign-off configuration of the whole IP; rebos.limits.toml is the locked copy of the specification's rows |
| signoff/bg_core.toml, signoff/ea_input.toml | the drawn leaves' own configurations (DRC, LVS, extraction, one row each) |
| signoff/pending | every row and part not met or not built yet, with its reason |
| tools/layout_rules.py | the project's own check of LU.b (contacted ties only) and wide-metal spacing, run by `make test` |
| tools/plot_layout.py | writes the layout pictures in doc/ |
| tests/ | tests of the measurement code, the logic and the layout rules, planted faults, test inputs |
| doc/design_review.rst | findings of the design reviews, what covers each, and its status |
| doc/failures.md | design failures met so far, with cause and fix |
| doc/*_layout.png | pictures of the drawn leaves (generated by tools/plot_layout.py) |

## Known limits

- At slow_cold the output peaks at 1.264 V for a few hundred nanoseconds when the parks open, 3.8 mV over
  the 1.26 V that the plan sets for it.
- The core's own npn mismatch, which the trim cannot see, spreads VOUT by 9.4 mV (one sigma) at fast_hot
  over the 10 samples, so mean minus three sigma falls to 1.162 V there (stretch row vout_mismatch).
- Below about 1.15 V of VDD33 (tt), 1.47 V (slow_cold) or 0.65 V (fast_hot), bias_ok follows VDD33
  instead of staying low, because the bias currents are then in the picoampere range. The sequence
  restarts when bias_ok falls as VDD33 passes that level, and runs again once VDD33 is above 2.7 V.
- The second flop on sign samples on the falling clock edge, to leave the comparator three whole cycles
  after eq; this is a half-cycle (500 ns) path for the logic's timing.
- The block benches (bg_core, ptat_bias_dc, ptat_bias_ok, ea_ac, ea_dac, ea_cmp, lvl_up, lvl_down,
  cal_stub) are listed in the configuration but judged by no row, so `signoff run` does not run them; run
  them with `make bench`. The amplifier's benches feed it from ideal 1 uA bias sources.
- Not run yet: the overload-recovery run (R1), the rail on a 1 ms VDD33 ramp (R3), calibration at -40 C
  held to 125 C (R8), and each block's shortest bench at the crossings of the corners.

## Not done yet

The core and the amplifier input are not drawn, so nothing is extracted; the real-number model, the logic's
self-checking bench around the model and the OpenROAD flow are not written; three of the four planted
faults are not built. These stand in `signoff/pending`, with the rows that they would measure.

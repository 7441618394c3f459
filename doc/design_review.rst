Design review
=============

The plan was reviewed twice before the first circuit was drawn, by reading: once against the REBOS
specification and its locked limits, and once more against the plan alone. Each finding below names its
failing case, its severity, the fix taken into the plan, and the test or run that covers it. The status of
each covering run is kept in the status table at the end of this page.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - After release VOUT = 0 keeps the core off, so a = b = 0 and the amplifier sees only its trimmed
       offset: with the wrong sign it holds vg low and DONE rises on a dead output.
     - serious
     - 0.2 uA start current into node b while VOUT is below about 0.7 V, cut by a series switch from a
       VOUT detector in out_stage and re-armed when VOUT falls.
     - rail, offset (both offset signs over the mismatch run), an overload-recovery run
   * - R2
     - Closing S_g and S_cc at once after the search lets stage 2 drive the follower gate toward VDD33, and
       VOUT toward 2.4 V.
     - serious
     - Two-step release; stage 1 held equalised while parked, so that Cc holds no wound-up charge.
     - rail (vout_peak_v)
   * - R3
     - Calibration on a blind count during a 1 ms VDD33 ramp reads a constant sign and holds a wrong code.
     - serious
     - bias_ok (bias present, VDD33 above 2.7 V) gates the sequence, which restarts when it falls.
     - bias_start (10 us and 1 ms ramps), a rail run on a 1 ms ramp
   * - R4
     - Keep-or-clear search with PTAT units leaves 0 to 1 LSB and an LSB that moves 1.7:1 over
       temperature: 0.70 mV residual at 125 C.
     - serious
     - Zero-TC DAC unit, PTAT tail, half-LSB unit on during the search.
     - offset (10 samples at each corner), ea_dac (lsb_mv at each corner)
   * - R5
     - Without equalising, stage 1 starts each decision far from balance and cannot resolve LSB/2 in
       3 cycles.
     - serious
     - eq for one cycle at each bit, five cycles a bit.
     - ea_cmp (decision time from a rail, slow_cold), offset at slow_cold
   * - R6
     - A small-signal bench can solve into the zero-current state and report a dead regulator as passing.
     - serious
     - Each small-signal bench prints vout_v and fails its figure when VOUT is outside 1.176 to 1.224 V.
     - psrr, stability, loadstep, drift
   * - R7
     - The core's own npn mismatch, times G, is invisible to calibration.
     - serious
     - Q1:Q2 as 16:128 single-emitter units; residual measured as V(a) - V(b).
     - offset (vout_v, stretch row vout_mismatch)
   * - R8
     - A PTAT trim set cold drifts as the die warms.
     - moderate
     - Zero-TC DAC unit.
     - a run calibrating at -40 C and holding the code to 125 C
   * - R9
     - The follower alone moves 80 to 105 mV for a 1 to 10 mA step; a class-A stage 2 cannot slew the gate.
     - serious
     - Loop-limited step: class-AB stage 2, loop UGF near 3 MHz.
     - loadstep
   * - R10
     - The offset row at every corner costs 60 long transients in CI.
     - moderate
     - 10 samples at each corner; the offset bench starts with the rail up.
     - CI wall time in the run's log
   * - R11
     - The npn13G2 zero-TC bandgap is near 1.04 to 1.09 V, not 1.20 V.
     - serious
     - Bases on a tap of VOUT.
     - bg_core (vbg_v, tap_ratio)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With VDD33 up before VDD12, a cross-coupled level shifter with both inputs at 0 V can settle either
       way; en_h high, park_h low and eq_h high together open the loop and send VOUT toward 2.5 V.
     - serious
     - lvl_up has a VDD12-absent detector that holds its output low, so en_h is low; with en_h low the
       bias is off and cal_switch holds vg at VSS whatever park_h and cal_h are.
     - supply_order (a row of the project's own, at every corner), lvl_up (VDD12 absent)

Review of the drawn core and the changed sequence
-------------------------------------------------

After the first circuit ran at three corners on schematics, the changed parts of the plan (hold after
DONE, start-up loads, the loop probe out of the product, the drawn core) were read against the
specification, the netlists, the logic and the sign-off tool's rules for drawn blocks. R12 to R16 were
found by reading; R17 to R19 by runs of that circuit on schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - DONE stays high on a rail out of regulation after a VDD33 dip (slow_cold, 10 mA, VDD33 at 2.6 V);
       the return from a deeper dip had never been run.
     - serious
     - The code holds until EN falls; DONE is the held flag and the synchronised bias_ok, back
       WAIT_SETTLE cycles after bias_ok. The return from 0 V overshot (1.54 V at tt), so the rail is
       parked while bias_ok is low and released again in two steps with the held code.
     - rebos_cal_tb (bias_ok lost before and after DONE); dip (VDD33 to 2.5 V and 0 V, 1 and 10 us edges)
   * - R13
     - Dummy devices with terminals on different nets are unmatched in LVS.
     - serious
     - Every dummy has all terminals on one net.
     - LVS of bg_core and ea_input
   * - R14
     - One ptap1 ring leaves the middle of the npn array 25 to 46 um from a contacted tie (LU.b).
     - serious
     - Contacted ptap1 rows across the array, symmetric about both centroids.
     - DRC of bg_core; the project's own tie-distance script in make test
   * - R15
     - bg_core cannot fit 110 by 110 um.
     - minor
     - The area is taken from the drawn cell.
     - bg_core.area_um2 in the README
   * - R16
     - The plan matched RA to RB, but VOUT moves 0.44 V per unit error of RA/R1, and R1 sat outside the group.
     - serious
     - R1 as two halves at the centre of the interdigitated RA/RB group.
     - bg_core's own row on the extracted cell
   * - R17
     - The load step misses 100 mV at slow transistors, 3.0 V and 125 C (112.7 mV).
     - serious
     - A fourth corner, slow_hot, for every row; a VOUT rise detector in out_stage pulls the follower
       gate down as VOUT rises.
     - loadstep and every row at slow_hot
   * - R18
     - Overload: the limit spans 12.6 to 41.8 mA, and VOUT overshoots to 1.6 to 1.8 V after a short is
       released, because the follower gate rides up with VOUT.
     - serious
     - The VOUT rise detector of R17 holds the gate down on release, and an anti-windup clamp keeps stage
       1's output within about 0.4 V of balance during the short; the limit compares its replica with
       0.3 uA PTAT plus a VGS/R current, which keeps it inside 15 to 40 mA.
     - overload at every corner
   * - R19
     - A dip below bias_ok after DONE reset the trim and collapsed the rail for a new search.
     - serious
     - The hold of R12.
     - dip

Review of the signed-off IP
---------------------------

After every row stood at the four corners with bg_core and ea_input extracted, the design was read again
as a design review reads it, with runs of copies of its own benches at the corners named (`signoff sim`,
extracted core). R20 to R24 are what those runs and that reading found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R20
     - Load steps from and to zero load, 100 ns edges, 50 pF, code 32: 10 to 0 mA peaks at 1.327 V at
       slow_hot (+119.6 mV) and 1.297 V at tt; 0 to 10 mA falls by 178.2 mV at slow_hot and 140.4 mV at
       tt. The follower idles on the class-AB current alone, and the locked row starts at 1 mA.
     - serious
     - A VOUT-fall detector in out_stage, the twin of the rise detector, lifts the follower gate on a
       fast fall; the rise detector made faster.
     - load_step_zero (a row of the project's own, 0 to 10 mA and back, at most 100 mV each way);
       loadstep prints its release peak (vout_peak_v)
   * - R21
     - The model row runs only at the code that calibration chooses (32) and the corner's own temperature
       and supply, where the code, temperature and supply terms vanish: LSB's sign flipped or XTI doubled
       leaves err_mv under 2 mV. At fixed codes the model was 3.21 mV high at code 63, -40 C (tt).
     - serious
     - The core's response to a - b with its bend, G following temperature, the trim step from the
       amplifier fed by ptat_bias; a fixed-code bench of the whole IP against the model.
     - model_codes, model_temps, model_supply (rows of the project's own); the planted fault
       model_trim_bits_swapped
   * - R22
     - No row judged the release peak: an overshoot that settled within 100 us would pass every row.
     - moderate
     - A row on rail's vout_peak_v.
     - startup_peak (at most 1.26 V)
   * - R23
     - The Miller capacitor drawn to VSS is not caught: the regulator's phase margin stays at 56.9 degrees
       at tt, while the amplifier's own phase margin at 20 dB of closed-loop gain falls from 72.0 to 6.2
       degrees.
     - moderate
     - A row on the amplifier's own phase margin at 20 dB (the loop's feedback factor is about 0.08), a
       figure the amplifier must hold anyway.
     - ea_pm (at least 45 degrees); the planted fault miller_to_ground
   * - R24
     - Project files cited a document that the project does not hold for the sequence and the model's
       equations.
     - minor
     - The datasheet carries the sequence, and the model's header and the README its equations.
     - reading
   * - D1
     - DONE was read as a good output: with VOUT shorted through 10 ohm from power-up, DONE rises on time
       while the current limit holds VOUT low.
     - minor
     - The pins tables and the datasheet's sequence say that DONE reports the calibration, not the output.
     - done_short (a bench judged by no row)

Status
------

Each finding's covering bench or run, its figure and its status. Runs named here:

- CI: `.ci/run` in a clean clone of commit ad65e3a (rows R1 to R19; the CI run of bd4d81c gave the same
  figures for them), which runs `signoff run` on the whole IP and on both
  drawn blocks, at the four corners and with the mismatch samples of the offset row. bg_core and ea_input
  are extracted there (capacitance only); every other block is a schematic.
- sim: `signoff sim CONFIG BENCH --corner C` outside CI, on the netlists named in the row.
- long: `make long` benches (benches/long.toml), run with `signoff sim` outside CI on the circuit named.

.. list-table::
   :header-rows: 1
   :widths: 5 22 43 10 20

   * - id
     - covered by
     - figure (tt, slow_cold, fast_hot, slow_hot unless named)
     - run
     - status
   * - R1
     - rail; offset; overload
     - VOUT after DONE 1.2011, 1.2062, 1.1916, 1.2076 V; overload: back within 1 % 2.28, 1.83, 2.74, 2.81 us after a 20 us short
     - CI
     - met at every corner
   * - R2
     - rail (vout_peak_v)
     - 1.2233, 1.2271, 1.2163, 1.2302 V against the plan's 1.26 V
     - CI
     - met at every corner
   * - R3
     - bias_start; rail_ramp (1 ms VDD33 ramp, EN high)
     - t_start_us 0.43, 1.38, 0, 0 (CI); rail_ramp at tt: DONE at 893.5 us with VDD33 at 2.95 V, code 32,
       VOUT 1.2011 V, peak 1.2233 V (long on d4b09db, bg_core and ea_input extracted). Before lvl_down was
       mended DONE rose at 185.5 us with VDD33 at 0.61 V.
     - CI, long
     - bias_start met at every corner; rail_ramp met at tt, the other corners not run
   * - R4
     - offset (vos_residual); ea_input's own row (lsb)
     - residual at most 0.190, 0.194, 0.254, 0.218 mV over 10 samples (CI); LSB 0.3315, 0.3389, 0.3311, 0.3372 mV on the
       extracted ea_input (CI of ea_input.toml, the same run)
     - CI
     - met at every corner
   * - R5
     - ea_cmp (decision from the wrong rail, 0.17 mV input); offset at slow_cold
     - 0.57 us at tt and 0.465 us at slow_cold against 3 us (sim, ea_input extracted, before the
       anti-windup clamp)
     - sim, CI
     - met
   * - R6
     - psrr, stability, loadstep, drift print vout_v and fail outside 1.176 to 1.224 V
     - vout_v 1.2011, 1.2062, 1.1916, 1.2076 V
     - CI
     - in place
   * - R7
     - offset (stretch row vout_mismatch)
     - mean and 3 sigma 1.1835 to 1.2124, 1.1915 to 1.2153, 1.1644 to 1.2096, 1.1810 to 1.2250 V
     - CI
     - printed; under 1.176 V at fast_hot, over 1.224 V at slow_hot
   * - R8
     - trim_drift: an offset of +6.6 and -6.6 mV trimmed at -40 C, the code held to 125 C
     - residual change 0.035 mV at tt (codes 52 and 12; long on d4b09db, bg_core and ea_input extracted);
       0.037, 0.029, 0.038 and 0.029 mV at tt, slow_cold, fast_hot and slow_hot before the anti-windup
       clamp; against 0.2 mV
     - long
     - met at tt on the final circuit; at every corner on the earlier one
   * - R9
     - loadstep
     - 59.2, 61.3, 64.9, 74.6 mV; margins 40.8, 38.7, 35.1, 25.4 mV
     - CI
     - met at every corner
   * - R10
     - CI wall time
     - 109.3 minutes (6559 s) in the CI of bd4d81c, on 8 cores shared with three other simulations, with
       the new rows and the model's fault; 68.6 minutes (4115 s; 74.2 minutes in the CI of 618e069) for the whole of .ci/run on 8 cores, alone, with the model, logic and flow
       benches and four planted faults; 47.6 minutes in the CI of 642bbcf before them; against an aim of
       45 minutes
     - CI
     - over the 45 minute aim
   * - R11
     - bg_core's own row (vout_alone) and the bg_core block bench
     - VOUT of the core closed by an ideal amplifier 1.2014, 1.2065, 1.1920, 1.2081 V on the extracted
       cell; VBG 1.0373, 1.0418, 1.0292, 1.0426 V, tap ratio 0.1581 to 0.1587
     - CI of bg_core.toml
     - met at every corner
   * - R12
     - rebos_cal_tb (bias_ok lost before and after DONE); dip at 10 mA
     - testbench: 0 failures, 0 unknown outputs. dip at tt (long on d4b09db, bg_core and ea_input
       extracted), VDD33 3.3 to 2.5 V and back, then 3.3 to 0 V and back, each dip with 1 us and then 10 us
       edges: VOUT parked through each dip (lowest -0.06 mV in the dips to 2.5 V, -2.9 mV to 0 V), peaks on
       return 1.2189 and 1.2258 V (2.5 V) and 1.2023 and 1.2087 V (0 V), DONE back after each dip, code
       held at 32. With the parks left open (an earlier circuit) the return from 0 V peaked at 1.5444 V.
     - make test, long
     - met at tt; the other corners not run
   * - R13
     - LVS of bg_core and ea_input
     - match, with every dummy shorted on one net
     - CI
     - met
   * - R14
     - DRC of bg_core; tools/layout_rules.py in make test
     - DRC clean; LU.b 0 violations on both cells (130 on a copy without the inner tie rows)
     - CI
     - met
   * - R15
     - bg_core.area_um2
     - 23513 um2 (about 162 by 145 um)
     - CI
     - reported
   * - R16
     - bg_core's own row on the extracted cell
     - as R11; extraction moves VOUT by less than 0.1 mV
     - CI
     - met
   * - R17
     - every row at slow_hot; loadstep
     - load step at slow_hot 74.6 mV (112.7 mV before the rise detector)
     - CI
     - met
   * - R18
     - overload (rows overload_limit and overload_peak of the project's own)
     - limit 26.3, 20.2, 32.7, 30.9 mA; peak after release 1.2243, 1.2282, 1.2171, 1.2310 V
     - CI
     - met at every corner
   * - R19
     - dip (as R12)
     - as R12
     - long
     - met at tt
   * - S1
     - supply_order (a row of the project's own)
     - 0.0010, 0.0012, 0.0054, 0.0010 V
     - CI
     - met at every corner
   * - R20
     - load_step_zero (a row of the project's own); loadstep's vout_peak_v
     - 140.5, 146.0, 145.5, 176.8 mV (falls from zero load; rises to zero load 96.1, 91.0, 108.0,
       119.4 mV); the locked step's release peaks at 1.2603, 1.2641, 1.2564, 1.2821 V
     - CI of bd4d81c
     - missed at every corner, in signoff/pending; the fall detector is not in the product yet
       (doc/failures.md)
   * - R21
     - model_codes, model_temps, model_supply; the fault model_trim_bits_swapped
     - 0.209, 0.151, 0.353, 0.415 mV (codes); 0.304, 0.183, 0.364, 0.200 mV (temperatures); 0.059, 0.011,
       0.202, 0.028 mV (supply); with the fault, model_codes 29.00, 29.27, 29.87, 28.69 mV
     - CI of bd4d81c
     - met at every corner
   * - R22
     - startup_peak
     - 1.2233, 1.2271, 1.2163, 1.2302 V
     - CI of bd4d81c
     - met at every corner
   * - R23
     - ea_pm; the fault miller_to_ground
     - 72.0, 75.2, 67.1, 75.4 degrees; with the fault 6.2, 7.4, 4.8, 8.6 degrees
     - CI of bd4d81c
     - met at every corner
   * - R24
     - reading
     - no project file cites a document outside the project (git grep)
     - reading
     - done
   * - D1
     - done_short
     - DONE 76.5 us after EN with VOUT at 0.276 V and 27.6 mA in the short (tt)
     - sim on 0f15bb5
     - written in the README's pins table and the datasheet

Where extraction costs margin (sim at tt unless named): with ea_input extracted the amplifier's own
crossover fell from 26.4 to 23.4 MHz and the regulator's phase margin from 78.8 to 78.1 degrees at
0.1 mA, and the comparator's decision time rose from 0.42 to 0.57 us; the LSB and the offset did not move.
With bg_core extracted the release peak at tt rose from 1.248 to 1.286 V, before the anti-windup clamp
brought it to the figure of R2; VOUT and VBG did not move. The extracted core's dummy npn13G2 needed
rshunt in the options (doc/failures.md).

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
     - Push-pull load-step detectors in out_stage in place of the rise detector: one capacitor from VOUT
       into the joined sources of an nmos and a pmos that a replica biases, with equal 1:10 mirrors into
       and out of vg, so that their standing currents cancel by construction (doc/failures.md).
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

Review of the sign-off's cost
-----------------------------

The CI run of dbd399e took 110 minutes alone on 8 cores by .ci/run's own clock, ten minutes inside the limit
past which a landing fails, and 618 CPU-minutes, about 310 minutes on a machine of 2 cores. The sign-off's
runs and benches were read against that run's logs; R25, R32, R33 and R39 are what that reading found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - The aim of 30 minutes cannot be met by dropping runs: the 40 offset runs alone cost about 240
       core-minutes, and every row, corner, sample and fault must stay.
     - moderate
     - Each whole-IP run made cheaper, each change shown by the figures that it moves: the CI run of
       2068946 gave every row the worst and least figure that the CI run of bd4d81c gave it, to the
       digits of the README's table; a table of every run that CI makes, with its cost.
     - the run table below (R10)
   * - R32
     - Faults reran the longest benches: R1 drawn 3 % long reran the four calibrated runs of the row
       model (52 core-minutes, the last run that CI waited for), and the model's trim fault reran every
       transistor run of model_check at four corners, although it changes only the model.
     - moderate
     - R1 long aimed at model_codes, which sees the 12 mV that it moves at a fixed code; model_check split
       into two benches, model_codes (codes 0, 8, 56, 63) and model_check (temperatures and supplies),
       so that both faults rerun only the code run.
     - both faults in CI
   * - R33
     - CI could not land on a machine of 2 cores: 618 CPU-minutes against the 240 that 120 minutes on 2
       cores allow.
     - serious
     - A profile of one whole-IP run, then the levers it points to (the run table below); the three
       configurations run side by side.
     - .ci/run's clock; the run table
   * - R39
     - offset read the offset before calibration in a fixed window (46 to 49 us) and printed 1000 mV when
       DONE of the SKIP phase came later: in a 30-sample run at slow_hot one sample's DONE rose at 46.5 us
       with VOUT regulating, its raw offset entered the printed sigma as 1000 mV, and no run failed.
     - moderate
     - Both windows taken from DONE (2 to 5 us after it for the raw offset, 10 to 14 us for the residual);
       a run whose DONE comes too late for its window, or whose VOUT is not regulating there, gives no
       figure and fails.
     - offset at every corner

Review of the plan for steps from zero load
-------------------------------------------

R34 is a fault of the benches' operating points, found in the logs of the CI run of dbd399e. A reading of
the plan for the next work (the zero-load stage, the second level, the curvature correction) against the
landed netlists, by hand arithmetic and with no simulation, found R35 to R38; R37 belongs to the second
output level and is taken with it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R34
     - Operating points that only ngspice's transient fallback found: stability at slow_cold, 10 mA (gmin
       and source stepping failed); at slow_hot the matrix was singular at the extracted core's shorted
       dummy npn13G2 ("The temperature limiting function received NaN"), which gmin stepping rescued.
     - moderate
     - Every bench's operating point converges without the fallback, without easing anything.
     - stability at every corner
   * - R35
     - A capacitor-coupled fall detector into a diode goes blind after VOUT rises: the release after
       calibration drives its node about 1.1 V the wrong way, and it recovers at about 13 mV/us; a step
       2 us after a 10 to 0 mA release dips as if there were no detector.
     - serious
     - The detector's node held near rest by construction; load_step_zero pulses 0 -> 10 -> 0 -> 10 mA
       with 2 us dwells; iq taken once the detectors are at rest.
     - load_step_zero's pulses; iq
   * - R36
     - A detector referred to VDD33 reads a supply step as a VOUT fall: about 0.2 mA into vg for VDD33 3.0
       to 3.6 V in 1 us.
     - moderate
     - The detector's node referred to VSS; a row for a VDD33 step at 0 and 10 mA.
     - line_step, line_step_peak
   * - R38
     - loadstep and load_step_zero took the minimum under load and the maximum after release: an
       overshoot upward under load, or a sag after release, passed.
     - moderate
     - The largest absolute deviation from the settled level over each whole dwell; each dwell must end
       settled.
     - loadstep, load_step_zero

Review of the core's collector-emitter voltage
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R40
     - vcas stood at 2.36 V in every state, so while VOUT was parked and just after release the core's
       VCE reached 1.52 to 1.84 V, above the npn13G2's 1.6 V breakdown; no bench read it.
     - serious
     - A park follower in ptat_bias holds vcas one pmos VGS above VOUT while parked and through the
       release (doc/failures.md).
     - vce_park, vce_rail, vce_enable

Crossings of the corners
------------------------

Each block's shortest bench and the whole IP's rail, run once outside CI at the crossings of the
specification's ranges (`make crossings`, benches/crossings.toml), on the circuits of commit 2068946
(design/ and layout/ did not change from dbd399e), with bg_core and ea_input extracted and the rest
schematic.
VDD12 goes with VDD33 (1.08 V at 3.0 V, 1.32 V at 3.6 V, 1.2 V at 3.3 V) and hbt with the passives; the
skewed corners (sf, fs) have typical passives. The rail runs used KLU, as rail does in CI; the block
benches ran without it, as they do in every other run.

The whole IP, rail (power-up on a 10 us ramp, calibration, then 0, 0.1 and 10 mA):

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 14 16 16

   * - corner
     - VOUT at 1 mA, V (1.176 to 1.224)
     - largest error, % (2)
     - ready, us (100)
     - release peak, V (1.26)
     - code
   * - ss_3v6_cold_bcs
     - 1.1970
     - 0.257
     - 76.5
     - 1.2214
     - 32
   * - ff_3v0_cold_bcs
     - 1.1970
     - 0.257
     - 77.5
     - 1.2206
     - 32
   * - ss_3v0_cold_bcs
     - 1.1969
     - 0.262
     - 77.5
     - 1.2210
     - 32
   * - ff_3v0_hot_wcs
     - 1.2077
     - 0.648
     - 77.5
     - 1.2289
     - 32
   * - ff_3v0_hot_bcs
     - 1.1915
     - 0.717
     - 77.5
     - 1.2159
     - 32
   * - ss_3v6_hot_wcs
     - 1.2077
     - 0.645
     - 76.5
     - 1.2302
     - 32
   * - sf_cold
     - 1.2007
     - 0.062
     - 76.5
     - 1.2230
     - 32
   * - sf_typ
     - 1.2011
     - 0.093
     - 76.5
     - 1.2234
     - 32
   * - sf_hot
     - 1.1980
     - 0.177
     - 76.5
     - 1.2217
     - 32
   * - fs_cold
     - 1.2007
     - 0.063
     - 76.5
     - 1.2228
     - 32
   * - fs_typ
     - 1.2011
     - 0.095
     - 76.5
     - 1.2232
     - 32
   * - fs_hot
     - 1.1980
     - 0.176
     - 76.5
     - 1.2213
     - 32

Every row of the specification that rail carries holds at every crossing. The blocks, each alone:

.. list-table::
   :header-rows: 1
   :widths: 13 7 9 7 7 7 7 7 9 9 7

   * - corner
     - ptat_bias_dc ib, uA
     - ptat_bias_ok bias_ok on / off, V
     - bg_core VBG, V
     - ea_ac pm20, deg (45)
     - ea_dac LSB, mV
     - ea_cmp decision, us (3)
     - out_stage_dc limit, mA (15 to 40)
     - lvl_up rise / fall, ns
     - lvl_down rise / fall, ns
     - cal_stub code / SKIP code (37 / 32)
   * - ss_3v6_cold_bcs
     - 0.869
     - 2.693 / 2.639
     - no value
     - 67.6
     - 0.3467
     - 0.13
     - 27.3
     - 4.0 / 4.4
     - 1.0 / 2.7
     - 37 / 32
   * - ff_3v0_cold_bcs
     - 0.855
     - 2.713 / 2.659
     - 1.0337
     - 67.0
     - 0.3303
     - 0.39
     - 20.1
     - 3.2 / 4.2
     - 0.9 / 3.0
     - 37 / 32
   * - ss_3v0_cold_bcs
     - 0.844
     - 2.693 / 2.639
     - 1.0336
     - 67.1
     - 0.3402
     - 0.47
     - 26.0
     - 5.0 / 5.5
     - 1.1 / 4.0
     - 37 / 32
   * - ff_3v0_hot_wcs
     - 1.193
     - 2.750 / 2.696
     - 1.0423
     - 75.3
     - 0.3277
     - 0.80
     - 27.2
     - 4.2 / 6.5
     - 1.3 / 3.8
     - 37 / 32
   * - ff_3v0_hot_bcs
     - 1.456
     - 2.714 / 2.662
     - 1.0288
     - 67.0
     - 0.3277
     - 0.80
     - 31.0
     - 4.2 / 6.5
     - 1.3 / 3.8
     - 37 / 32
   * - ss_3v6_hot_wcs
     - 1.203
     - 2.734 / 2.678
     - 1.0423
     - 75.6
     - 0.3424
     - 0.70
     - 33.9
     - 5.1 / 6.5
     - 1.4 / 3.7
     - 37 / 32
   * - sf_cold
     - 0.777
     - 2.714 / 2.659
     - 1.0369
     - 71.3
     - 0.3351
     - 0.24
     - 21.3
     - 3.2 / 4.3
     - 1.1 / 2.7
     - 37 / 32
   * - sf_typ
     - 0.998
     - 2.720 / 2.666
     - 1.0371
     - 71.7
     - 0.3299
     - 0.56
     - 27.4
     - 3.6 / 5.1
     - 1.3 / 3.1
     - 37 / 32
   * - sf_hot
     - 1.317
     - 2.721 / 2.667
     - 1.0342
     - 71.2
     - 0.3315
     - 0.72
     - 32.3
     - 4.2 / 6.5
     - 1.5 / 3.6
     - 37 / 32
   * - fs_cold
     - 0.777
     - 2.713 / 2.657
     - no value
     - 71.9
     - 0.3412
     - 0.26
     - 21.1
     - 3.8 / 4.2
     - 0.8 / 3.0
     - 37 / 32
   * - fs_typ
     - 0.998
     - 2.719 / 2.664
     - 1.0371
     - 72.3
     - 0.3360
     - 0.61
     - 27.2
     - 4.2 / 5.0
     - 0.9 / 3.4
     - 37 / 32
   * - fs_hot
     - 1.317
     - 2.720 / 2.666
     - 1.0342
     - 71.8
     - 0.3377
     - 0.78
     - 32.0
     - 4.9 / 6.4
     - 1.1 / 3.9
     - 37 / 32

No block stopped working and no figure that a row or a budget holds missed it: the amplifier's own phase
margin at 20 dB (ea_pm's limit 45 degrees) is at least 67.0 degrees, the trim step stays within the 0.28 to
0.38 mV of ea_input's own row, the comparator decides within 0.80 us of the 3 us it has, and the current
limit lies within the 15 to 40 mA of overload_limit. bias_ok switches on between 2.69 and 2.75 V of VDD33.
The bg_core bench gave no VBG at ss, 3.6 V, -40 C and at fs, -40 C, where its first operating point did
not converge (doc/failures.md, "The core's bench without an operating point at cold crossings"); rail
starts the same IP from zero at both corners and meets every row there. ptat_bias_ok stops at tt with
'timestep too small' at an npn13G2 of ptat_bias (a NaN in its temperature function), as it did before, and
runs at every crossing. None of these cases is a row of the project's own, since none misses a limit.

Runs of CI
----------

Every run that CI makes, from the CI run of 2068946 (`.ci/run` in a clean clone, 8 cores), with the
simulated time of one run and the core-minutes of all of them, taken as each run folder's wall time
(every core was busy through the sign-off, so wall time is CPU time to within a few percent), against the
record of the CI run of dbd399e. The benches whose decks did not change (loadstep, load_step_zero,
stability, psrr, ea_ac) took 1.45 to 1.9 times as long in the run of 2068946 as in that of dbd399e, so the
machine of the later run was the slower one, and the two columns compare runs on different machines; the
levers' own gains, measured side by side on one machine, are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 12 32

   * - bench (corners, samples)
     - runs
     - simulated
     - core-min, dbd399e
     - core-min, 2068946
     - change
   * - offset (4, 10 each)
     - 40
     - 149 us
     - 349
     - 379
     - KLU, 100 ns largest step; 9 us longer, for windows from DONE (R39)
   * - overload (4)
     - 4
     - 38 us
     - 59
     - 58
     - the short 7 us earlier and the run 15 us after release, in place of 30
   * - rail (4)
     - 4
     - 175 us
     - 39
     - 42
     - KLU, 100 ns largest step
   * - model (4)
     - 4
     - 155 us
     - 31
     - 30
     - KLU, 100 ns largest step
   * - loadstep (4)
     - 4
     - 50 us
     - 13
     - 24
     - none
   * - stability (4, two loads)
     - 8
     - AC
     - 11
     - 17
     - none; slow_cold at 10 mA takes the transient fallback (12.1 min)
   * - load_step_zero (4)
     - 4
     - 35 us
     - 11
     - 16
     - none
   * - supply_order (4)
     - 4
     - 70 us
     - 22
     - 8
     - KLU, 100 ns largest step in place of 20 ns
   * - iq (tt)
     - 1
     - 110 us
     - 6
     - 7
     - KLU, 100 ns largest step
   * - model_codes, model_check (4 each)
     - 8
     - 61, 32 us
     - 17
     - 9
     - split in two; 100 ns largest step (20 ns in model_codes since 89fd81f)
   * - psrr, ea_ac, bias_start, drift, logic, flow; faults miller_to_ground (ea_ac), logic_decision_bit
     - 23
     -
     - 7
     - 14
     - none
   * - fault miller_cap_size: ea_ac (stability until f7e8927)
     - 4
     - AC
     - 19
     - 16
     - aimed at ea_pm, the amplifier alone (1.7 core-minutes in the CI run of f7e8927)
   * - fault bg_core_r1_long
     - 4
     - 61 us
     - 52 (model)
     - 5 (model_codes)
     - aimed at model_codes (R32)
   * - fault model_trim_bits_swapped: model_codes
     - 4
     - 61 us
     - 24 (model_check)
     - 6
     - the code run alone (R32)
   * - line_step (4, two loads; new with the load-step detectors)
     - 4
     - 2 x 27 us
     - -
     - -
     - 21.2 core-minutes in the CI run of a4f7a77
   * - out_det_dc (4, operating points; new with the load-step detectors)
     - 4
     - DC
     - -
     - -
     - 12.3 core-minutes in the CI run of a4f7a77, one run voided at slow_cold; now two DC sweeps
   * - vce_park (4, operating points; new with the park follower)
     - 4
     - DC
     - -
     - -
     - 0.3 core-minutes in the CI run of c1d9177
   * - sum of the runs
     - 122
     -
     - 660
     - 631
     -

The whole of .ci/run took 98.1 minutes by its own clock and 617 CPU-minutes ('time'): the build and
tests about 5 minutes, then the sign-off's rows 4869 s and its faults 828 s. Simulations of the long runs
shared the machine for its first 21 minutes (six of them for the first 9, while CI built and tested on two
cores). bg_core.toml and ea_input.toml (their sign-offs took about 3 and 7 minutes) now run beside the
whole IP's sign-off. The sign-off's rows end on overload at slow_hot (16.0 min) and its faults on the
Miller-size fault's stability run at slow_cold (10.1 min), with most cores idle by then, because signoff
starts the runs in the order of the rows.

The CI run of a4f7a77, which brought the output stage's load-step detectors, took 81.5 minutes by its own
clock and 585 CPU-minutes alone on 8 cores (the sign-off's rows 4390 s, its faults 264 s). Its runs, in
core-minutes by the same measure: offset 334.6 (40 runs of 6.6 to 11.2 minutes, 8.4 on average, against
9.5 in the run of 2068946), overload 63.2, rail 38.3 (slow_hot 9.4 minutes, against 10.5 on average for a
rail run in the run of 2068946), line_step 21.2, load_step_zero 17.3 (49 us in place of 35), loadstep 17.2,
out_det_dc 12.3, supply_order 9.4, iq 7.0, stability 5.2, the Miller-size fault's stability 6.2, and the
rest under 4 each; the model benches, which run as commands, were not timed this way. The two runs that
the zero-load work was to keep within 10 % of their cost, rail at slow_hot and one offset sample, took
less than before, on a machine that was not shared this time, so the comparison says only that they did
not grow by much.

The CI run of 89fd81f, which put the rise side's wells on vbn and aimed the Miller-size fault at ea_pm,
took 52.9 minutes by its own clock and 382 CPU-minutes alone on 8 cores (the sign-off's rows 2819 s, its
faults 225 s), on a faster machine than that of a4f7a77: loadstep, whose deck did not change, took 3.1
core-minutes a run against 4.3. Its runs, in core-minutes: offset 233.9 (40 runs of 5.8 minutes on
average), overload 36.0, rail 25.9 (slow_hot 6.3 minutes), model 14.9, loadstep 12.3, line_step 12.2,
load_step_zero 11.0, model_codes 4.3 (20 ns largest step, against 2.2 with 100 ns in the CI run of
f7e8927), the faults bg_core_r1_long 6.2 and model_trim_bits_swapped 6.4 (both on model_codes), the
Miller-size fault on ea_ac 1.3 (6.2 on stability before), and the rest under 4 each. Against loadstep on
the same machine, rail at slow_hot (2.0 times a loadstep run, against 2.2 in the run of a4f7a77) and one
offset sample (1.9 times, against 2.0) cost no more than before the wells moved.

The CI run of 6f20712, which brought the park follower in ptat_bias and the rows of the core's
collector-emitter voltage, took 60.7 minutes by its own clock and 430 CPU-minutes alone on 8 cores,
against 59.9 minutes and 427 CPU-minutes for the CI run of 68d9fee, the last of the circuit before. The rows
vce_rail and vce_enable read runs that CI made already; the new bench vce_park adds four operating points
of the whole IP, 0.3 core-minutes in the CI run of c1d9177. The CI run of c1d9177 took 48.3 minutes and
350 CPU-minutes alone on 8 cores.

The levers, each measured on one offset run at tt side by side on one machine (the same figures to the
digits printed in every case): a largest step of 100 ns in place of the 10 ns that `.tran 10n` implies,
924 to 651 s; KLU, 445 to 331 s (both with trtol 7); a 2 MHz clock, nothing (doc/failures.md, "A faster
bench clock saves nothing"); trtol 7 with the logic's XSPICE bridges, 651 to 445 s, dropped because
rail_ramp, dip and rail stopped with it at cold and ramped conditions (doc/failures.md). Saving only the
nodes that a figure reads was already done, and turning off the npn13G2 self-heating saves 3 %.

What the rest would need: one offset run costs about 9.5 core-minutes here. The run measured with
rusage (trtol 7) took about 11,000 time points of 3 iterations each, and spent 80 % of its time in device
evaluation; most of its time points follow the clock's edges, about 20 short steps after each
breakpoint. To land within 45 minutes
on 8 cores, or within 120 on 2 cores (240 CPU-minutes), the 40 offset runs must cost about a third of
what they cost now: a clock that sets no breakpoints and still loads the pin, a trtol above 1 that the
npn13G2 survives at cold releases, or fewer devices in the extracted cells (the core's 52 dummy npn13G2
and the dummy pmos of ea_input are simulated as devices); none of these is in.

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
     - t_start_us 0.43, 1.38, 0, 0 (CI). rail_ramp on the circuits of 2068946 (long, bg_core and ea_input
       extracted), DONE / VDD33 at DONE / VOUT / peak / code: tt 894.5 us / 2.951 V / 1.2011 V / 1.2232 V /
       32; slow_cold 976.5 us / 2.928 V / 1.2062 V / 1.2271 V / 32; fast_hot 824.5 us / 2.967 V /
       1.1916 V / 1.2160 V / 32; slow_hot 981.5 us / 2.943 V / 1.2076 V / 1.2302 V / 32. Before lvl_down
       was mended DONE rose at 185.5 us with VDD33 at 0.61 V.
     - CI, long
     - met at every corner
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
     - residual change 0.035, 0.029, 0.037, 0.029 mV against 0.2 mV (codes 52 and 12; 51 and 13 at
       fast_hot; long on the circuits of 2068946, bg_core and ea_input extracted)
     - long
     - met at every corner
   * - R9
     - loadstep
     - 59.2, 61.3, 64.9, 74.6 mV; margins 40.8, 38.7, 35.1, 25.4 mV
     - CI
     - met at every corner
   * - R10
     - CI wall time; the table of CI's runs below
     - 48.3 minutes and 350 CPU-minutes for the whole of .ci/run in the CI of c1d9177, alone on 8 cores
       (60.7 and 430 in the CI of 6f20712, 59.9 and 427 in the CI of 68d9fee);
       98.1 minutes (5885 s) and 617 CPU-minutes in the CI of 2068946, on 8 cores
       (sign-off's rows 4869 s, its faults 828 s); 110.0 minutes and 618 CPU-minutes in the CI of dbd399e;
       109.3 minutes in the CI of bd4d81c, on 8 cores shared with three other simulations; 68.6 minutes in
       the CI of ad65e3a, before the rows model_codes, model_temps, model_supply, load_step_zero, ea_pm and
       startup_peak; against an aim of 45 minutes
     - CI
     - over the 45 minute aim; CI would take about 310 minutes on 2 cores
   * - R11
     - bg_core's own row (vout_alone) and the bg_core block bench
     - VOUT of the core closed by an ideal amplifier 1.2014, 1.2065, 1.1920, 1.2081 V on the extracted
       cell; VBG 1.0373, 1.0418, 1.0292, 1.0426 V, tap ratio 0.1581 to 0.1587
     - CI of bg_core.toml
     - met at every corner
   * - R12
     - rebos_cal_tb (bias_ok lost before and after DONE); dip at 10 mA
     - testbench: 0 failures, 0 unknown outputs. dip (long on the circuits of 2068946, bg_core and
       ea_input extracted), VDD33 from the corner's supply to 2.5 V and back, then to 0 V and back, each dip
       with 1 us and then 10 us edges, 10 mA: DONE fell and came back after every dip and the code was held
       at 32 at every corner; VOUT parked through each dip (lowest -0.06 mV in the dips to 2.5 V, -4.0 mV
       to 0 V); peaks on return, 1 us / 10 us edges, 1.2149 / 1.2258, 1.2155 / 1.2272, 1.2156 / 1.2194,
       1.2292 / 1.2293 V from 2.5 V and 1.2024 / 1.2089, 1.2110 / 1.2114, 1.2154 / 1.2155, 1.2290 /
       1.2292 V from 0 V, against the 1.26 V of the island. With the parks left open (an earlier circuit)
       the return from 0 V peaked at 1.5444 V.
     - make test, long
     - met at every corner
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
     - met at every corner
   * - S1
     - supply_order (a row of the project's own)
     - 0.0010, 0.0012, 0.0054, 0.0010 V
     - CI
     - met at every corner
   * - R20
     - load_step_zero (a row of the project's own); loadstep's vout_peak_v
     - 65.4, 73.3, 66.7, 82.3 mV (the largest deviation of any dwell, pulses included; 140.5, 146.0, 145.5,
       176.8 mV before the detectors, CI of bd4d81c); the locked step's release peaks at 1.2381, 1.2494,
       1.2289, 1.2522 V (1.2603, 1.2641, 1.2564, 1.2821 V before)
     - CI of 89fd81f
     - met at every corner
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
     - ea_pm; the faults miller_to_ground and miller_cap_size
     - 72.0, 75.2, 67.1, 75.4 degrees; with the Miller capacitor to VSS 6.2, 7.4, 4.8, 8.6 degrees (CI of
       bd4d81c), with it a hundredth of its size -2.72, -2.64, -2.95, -1.82 degrees
     - CI of 89fd81f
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
   * - R25
     - the table of CI's runs below
     - offset, the largest item, costs 379 core-minutes of 617 in the CI of 2068946
     - CI of 2068946
     - open: the levers found so far are in; the aim is not met
   * - R32
     - both faults of the model's figures on model_codes
     - R1 drawn long: model_codes 16.55, 13.20, 21.63, 20.94 mV (its four runs 5.3 core-minutes, against 52
       for the four calibrated runs of the row model); trim bits swapped: 28.69 to 29.87 mV (5.5 core-minutes,
       against 24 for every run of the old model_check)
     - CI of 2068946
     - done
   * - R33
     - .ci/run's clock; the table of CI's runs below
     - 350 CPU-minutes, against the 240 that 120 minutes on 2 cores allow (617 in the CI of 2068946)
     - CI of c1d9177
     - open
   * - R39
     - offset at every corner
     - residual at most 0.190, 0.194, 0.254, 0.218 mV and raw-offset sigma 1.22, 1.20, 1.20, 1.20 mV, with
       windows from DONE; every run read its windows
     - CI of 2068946
     - done
   * - R34
     - every bench's operating point, stability at every corner
     - no bench took ngspice's transient fallback (offset starts from zero supplies with uic, by design);
       out_det_dc solves its loads as two DC sweeps (0.055 mV at slow_cold); stability at slow_cold and
       10 mA converges by gmin stepping (phase margin 82.5 degrees). At slow_hot the dummy npn13G2 still
       give singular-matrix warnings that gmin stepping rescues; their cause is not mended. model_codes'
       transient at slow_cold stopped at a trim step in the CI run of f7e8927 and keeps its largest step
       at 20 ns since (doc/failures.md).
     - CI of 89fd81f
     - done
   * - R35
     - load_step_zero's 2 us pulses; iq after the detectors are at rest
     - the two pulses from zero load, the second 2 us after a 10 to 0 mA release, fall by at most 60.3,
       67.7, 60.8, 82.3 mV, against 60.3, 67.6, 60.9, 81.4 mV for the first step from a settled zero load;
       iq 167.4 uA (DONE at 77.5 us, the window 95 to 109 us); the detectors draw
       10.3 uA at tt (out_det_dc)
     - CI of 89fd81f
     - met
   * - R36
     - line_step, line_step_peak (rows of the project's own)
     - 16.4, 17.3, 14.8, 17.6 mV against at most 50; peak 1.2178, 1.2237, 1.2069, 1.2256 V (30.0, 50.3,
       23.0, 40.2 mV in the CI of a4f7a77, while the rise side's pmos wells sat on VDD33; now on vbn,
       doc/failures.md)
     - CI of 89fd81f
     - met at every corner
   * - R38
     - loadstep, load_step_zero
     - both take the largest |VOUT - V0| over each whole dwell and fail a dwell that ends unsettled:
       loadstep 36.6, 43.0, 36.6, 44.1 mV
     - CI of 89fd81f
     - met at every corner
   * - R40
     - vce_park, vce_rail, vce_enable (rows of the project's own)
     - at most 1.6 V: parked 0.656, 0.516, 0.757, 0.677 V; over rail 0.922, 1.029, 0.839, 0.824 V; over
       two enables from zero, worst of 10 samples, 1.328, 1.338, 1.282, 1.077 V (1.52 to 1.84 V before).
       Outside CI at slow_cold: 1.026 V on a 1 ms ramp, 1.042 V through dips to 2.5 V (long)
     - CI of c1d9177
     - met at every corner

Where extraction costs margin (sim at tt unless named): with ea_input extracted the amplifier's own
crossover fell from 26.4 to 23.4 MHz and the regulator's phase margin from 78.8 to 78.1 degrees at
0.1 mA, and the comparator's decision time rose from 0.42 to 0.57 us; the LSB and the offset did not move.
With bg_core extracted the release peak at tt rose from 1.248 to 1.286 V, before the anti-windup clamp
brought it to the figure of R2; VOUT and VBG did not move. The extracted core's dummy npn13G2 needed
rshunt in the options (doc/failures.md).

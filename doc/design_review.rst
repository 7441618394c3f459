Design review
=============

The plan was reviewed twice before the first circuit was drawn, by reading: once against the REBOS
specification and its locked limits, and once more against the plan alone. Each finding below names its
failing case, its severity, the fix taken into the plan, and the test or run that covers it. The status of
each covering run is kept in the review status table (doc/review.md).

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
     - The VOUT rise detector of R17 holds the gate down on release; the limit's window is kept by its
       reference.
     - overload at every corner
   * - R19
     - A dip below bias_ok after DONE reset the trim and collapsed the rail for a new search.
     - serious
     - The hold of R12.
     - dip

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

# Review status

Each finding of the design reviews (doc/design_review.rst) is covered by a bench or a recorded run. This
table gives the figure that covers it now, the run that made it and its status. Every figure comes from
the schematic netlists; no block is drawn yet.

Runs named below:
- CI: `signoff run signoff/rebos.toml` inside `.ci/run`, in a clean clone of commit 630510c, every corner
  and the mismatch samples of the offset row.
- sim: `signoff sim signoff/rebos.toml BENCH --corner C` on the same netlists, outside CI. These block benches
  feed the amplifier from ideal 1 uA bias sources, not from ptat_bias.

| id | covered by | figure | run | status |
|---|---|---|---|---|
| R1 | rail: power-up from enable to regulation, with the start current | VOUT 1.2013, 1.2063, 1.1918 V after DONE at tt, slow_cold, fast_hot | CI | met at every corner; the overload-recovery run is not run yet |
| R2 | rail: vout_peak_v | 1.239, 1.264, 1.192 V at tt, slow_cold, fast_hot (target 1.26 V) | CI | 3.8 mV over the target at slow_cold; open |
| R3 | bias_start (10 us and 1 ms ramps) | t_start_us 0.27, 1.20, 0 at tt, slow_cold, fast_hot | CI | met; the rail run on a 1 ms VDD33 ramp is not run yet |
| R4 | ea_dac: lsb_mv; offset: vos_res_mv | LSB 0.332, 0.340, 0.332 mV (sim); residual at most 0.200, 0.172, 0.175 mV over 10 samples at tt, slow_cold, fast_hot (CI) | sim, CI | met |
| R5 | ea_cmp: decision from the wrong rail, 0.17 mV input | 0.43, 0.35, 0.40 us at tt, slow_cold, fast_hot, against 3 us | sim | met; offset at slow_cold (CI) also covers it |
| R6 | psrr, stability, loadstep, drift print vout_v and fail their figure outside 1.176 to 1.224 V | vout_v 1.2013, 1.2063, 1.1918 V at tt, slow_cold, fast_hot | CI | in place |
| R7 | offset: vout_v over the mismatch run (stretch row vout_mismatch) | mean and 3 sigma 1.1776 to 1.2232, 1.1882 to 1.2230, 1.1623 to 1.2189 V at tt, slow_cold, fast_hot | CI | printed; outside 1.176 V at fast_hot |
| R8 | a run calibrating at -40 C and holding the code to 125 C | none | none | not run yet |
| R9 | loadstep | 84.4, 85.8, 89.5 mV at tt, slow_cold, fast_hot | CI | met |
| R10 | CI wall time | 1493 s for the whole of .ci/run on 8 cores | CI | within the 30 minute aim |
| R11 | bg_core: vbg_v and tap_ratio | VBG 1.0369, 1.0413, 1.0286 V; tap ratio 0.1586 at tt, slow_cold, fast_hot | sim | met |
| S1 | supply_order: largest VOUT with VDD33 up and VDD12 absent | 0.0010, 0.0012, 0.0054 V at tt, slow_cold, fast_hot | CI | met |

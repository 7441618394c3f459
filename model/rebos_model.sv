// REBOS real-number model: core, trimmed amplifier, output stage, bias
//
// The equations of architecture.md, section "The core", with one parameter set a corner
// (rebos_params.svh, written by tools/characterise.py from the block benches):
//
//   VT    = k T / q
//   VBE1  = EG - (EG - VBE1_0) T/T0 - (XTI - 1) VT ln(T/T0)            Q1 at I = VT ln 8 / R1
//   VBG   = VBE1 + (RA/R1) VT ln 8
//   VOUT  = (1 + Rt/Rb) VBG + G (a - b)                                  the tap, and the offset gain
//   RA/R1 and Rt/Rb are effective ratios, quadratic in T about T0 (the core read at three temperatures)
//   LSB   = LSB_0 (1 + TC1 (T - T0) + TC2 (T - T0)^2)                     the trim step
//   a - b = VOS_SYS + vos + (code - 32) LSB - (eo - EO_REF) / A0          the amplifier holds a - b
//           + R_EO I_VG + PSR_EA (VDD33 - VDD0)                          out_stage's draw on eo, the supply
//   I_VG  = IVG_1M + IVG_SLOPE (iload - 1 mA)                            class-AB bias, rise detector
//   eo    = VOUT + VGS(iload)                                            the follower's gate
//
// plus the core's own DC supply rejection PSR_CORE, the current limit, bias_ok after enable, the rise
// of VOUT after the parks open, and the comparator that the calibration reads while cal is high.

`timescale 1ns / 1ps

module rebos_model #(parameter string CORNER = "tt") (
    input  logic       en,      // en_o of rebos_cal: bias on
    input  logic       cal,     // cal_o: inputs shorted, amplifier as comparator
    input  logic       eq,      // eq_o: stage 1 equalised
    input  logic       park,    // park_o: eo and vg parked, VOUT off
    input  logic [5:0] trim,    // trim_o
    output logic       sign,    // comparator output, same polarity as the transistors' sign
    output logic       bias_ok  // bias up and VDD33 high enough
);
  // conditions, set by a bench by hierarchical assignment at any time
  real vdd33  = 3.3;     // V
  real temp_c = 27.0;    // C
  real iload  = 1.0e-3;  // A
  real vos    = 0.0;     // V, the amplifier's random input offset of this draw (added to the systematic)
  // outputs read by a bench
  real vout;             // V
  real lsb;              // V, the trim's step at the amplifier's input at this corner and temperature

  // parameters of the corner, set at time 0 (Icarus compares strings only at run time)
`include "rebos_params.svh"

  localparam real K_Q   = 8.617333e-5;  // k/q, V/K
  localparam real T_ABS = 273.15;
  localparam real DT_NS = 20.0;         // update step of the dynamics
  localparam real VOUT_NOM = 1.2;       // eo taken at the nominal output, a small term

  // ---- Static equations ----
  real t_k, t0_k, vt, dt, vbe1, ra_r1, rt_rb, vbg, voff, vab, vgs, eo, i_vg, vout_dc;

  function automatic real code_term(input logic [5:0] c);
    return (real'(c) - 32.0);
  endfunction

  always @* begin
    t_k  = temp_c + T_ABS;
    t0_k = T0_C + T_ABS;
    vt   = K_Q * t_k;
    // Q1's VBE at its PTAT current
    vbe1 = EG - (EG - VBE1_0) * t_k / t0_k - (XTI - 1.0) * vt * $ln(t_k / t0_k);
    // effective ratios at this temperature
    dt    = temp_c - T0_C;
    ra_r1 = RA_R1 * (1.0 + KRA1 * dt + KRA2 * dt * dt);
    rt_rb = RT_RB * (1.0 + KRT1 * dt + KRT2 * dt * dt);
    // bandgap: VBE1 plus the ΔVBE term
    vbg  = vbe1 + ra_r1 * vt * $ln(8.0);
    // trim step at this temperature
    lsb  = LSB_0 * (1.0 + LSB_TC1 * dt + LSB_TC2 * dt * dt);
    // follower gate above VOUT at this load
    vgs  = VGS_1M + VGS_SLOPE * $ln((iload + I_FQ) / (1.0e-3 + I_FQ));
    eo   = VOUT_NOM + vgs;
    // amplifier offset in regulation, a - b
    voff = VOS_SYS + vos + code_term(trim) * lsb + PSR_EA * (vdd33 - VDD0);
    i_vg = IVG_1M + IVG_SLOPE * (iload - 1.0e-3);
    vab  = voff - (eo - EO_REF) / A0 + R_EO * i_vg;
    // output: tap gain, offset gain, the core's supply rejection
    vout_dc = (1.0 + rt_rb) * vbg + G_AB * vab + PSR_CORE * (vdd33 - VDD0);
  end

  // ---- Logic levels: an unknown input counts as off, parked, equalised ----
  logic en_on, cal_on, eq_on, park_on;
  assign en_on   = (en === 1'b1);
  assign cal_on  = (cal === 1'b1);
  assign eq_on   = (eq !== 1'b0);
  assign park_on = (park !== 1'b0);

  // ---- Bias and bias_ok ----
  realtime t_en;
  logic    bias_up;
  initial begin
    bias_up = 1'b0;
    bias_ok = 1'b0;
    t_en    = 0;
  end
  always @(posedge en_on) t_en = $realtime;
  always #(DT_NS) begin
    bias_up = en_on && ($realtime - t_en >= T_BIAS_NS);
    if (!bias_up || vdd33 < VOK_FALL) bias_ok = 1'b0;
    else if (vdd33 > VOK_RISE) bias_ok = 1'b1;
  end

  // ---- Comparator during cal: eo high when the code is too high ----
  // The half-LSB unit is on during the search; the decision is valid T_CMP_NS after eq falls.
  realtime t_eq;
  real     voff_cal;
  initial begin
    sign = 1'b0;
    t_eq = 0;
  end
  always @(negedge eq_on) t_eq = $realtime;
  always #(DT_NS) begin
    voff_cal = VOS_CAL + vos + (code_term(trim) + HALF_LSB) * lsb + PSR_EA * (vdd33 - VDD0);
    if (!bias_up) sign = 1'b0;                             // eo parked low
    else if (cal_on) begin
      if (eq_on) sign = 1'b0;                              // equalised: eo mid, read low
      else if ($realtime - t_eq >= T_CMP_NS) sign = (voff_cal > 0.0);
    end else if (park_on) sign = 1'b0;                     // eo parked
    else sign = (eo > SD_THR + vdd33 - VDD0);              // regulating: sign_det's pmos threshold from VDD33
  end

  // ---- Output: parked, rising at the amplifier's slew, then settled ----
  real vlim;
  initial vout = 0.0;
  always #(DT_NS) begin
    if (!bias_up || park_on || cal_on) begin
      vout = vout * $exp(-DT_NS / TAU_OFF_NS);             // parked: the load discharges VOUT
    end else if (iload > ILIM) begin
      vout = vout * $exp(-DT_NS / TAU_OFF_NS);             // current limit: the load pulls VOUT down
    end else begin
      vlim = vout + SLEW_V_NS * DT_NS;
      if (vout_dc < vlim) vout = vout_dc + (vout - vout_dc) * $exp(-DT_NS / TAU_ON_NS);
      else vout = vlim;
    end
  end

endmodule

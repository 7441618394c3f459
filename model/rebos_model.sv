// REBOS real-number model: core, trimmed amplifier, output stage, bias
//
// One parameter set a corner (rebos_params.svh, written by tools/characterise.py from the block
// benches). T in kelvin, T0 the corner's temperature, dt = T - T0 in K.
//
// The core: Q1 (16 units) and Q2 (128 units) are emitter followers on a tap of VOUT. Q1's emitter a sits
// on RA, Q2's emitter on R1 over RB, with b between R1 and RB (RA = RB). The amplifier holds a - b, so
// at a = b the current is VT ln 8 / R1 a side and the bases sit at VBG; the tap lifts VBG to VOUT:
//
//   VT    = k T / q
//   VBE1  = EG - (EG - VBE1_0) T/T0 - (XTI - 1) VT ln(T/T0)            Q1 at I = VT ln 8 / R1
//   a     = (RA/R1) VT ln 8                                            Q1's emitter at a = b
//   VBG   = VBE1 + a
//   VOUT  = (1 + Rt/Rb) VBG + G a PHI((a - b) / a)                      the tap, and the offset's share
//   PHI(x) = x + K2 x^2 + K3 x^3 + K4 x^4
//   RA/R1, Rt/Rb and G are effective, each quadratic in dt (the core read at -40, 27 and 125 C).
//   An offset moves both emitter currents in proportion to (a - b) / a, so VOUT bends with it by one
//   law at every temperature: at code 0 (a - b = -10.7 mV) G a PHI lies 2.9 mV below G (a - b) (tt,
//   27 C), more when cold, where a is smaller.
//
// The amplifier in regulation holds
//   a - b = VOS_SYS + vos + (code - 32) LSB - (eo - EO_REF) / A0 + R_EO I_VG + PSR_EA (VDD33 - VDD0)
//   LSB   = LSB_0 (1 + TC1 dt + TC2 dt^2)                               the trim step, one for all codes
//   I_VG  = IVG_1M + IVG_SLOPE (iload - 1 mA)                          out_stage's draw on vg
//   eo    = 1.2 V + VGS(iload)                                         the follower's gate
//   VGS   = VGS_1M + VGS_SLOPE ln((iload + I_FQ) / (1 mA + I_FQ))
// The DAC steers binary-weighted unit currents between the two sides of the input pair, and each of its
// 63 steps lies within 0.3 % of their mean, so the trim term is linear in the code. Its unit current
// comes from ptat_bias's zero-TC output, and so does LSB here.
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
  real t_k, t0_k, vt, dt, vbe1, ra_r1, rt_rb, g_ab, a_bal, vbg, voff, vab, vgs, eo, i_vg, vout_dc;

  function automatic real code_term(input logic [5:0] c);
    return (real'(c) - 32.0);
  endfunction

  // the core's response to a - b, in units of a
  function automatic real phi(input real x);
    return x + K2 * x * x + K3 * x * x * x + K4 * x * x * x * x;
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
    g_ab  = G_AB * (1.0 + KG1 * dt + KG2 * dt * dt);
    // bandgap: VBE1 plus the ΔVBE term, which is a
    a_bal = ra_r1 * vt * $ln(8.0);
    vbg   = vbe1 + a_bal;
    // trim step at this temperature
    lsb  = LSB_0 * (1.0 + LSB_TC1 * dt + LSB_TC2 * dt * dt);
    // follower gate above VOUT at this load
    vgs  = VGS_1M + VGS_SLOPE * $ln((iload + I_FQ) / (1.0e-3 + I_FQ));
    eo   = VOUT_NOM + vgs;
    // amplifier offset in regulation, a - b
    voff = VOS_SYS + vos + code_term(trim) * lsb + PSR_EA * (vdd33 - VDD0);
    i_vg = IVG_1M + IVG_SLOPE * (iload - 1.0e-3);
    vab  = voff - (eo - EO_REF) / A0 + R_EO * i_vg;
    // output: tap gain, the offset's share, the core's supply rejection
    vout_dc = (1.0 + rt_rb) * vbg + g_ab * a_bal * phi(vab / a_bal) + PSR_CORE * (vdd33 - VDD0);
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

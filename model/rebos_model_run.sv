// REBOS model at a fixed code: output at three loads
//
// The corner comes as a macro, -DCORNER_NAME=\"tt\": Icarus 13 passes a string parameter to an instance
// only as a literal. Plusargs: +code=N +temp=C +vdd33=V (defaults 32, the corner's T0_C and VDD0), and +cal=1 to let
// rebos_cal search the code around the model instead. Prints code, vout_0m_v, vout_1m_v, vout_10m_v.

`timescale 1ns / 1ps

`ifndef CORNER_NAME
`define CORNER_NAME "tt"
`endif

module rebos_model_run;

  logic       en, cal, eq, park, sign, bias_ok;
  logic [5:0] trim;
  logic       clk = 1'b0, pin_en = 1'b0, done;
  logic       c_en, c_cal, c_eq, c_park;
  logic [5:0] c_trim;
  int         code = 32, search = 0;
  real        t, v;

  rebos_model #(.CORNER(`CORNER_NAME)) u_model (.*);
  rebos_cal u_cal (
      .clk, .en(pin_en), .skip(1'b0), .bias_ok, .sign,
      .en_o(c_en), .cal_o(c_cal), .eq_o(c_eq), .park_o(c_park), .trim_o(c_trim), .done);

  always #500 clk = ~clk;  // 1 MHz

  // fixed code, or the logic's outputs
  assign en   = search ? c_en : pin_en;
  assign cal  = search ? c_cal : 1'b0;
  assign eq   = search ? c_eq : 1'b0;
  assign park = search ? c_park : !bias_ok;
  assign trim = search ? c_trim : 6'(code);

  task automatic settle_at(input real i, input string name);
    u_model.iload = i;
    #20000;
    $display("%s = %.7f", name, u_model.vout);
  endtask

  initial begin
    #1;  // the model's parameters are set at time 0
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("cal=%d", search));
    u_model.temp_c = u_model.T0_C;
    u_model.vdd33  = u_model.VDD0;
    if ($value$plusargs("temp=%f", t)) u_model.temp_c = t;
    if ($value$plusargs("vdd33=%f", v)) u_model.vdd33 = v;
    #999 pin_en = 1'b1;
    if (search) wait (done);
    else wait (bias_ok);
    #20000;
    $display("code = %0d", trim);
    $display("lsb_mv = %.5f", 1e3 * u_model.lsb);
    settle_at(1.0e-3, "vout_1m_v");
    settle_at(0.0, "vout_0m_v");
    settle_at(10.0e-3, "vout_10m_v");
    $finish;
  end

endmodule

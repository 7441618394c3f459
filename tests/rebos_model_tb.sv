// Test of the real-number model: rebos_cal searches the code around it at each corner

`timescale 1ns / 1ps

module rebos_model_tb;

  logic clk = 1'b0, en = 1'b0, done;
  logic en_o, cal_o, eq_o, park_o, sign, bias_ok;
  logic [5:0] trim_o;
  int failures = 0;

  rebos_cal u_cal (
      .clk, .en, .skip(1'b0), .bias_ok, .sign,
      .en_o, .cal_o, .eq_o, .park_o, .trim_o, .done);
  rebos_model #(.CORNER(`CORNER_NAME)) u_model (
      .en(en_o), .cal(cal_o), .eq(eq_o), .park(park_o), .trim(trim_o), .sign, .bias_ok);

  always #500 clk = ~clk;

  // sign is never unknown
  always #100 if ($isunknown(sign) || $isunknown(bias_ok)) begin
    failures++;
    $display("FAIL at %t: sign or bias_ok unknown", $realtime);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  real vos_set[7] = '{0.0, 2.0e-3, -1.5e-3, 0.16e-3, -0.17e-3, 9.0e-3, -9.0e-3};
  real res, v_before;
  realtime t_en;

  initial begin
    #1;
    // the corner's own temperature and supply, where the residual below has no supply term
    u_model.temp_c = u_model.T0_C;
    u_model.vdd33  = u_model.VDD0;
    foreach (vos_set[i]) begin
      u_model.vos = vos_set[i];
      en = 1'b0;
      #5000 check(u_model.vout < 0.05, "VOUT parked with EN low");
      en = 1'b1;
      t_en = $realtime;
      fork
        wait (done);
        #200000;
      join_any
      check(done, "DONE within 200 us");
      check($realtime - t_en < 100000, $sformatf("DONE %.1f us after EN", ($realtime - t_en) / 1000));
      #20000;
      // residual offset after the search: within half an LSB of the systematic plus vos
      res = u_model.VOS_SYS + u_model.vos + (real'(trim_o) - 32.0) * u_model.lsb;
      check(res <= 0.5 * u_model.lsb + 1e-6 && res >= -0.5 * u_model.lsb - 1e-6,
            $sformatf("residual %.3f mV at vos %.2f mV, code %0d", 1e3 * res, 1e3 * vos_set[i], trim_o));
      check(u_model.vout > 1.176 && u_model.vout < 1.224, $sformatf("VOUT %.4f V", u_model.vout));
      // load regulation: 0 to 10 mA moves VOUT by less than 1 mV
      v_before = u_model.vout;
      u_model.iload = 10.0e-3;
      #20000 check(u_model.vout < v_before && v_before - u_model.vout < 1e-3, "load regulation");
      u_model.iload = 1.0e-3;
      $display("vos %6.2f mV: code %0d, residual %6.3f mV, VOUT %.5f V", 1e3 * vos_set[i], trim_o,
               1e3 * res, v_before);
    end
    // bias_ok falls with VDD33 below the threshold
    u_model.vdd33 = 2.5;
    #2000 check(!bias_ok, "bias_ok low at VDD33 2.5 V");
    u_model.vdd33 = u_model.VDD0;
    #2000 check(bias_ok, "bias_ok back");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

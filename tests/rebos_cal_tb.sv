// Self-checking bench of rebos_cal around a comparator model

`timescale 1ns / 1ps

module rebos_cal_tb;

  localparam real TCLK = 1000.0;  // 1 MHz
  localparam real TCMP = 2800.0;  // comparator decides this long after eq falls

  logic clk = 1'b0, en = 1'b0, skip = 1'b0, bias_ok = 1'b0, sign = 1'b0;
  logic en_o, cal_o, eq_o, park_o, done;
  logic [5:0] trim_o;

  int failures = 0;
  int unknown_outputs = 0;
  int k = 0;           // code that nulls the modelled offset
  realtime t_eq_fall = 0;

  rebos_cal dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // comparator: wrong-valued (random) during eq and until TCMP after it, then (code > k)
  always @(negedge eq_o) t_eq_fall = $realtime;
  always #50 begin
    if (eq_o || ($realtime - t_eq_fall) < TCMP) sign = $urandom % 2;
    else sign = (trim_o > k);
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_known(input string when);
    if ((^{en_o, cal_o, eq_o, park_o, trim_o, done}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output %s", $realtime, when);
    end
  endtask

  // enable, bias_ok after 12 us, run to done or a bound; returns cycles from bias_ok to done
  task automatic run(input int kk, input bit skp, output int cycles);
    k = kk;
    skip = skp;
    en = 1'b0;
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #10;
    check_known("in reset");
    check(!en_o && park_o && !cal_o && eq_o && trim_o == 6'd32 && !done, "reset state");
    @(negedge clk) en = 1'b1;
    repeat (3) @(posedge clk);
    #10 check(en_o, "en_o after enable");
    repeat (9) @(posedge clk);
    #137 bias_ok = 1'b1;
    cycles = 0;
    while (!done && cycles < 200) begin
      @(posedge clk);
      cycles++;
      #10;
      check_known("in the sequence");
      check(!(cal_o && !park_o), "park_o low during cal");
      if (skp) check(!cal_o && !(eq_o && !park_o), "cal, or eq with the parks open, in the skip path");
      check(!(eq_o && !park_o && !cal_o), "eq with the parks open outside cal");
    end
  endtask

  int cyc, cal_cycles, eq_pulses, open_at;
  int ks[9] = '{0, 1, 5, 31, 32, 33, 37, 62, 63};
  always @(posedge clk) if (cal_o) cal_cycles++;
  always @(posedge clk) if (cal_o && eq_o) eq_pulses++;  // one equalised cycle a bit

  initial begin
    $timeformat(-6, 3, " us", 12);
    @(posedge clk) #10 check_known("after the first clock with en low");
    // calibrated runs over a spread of codes
    foreach (ks[i]) begin
      int kk;
      kk = ks[i];
      cal_cycles = 0;
      eq_pulses = 0;
      run(kk, 1'b0, cyc);
      check(done, $sformatf("done for k = %0d", kk));
      check(trim_o == kk, $sformatf("code %0d for k = %0d", trim_o, kk));
      check(cal_cycles == 30, $sformatf("%0d cal cycles", cal_cycles));
      check(eq_pulses == 6, $sformatf("%0d eq pulses", eq_pulses));
      check(!park_o && en_o && !cal_o, "outputs after done");
      $display("k = %0d  code = %0d  done %0d cycles after bias_ok", kk, trim_o, cyc);
      repeat (20) @(posedge clk);
      check(trim_o == kk && done, "code held");
    end
    // skip: trim stays at mid-scale
    run(5, 1'b1, cyc);
    check(done && trim_o == 6'd32 && !park_o, "skip path");
    $display("skip: code = %0d  done %0d cycles after bias_ok", trim_o, cyc);
    // bias_ok lost in the search: back to the wait, then a full search
    k = 20;
    skip = 1'b0;
    en = 1'b0;
    bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    en = 1'b1;
    #3000 bias_ok = 1'b1;
    wait (cal_o);
    repeat (10) @(posedge clk);
    bias_ok = 1'b0;
    repeat (4) @(posedge clk);
    #10 check(!cal_o && park_o && !done && en_o && trim_o == 6'd32, "bias_ok lost in cal");
    #5000 bias_ok = 1'b1;
    wait (done);
    check(trim_o == 6'd20, "code after a bias_ok drop");
    // bias_ok lost after done: code held, output parked, done low, no new search
    repeat (5) @(posedge clk);
    cal_cycles = 0;
    #137 bias_ok = 1'b0;
    repeat (3) @(posedge clk);
    #10 check(!done && park_o && eq_o && en_o && !cal_o && trim_o == 6'd20, "bias_ok lost after done");
    repeat (30) @(posedge clk);
    #10 check(!done && park_o && !cal_o && trim_o == 6'd20, "held through a long loss of bias_ok");
    // done again after the two flops, one parked cycle and WAIT_SETTLE cycles
    bias_ok = 1'b1;
    cyc = 0;
    open_at = 0;
    while (!done && cyc < 100) begin
      @(posedge clk);
      cyc++;
      #10 check_known("after bias_ok returned");
      check(!(eq_o && !park_o), "eq with the parks open after bias_ok returned");
      if (!park_o && open_at == 0) open_at = cyc;
    end
    check(open_at >= 3 && open_at <= 4, $sformatf("parks open %0d cycles after bias_ok returned", open_at));
    check(done && trim_o == 6'd20 && !park_o, "done again with the held code");
    check(cyc >= 17 && cyc <= 20, $sformatf("done %0d cycles after bias_ok returned", cyc));
    check(cal_cycles == 0, $sformatf("%0d cal cycles after done", cal_cycles));
    $display("bias_ok lost after done: code = %0d  done again %0d cycles after it returned", trim_o, cyc);
    // a short drop of bias_ok after done
    #137 bias_ok = 1'b0;
    @(posedge clk);
    #300 bias_ok = 1'b1;
    repeat (3) @(posedge clk);
    #10 check(!done && trim_o == 6'd20, "done low after a one-cycle drop");
    wait (done);
    check(trim_o == 6'd20 && cal_cycles == 0, "code held after a one-cycle drop");
    // en low resets at once
    #100 en = 1'b0;
    #10 check(!en_o && park_o && !done && trim_o == 6'd32, "asynchronous reset");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

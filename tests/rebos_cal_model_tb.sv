// Self-checking bench of rebos_cal around the real-number model

`timescale 1ns / 1ps

// Every expected value comes from the REBOS datasheet, "Operating sequence and timing", and rebos_cal's
// header: bias_ok and sign through two flops, WAIT_BIAS = 20, five cycles a bit, one
// parked cycle of release, WAIT_SETTLE = 16. Clock edges are counted from the first
// rising edge that sees bias_ok change (edge 1).
module rebos_cal_model_tb;

  localparam real TCLK = 1000.0;  // 1 MHz bench clock

  // the sequence in clock edges
  localparam int SYNC        = 2;                  // bias_ok through two flops
  localparam int WAIT_BIAS   = 20;
  localparam int BIT_CYCLES  = 5;
  localparam int NBITS       = 6;
  localparam int WAIT_SETTLE = 16;
  localparam int CAL_CYCLES  = NBITS * BIT_CYCLES;  // 30
  localparam int E_CAL       = SYNC + WAIT_BIAS;    // 22: cal rises
  localparam int E_OPEN      = E_CAL + CAL_CYCLES + 1;  // 53: parks open
  localparam int E_DONE      = E_OPEN + WAIT_SETTLE;    // 69: done rises
  localparam int E_OPEN_SKIP = E_CAL + 1;               // 23
  localparam int E_DONE_SKIP = E_OPEN_SKIP + WAIT_SETTLE;  // 39
  localparam int E_LOST      = SYNC + 1;                // parked after bias_ok falls
  localparam int E_REOPEN    = SYNC + 1;                // parks open after bias_ok returns, held code
  localparam int E_REDONE    = E_REOPEN + WAIT_SETTLE;  // 19
  localparam logic [5:0] MID = 6'd32;

  localparam real VDD_ON  = 3.3;   // V
  localparam real VDD_DIP = 2.5;   // V, under bias_ok's 2.7 V
  localparam real MARGIN  = 0.02;  // of an LSB, inside the half-LSB edges

  logic clk = 1'b0, en = 1'b0, skip = 1'b0;
  logic bias_ok, sign;
  logic en_o, cal_o, eq_o, park_o, done;
  logic [5:0] trim_o;

  rebos_cal dut (.*);

  rebos_model #(.CORNER("tt")) m (
      .en(en_o), .cal(cal_o), .eq(eq_o), .park(park_o), .trim(trim_o),
      .sign(sign), .bias_ok(bias_ok)
  );

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int runs = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 50) $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // ---- Unknown outputs: every half cycle from the first clock edge on ----
  bit checking_x = 1'b0;
  always @(clk) begin
    #10;
    // a reduction XOR is x when any bit is x or z (Icarus's $isunknown misreads a concatenation)
    if (checking_x && (^{en_o, cal_o, eq_o, park_o, trim_o, done}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("FAIL at %t: unknown output", $realtime);
    end
  end

  // ---- Counters of the sequence ----
  int cal_cycles = 0, eq_in_cal = 0;
  always @(posedge clk) begin
    if (cal_o) cal_cycles++;
    if (cal_o && eq_o) eq_in_cal++;
  end

  // the code at which the model's offset in regulation, a - b, is zero
  function automatic real null_vos(input int k);
    return (32.0 - real'(k)) * m.lsb - m.VOS_SYS;
  endfunction

  // reset values, from step 1 of the sequence
  function automatic bit is_reset();
    return !en_o && park_o && !cal_o && trim_o == MID && !done;
  endfunction

  // bias_ok seen by a rising edge: wait for the change, then edge 1
  task automatic edge_after_bias(input logic level);
    wait (bias_ok === level);
    @(posedge clk);
  endtask

  // after edge e, wait to edge e + n and step 10 ns past it
  task automatic edges(input int n);
    repeat (n) @(posedge clk);
    #10;
  endtask

  task automatic power_down();
    en = 1'b0;
    m.vdd33 = VDD_ON;
    repeat (3) @(posedge clk);
    #10 check(is_reset(), "reset values with en low");
    check(bias_ok === 1'b0, "model's bias_ok low with the bias off");
  endtask

  // enable and wait for edge 1 of bias_ok; returns at edge 1 + 10 ns
  task automatic enable(input real v, input bit skp);
    power_down();
    m.vos = v;
    skip = skp;
    @(negedge clk) en = 1'b1;
    edge_after_bias(1'b1);
    #10;
    cal_cycles = 0;
    eq_in_cal = 0;
    runs++;
  endtask

  // a calibration from edge 1 of bias_ok to done, every edge checked against the sequence
  task automatic calibrate_from_edge1(input int k, input string what);
    logic [5:0] expect_trial;
    for (int e = 1; e <= E_DONE; e++) begin
      if (e > 1) edges(1);
      if (e < E_CAL) begin
        check(!cal_o && park_o && !done && trim_o == MID && en_o,
              $sformatf("%s: waiting for the bias at edge %0d", what, e));
      end else if (e < E_CAL + CAL_CYCLES) begin
        // bit b under trial from edge E_CAL + (5 - b) * 5; its first cycle equalised
        int b, ph;
        b  = NBITS - 1 - (e - E_CAL) / BIT_CYCLES;
        ph = (e - E_CAL) % BIT_CYCLES;
        expect_trial = (6'(k) & ~((6'd1 << (b + 1)) - 6'd1)) | (6'd1 << b);
        check(cal_o && park_o && !done, $sformatf("%s: searching at edge %0d", what, e));
        check(eq_o == (ph == 0), $sformatf("%s: eq at edge %0d of the search", what, e));
        if (ph == 0)
          check(trim_o == expect_trial,
                $sformatf("%s: trial code %0d for bit %0d, expected %0d", what, trim_o, b, expect_trial));
      end else if (e < E_OPEN) begin
        check(!cal_o && park_o && !done && trim_o == 6'(k),
              $sformatf("%s: first step of release at edge %0d", what, e));
      end else if (e < E_DONE) begin
        check(!cal_o && !park_o && !eq_o && !done && trim_o == 6'(k),
              $sformatf("%s: settling at edge %0d", what, e));
      end else begin
        check(done && !cal_o && !park_o && !eq_o && en_o,
              $sformatf("%s: done at edge %0d", what, e));
        check(trim_o == 6'(k), $sformatf("%s: code %0d, expected %0d", what, trim_o, k));
      end
    end
    check(cal_cycles == CAL_CYCLES, $sformatf("%s: %0d cycles of cal", what, cal_cycles));
    check(eq_in_cal == NBITS, $sformatf("%s: %0d equalised cycles in cal", what, eq_in_cal));
  endtask

  task automatic calibrate(input real v, input int k, input string what);
    enable(v, 1'b0);
    calibrate_from_edge1(k, what);
  endtask

  // code held and done high for n cycles
  task automatic hold(input int k, input int n, input string what);
    repeat (n) begin
      edges(1);
      check(done && trim_o == 6'(k) && !cal_o && !park_o, $sformatf("%s: held after done", what));
    end
  endtask

  int k;
  int e_drop_set[4] = '{3, 4, 10, 40};  // cycles of bias_ok low after done

  initial begin
    $timeformat(-6, 3, " us", 12);
    m.vdd33 = VDD_ON;

    // ---- Reset: en low from the start; every output known and at its reset value ----
    @(posedge clk);
    checking_x = 1'b1;
    #10 check(is_reset(), "reset values after the first clock with en low");
    repeat (5) begin
      edges(1);
      check(is_reset(), "reset values held with en low");
    end

    // ---- Every code as the answer, at the null of its own offset ----
    for (k = 0; k < 64; k++) begin
      calibrate(null_vos(k), k, $sformatf("null of code %0d", k));
      hold(k, 3, $sformatf("null of code %0d", k));
    end

    // ---- Half an LSB either side of each code's null, a small margin inside ----
    for (k = 0; k < 64; k++) begin
      calibrate(null_vos(k) + (0.5 - MARGIN) * m.lsb, k, $sformatf("code %0d, +LSB/2", k));
      calibrate(null_vos(k) - (0.5 - MARGIN) * m.lsb, k, $sformatf("code %0d, -LSB/2", k));
    end

    // ---- Offsets beyond the range end at the nearest end of it ----
    calibrate(null_vos(0) + 4.0 * m.lsb, 0, "offset beyond code 0");
    calibrate(null_vos(63) - 4.0 * m.lsb, 63, "offset beyond code 63");

    // ---- SKIP: mid-scale, no search ----
    enable(null_vos(5), 1'b1);
    for (int e = 1; e <= E_DONE_SKIP; e++) begin
      if (e > 1) edges(1);
      check(!cal_o && trim_o == MID, $sformatf("skip: no search at edge %0d", e));
      check(park_o == (e < E_OPEN_SKIP), $sformatf("skip: parks at edge %0d", e));
      check(done == (e >= E_DONE_SKIP), $sformatf("skip: done at edge %0d", e));
      if (!park_o) check(!eq_o, $sformatf("skip: eq with the parks open at edge %0d", e));
    end
    hold(MID, 5, "skip");
    check(cal_cycles == 0, $sformatf("skip: %0d cycles of cal", cal_cycles));
    skip = 1'b0;

    // ---- EN falling in every state: before bias_ok, then at each edge up to done and after ----
    for (int d = -8; d <= E_DONE + 4; d++) begin
      k = (d * 37 + 11) & 63;
      power_down();
      m.vos = null_vos(k);
      @(negedge clk) en = 1'b1;
      if (d < 0) begin
        // in the bias wait, before bias_ok: 1 to 8 us after enable
        repeat (-d) @(posedge clk);
      end else begin
        edge_after_bias(1'b1);
        repeat (d) @(posedge clk);
      end
      #300 en = 1'b0;
      #1 check(is_reset(), $sformatf("en falling %0d edges after bias_ok: reset at once", d));
      repeat (4) begin
        edges(1);
        check(is_reset(), $sformatf("en falling %0d edges after bias_ok: reset held", d));
      end
      // the next enable finds the right code
      calibrate(null_vos(k), k, $sformatf("enable after en fell at edge %0d", d));
    end

    // ---- EN falling while parked after done with bias_ok low ----
    calibrate(null_vos(44), 44, "before a loss of bias_ok");
    m.vdd33 = VDD_DIP;
    edge_after_bias(1'b0);
    edges(E_LOST + 2);
    check(park_o && !done && trim_o == 6'd44, "parked with the held code");
    #300 en = 1'b0;
    #1 check(is_reset(), "en falling while parked after done: reset at once");
    m.vdd33 = VDD_ON;
    calibrate(null_vos(9), 9, "enable after en fell while parked");

    // ---- bias_ok lost before done, at each edge: back to the wait, then a new search ----
    // A loss that falls less than SYNC edges before done reaches the logic after done.
    for (int d = 1; d < E_DONE - SYNC; d++) begin
      k = (d * 23 + 5) & 63;
      enable(null_vos(k), 1'b0);
      repeat (d - 1) @(posedge clk);
      #300 m.vdd33 = VDD_DIP;
      edge_after_bias(1'b0);
      #10;
      for (int e = 1; e <= E_LOST + 5; e++) begin
        if (e > 1) edges(1);
        check(!done, $sformatf("bias_ok lost at edge %0d: done low at edge %0d", d, e));
        if (e >= E_LOST)
          check(!cal_o && park_o && trim_o == MID && en_o,
                $sformatf("bias_ok lost at edge %0d: waiting again at edge %0d", d, e));
      end
      m.vdd33 = VDD_ON;
      edge_after_bias(1'b1);
      #10;
      cal_cycles = 0;
      eq_in_cal = 0;
      calibrate_from_edge1(k, $sformatf("search after bias_ok was lost at edge %0d", d));
    end

    // ---- bias_ok lost after done: code held, done low, parked, no new search ----
    foreach (e_drop_set[i]) begin
      int n_low;
      k = (i * 19 + 3) & 63;
      n_low = e_drop_set[i];
      calibrate(null_vos(k), k, $sformatf("before a loss of bias_ok of %0d cycles", n_low));
      hold(k, 4, "before the loss");
      cal_cycles = 0;
      #300 m.vdd33 = VDD_DIP;
      edge_after_bias(1'b0);
      #10;
      for (int e = 1; e <= n_low; e++) begin
        if (e > 1) edges(1);
        if (e >= SYNC) check(!done, $sformatf("loss of %0d cycles: done low at edge %0d", n_low, e));
        if (e >= E_LOST)
          check(park_o && eq_o, $sformatf("loss of %0d cycles: parked at edge %0d", n_low, e));
        check(trim_o == 6'(k) && !cal_o, $sformatf("loss of %0d cycles: code held at edge %0d", n_low, e));
      end
      m.vdd33 = VDD_ON;
      edge_after_bias(1'b1);
      #10;
      for (int e = 1; e <= E_REDONE; e++) begin
        if (e > 1) edges(1);
        check(trim_o == 6'(k) && !cal_o, $sformatf("return after %0d cycles: code held at edge %0d", n_low, e));
        check(park_o == (e < E_REOPEN), $sformatf("return after %0d cycles: parks at edge %0d", n_low, e));
        check(done == (e >= E_REDONE), $sformatf("return after %0d cycles: done at edge %0d", n_low, e));
        if (!park_o) check(!eq_o, $sformatf("return after %0d cycles: eq with the parks open", n_low));
      end
      hold(k, 5, $sformatf("after a loss of %0d cycles", n_low));
      check(cal_cycles == 0, $sformatf("loss of %0d cycles: %0d cycles of cal after done", n_low, cal_cycles));
    end

    // ---- Reset again at the end ----
    power_down();

    $display("runs = %0d", runs);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

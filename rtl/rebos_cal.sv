// REBOS calibration sequencer: enable, bias wait, 6-bit SAR offset trim, release, settle

`timescale 1ns / 1ps

module rebos_cal #(
    parameter int WAIT_BIAS   = 20,  // cycles of bias_ok before the search
    parameter int WAIT_SETTLE = 16,  // cycles from park release to done
    parameter int BIT_CYCLES  = 5    // eq, three waits, decision
) (
    input  logic       clk,
    input  logic       en,       // low: reset
    input  logic       skip,     // high: no search, trim stays mid-scale
    input  logic       bias_ok,  // asynchronous, from the analog side
    input  logic       sign,     // asynchronous, comparator output
    output logic       en_o,
    output logic       cal_o,
    output logic       eq_o,
    output logic       park_o,
    output logic [5:0] trim_o,
    output logic       done
);

  localparam logic [5:0] MID = 6'd32;

  typedef enum logic [2:0] {
    S_WAIT,
    S_CAL,
    S_REL,
    S_SETTLE,
    S_DONE
  } state_t;

  // reset: asserted at once when en falls, released on the clock
  logic rst_q1, rst_n;
  always_ff @(posedge clk or negedge en)
    if (!en) {rst_n, rst_q1} <= 2'b00;
    else     {rst_n, rst_q1} <= {rst_q1, 1'b1};

  // bias_ok through two flops
  logic bok_q1, bok;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {bok, bok_q1} <= 2'b00;
    else        {bok, bok_q1} <= {bok_q1, bias_ok};

  // sign through two flops; the second on the falling edge, so that the
  // comparator has three whole cycles after eq and the decision is still
  // two flops away from the pin
  logic sgn_q1, sgn;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sgn_q1 <= 1'b0;
    else        sgn_q1 <= sign;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sgn <= 1'b0;
    else        sgn <= sgn_q1;

  state_t     state;
  logic [4:0] cnt;    // bias and settle counts
  logic [2:0] phase;  // cycle within a bit
  logic [2:0] bitn;   // bit under trial
  logic       held;   // code found: kept until en falls

  // a running rail never says ready while bias_ok is low
  assign done = held & (state == S_DONE) & bok;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= S_WAIT;
      cnt    <= '0;
      phase  <= '0;
      bitn   <= 3'd5;
      en_o   <= 1'b0;
      cal_o  <= 1'b0;
      eq_o   <= 1'b1;
      park_o <= 1'b1;
      trim_o <= MID;
      held   <= 1'b0;
    end else begin
      en_o <= 1'b1;
      if (held && !bok) begin
        // After done the code holds until en falls, whatever bias_ok does.
        // While bias_ok is low the output is parked with stage 1 equalised,
        // because a rail that returns from a collapsed VDD33 with the loop
        // open overshoots; when it returns, the two-step release below runs
        // again with the held code and done follows WAIT_SETTLE cycles later.
        state  <= S_REL;
        park_o <= 1'b1;
        eq_o   <= 1'b1;
      end else if (!bok) begin
        // bias absent or lost before done: wait again, VOUT parked
        state  <= S_WAIT;
        cnt    <= '0;
        phase  <= '0;
        bitn   <= 3'd5;
        cal_o  <= 1'b0;
        eq_o   <= 1'b1;
        park_o <= 1'b1;
        trim_o <= MID;
      end else begin
        case (state)
          S_WAIT: begin
            cnt <= cnt + 1'b1;
            if (cnt == 5'(WAIT_BIAS - 1)) begin
              cnt <= '0;
              if (skip) begin
                state <= S_REL;
              end else begin
                state  <= S_CAL;
                cal_o  <= 1'b1;
                eq_o   <= 1'b1;
                trim_o <= 6'b100000;  // first trial bit
                bitn   <= 3'd5;
                phase  <= '0;
              end
            end
          end
          S_CAL: begin
            eq_o  <= 1'b0;
            phase <= phase + 1'b1;
            if (phase == 3'(BIT_CYCLES - 1)) begin
              phase <= '0;
              if (sgn) trim_o[bitn] <= 1'b0;  // eo high: code too high
              if (bitn == 3'd0) begin
                state <= S_REL;
                cal_o <= 1'b0;
                eq_o  <= 1'b1;
              end else begin
                trim_o[bitn-1] <= 1'b1;
                bitn <= bitn - 1'b1;
                eq_o <= 1'b1;
              end
            end
          end
          S_REL: begin
            // one cycle with cal_o low and park_o high, then release.
            // Stage 1 stays equalised while parked, so that the Miller
            // capacitor holds no wound-up charge when the parks open.
            park_o <= 1'b0;
            eq_o   <= 1'b0;
            state  <= S_SETTLE;
            cnt    <= '0;
          end
          S_SETTLE: begin
            cnt <= cnt + 1'b1;
            if (cnt == 5'(WAIT_SETTLE - 1)) begin
              state <= S_DONE;
              held  <= 1'b1;
            end
          end
          default: ;  // S_DONE: hold the code until en falls
        endcase
      end
    end
  end

endmodule

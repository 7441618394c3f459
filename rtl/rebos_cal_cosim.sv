// REBOS calibration sequencer with one input and one output vector, for d_cosim

`timescale 1ns / 1ps

module rebos_cal_cosim (
    input  logic [4:0]  din,   // {en, clk, skip, bias_ok, sign}
    output logic [10:0] dout   // {en_o, cal_o, eq_o, park_o, trim_o[5:0], done}
);

  rebos_cal u_cal (
      .clk    (din[3]),
      .en     (din[4]),
      .skip   (din[2]),
      .bias_ok(din[1]),
      .sign   (din[0]),
      .en_o   (dout[10]),
      .cal_o  (dout[9]),
      .eq_o   (dout[8]),
      .park_o (dout[7]),
      .trim_o (dout[6:1]),
      .done   (dout[0])
  );

endmodule

// Single-vector wrapper of tarcab_cal for ngspice d_cosim.

`timescale 1ns/1ps

module tarcab_cal_cosim (
  input  logic [6:0]  din,   // {clk, rst_n, en, ready, cmp, load[1:0]}
  output logic [11:0] dout   // {bias_en, slicer_en, compare, trim[5:0], cal_done, class10, class20}
);

  tarcab_cal cal (
    .clk       (din[6]),
    .rst_n     (din[5]),
    .en        (din[4]),
    .ready     (din[3]),
    .cmp       (din[2]),
    .load      (din[1:0]),
    .bias_en   (dout[11]),
    .slicer_en (dout[10]),
    .compare   (dout[9]),
    .trim      (dout[8:3]),
    .cal_done  (dout[2]),
    .class10   (dout[1]),
    .class20   (dout[0])
  );

endmodule

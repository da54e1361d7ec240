// Single-vector wrapper of tarcab_cal for ngspice d_cosim.

`timescale 1ns/1ps

module tarcab_cal_cosim (
  input  logic [4:0] din,   // {clk, rst_n, en, ready, cmp}
  output logic [9:0] dout   // {bias_en, slicer_en, compare, trim[5:0], cal_done}
);

  tarcab_cal cal (
    .clk       (din[4]),
    .rst_n     (din[3]),
    .en        (din[2]),
    .ready     (din[1]),
    .cmp       (din[0]),
    .bias_en   (dout[9]),
    .slicer_en (dout[8]),
    .compare   (dout[7]),
    .trim      (dout[6:1]),
    .cal_done  (dout[0])
  );

endmodule

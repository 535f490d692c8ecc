// One input and one output vector around the SAR logic for ngspice's d_cosim.
`timescale 1ns/1ps

module sar_logic_cosim (
  input  logic [3:0]  in,
  output logic [36:0] out
);

  sar_logic logic_core (
    .clk        (in[3]),
    .rst_n      (in[2]),
    .narrow     (in[1]),
    .cmp        (in[0]),
    .smp        (out[36]),
    .smp_top    (out[35]),
    .conv       (out[34]),
    .dp         (out[33:24]),
    .dn         (out[23:14]),
    .clkc       (out[13]),
    .narrow_q   (out[12]),
    .dout       (out[11:2]),
    .eoc        (out[1]),
    .dout_narrow(out[0])
  );

endmodule

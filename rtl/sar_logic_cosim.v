`timescale 1ns / 1ps

// vlnggen orders a module's ports by its own rule, so the cosim view has exactly one input
// vector and one output vector, and the SPICE view names the bits in this order
module sar_logic_cosim (
    input  wire [3:0]  in,
    output wire [21:0] out
);

  sar_logic core (
      .clk  (in[0]),
      .rst_n(in[1]),
      .start(in[2]),
      .cmp  (in[3]),
      .trk  (out[0]),
      .code (out[10:1]),
      .data (out[20:11]),
      .eoc  (out[21])
  );

endmodule

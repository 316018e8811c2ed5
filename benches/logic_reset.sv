`timescale 1ns / 1ps

module logic_reset;

  localparam real HALF_PERIOD = 41.667;
  localparam int  CYCLES = 30;
  localparam int  WIDTH = 22;

  logic             clk = 1'b0;
  logic             rst_n;
  logic             cmp = 1'b0;
  logic [15:0]      lfsr = 16'hace1;
  logic [WIDTH-1:0] unknown_low = '0;
  logic [WIDTH-1:0] unknown_high = '0;

  // one instance per start level, both from power-up with every register unknown
  logic       trk_low, trk_high;
  logic [9:0] code_low, code_high;
  logic [9:0] data_low, data_high;
  logic       eoc_low, eoc_high;

  sar_logic start_low (
      .clk  (clk),
      .rst_n(rst_n),
      .start(1'b0),
      .cmp  (cmp),
      .trk  (trk_low),
      .code (code_low),
      .data (data_low),
      .eoc  (eoc_low)
  );

  sar_logic start_high (
      .clk  (clk),
      .rst_n(rst_n),
      .start(1'b1),
      .cmp  (cmp),
      .trk  (trk_high),
      .code (code_high),
      .data (data_high),
      .eoc  (eoc_high)
  );

  wire [WIDTH-1:0] outputs_low = {eoc_low, data_low, code_low, trk_low};
  wire [WIDTH-1:0] outputs_high = {eoc_high, data_high, code_high, trk_high};

  always #(HALF_PERIOD) clk = ~clk;

  // known but varied decisions
  always @(posedge clk) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  <= #2 lfsr[0];
  end

  // rst_n starts unknown, as at power-up, is asserted and released after three cycles
  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
  end

  // sample in the middle of each phase, from the first rising edge on
  initial begin
    @(posedge clk);
    repeat (2 * CYCLES) begin
      #(HALF_PERIOD / 2);
      for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
        if ($isunknown(outputs_low[bit_index])) unknown_low[bit_index] = 1'b1;
        if ($isunknown(outputs_high[bit_index])) unknown_high[bit_index] = 1'b1;
      end
      #(HALF_PERIOD / 2);
    end

    $display("start low: %0d unknown output bits (eoc, data[9:0], code[9:0], trk: %b)",
             $countones(unknown_low), unknown_low);
    $display("start high: %0d unknown output bits (eoc, data[9:0], code[9:0], trk: %b)",
             $countones(unknown_high), unknown_high);
    $display("unknown_outputs = %0d", $countones(unknown_low) + $countones(unknown_high));
    $finish;
  end

endmodule

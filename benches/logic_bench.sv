`timescale 1ns / 1ps

module logic_bench;

  localparam real LSB = 0.8 / 1024;
  localparam int  INPUTS = 32;
  localparam int  REPORTED = 20;

  real        half_period = 41.667;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  real        vin = 0.5;
  logic [9:0] data;
  logic       eoc;

  sar_adc_model adc (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .vin  (vin),
      .data (data),
      .eoc  (eoc)
  );

  always #(half_period) clk = ~clk;

  function automatic logic [9:0] ideal(real volts);
    real position;
    position = (volts - 0.1) / LSB;
    if (position < 0.0) return 10'd0;
    if (position >= 1023.0) return 10'd1023;
    return 10'($rtoi($floor(position)));
  endfunction

  function automatic real centre(int code);
    return 0.1 + (code + 0.5) * LSB;
  endfunction

  // both ends of the range, its edges, inputs beyond it that clip, and fixed-seed codes
  real inputs[INPUTS];
  int  next_input = 0;
  int  seed = 7;

  initial begin
    inputs[0] = centre(512);
    inputs[1] = centre(511);
    inputs[2] = centre(0);
    inputs[3] = centre(1);
    inputs[4] = centre(1023);
    inputs[5] = centre(1022);
    inputs[6] = 0.0;
    inputs[7] = centre(1022);
    inputs[8] = 1.2;
    inputs[9] = centre(1);
    inputs[10] = 0.1;
    inputs[11] = 0.9;
    inputs[12] = centre(31);
    inputs[13] = centre(32);
    inputs[14] = centre(992);
    inputs[15] = centre(991);
    for (int index = 16; index < INPUTS; index++) inputs[index] = centre($unsigned($random(seed)) % 1024);
  end

  // reference sequencer, one step per clock edge as the logic takes it on the delayed clock
  int         phase = -1;
  logic       run = 1'b0;
  logic       start_taken = 1'b0;
  real        sample = 0.0;
  logic [9:0] expected_data = 10'd0;
  logic       expected_eoc = 1'b0;
  int         expected_conversions = 0;
  int         data_moves = 0;

  always @(posedge clk) begin
    if (run) begin
      expected_eoc = 1'b0;
      if (phase < 0) begin
        if (start_taken) phase = 0;
      end else if (phase == 11) begin
        expected_data = ideal(sample);
        expected_eoc  = 1'b1;
        data_moves++;
        phase = start_taken ? 0 : -1;
      end else begin
        if (phase == 1) sample = vin;
        phase++;
      end
    end
  end

  // start and the release of reset are taken half a cycle ahead of the edge that uses them
  always @(negedge clk) begin
    run <= rst_n === 1'b1;
    start_taken <= rst_n === 1'b1 && start === 1'b1;
  end

  always @(negedge rst_n) begin
    run = 1'b0;
    start_taken = 1'b0;
    phase = -1;
    expected_data = 10'd0;
    expected_eoc = 1'b0;
    data_moves++;
  end

  // checks in the middle of the cycle, after the logic's edge
  int failures = 0;
  int conversions = 0;
  int data_events = 0;

  always @(data) data_events++;

  task automatic fail(input string what);
    failures++;
    if (failures <= REPORTED)
      $display("%0.1f ns: %s (eoc %b expected %b, data %0d expected %0d, sample %f V)", $realtime, what, eoc,
               expected_eoc, data, expected_data, sample);
  endtask

  always @(negedge clk) begin
    if (eoc !== expected_eoc) fail("eoc differs");
    if (data !== expected_data) fail(expected_eoc ? "code differs" : "data differs");
    if (data_events > data_moves) fail("data moved between eoc edges");
    if (eoc === 1'b1) conversions++;
    if (expected_eoc) expected_conversions++;
    data_events = 0;
    data_moves  = 0;

    // a new input once each conversion starts tracking
    if (run && phase == 0) begin
      vin = inputs[next_input];
      next_input = (next_input + 1) % INPUTS;
    end
  end

  // stimulus, driven just after the clock edge as a user's register does
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic until_phase(input int target);
    do cycles(1); while (phase != target);
  endtask

  task automatic until_conversions(input int target);
    do cycles(1); while (expected_conversions < target);
  endtask

  task automatic reset_now;
    #(half_period / 2) rst_n = 1'b0;
  endtask

  task automatic at_rate(input real period);
    half_period = period / 2;

    // reset with start low, then idle
    start = 1'b0;
    cycles(1);
    reset_now();
    cycles(3);
    rst_n = 1'b1;
    cycles(8);

    // start held high over every input
    start = 1'b1;
    until_conversions(expected_conversions + INPUTS);

    // start dropped in mid-conversion, then raised again
    until_phase(4);
    start = 1'b0;
    cycles(20);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(20);
    start = 1'b1;
    until_phase(4);
    start = 1'b0;
    until_phase(8);
    start = 1'b1;
    until_phase(11);
    start = 1'b0;
    cycles(1);
    start = 1'b1;
    until_conversions(expected_conversions + 3);

    // reset in mid-conversion with start high, and on the cycle of eoc
    until_phase(6);
    reset_now();
    cycles(2);
    rst_n = 1'b1;
    until_conversions(expected_conversions + 1);
    until_phase(0);
    reset_now();
    cycles(1);
    rst_n = 1'b1;
    until_conversions(expected_conversions + 2);

    // reset while holding, with start low
    start = 1'b0;
    cycles(20);
    reset_now();
    cycles(2);
    rst_n = 1'b1;
    cycles(10);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    at_rate(1000.0 / 12.0);
    at_rate(1000.0 / 24.0);

    if (conversions != expected_conversions) begin
      $display("%0d conversions seen, %0d expected", conversions, expected_conversions);
      failures++;
    end
    $display("conversions = %0d", expected_conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

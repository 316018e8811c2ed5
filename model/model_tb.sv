`timescale 1ns / 1ps

module model_tb;

  localparam real HALF_PERIOD = 41.667;
  localparam real LSB = 0.8 / 1024;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real vin = 0.1;
  logic [9:0] data;
  logic eoc;

  sar_adc_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .start(start),
      .vin  (vin),
      .data (data),
      .eoc  (eoc)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // stimulus
  string wave;
  string codes_path;
  string inputs_path;
  int conversions;
  int skip;
  real ramp_from;
  real ramp_to;
  real amplitude;
  int cycles;
  real inputs[$];
  real conversion_period;
  real start_time;
  int finished = 0;
  int written = 0;
  int record;

  function automatic real level_at(input real now);
    real elapsed;
    elapsed = now - start_time;
    if (wave == "ramp") return ramp_from + (ramp_to - ramp_from) * elapsed / (conversions * conversion_period);
    return 0.5 + amplitude * $sin(2.0 * 3.14159265358979 * cycles * elapsed / (conversions * conversion_period));
  endfunction

  initial begin
    int file;
    int count;
    real value;

    if (!$value$plusargs("wave=%s", wave)) $fatal(1, "model_tb: +wave=ramp|sine|points is missing");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: +codes=FILE is missing");
    record = $fopen(codes_path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
    if (!$value$plusargs("skip=%d", skip)) skip = 2;
    conversion_period = 24.0 * HALF_PERIOD;

    if (wave == "points") begin
      if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: +inputs=FILE is missing");
      file = $fopen(inputs_path, "r");
      if (file == 0) $fatal(1, "model_tb: cannot open %s", inputs_path);
      while (!$feof(file)) begin
        count = $fscanf(file, " %f\n", value);
        if (count == -1) break;
        if (count != 1) $fatal(1, "model_tb: %s holds a line that is no number", inputs_path);
        inputs.push_back(value);
      end
      $fclose(file);
      conversions = inputs.size();
    end else if (wave == "ramp") begin
      if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: +conversions=N is missing");
      if (!$value$plusargs("from=%f", ramp_from)) $fatal(1, "model_tb: +from=V is missing");
      if (!$value$plusargs("to=%f", ramp_to)) $fatal(1, "model_tb: +to=V is missing");
    end else if (wave == "sine") begin
      if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: +conversions=N is missing");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude=V is missing");
      if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: +cycles=N is missing");
    end else begin
      $fatal(1, "model_tb: unknown wave %s", wave);
    end
  end

  // reset, then start held high so that conversions follow each other at 1 MS/s
  initial begin
    #(10 * HALF_PERIOD);
    rst_n = 1'b1;
    start = 1'b1;
  end

  // the first conversions after reset are left out; each later one starts tracking on the edge
  // that raises eoc, which is where a points input steps to its next value

  always @(posedge eoc) begin
    finished++;
    if (finished == skip) start_time = $realtime;
    if (finished >= skip && wave == "points" && finished - skip < conversions) vin = inputs[finished-skip];
  end

  always @(negedge eoc) begin
    if (finished > skip) begin
      written++;
      $fdisplay(record, "code_%0d = %0d", written, data);
      if (written == conversions) begin
        $fclose(record);
        $finish;
      end
    end
  end

  // the ramp moves once a conversion, as tracking starts. the sine moves every 0.5 ns through the
  // first 10 ns after each rising clk edge, which holds the sampling edge and the model's slope
  // window, and stands still in between to save run time.
  initial begin
    wait (finished >= skip);
    if (wave == "ramp") forever begin
      vin = level_at($realtime);
      @(posedge eoc);
    end
    if (wave == "sine") forever begin
      @(posedge clk);
      #0.25;
      repeat (20) begin
        vin = level_at($realtime);
        #0.5;
      end
    end
  end

endmodule

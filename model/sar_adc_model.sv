`timescale 1ns / 1ps

module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        vin,
    output logic [9:0] data,
    output logic       eoc
);

  localparam real VREFP = 0.9;
  localparam real VREFN = 0.1;
  localparam real VCM = 0.55;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real UNIT = 22.4e-15;
  localparam int TERM = 10;

  // array as seen from top and topl in the conversion state: lines 0 to 9 are bot0 to bot9,
  // line 10 is term; the totals hold every capacitance on the node, bridge and parasitics included
  real c_top_line[0:10];
  real c_topl_line[0:10];
  real c_top_total;
  real c_topl_total;
  real c_top_topl;

  // offsets at top, in volts
  real sampled_offset;
  real comparator_offset;

  // noise: rms of the comparator at top for each decision, and the temperature of the kT/C terms
  real comparator_noise;
  real temperature;

  // tracking error (V) = slope * sum(lag[k] x^k) + slope^2 * sum(lag2[k] x^k), x = (vin - 0.5) / 0.4
  real lag[0:3];
  real lag2[0:3];

  real clkb_delay;
  int noise_on;
  int seed;

  // ideal array
  initial begin
    for (int line = 0; line <= TERM; line++) begin
      c_top_line[line]  = 0.0;
      c_topl_line[line] = 0.0;
    end
    for (int bit_index = 5; bit_index <= 9; bit_index++) c_top_line[bit_index] = UNIT * (1 << (bit_index - 5));
    for (int bit_index = 0; bit_index <= 4; bit_index++) c_topl_line[bit_index] = UNIT * (1 << bit_index);
    c_topl_line[TERM] = UNIT;
    c_top_topl = UNIT * 32.0 / 31.0;
    c_top_total = 31.0 * UNIT + c_top_topl;
    c_topl_total = 32.0 * UNIT + c_top_topl;

    sampled_offset = 0.0;
    comparator_offset = 0.0;
    comparator_noise = 0.0;
    temperature = 27.0;
    for (int k = 0; k < 4; k++) begin
      lag[k]  = 0.0;
      lag2[k] = 0.0;
    end
    clkb_delay = 5.0;

    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_parameters();
    balance_charge();
  end

  // charge balance of top and topl, both floating in conversion: a plate that moves by dv moves
  // top by weight * dv, and the sum of the weights is the attenuation from the input to top
  real weight[0:10];
  real attenuation;

  task automatic balance_charge;
    real determinant;
    determinant = c_top_total * c_topl_total - c_top_topl * c_top_topl;
    attenuation = 0.0;
    for (int line = 0; line <= TERM; line++) begin
      weight[line] = (c_topl_total * c_top_line[line] + c_top_topl * c_topl_line[line]) / determinant;
      attenuation += weight[line];
    end
  endtask

  // parameters from block runs, one "name = value" a line
  task automatic read_parameters;
    string path;
    string name;
    real value;
    int file;
    int count;
    int line_number;
    if (!$value$plusargs("params=%s", path)) return;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "sar_adc_model: cannot open %s", path);
    line_number = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, " %s = %f\n", name, value);
      line_number++;
      if (count == -1) break;
      if (count != 2) $fatal(1, "sar_adc_model: %s line %0d is no 'name = value'", path, line_number);
      set_parameter(name, value, path);
    end
    $fclose(file);
  endtask

  function automatic string line_name(input int line);
    if (line == TERM) return "term";
    return $sformatf("bot%0d", line);
  endfunction

  // an if chain, because Icarus matches a case on a string variable wrongly
  task automatic set_parameter(input string name, input real value, input string path);
    for (int line = 0; line <= TERM; line++) begin
      if (name == {"c_top_", line_name(line)}) begin
        c_top_line[line] = value;
        return;
      end
      if (name == {"c_topl_", line_name(line)}) begin
        c_topl_line[line] = value;
        return;
      end
    end
    for (int k = 0; k < 4; k++) begin
      if (name == $sformatf("lag_%0d", k)) begin
        lag[k] = value;
        return;
      end
      if (name == $sformatf("lag2_%0d", k)) begin
        lag2[k] = value;
        return;
      end
    end
    if (name == "c_top_total") c_top_total = value;
    else if (name == "c_topl_total") c_topl_total = value;
    else if (name == "c_top_topl") c_top_topl = value;
    else if (name == "sampled_offset") sampled_offset = value;
    else if (name == "comparator_offset") comparator_offset = value;
    else if (name == "comparator_noise") comparator_noise = value;
    else if (name == "temperature") temperature = value;
    else if (name == "clkb_delay") clkb_delay = value;
    else $fatal(1, "sar_adc_model: unknown parameter %s in %s", name, path);
  endtask

  // standard normal draw from the model's own seed (Box-Muller)
  function automatic real gaussian();
    real first;
    real second;
    first  = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // clocks and logic
  logic clkb;
  logic cmp;
  logic trk;
  logic [9:0] code;

  always @(clk) clkb <= #(clkb_delay) clk;

  sar_logic core (
      .clk  (clkb),
      .rst_n(rst_n),
      .start(start),
      .cmp  (cmp),
      .trk  (trk),
      .code (code),
      .data (data),
      .eoc  (eoc)
  );

  // input slope over the last nanosecond; an input that only steps reads as still
  real vin_before;
  always @(vin) vin_before <= #1 vin;

  // sample
  real sampled_input;
  real top_kick;

  initial begin
    sampled_input = VREFN;
    top_kick = 0.0;
    cmp = 1'b0;
  end

  function automatic real tracking_error(input real level, input real slope);
    real x;
    real first_order;
    real second_order;
    x = (level - 0.5) / 0.4;
    first_order = lag[0] + x * (lag[1] + x * (lag[2] + x * lag[3]));
    second_order = lag2[0] + x * (lag2[1] + x * (lag2[2] + x * lag2[3]));
    return slope * first_order + slope * slope * second_order;
  endfunction

  // kT/C of the sample and an equal term for the switches in conversion, each sqrt(kT / C)
  // with C the capacitance of top while topl floats
  function automatic real ktc_rms();
    real c_sampled;
    c_sampled = c_top_total - c_top_topl * c_top_topl / c_topl_total;
    return $sqrt(BOLTZMANN * (temperature + 273.15) / c_sampled);
  endfunction

  always @(negedge trk) begin
    real slope;
    slope = (vin - vin_before) * 1e9;
    sampled_input = vin + tracking_error(vin, slope);
    top_kick = sampled_offset;
    if (noise_on) top_kick += ktc_rms() * gaussian() + ktc_rms() * gaussian();
  end

  // top for a trial code. every plate left the sampled input for vrefn or vrefp, and the sum is
  // written out because a loop here took most of Icarus's run time.
  function real top_voltage(input logic [9:0] trial);
    real raised;
    raised = (trial[9] ? weight[9] : 0.0) + (trial[8] ? weight[8] : 0.0) + (trial[7] ? weight[7] : 0.0)
        + (trial[6] ? weight[6] : 0.0) + (trial[5] ? weight[5] : 0.0) + (trial[4] ? weight[4] : 0.0)
        + (trial[3] ? weight[3] : 0.0) + (trial[2] ? weight[2] : 0.0) + (trial[1] ? weight[1] : 0.0)
        + (trial[0] ? weight[0] : 0.0);
    return VCM + top_kick + attenuation * (VREFN - sampled_input) + raised * (VREFP - VREFN);
  endfunction

  // comparator: the latch decides on the rising edge of clk, and stays in reset while tracking;
  // cmp high means the trial level lies above the input
  always @(posedge clk) begin
    real difference;
    if (!trk) begin
      difference = top_voltage(code) - VCM;
      if (noise_on) difference += comparator_noise * gaussian();
      cmp <= difference > comparator_offset;
    end
  end

endmodule

// Real-number model of the analog blocks

`timescale 1ns / 1ps

module sar_analog_model (
    input  real        vin_p,
    input  real        vin_n,
    input  real        vin_slope,
    input  logic       sample,
    input  logic       strobe,
    input  logic [8:0] up,
    input  logic [8:0] dn,
    output logic       comp,
    output logic       ready,
    output real        full_scale,
    output real        lsb,
    output real        held_input,
    output logic [9:0] decisions,
    output int         decision_count
);

`include "random.svh"

  localparam int BITS = 9;
  localparam int NAME_COUNT = 34;

  // Parameter file
  string parameter_names[NAME_COUNT];
  real   parameter_values[NAME_COUNT];
  bit    parameter_seen[NAME_COUNT];

  real temp_c;
  real vrefp;
  real vrefn;
  real vcm;
  real ctop_p;
  real ctop_n;
  real cap_p[BITS];
  real cap_n[BITS];
  real sampler_level[4];
  real sampler_slope[3];
  real ktc_noise_v;
  real comparator_offset_v;
  real comparator_noise_v;

  bit  noise_on;
  real held_p;
  real held_n;

  // List the parameter names
  task automatic name_parameters();
    parameter_names[0] = "temp_c";
    parameter_names[1] = "vrefp";
    parameter_names[2] = "vrefn";
    parameter_names[3] = "vcm";
    parameter_names[4] = "ctop_p";
    parameter_names[5] = "ctop_n";
    for (int k = 0; k < BITS; k++) begin
      parameter_names[6+k] = $sformatf("cap_p_%0d", k);
      parameter_names[15+k] = $sformatf("cap_n_%0d", k);
    end
    for (int k = 0; k < 4; k++) parameter_names[24+k] = $sformatf("sampler_level_%0d", k);
    for (int k = 0; k < 3; k++) parameter_names[28+k] = $sformatf("sampler_slope_%0d", k);
    parameter_names[31] = "ktc_noise_v";
    parameter_names[32] = "comparator_offset_v";
    parameter_names[33] = "comparator_noise_v";
  endtask

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(string text);
    int first;
    int last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  // Accept a plain decimal number with an optional exponent, nothing else
  function automatic bit is_number(string text);
    int position;
    int digits;
    position = 0;
    digits   = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_whole_number(string text);
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++) if (!is_digit(text[position])) return 0;
    return 1;
  endfunction

  function automatic int parameter_index(string name);
    for (int index = 0; index < NAME_COUNT; index++) if (parameter_names[index] == name) return index;
    return -1;
  endfunction

  task automatic read_parameters(string path);
    int    file;
    int    line_number;
    int    equals;
    int    index;
    int    missing;
    string line;
    string name;
    string word;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      line = trim(line);
      if (line.len() == 0 || line[0] == "#") continue;

      // Split at the first equals sign
      equals = -1;
      for (int position = 0; position < line.len() && equals < 0; position++)
        if (line[position] == "=") equals = position;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "model: %s line %0d is not 'name = value': %s", path, line_number, line);
      name = trim(line.substr(0, equals - 1));
      word = trim(line.substr(equals + 1, line.len() - 1));

      index = parameter_index(name);
      if (index < 0) $fatal(1, "model: %s line %0d: unknown parameter '%s'", path, line_number, name);
      if (parameter_seen[index]) $fatal(1, "model: %s line %0d: parameter '%s' is given twice", path, line_number, name);
      if (!is_number(word) || $sscanf(word, "%f", value) != 1)
        $fatal(1, "model: %s line %0d: '%s' is not a number for %s", path, line_number, word, name);
      parameter_seen[index]   = 1;
      parameter_values[index] = value;
    end
    $fclose(file);

    missing = 0;
    for (index = 0; index < NAME_COUNT; index++)
      if (!parameter_seen[index]) begin
        $display("model: error: %s gives no value for %s", path, parameter_names[index]);
        missing++;
      end
    if (missing > 0) $fatal(1, "model: %s lacks %0d of the %0d parameters", path, missing, NAME_COUNT);
  endtask

  // Copy the values under their own names
  task automatic apply_parameters();
    temp_c = parameter_values[0];
    vrefp  = parameter_values[1];
    vrefn  = parameter_values[2];
    vcm    = parameter_values[3];
    ctop_p = parameter_values[4];
    ctop_n = parameter_values[5];
    for (int k = 0; k < BITS; k++) begin
      cap_p[k] = parameter_values[6+k];
      cap_n[k] = parameter_values[15+k];
    end
    for (int k = 0; k < 4; k++) sampler_level[k] = parameter_values[24+k];
    for (int k = 0; k < 3; k++) sampler_slope[k] = parameter_values[28+k];
    ktc_noise_v         = parameter_values[31];
    comparator_offset_v = parameter_values[32];
    comparator_noise_v  = parameter_values[33];
    if (ctop_p <= 0.0 || ctop_n <= 0.0) $fatal(1, "model: ctop_p and ctop_n must be positive");
    if (vrefp <= vrefn) $fatal(1, "model: vrefp must be above vrefn");
    if (ktc_noise_v < 0.0 || comparator_noise_v < 0.0) $fatal(1, "model: noise must not be negative");
  endtask

  // Full scale is the peak differential input, averaged over both sides
  function automatic real model_full_scale();
    real sum_p;
    real sum_n;
    sum_p = 0.0;
    sum_n = 0.0;
    for (int k = 0; k < BITS; k++) begin
      sum_p += cap_p[k];
      sum_n += cap_n[k];
    end
    return (vrefp - vrefn) * 0.5 * (sum_p / ctop_p + sum_n / ctop_n);
  endfunction

  // Load the parameters before the first clock edge
  initial begin
    string path;
    string word;
    logic [63:0] seed;

    ready          = 0;
    comp           = 0;
    decisions      = '0;
    decision_count = 0;
    held_p         = 0.0;
    held_n         = 0.0;
    held_input     = 0.0;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
    seed = 1;
    if ($value$plusargs("seed=%s", word)) begin
      if (!is_whole_number(word)) $fatal(1, "model: +seed=%s is not a whole number", word);
      void'($sscanf(word, "%d", seed));
    end
    noise_on = 1;
    if ($value$plusargs("noise=%s", word)) begin
      if (word != "0" && word != "1") $fatal(1, "model: +noise=%s must be 0 or 1", word);
      noise_on = word == "1";
    end
    random_state = seed;

    name_parameters();
    read_parameters(path);
    apply_parameters();
    // The array holds 511 times the smallest capacitor, so full scale is 511 LSB.
    full_scale = model_full_scale();
    lsb        = full_scale / 511.0;
    $display("model: parameters from %s at %.1f C, seed %0d, noise %0s", path, temp_c, seed, noise_on ? "on" : "off");
    $display("model: full scale +-%.6f V differential, lsb %.4f mV", full_scale, 1e3 * lsb);
    ready = 1;
  end

  // Drive each bottom plate from its up and dn pair
  // The n side is wired with up and dn swapped, and up = dn = 1 selects vcm as in the driver.
  function automatic real plate_p(int k);
    if (up[k] && !dn[k]) return vrefp;
    if (dn[k] && !up[k]) return vrefn;
    return vcm;
  endfunction

  function automatic real plate_n(int k);
    if (up[k] && !dn[k]) return vrefn;
    if (dn[k] && !up[k]) return vrefp;
    return vcm;
  endfunction

  // Top plates after the hold
  function automatic real top_p();
    real voltage;
    voltage = held_p;
    for (int k = 0; k < BITS; k++) voltage += cap_p[k] * (plate_p(k) - vcm) / ctop_p;
    return voltage;
  endfunction

  function automatic real top_n();
    real voltage;
    voltage = held_n;
    for (int k = 0; k < BITS; k++) voltage += cap_n[k] * (plate_n(k) - vcm) / ctop_n;
    return voltage;
  endfunction

  // Sampler's held differential error against level (V) and slope (V/us)
  function automatic real sampler_error(real level, real slope);
    real error;
    error = sampler_level[0] + level * (sampler_level[1] + level * (sampler_level[2] + level * sampler_level[3]));
    error += slope * (sampler_slope[0] + level * (sampler_slope[1] + level * sampler_slope[2]));
    return error;
  endfunction

  // Hold the input with its error and kT/C draw
  task automatic hold();
    real error;
    held_input = vin_p - vin_n;
    error = sampler_error(held_input, vin_slope);
    if (noise_on) error += ktc_noise_v * random_gaussian();
    held_p = vin_p + 0.5 * error;
    held_n = vin_n - 0.5 * error;
    decisions      <= '0;
    decision_count <= 0;
  endtask

  // Decide, keep the decision until the next strobe, and record it
  task automatic decide();
    real difference;
    difference = top_p() - top_n() + comparator_offset_v;
    if (noise_on) difference += comparator_noise_v * random_gaussian();
    comp <= difference > 0.0;
    if (decision_count < 10) decisions[9-decision_count] <= difference > 0.0;
    decision_count <= decision_count + 1;
  endtask

  // Strobe is low at every fall of sample, so one process serves both events.
  always @(negedge sample or posedge strobe) begin
    if (strobe) decide();
    else hold();
  end

endmodule

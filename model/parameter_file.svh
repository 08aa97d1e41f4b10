// Model parameter file

// Included inside a testbench whose converter instance is named converter. The file holds one
// 'name = value' line for each block parameter, written by model/blocks.tcl.

  localparam int PARAMETER_COUNT = 34;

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

  // Name of each parameter, in the order of the file that model/blocks.tcl writes
  function automatic string parameter_name(int index);
    if (index == 0) return "temp_c";
    if (index == 1) return "vrefp";
    if (index == 2) return "vrefn";
    if (index == 3) return "vcm";
    if (index == 4) return "ctop_p";
    if (index == 5) return "ctop_n";
    if (index < 15) return $sformatf("cap_p_%0d", index - 6);
    if (index < 24) return $sformatf("cap_n_%0d", index - 15);
    if (index < 28) return $sformatf("sampler_level_%0d", index - 24);
    if (index < 31) return $sformatf("sampler_slope_%0d", index - 28);
    if (index == 31) return "ktc_noise_v";
    if (index == 32) return "comparator_offset_v";
    return "comparator_noise_v";
  endfunction

  function automatic int parameter_index(string name);
    for (int index = 0; index < PARAMETER_COUNT; index++) if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  // Read every value, refusing unknown, repeated, garbled and missing ones
  task automatic read_parameter_file(string path, output real values[PARAMETER_COUNT]);
    int    file;
    int    line_number;
    int    equals;
    int    index;
    int    missing;
    bit    seen[PARAMETER_COUNT];
    string line;
    string name;
    string word;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    for (index = 0; index < PARAMETER_COUNT; index++) seen[index] = 0;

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
      if (seen[index]) $fatal(1, "model: %s line %0d: parameter '%s' is given twice", path, line_number, name);
      if (!is_number(word) || $sscanf(word, "%f", value) != 1)
        $fatal(1, "model: %s line %0d: '%s' is not a number for %s", path, line_number, word, name);
      seen[index]   = 1;
      values[index] = value;
    end
    $fclose(file);

    missing = 0;
    for (index = 0; index < PARAMETER_COUNT; index++)
      if (!seen[index]) begin
        $display("model: error: %s gives no value for %s", path, parameter_name(index));
        missing++;
      end
    if (missing > 0) $fatal(1, "model: %s lacks %0d of the %0d parameters", path, missing, PARAMETER_COUNT);
  endtask

  // Read the options and the file, set the analog model's parameters and start it
  task automatic load_model();
    string path;
    string word;
    logic [63:0] seed;
    real values[PARAMETER_COUNT];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE given");
    seed = 1;
    if ($value$plusargs("seed=%s", word)) begin
      if (!is_whole_number(word)) $fatal(1, "model: +seed=%s is not a whole number", word);
      void'($sscanf(word, "%d", seed));
    end
    converter.analog.noise_on = 1;
    if ($value$plusargs("noise=%s", word)) begin
      if (word != "0" && word != "1") $fatal(1, "model: +noise=%s must be 0 or 1", word);
      converter.analog.noise_on = word == "1";
    end
    converter.analog.random_state = seed;

    read_parameter_file(path, values);
    converter.analog.temp_c = values[0];
    converter.analog.vrefp  = values[1];
    converter.analog.vrefn  = values[2];
    converter.analog.vcm    = values[3];
    converter.analog.ctop_p = values[4];
    converter.analog.ctop_n = values[5];
    for (int k = 0; k < 9; k++) begin
      converter.analog.cap_p[k] = values[6+k];
      converter.analog.cap_n[k] = values[15+k];
    end
    for (int k = 0; k < 4; k++) converter.analog.sampler_level[k] = values[24+k];
    for (int k = 0; k < 3; k++) converter.analog.sampler_slope[k] = values[28+k];
    converter.analog.ktc_noise_v         = values[31];
    converter.analog.comparator_offset_v = values[32];
    converter.analog.comparator_noise_v  = values[33];
    if (values[4] <= 0.0 || values[5] <= 0.0) $fatal(1, "model: ctop_p and ctop_n must be positive");
    if (values[1] <= values[2]) $fatal(1, "model: vrefp must be above vrefn");
    if (values[31] < 0.0 || values[33] < 0.0) $fatal(1, "model: noise must not be negative");

    converter.analog.start();
    $display("model: parameters from %s at %.1f C, seed %0d, noise %0s", path, values[0], seed,
             converter.analog.noise_on ? "on" : "off");
    $display("model: full scale +-%.6f V differential, lsb %.4f mV", converter.analog.full_scale,
             1e3 * converter.analog.lsb);
  endtask

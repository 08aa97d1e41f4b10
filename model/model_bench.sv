// Model testbench

`timescale 1ns / 1ps

module model_bench;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam real RESET_NS = 10.0;
  localparam real RELEASE_NS = 20.0;
  localparam real INPUT_CM = 0.9;
  localparam real PI = 3.141592653589793;

  // pd falls at 20 ns, so the synchroniser and WAKE_CYCLE put the first hold at the falling edge at 250 ns.
  localparam real FIRST_HOLD_NS = 250.0;

  localparam int SINE_COUNT = 4096;
  localparam int SINE_BIN = 2011;
  localparam real SINE_LEVEL_DBFS = -1.0;
  localparam real SINE_PHASE = 0.2;
  localparam int RAMP_COUNT = 65536;
  // The ramp overdrives each end by 5% of full scale (about 25 LSB), because a comparator offset of
  // 13 mV was met at ff_hot in the mismatch set and 1% left code 0 unreached.
  localparam real RAMP_OVERRANGE = 1.05;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic       comp;
  logic       sample;
  logic       strobe;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] code;
  logic       valid;

  real        vin_p;
  real        vin_n;
  real        vin_slope;
  logic       ready;
  real        full_scale;
  real        lsb;
  real        held_input;
  logic [9:0] decisions;
  int         decision_count;

  string      mode;
  string      word;
  string      out_path;
  int         out_file;
  int         count;
  real        dc_input;
  real        amplitude;
  real        frequency_mhz;
  real        ramp_start;
  real        ramp_step;
  real        first_hold_ns;

  sar_adc_model converter (.*);

`include "parameter_file.svh"

  // Run the 16 MHz clock
  initial begin
    clk = 0;
    forever #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // Hold rst_n low for the first 10 ns, with pd high
  initial begin
    rst_n = 0;
    #(RESET_NS) rst_n = 1;
  end

  // Differential input and its slope (V/us) at time t
  function automatic real input_level(real t_ns);
    real t_us;
    t_us = (t_ns - FIRST_HOLD_NS) / 1000.0;
    if (mode == "sine") return amplitude * $sin(2.0 * PI * frequency_mhz * t_us + SINE_PHASE);
    if (mode == "ramp") return ramp_start + ramp_step * t_us;
    return dc_input;
  endfunction

  function automatic real input_slope(real t_ns);
    real t_us;
    t_us = (t_ns - FIRST_HOLD_NS) / 1000.0;
    if (mode == "sine") return amplitude * 2.0 * PI * frequency_mhz * $cos(2.0 * PI * frequency_mhz * t_us + SINE_PHASE);
    if (mode == "ramp") return ramp_step;
    return 0.0;
  endfunction

  task automatic drive_input();
    real level;
    level     = input_level($realtime);
    vin_p     = INPUT_CM + 0.5 * level;
    vin_n     = INPUT_CM - 0.5 * level;
    vin_slope = input_slope($realtime);
  endtask

  // Update the input at every falling edge
  // sample falls through a nonblocking update at the same edge, so the hold always sees this value.
  always @(negedge clk) if (ready) drive_input();

  // Check the first hold instant, which the stimulus assumes
  initial begin
    @(negedge sample);
    first_hold_ns = $realtime;
    if (first_hold_ns != FIRST_HOLD_NS)
      $fatal(1, "model_bench: first hold at %.3f ns, %.3f ns expected", first_hold_ns, FIRST_HOLD_NS);
  end

  // Wait for the next code
  task automatic next_code();
    do @(negedge clk); while (!valid);
  endtask

  initial begin
    pd = 1;
    vin_p = INPUT_CM;
    vin_n = INPUT_CM;
    vin_slope = 0.0;

    // Read the options
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode=sine, ramp or dc given");
    if (mode != "sine" && mode != "ramp" && mode != "dc") $fatal(1, "model_bench: unknown mode %s", mode);
    if (mode != "dc" && !$value$plusargs("out=%s", out_path)) $fatal(1, "model_bench: mode %s needs +out=FILE", mode);
    if (mode == "dc") begin
      if (!$value$plusargs("vin=%s", word)) $fatal(1, "model_bench: mode dc needs +vin=VOLTS");
      if (!is_number(word) || $sscanf(word, "%f", dc_input) != 1)
        $fatal(1, "model_bench: +vin=%s is not a number", word);
    end
    count = (mode == "sine") ? SINE_COUNT : (mode == "ramp") ? RAMP_COUNT : 1;
    if ($value$plusargs("count=%s", word)) begin
      if (mode == "sine") $fatal(1, "model_bench: the sine record is always %0d conversions", SINE_COUNT);
      if (!is_whole_number(word) || $sscanf(word, "%d", count) != 1 || count < 1)
        $fatal(1, "model_bench: +count=%s is not a whole number of at least 1", word);
    end

    load_model();
    wait (ready);

    // Set up the stimulus
    if (mode == "sine") begin
      amplitude = full_scale * 10.0 ** (SINE_LEVEL_DBFS / 20.0);
      frequency_mhz = real'(SINE_BIN) / real'(SINE_COUNT);
      $display("model_bench: sine of %.6f V peak (%.1f dBFS) at %.6f MHz, bin %0d of %0d", amplitude,
               SINE_LEVEL_DBFS, frequency_mhz, SINE_BIN, SINE_COUNT);
    end else if (mode == "ramp") begin
      ramp_start = -RAMP_OVERRANGE * full_scale;
      ramp_step  = (count > 1) ? 2.0 * RAMP_OVERRANGE * full_scale / real'(count - 1) : 0.0;
      $display("model_bench: ramp over %0d conversions", count);
    end else begin
      $display("model_bench: dc input %.6f V, %0d conversions", dc_input, count);
    end
    $display("full_scale_v = %.9f", full_scale);
    $display("lsb_v = %.9e", lsb);
    if (mode == "ramp") begin
      $display("ramp_start_v = %.9e", ramp_start);
      $display("ramp_step_v = %.9e", ramp_step);
    end

    if (mode != "dc") begin
      out_file = $fopen(out_path, "w");
      if (out_file == 0) $fatal(1, "model_bench: cannot write %s", out_path);
    end

    // Release pd, so the first conversion counts
    drive_input();
    #(RELEASE_NS);
    pd = 0;

    // Record the codes
    for (int index = 0; index < count; index++) begin
      next_code();
      if (mode == "sine") $fwrite(out_file, "code_%0d = %0d\n", index, code);
      else if (mode == "ramp") $fwrite(out_file, "%0d\n", code);
      else $display("code = %0d", code);
      if (mode != "dc" && (index + 1) % 8192 == 0) $display("model_bench: %0d of %0d conversions", index + 1, count);
    end

    if (mode != "dc") begin
      $fclose(out_file);
      $display("model_bench: %0d codes written to %s", count, out_path);
    end
    $display("conversions = %0d", count);
    $finish;
  end

endmodule

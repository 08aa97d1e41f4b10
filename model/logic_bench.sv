// Self-checking testbench of the SAR logic around the model

`timescale 1ns / 1ps

module logic_bench;

`include "random.svh"

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam real RELEASE_NS = 20.0;
  localparam real INPUT_CM = 0.9;
  localparam int RANDOM_COUNT = 2000;
  localparam int CODE_TIMEOUT_CYCLES = 40;
  localparam int POWER_DOWN_CYCLES = 5;

  // An input within this fraction of an LSB of a transition may give either code
  localparam real TRANSITION_WINDOW = 1e-9;

  logic       clk;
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

  int         failures;
  int         conversions;
  int         holds_pending;
  int         code_tolerance;
  string      case_name;
  string      held_case;

  sar_adc_model converter (.*);

`include "parameter_file.svh"

  // Run the 16 MHz clock
  initial begin
    clk = 0;
    forever #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;
  end

  task automatic fail(string where, string message);
    failures++;
    $display("logic_bench: FAIL [%0s] at %.2f ns: %0s", where, $realtime, message);
  endtask

  // Ideal code of a differential input on the model's own LSB
  function automatic int ideal_code(real level);
    real steps;
    steps = $floor(level / lsb);
    if (steps < -512.0) return 0;
    if (steps > 511.0) return 1023;
    return $rtoi(steps) + 512;
  endfunction

  function automatic bit on_transition(real level);
    real steps;
    steps = level / lsb - $floor(level / lsb + 0.5);
    return steps < TRANSITION_WINDOW && steps > -TRANSITION_WINDOW;
  endfunction

  // Drivers expected before the next decision, from the decisions so far
  task automatic check_moves();
    logic [8:0] expected_up;
    logic [8:0] expected_dn;
    expected_up = '0;
    expected_dn = '0;
    if (decision_count > 9) begin
      fail(held_case, $sformatf("strobe after %0d decisions", decision_count));
      return;
    end
    for (int index = 0; index < decision_count; index++)
      if (decisions[9-index]) expected_dn[8-index] = 1'b1;
      else expected_up[8-index] = 1'b1;
    if (up !== expected_up || dn !== expected_dn)
      fail(held_case, $sformatf("before decision %0d up = %b dn = %b, decisions %b give up = %b dn = %b",
                                decision_count + 1, up, dn, decisions, expected_up, expected_dn));
  endtask

  always @(posedge strobe) check_moves();

  // Every plate must sit at vcm at the hold
  always @(negedge sample) begin
    held_case = case_name;
    holds_pending++;
    if (up !== '0 || dn !== '0) fail(held_case, $sformatf("drivers off vcm at the hold: up = %b dn = %b", up, dn));
  end

  // Check each code against the model's decisions and the ideal code
  task automatic check_code();
    int ideal;
    int value;
    conversions++;
    ideal = ideal_code(held_input);
    value = int'(code);
    if (holds_pending != 1) fail(held_case, $sformatf("%0d holds before this code", holds_pending));
    holds_pending = 0;
    if (decision_count != 10) fail(held_case, $sformatf("%0d decisions before the code", decision_count));
    if (code !== decisions) fail(held_case, $sformatf("code %b, decisions %b", code, decisions));
    if (up !== '0 || dn !== '0) fail(held_case, $sformatf("drivers off vcm with valid: up = %b dn = %b", up, dn));
    if (value > ideal + code_tolerance || value < ideal - code_tolerance) begin
      if (!(on_transition(held_input) && value == ideal - 1))
        fail(held_case, $sformatf("code %0d for %.6f V, ideal %0d", value, held_input, ideal));
    end
  endtask

  always @(negedge clk) if (valid) check_code();

  // Power-down must drop valid and strobe, hold sample high and park every driver at vcm
  task automatic check_power_down();
    if (valid !== 1'b0 || strobe !== 1'b0 || sample !== 1'b1 || up !== '0 || dn !== '0)
      fail(case_name, $sformatf("in power-down valid = %b strobe = %b sample = %b up = %b dn = %b", valid, strobe,
                                sample, up, dn));
  endtask

  always @(negedge clk) if (pd && ready) check_power_down();

  task automatic set_input(real level);
    vin_p     = INPUT_CM + 0.5 * level;
    vin_n     = INPUT_CM - 0.5 * level;
    vin_slope = 0.0;
  endtask

  // Convert one input and wait for its code
  task automatic convert(string name, real level);
    int cycles;
    case_name = name;
    set_input(level);
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!valid && cycles < CODE_TIMEOUT_CYCLES);
    if (!valid) fail(name, $sformatf("no code within %0d cycles", CODE_TIMEOUT_CYCLES));

    // Step past the edge so that the code check runs before the next case
    #1;
  endtask

  // Assert pd during track or after some decisions, then release it and convert again
  task automatic interrupt(int decisions_before, real level_before, real level_after, real release_offset_ns);
    string name;
    name = (decisions_before < 0) ? "power-down during track" :
        $sformatf("power-down after %0d decisions", decisions_before);
    case_name = name;
    set_input(level_before);
    if (decisions_before < 0) begin
      @(posedge sample);
      #(2.3 * CLOCK_PERIOD_NS);
    end else begin
      @(negedge sample);
      repeat (decisions_before) @(posedge strobe);
      #(0.6 * CLOCK_PERIOD_NS);
    end
    pd = 1;
    holds_pending = 0;
    #1;
    check_power_down();
    repeat (POWER_DOWN_CYCLES) @(posedge clk);
    set_input(level_after);
    #(CLOCK_PERIOD_NS + release_offset_ns);
    pd = 0;
    $display("logic_bench: %0s, released %.1f ns after a rising edge", name, release_offset_ns);
    convert($sformatf("first code after %0s", name), level_after);
  endtask

  initial begin
    logic [63:0] seed;
    int transitions[8];
    int extremes[6];

    failures      = 0;
    conversions   = 0;
    holds_pending = 0;
    case_name     = "start";
    held_case     = "start";
    pd            = 1;
    set_input(0.0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("code_tolerance=%d", code_tolerance)) code_tolerance = 0;
    random_state = seed ^ 64'h5a5a5a5a5a5a5a5a;
    load_model();
    wait (ready);
    $display("logic_bench: lsb %.4f mV, code tolerance %0d", 1e3 * lsb, code_tolerance);

    // Release pd so that the first conversion counts
    #(RELEASE_NS);
    pd = 0;

    // Centres of the end and mid-scale codes
    extremes = '{0, 1, 511, 512, 1022, 1023};
    foreach (extremes[index]) convert($sformatf("centre of code %0d", extremes[index]),
                                      (real'(extremes[index]) - 511.5) * lsb);

    // Inputs exactly on transitions
    transitions = '{1, 2, 256, 511, 512, 513, 768, 1023};
    foreach (transitions[index]) convert($sformatf("transition into code %0d", transitions[index]),
                                         real'(transitions[index] - 512) * lsb);
    $display("logic_bench: %0d edge conversions, %0d failures", conversions, failures);

    // Overrange at both ends, alternating
    for (int index = 0; index < 4; index++) begin
      convert("overrange +1.5 FS", 1.5 * full_scale);
      convert("overrange -1.5 FS", -1.5 * full_scale);
    end
    convert("overrange +1.01 FS", 1.01 * full_scale);
    convert("overrange -1.01 FS", -1.01 * full_scale);
    $display("logic_bench: %0d conversions after overrange, %0d failures", conversions, failures);

    // Power-down during track, mid-conversion and after the last decision
    interrupt(-1, 0.3 * full_scale, -0.7 * full_scale, 10.0);
    interrupt(0, 0.6 * full_scale, 0.01 * full_scale, 45.0);
    interrupt(3, -0.4 * full_scale, 0.55 * full_scale, 61.5);
    interrupt(6, 0.8 * full_scale, 0.123 * full_scale, 31.0);
    interrupt(10, -0.9 * full_scale, -0.33 * full_scale, 1.0);
    $display("logic_bench: %0d conversions after power-down cases, %0d failures", conversions, failures);

    // Random inputs over the whole range
    for (int index = 0; index < RANDOM_COUNT; index++)
      convert($sformatf("random input %0d", index), (2.0 * random_uniform() - 1.0) * full_scale);
    $display("logic_bench: %0d conversions after random inputs, %0d failures", conversions, failures);

    $display("logic_bench: %0d conversions checked", conversions);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule

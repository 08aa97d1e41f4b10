// Self-checking testbench of the SAR logic around the model

`timescale 1ns / 1ps

module logic_bench;

`include "random.svh"

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam real HALF_PERIOD_NS = CLOCK_PERIOD_NS / 2.0;
  localparam real RESET_NS = 10.0;
  localparam real RELEASE_NS = 20.0;
  localparam real INPUT_CM = 0.9;
  localparam int CYCLES_PER_CODE = 16;
  localparam int RANDOM_COUNT = 2000;
  localparam int CODE_TIMEOUT_CYCLES = 40;
  localparam int PRINTED_FAILURES = 40;
  localparam real TIME_TOLERANCE_NS = 1e-6;

  // Phases of the release before a rising edge, in ns
  localparam real RELEASE_PHASES[5] = '{1.0, 10.0, 31.0, 45.0, 61.5};
  localparam int SWEEP_COUNT = 125;
  localparam real SWEEP_STEP_NS = 0.5;

  // Short pd pulses: width in ns and start in half cycles after cycle 0 starts
  localparam int PULSE_COUNT = 7;
  localparam real PULSE_WIDTHS[PULSE_COUNT] = '{0.05, 0.5, 2.0, 10.0, 30.0, 2.0, 2.0};
  localparam real PULSE_STARTS[PULSE_COUNT] = '{3.4, 9.1, 20.6, 29.5, 30.4, 10.97, 11.97};

  // An input within this fraction of an LSB of a transition may give either code
  localparam real TRANSITION_WINDOW = 1e-9;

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

  int         failures;
  int         conversions;
  int         completions;
  int         releases;
  int         holds_pending;
  int         code_tolerance;
  string      case_name;
  string      held_case;

  // Sequencer as the cycle table predicts it
  bit         checking;
  bit         running;
  int         expected_cycle;
  real        release_ns;
  real        first_edge_ns;
  real        capture_edge_ns;
  real        stop_ns;
  real        last_valid_ns;
  bit         first_hold_pending;
  bit         first_valid_pending;
  logic [9:0] stop_code;
  event       cycle_tick;

  // Latencies from the release of pd
  real        hold_latency_min;
  real        hold_latency_max;
  real        valid_latency_min;
  real        valid_latency_max;

  sar_adc_model converter (.*);

`include "parameter_file.svh"

  // Run the 16 MHz clock
  initial begin
    clk = 0;
    forever #(HALF_PERIOD_NS) clk = ~clk;
  end

  task automatic fail(string where, string message);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $display("logic_bench: FAIL [%0s] at %.3f ns: %0s", where, $realtime, message);
    else if (failures == PRINTED_FAILURES + 1)
      $display("logic_bench: further failures are counted, not printed");
  endtask

  function automatic bit same_time(real first, real second);
    return first - second < TIME_TOLERANCE_NS && second - first < TIME_TOLERANCE_NS;
  endfunction

  // Clock edges fall on whole half periods, rising edges on odd ones
  function automatic bit on_clock_edge(real time_ns);
    return same_time(time_ns, HALF_PERIOD_NS * $floor(time_ns / HALF_PERIOD_NS + 0.5));
  endfunction

  function automatic real next_rise(real time_ns);
    return CLOCK_PERIOD_NS * ($floor(time_ns / CLOCK_PERIOD_NS - 0.5) + 1.5);
  endfunction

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

  // Count the cycles of the table
  always @(posedge clk) begin
    if (running) expected_cycle = (expected_cycle + 1) % CYCLES_PER_CODE;
    ->cycle_tick;
  end

  // Mark the edge that loads the code, once the last decision is registered
  always @(negedge clk) if (running && expected_cycle == 14) capture_edge_ns = $realtime + HALF_PERIOD_NS;

  // Outputs of the stopped logic
  task automatic check_stopped(string when);
    if (valid !== 1'b0 || strobe !== 1'b0 || sample !== 1'b1 || up !== '0 || dn !== '0)
      fail(case_name, $sformatf("%0s: valid = %b strobe = %b sample = %b up = %b dn = %b", when, valid, strobe,
                                sample, up, dn));
    if (!rst_n && code !== '0) fail(case_name, $sformatf("%0s: code %b with rst_n low", when, code));
  endtask

  // Follow pd and rst_n
  always @(pd or rst_n) begin
    stop_ns = $realtime;
    if (!rst_n) capture_edge_ns = -1.0;
    if (pd || !rst_n) begin
      running             = 0;
      first_hold_pending  = 0;
      first_valid_pending = 0;
      last_valid_ns       = -1.0;
      stop_code           = code;

      // A conversion stopped before its last decision leaves its hold behind
      if (capture_edge_ns < $realtime) holds_pending = 0;
      #0.001;
      if (checking) check_stopped("just after the stop");
    end else if (!running) begin
      running             = 1;
      expected_cycle      = 0;
      release_ns          = $realtime;
      first_edge_ns       = next_rise(release_ns);
      first_hold_pending  = 1;
      first_valid_pending = 1;
      releases++;
    end
  end

  // Levels in each half cycle
  task automatic check_levels();
    int half;
    int cycle;
    int moves;
    bit expect_sample;
    bit expect_strobe;
    bit expect_valid;
    int expect_moves;
    if (!running) begin
      check_stopped("in power-down");
      return;
    end
    cycle = expected_cycle;
    half = 2 * cycle + (clk ? 0 : 1);
    expect_sample = half <= 8;
    expect_strobe = clk && cycle >= 5 && cycle <= 14;
    expect_valid = cycle == 15;
    expect_moves = 0;
    if (half >= 11 && half <= 29) expect_moves = clk ? cycle - 5 : cycle - 4;

    // The tenth decision moves no plate
    if (expect_moves > 9) expect_moves = 9;
    moves = $countones(up | dn);
    if (sample !== expect_sample || strobe !== expect_strobe || valid !== expect_valid || moves != expect_moves
        || (up & dn) !== '0)
      fail(case_name, $sformatf(
           "cycle %0d %0s half: sample = %b strobe = %b valid = %b, %0d plates moved (up = %b dn = %b), expected %b %b %b, %0d",
           cycle, clk ? "high" : "low", sample, strobe, valid, moves, up, dn, expect_sample, expect_strobe,
           expect_valid, expect_moves));
  endtask

  always @(clk) begin
    #(HALF_PERIOD_NS / 2.0);
    if (checking) check_levels();
  end

  // Outputs move only at clock edges, or at once when pd or rst_n acts
  always @(sample or strobe or valid or code or up or dn) begin
    if (checking && !on_clock_edge($realtime) && !same_time($realtime, stop_ns))
      fail(case_name, $sformatf("outputs moved between clock edges: sample = %b strobe = %b valid = %b", sample,
                                strobe, valid));
  end

  // Load the code only at its capture edge, and clear it only with rst_n
  always @(code) begin
    if (checking && rst_n && !same_time($realtime, capture_edge_ns))
      fail(case_name, $sformatf("code changed to %0d outside the capture edge, %0d before", code, stop_code));
  end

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

  // Keep a latency and its range
  task automatic check_latency(string event_name, real latency, real expected, real window_start,
                               inout real latency_min, inout real latency_max);
    if (!same_time(latency, expected) || latency <= window_start || latency > window_start + CLOCK_PERIOD_NS)
      fail(case_name, $sformatf("%0s %.3f ns after the release, expected %.3f ns", event_name, latency, expected));
    if (latency < latency_min) latency_min = latency;
    if (latency > latency_max) latency_max = latency;
  endtask

  // Every plate must sit at vcm at the hold
  always @(negedge sample) begin
    held_case = case_name;
    holds_pending++;
    if (up !== '0 || dn !== '0) fail(held_case, $sformatf("drivers off vcm at the hold: up = %b dn = %b", up, dn));
    if (first_hold_pending) begin
      first_hold_pending = 0;
      check_latency("first hold", $realtime - release_ns, first_edge_ns + 3.5 * CLOCK_PERIOD_NS - release_ns,
                    3.5 * CLOCK_PERIOD_NS, hold_latency_min, hold_latency_max);
    end
  end

  // Space the codes by 16 cycles, and time the first one after a release
  always @(posedge valid) begin
    if (first_valid_pending) begin
      first_valid_pending = 0;
      check_latency("first valid", $realtime - release_ns, first_edge_ns + 14.0 * CLOCK_PERIOD_NS - release_ns,
                    14.0 * CLOCK_PERIOD_NS, valid_latency_min, valid_latency_max);
    end
    if (last_valid_ns >= 0.0 && !same_time($realtime - last_valid_ns, CYCLES_PER_CODE * CLOCK_PERIOD_NS))
      fail(case_name, $sformatf("valid %.3f ns after the previous one", $realtime - last_valid_ns));
    last_valid_ns = $realtime;
  end

  // Check each code against the model's decisions and the ideal code
  task automatic check_code();
    int ideal;
    int value;
    conversions++;
    if (!running) completions++;
    ideal = ideal_code(held_input);
    value = int'(code);
    if (holds_pending != 1) fail(held_case, $sformatf("%0d holds before this code", holds_pending));
    holds_pending = 0;
    if (decision_count != 10) fail(held_case, $sformatf("%0d decisions before the code", decision_count));
    if (code !== decisions) fail(held_case, $sformatf("code %b, decisions %b", code, decisions));
    if (up !== '0 || dn !== '0) fail(held_case, $sformatf("drivers off vcm at the code: up = %b dn = %b", up, dn));
    if (value > ideal + code_tolerance || value < ideal - code_tolerance) begin
      if (!(on_transition(held_input) && value == ideal - 1))
        fail(held_case, $sformatf("code %0d for %.6f V, ideal %0d", value, held_input, ideal));
    end
  endtask

  // A conversion whose last decision is registered loads its code, pd or not
  always @(cycle_tick) begin
    if (checking && same_time($realtime, capture_edge_ns)) begin
      #0.001;
      check_code();
    end
  end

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

    // Step past the edge so that the checks of this code run before the next case
    #1;
  endtask

  // Wait for a rising edge that starts the given cycle
  task automatic wait_cycle(int cycle);
    int edges;
    edges = 0;
    do begin
      @(cycle_tick);
      edges++;
    end while (!(running && expected_cycle == cycle) && edges < CODE_TIMEOUT_CYCLES);
    if (!(running && expected_cycle == cycle)) fail(case_name, $sformatf("cycle %0d never began", cycle));
  endtask

  // Release pd a given time before a rising edge at least one cycle away
  task automatic release_before_edge(real phase_ns);
    real edge_ns;
    edge_ns = next_rise($realtime + CLOCK_PERIOD_NS);
    #(edge_ns - phase_ns - $realtime);
    pd = 0;
  endtask

  // Enter pd a number of half cycles into a conversion, release it, and convert twice
  task automatic interrupt(int half, real offset, int cycles_down, real phase_ns, real level_before,
                           real level_after);
    case_name = $sformatf("pd at half cycle %0d", half);
    set_input(level_before);
    wait_cycle(0);
    #((real'(half) + offset) * HALF_PERIOD_NS);
    pd = 1;
    repeat (cycles_down) @(posedge clk);
    set_input(level_after);
    release_before_edge(phase_ns);
    convert($sformatf("first code after pd at half cycle %0d, released %.2f ns before an edge", half, phase_ns),
            level_after);
    convert($sformatf("second code after pd at half cycle %0d", half), -level_after);
  endtask

  // Pulse pd, then convert twice
  task automatic pulse(real width_ns, real start_halves, real level_before, real level_after);
    case_name = $sformatf("pd pulse of %.2f ns at half cycle %.2f", width_ns, start_halves);
    set_input(level_before);
    wait_cycle(0);
    #(start_halves * HALF_PERIOD_NS);
    pd = 1;
    #(width_ns);
    pd = 0;
    set_input(level_after);
    convert($sformatf("first code after a pd pulse of %.2f ns", width_ns), level_after);
    convert($sformatf("second code after a pd pulse of %.2f ns", width_ns), -level_after);
  endtask

  initial begin
    logic [63:0] seed;
    int transitions[8];
    int extremes[6];
    int completions_before;

    failures            = 0;
    conversions         = 0;
    completions         = 0;
    releases            = 0;
    holds_pending       = 0;
    checking            = 0;
    running             = 0;
    expected_cycle      = 0;
    capture_edge_ns     = -1.0;
    stop_ns             = 0.0;
    last_valid_ns       = -1.0;
    first_hold_pending  = 0;
    first_valid_pending = 0;
    hold_latency_min    = 1e9;
    hold_latency_max    = -1e9;
    valid_latency_min   = 1e9;
    valid_latency_max   = -1e9;
    case_name           = "start";
    held_case           = "start";
    rst_n               = 0;
    pd                  = 1;
    set_input(0.0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("code_tolerance=%d", code_tolerance)) code_tolerance = 0;
    random_state = seed ^ 64'h5a5a5a5a5a5a5a5a;
    load_model();
    wait (ready);
    $display("logic_bench: lsb %.4f mV, code tolerance %0d", 1e3 * lsb, code_tolerance);

    // Leave the power-on reset, then release pd so that the first conversion counts
    #(RESET_NS);
    checking = 1;
    check_stopped("rst_n low");
    rst_n = 1;
    #(RELEASE_NS - RESET_NS);
    check_stopped("pd high after rst_n");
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

    // Enter pd at every half cycle of a conversion
    completions_before = completions;
    for (int half = 0; half < 2 * CYCLES_PER_CODE; half++)
      interrupt(half, 0.4, 2 + half % 4, RELEASE_PHASES[half%5], (2.0 * random_uniform() - 1.0) * full_scale,
                (2.0 * random_uniform() - 1.0) * full_scale);
    if (completions == completions_before) fail("pd at every half cycle", "no conversion completed under pd");
    $display("logic_bench: %0d conversions after pd at every half cycle, %0d completed under pd, %0d failures",
             conversions, completions - completions_before, failures);

    // Short pd pulses
    for (int index = 0; index < PULSE_COUNT; index++)
      pulse(PULSE_WIDTHS[index], PULSE_STARTS[index], (2.0 * random_uniform() - 1.0) * full_scale,
            (2.0 * random_uniform() - 1.0) * full_scale);
    $display("logic_bench: %0d conversions after short pd pulses, %0d failures", conversions, failures);

    // Release pd at every phase of the clock, in steps of 0.5 ns
    for (int index = 0; index < SWEEP_COUNT; index++) begin
      case_name = $sformatf("release sweep %0d", index);
      pd = 1;
      #(0.3 * CLOCK_PERIOD_NS);
      release_before_edge(SWEEP_STEP_NS * (real'(index) + 0.5));
      convert($sformatf("first code of release sweep %0d", index), (2.0 * random_uniform() - 1.0) * full_scale);
    end
    $display("logic_bench: %0d releases, first hold %.3f to %.3f ns and first valid %.3f to %.3f ns after release",
             releases, hold_latency_min, hold_latency_max, valid_latency_min, valid_latency_max);
    $display("logic_bench: %0d conversions after the release sweep, %0d failures", conversions, failures);

    // rst_n in the middle of a conversion clears the code
    case_name = "rst_n during a conversion";
    wait_cycle(0);
    #(9.5 * HALF_PERIOD_NS);
    rst_n = 0;
    #(CLOCK_PERIOD_NS);
    rst_n = 1;
    convert("first code after rst_n", 0.37 * full_scale);
    $display("logic_bench: %0d conversions after rst_n, %0d failures", conversions, failures);

    // Random inputs over the whole range
    for (int index = 0; index < RANDOM_COUNT; index++)
      convert($sformatf("random input %0d", index), (2.0 * random_uniform() - 1.0) * full_scale);
    $display("logic_bench: %0d conversions after random inputs, %0d failures", conversions, failures);

    $display("logic_bench: %0d conversions checked", conversions);
    $display("release_hold_min_ns = %.3f", hold_latency_min);
    $display("release_hold_max_ns = %.3f", hold_latency_max);
    $display("release_valid_min_ns = %.3f", valid_latency_min);
    $display("release_valid_max_ns = %.3f", valid_latency_max);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule

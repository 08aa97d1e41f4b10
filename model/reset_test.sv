// Reset test of the SAR logic

`timescale 1ns / 1ps

module reset_test;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam int RESET_CYCLES = 4;
  localparam int POWER_DOWN_CYCLES = 20;
  localparam int RUN_CYCLES = 40;

  logic        clk;
  logic        rst_n;
  logic        pd;
  logic        comp;
  logic        sample;
  logic        strobe;
  logic [ 8:0] up;
  logic [ 8:0] dn;
  logic [ 9:0] code;
  logic        valid;

  logic [30:0] outputs;
  logic [30:0] unknown_mask;
  bit          watching;
  int          checks;
  int          wrong;

  sar_control control (
      .clk   (clk),
      .rst_n (rst_n),
      .pd    (pd),
      .comp  (comp),
      .sample(sample),
      .strobe(strobe),
      .up    (up),
      .dn    (dn),
      .code  (code),
      .valid (valid)
  );

  assign outputs = {sample, strobe, up, dn, code, valid};

  // Run the clock from time 0
  initial begin
    clk = 0;
    forever #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;
  end

  // Mark every output bit that is x or z now
  task automatic check_outputs(string when);
    logic [30:0] unknown;
    for (int index = 0; index < 31; index++) unknown[index] = (outputs[index] !== 1'b0) && (outputs[index] !== 1'b1);
    checks++;
    if (unknown != '0)
      $display("reset_test: %0s at %.2f ns: unknown bits %b in {sample, strobe, up, dn, code, valid} = %b", when,
               $realtime, unknown, outputs);
    unknown_mask = unknown_mask | unknown;
  endtask

  // Check a quarter cycle after every clock edge once rst_n has acted
  always @(clk) begin
    #(CLOCK_PERIOD_NS / 4.0);
    if (watching) check_outputs(pd ? "in power-down" : (rst_n ? "running" : "in reset"));
  end

  task automatic expect_value(string what, logic [9:0] value, logic [9:0] expected);
    if (value !== expected) begin
      wrong++;
      $display("reset_test: FAIL at %.2f ns: %0s is %b, %b expected", $realtime, what, value, expected);
    end
  endtask

  // Outputs of the stopped logic, and the code it must hold
  task automatic expect_stopped(string when, logic [9:0] expected_code);
    check_outputs(when);
    expect_value({when, ": sample"}, 10'(sample), 10'd1);
    expect_value({when, ": strobe"}, 10'(strobe), 10'd0);
    expect_value({when, ": valid"}, 10'(valid), 10'd0);
    expect_value({when, ": up"}, 10'(up), 10'd0);
    expect_value({when, ": dn"}, 10'(dn), 10'd0);
    expect_value({when, ": code"}, code, expected_code);
  endtask

  // Wait for the next rise of valid, then check the code it brings
  task automatic expect_code(string when, logic [9:0] expected_code);
    int cycles;
    cycles = 0;
    while (valid === 1'b1 && cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    while (valid !== 1'b1 && cycles < RUN_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (valid !== 1'b1) begin
      wrong++;
      $display("reset_test: FAIL at %.2f ns: %0s: no valid within %0d cycles", $realtime, when, RUN_CYCLES);
    end
    expect_value({when, ": code"}, code, expected_code);
    $display("reset_test: %0s: code %0d after %0d cycles", when, code, cycles);
  endtask

  initial begin
    int unknown_count;

    // rst_n starts unknown and falls just after time 0, so that every process sees the edge.
    pd           = 0;
    comp         = 1;
    unknown_mask = '0;
    watching     = 0;
    checks       = 0;
    wrong        = 0;
    #0.1;
    rst_n = 0;
    #0.1;
    watching = 1;

    // Clear every register with rst_n alone, clock running and pd low
    expect_stopped("rst_n low, pd low", 10'd0);
    repeat (RESET_CYCLES) @(posedge clk);
    expect_stopped("rst_n held low", 10'd0);
    $display("reset_test: rst_n held for %0d cycles with pd low, sample = %b valid = %b code = %0d", RESET_CYCLES,
             sample, valid, code);

    // Convert with comp high, so the code is all ones
    #(CLOCK_PERIOD_NS / 3.0);
    rst_n = 1;
    expect_code("first code after rst_n", 10'h3ff);

    // Keep the code through pd
    @(posedge clk);
    #(CLOCK_PERIOD_NS / 8.0);
    pd = 1;
    #0.1;
    expect_stopped("pd raised in cycle 0", 10'h3ff);
    repeat (POWER_DOWN_CYCLES) @(negedge clk);
    expect_stopped("pd held", 10'h3ff);
    $display("reset_test: code %0d kept through %0d cycles of pd", code, POWER_DOWN_CYCLES);

    // Clear the code with rst_n during pd
    rst_n = 0;
    #0.1;
    expect_stopped("rst_n low during pd", 10'd0);
    #(CLOCK_PERIOD_NS);
    rst_n = 1;
    #(CLOCK_PERIOD_NS);
    expect_stopped("pd held after rst_n", 10'd0);

    // Convert again, then clear the code with rst_n in the middle of a conversion
    pd = 0;
    expect_code("first code after pd", 10'h3ff);
    repeat (6) @(posedge clk);
    #(CLOCK_PERIOD_NS / 8.0);
    rst_n = 0;
    #0.1;
    expect_stopped("rst_n low during a conversion", 10'd0);
    repeat (RESET_CYCLES) @(negedge clk);
    comp = 0;
    rst_n = 1;
    expect_code("first code with comp low", 10'd0);
    comp = 1;
    expect_code("next code with comp high", 10'h3ff);

    // Run on and check every edge
    repeat (RUN_CYCLES) @(posedge clk);
    watching = 0;

    unknown_count = 0;
    for (int index = 0; index < 31; index++) unknown_count += unknown_mask[index];
    $display("reset_test: %0d checks", checks);
    $display("reset_unknown_outputs = %0d", unknown_count);
    $display("reset_wrong_values = %0d", wrong);
    $finish;
  end

endmodule

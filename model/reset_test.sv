// Reset test of the SAR logic

`timescale 1ns / 1ps

module reset_test;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam int POWER_DOWN_CYCLES = 4;
  localparam int RUN_EDGES = 40;

  logic        clk;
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
  int          checks;

  sar_control control (
      .clk   (clk),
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

  initial begin
    int unknown_count;

    // Registers have no initial value, so outputs are judged only once pd has acted.
    pd           = 1;
    comp         = 0;
    unknown_mask = '0;
    checks       = 0;

    // Check in power-down, on both clock levels
    repeat (POWER_DOWN_CYCLES) @(posedge clk);
    #(CLOCK_PERIOD_NS / 4.0);
    check_outputs("power-down, clock high");
    #(CLOCK_PERIOD_NS / 2.0);
    check_outputs("power-down, clock low");
    $display("reset_test: power-down checked after %0d cycles, sample = %b valid = %b", POWER_DOWN_CYCLES, sample,
             valid);

    // Release pd with comp held low, and check a quarter cycle after every edge
    pd = 0;
    repeat (RUN_EDGES) begin
      @(clk);
      #(CLOCK_PERIOD_NS / 4.0);
      check_outputs("after release");
    end
    $display("reset_test: %0d cycles checked after release, last code %0d", RUN_EDGES / 2, code);

    unknown_count = 0;
    for (int index = 0; index < 31; index++) unknown_count += unknown_mask[index];
    $display("reset_test: %0d checks", checks);
    $display("reset_unknown_outputs = %0d", unknown_count);
    $finish;
  end

endmodule

// SAR control

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic       sample,
    output logic       strobe,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] code,
    output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd15;
  localparam logic [3:0] HOLD_CYCLE = 4'd4;
  localparam logic [3:0] FIRST_DECISION = 4'd5;
  localparam logic [3:0] LAST_MOVE = 4'd13;
  localparam logic [3:0] LAST_DECISION = 4'd14;

  // The input is tracked during power-down already, so the count resumes at cycle 2.
  localparam logic [3:0] WAKE_CYCLE = 4'd2;

  logic       stop;
  logic [1:0] release_sync;
  logic       run_n;
  logic [3:0] cycle;
  logic       track;
  logic       hold;
  logic       strobe_enable;
  logic       plates_clear;
  logic [8:0] up_state;
  logic [8:0] dn_state;
  logic [9:1] decisions;
  logic       last_decision;
  logic       capture;

  // Synchronise the release of pd and rst_n
  assign stop = pd | ~rst_n;

  always_ff @(posedge clk or posedge stop) begin
    if (stop) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = ~release_sync[1];

  // Count cycles and register the rising-edge events
  always_ff @(posedge clk or posedge run_n) begin
    if (run_n) begin
      cycle        <= WAKE_CYCLE;
      track        <= 1'b1;
      plates_clear <= 1'b0;
      valid        <= 1'b0;
    end else begin
      cycle        <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
      track        <= (cycle == LAST_CYCLE) || (cycle < HOLD_CYCLE);
      plates_clear <= (cycle == LAST_DECISION);
      valid        <= capture;
    end
  end

  // Register the decisions and move the plates at falling edges
  always_ff @(negedge clk or posedge run_n) begin
    if (run_n) begin
      hold          <= 1'b0;
      strobe_enable <= 1'b0;
      up_state      <= '0;
      dn_state      <= '0;
    end else begin
      hold          <= (cycle == HOLD_CYCLE);
      strobe_enable <= (cycle >= HOLD_CYCLE) && (cycle < LAST_DECISION);
      if (cycle >= FIRST_DECISION && cycle <= LAST_MOVE) begin
        if (comp) dn_state[LAST_MOVE-cycle] <= 1'b1;
        else up_state[LAST_MOVE-cycle] <= 1'b1;
      end
      if (cycle == LAST_CYCLE) begin
        up_state <= '0;
        dn_state <= '0;
      end
    end
  end

  // Keep the decisions and the capture through pd
  // pd must not reach these registers: a pd after the last decision would otherwise race the capture
  // edge and could leave code with some bits old and some new. Such a conversion completes instead.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decisions     <= '0;
      last_decision <= 1'b0;
      capture       <= 1'b0;
    end else begin
      if (cycle >= FIRST_DECISION && cycle <= LAST_MOVE) decisions[LAST_DECISION-cycle] <= comp;
      last_decision <= comp;
      capture       <= (cycle == LAST_DECISION);
    end
  end

  // Load the code at the start of cycle 15
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else if (capture) code <= {decisions, last_decision};
  end

  // Combine the two edges into the outputs
  // Each pair below changes on opposite clock edges, so the gates cannot glitch.
  assign sample = track & ~hold;
  assign strobe = clk & strobe_enable;
  assign up     = up_state & ~{9{plates_clear}};
  assign dn     = dn_state & ~{9{plates_clear}};

endmodule

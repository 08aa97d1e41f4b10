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

  // Block parameters, set by the testbench before it calls start()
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

  // ready stays low until start(), which the testbench may call at time 0
  initial begin
    comp           = 0;
    decisions      = '0;
    decision_count = 0;
    held_p         = 0.0;
    held_n         = 0.0;
    held_input     = 0.0;
  end

  // Start once the parameters are set
  // The array holds 511 times the smallest capacitor, so full scale is 511 LSB.
  task automatic start();
    full_scale = model_full_scale();
    lsb        = full_scale / 511.0;
    ready      = 1;
  endtask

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

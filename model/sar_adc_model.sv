// Converter model

`timescale 1ns / 1ps

// The SAR logic of rtl/sar_control.sv around the real-number model of the analog blocks
module sar_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  real        vin_p,
    input  real        vin_n,
    input  real        vin_slope,
    output logic       sample,
    output logic       strobe,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic       comp,
    output logic [9:0] code,
    output logic       valid,
    output logic       ready,
    output real        full_scale,
    output real        lsb,
    output real        held_input,
    output logic [9:0] decisions,
    output int         decision_count
);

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

  sar_analog_model analog (
      .vin_p         (vin_p),
      .vin_n         (vin_n),
      .vin_slope     (vin_slope),
      .sample        (sample),
      .strobe        (strobe),
      .up            (up),
      .dn            (dn),
      .comp          (comp),
      .ready         (ready),
      .full_scale    (full_scale),
      .lsb           (lsb),
      .held_input    (held_input),
      .decisions     (decisions),
      .decision_count(decision_count)
  );

endmodule

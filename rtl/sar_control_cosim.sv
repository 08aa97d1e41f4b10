// SAR control for d_cosim

`timescale 1ns / 1ps

// vlnggen reorders the ports of a module, so the wrapper has exactly one input and one output vector.
module sar_control_cosim (
    input  logic [3:0]  inputs,
    output logic [30:0] outputs
);

  logic       sample;
  logic       strobe;
  logic [8:0] up;
  logic [8:0] dn;
  logic [9:0] code;
  logic       valid;

  sar_control control (
      .clk   (inputs[3]),
      .rst_n (inputs[2]),
      .pd    (inputs[1]),
      .comp  (inputs[0]),
      .sample(sample),
      .strobe(strobe),
      .up    (up),
      .dn    (dn),
      .code  (code),
      .valid (valid)
  );

  assign outputs = {sample, strobe, up, dn, code, valid};

endmodule

`timescale 1ps / 1ps

// single input and output vectors, because vlnggen reorders separate ports
module mash_cosim #(
  parameter int CANCEL_DELAY = 0
) (
  input  logic [3:0] inputs,   // {rst_n, dither_en, cancel_en, fb}
  output logic [9:0] outputs   // {q[5:0], p[3:0]}
);

  // channel register reset value, 27.12 MHz
  localparam logic [4:0]  N_INT = 5'd27;
  localparam logic [19:0] FRAC  = 20'd125829;

  mash #(
    .CANCEL_DELAY(CANCEL_DELAY)
  ) modulator (
    .fb        (inputs[0]),
    .rst_n     (inputs[3]),
    .n_int     (N_INT),
    .frac      (FRAC),
    .dither_en (inputs[2]),
    .cancel_en (inputs[1]),
    .p         (outputs[3:0]),
    .q         (outputs[9:4])
  );

endmodule

`timescale 1ps / 1ps

// single input and output vectors, because vlnggen reorders separate ports
module settling_cosim #(
  parameter int CANCEL_DELAY = 0,
  parameter int DIV_DELAY    = 950
) (
  input  logic [4:0] inputs,   // {rst_n, dither_en, cancel_en, fsk, clk}
  output logic [7:0] outputs   // {q[5:0], win, fb}
);

  // channel register reset value, 27.12 MHz, and the default deviation
  localparam logic [4:0]  N_INT     = 5'd27;
  localparam logic [19:0] FRAC      = 20'd125829;
  localparam logic [19:0] DEVIATION = 20'd10486;

  logic [3:0] p;
  logic       div;
  logic       fb;
  logic       win;

  mash #(
    .CANCEL_DELAY(CANCEL_DELAY)
  ) modulator (
    .fb        (fb),
    .rst_n     (inputs[4]),
    .n_int     (N_INT),
    .frac      (inputs[1] ? FRAC + DEVIATION : FRAC),
    .dither_en (inputs[3]),
    .cancel_en (inputs[2]),
    .p         (p),
    .q         (outputs[7:2])
  );

  clocking_behavioural #(
    .DIV_DELAY(DIV_DELAY)
  ) stand_in (
    .clk     (inputs[0]),
    .rst_n   (inputs[4]),
    .p       (p),
    .div     (div),
    .retimed (fb),
    .win     (win)
  );

  assign outputs[1] = win;
  assign outputs[0] = fb;

endmodule

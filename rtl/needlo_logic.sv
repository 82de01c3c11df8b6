module needlo_logic #(
  parameter int CANCEL_DELAY = 1,
  parameter int TRIM_K       = 2320
) (
  input  logic        ref_clk,
  input  logic        lo_dig,
  input  logic        fb,
  input  logic        rst_n,

  // host port, synchronous to ref_clk
  input  logic [2:0]  address,
  input  logic [24:0] write_data,
  input  logic        write,
  output logic [24:0] read_data,

  input  logic        data,

  // analog controls
  output logic        en,
  output logic        pump_en,
  output logic [1:0]  coarse,
  output logic [4:0]  band,
  output logic [5:0]  icp,
  output logic        frc_lo,
  output logic        frc_mid,
  output logic        frc_hi,
  output logic        pchg,

  // divider and cancellation DAC
  output logic [3:0]  p,
  output logic signed [5:0] q,

  output logic        locked
);

  // resets, asserted at once and released on each domain's own clock
  logic ref_rst_n, lo_rst_n, fb_rst_n, loop_closed, fb_run_n;

  reset_sync ref_reset (.clk(ref_clk), .rst_n_in(rst_n), .rst_n(ref_rst_n));
  reset_sync lo_reset (.clk(lo_dig), .rst_n_in(rst_n), .rst_n(lo_rst_n));

  // the feedback domain runs only while the loop is closed
  assign fb_run_n = rst_n & loop_closed;
  reset_sync fb_reset (.clk(fb), .rst_n_in(fb_run_n), .rst_n(fb_rst_n));

  // registers
  logic [24:0] channel;
  logic        mode, enable, start, hold_band, hold_pump, dither_en, cancel_en, mode_changed;
  logic [15:0] deviation;
  logic [19:0] if_offset;
  logic [6:0]  band_register, band_result;
  logic [5:0]  icp_result;
  logic        band_load, icp_load, lost, cal_done, cal_failed;

  registers register_block (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .address(address), .write_data(write_data), .write(write), .read_data(read_data),
    .channel(channel), .mode(mode), .deviation(deviation), .if_offset(if_offset),
    .enable(enable), .start(start), .hold_band(hold_band), .hold_pump(hold_pump),
    .dither_en(dither_en), .cancel_en(cancel_en), .mode_changed(mode_changed),
    .band_load(band_load), .band_result(band_result), .icp_load(icp_load), .icp_result(icp_result),
    .band(band_register), .icp(icp),
    .locked(locked), .lost(lost), .cal_done(cal_done), .cal_failed(cal_failed)
  );

  // start-up sequencer and calibration
  logic       measure, long_window, measured;
  logic [3:0] settle;
  logic [9:0] count;
  logic [6:0] vco_code;

  sequencer #(.TRIM_K(TRIM_K)) control (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .start(start), .hold_band(hold_band), .hold_pump(hold_pump),
    .channel(channel), .if_offset(if_offset), .band(band_register),
    .measure(measure), .settle(settle), .long_window(long_window),
    .measured(measured), .count(count),
    .analog_en(en), .pump_en(pump_en), .pchg(pchg),
    .frc_lo(frc_lo), .frc_mid(frc_mid), .frc_hi(frc_hi), .vco_code(vco_code),
    .loop_closed(loop_closed), .locked(locked), .lost(lost),
    .band_load(band_load), .band_result(band_result),
    .icp_load(icp_load), .icp_result(icp_result),
    .cal_done(cal_done), .cal_failed(cal_failed)
  );

  assign coarse = vco_code[6:5];
  assign band   = vco_code[4:0];

  lo_counter counter (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .lo_dig(lo_dig), .lo_rst_n(lo_rst_n),
    .start(measure), .settle(settle), .long_window(long_window),
    .done(measured), .count(count)
  );

  lock_detector detector (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb(fb), .fb_rst_n(fb_rst_n),
    .active(loop_closed), .mode_changed(mode_changed), .locked(locked), .lost(lost)
  );

  // frequency word: receive sits if_offset below the carrier, transmit FSK
  // moves it by the deviation either way
  logic        data_meta, data_ref;
  logic [24:0] word, shift;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      data_meta <= 1'b0;
      data_ref  <= 1'b0;
    end else begin
      data_meta <= data;
      data_ref  <= data_meta;
    end
  end

  always_comb begin
    if (!mode)
      shift = -{5'd0, if_offset};
    else if (data_ref)
      shift = {9'd0, deviation};
    else
      shift = -{9'd0, deviation};
    word = channel + shift;
  end

  // word into the fb domain, then the modulator
  logic [26:0] fb_word;
  logic        fb_loaded;

  word_handshake #(.WIDTH(27)) handshake (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb(fb), .fb_rst_n(fb_rst_n),
    .run(loop_closed), .word({cancel_en, dither_en, word}),
    .fb_word(fb_word), .fb_loaded(fb_loaded)
  );

  mash #(.CANCEL_DELAY(CANCEL_DELAY)) modulator (
    .fb(fb), .rst_n(fb_loaded),
    .n_int(fb_word[24:20]), .frac(fb_word[19:0]),
    .dither_en(fb_word[25]), .cancel_en(fb_word[26]),
    .p(p), .q(q)
  );

endmodule

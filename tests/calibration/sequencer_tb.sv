// the sequencer alone, each lo_dig count answered from a table keyed by
// {long_window, forcing level, vco_code}: level 0 is frc_mid, 1 frc_lo, 2 frc_hi
module sequencer_tb;

  localparam int ANSWER_CYCLES = 4;
  localparam int LIMIT_CYCLES = 20000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [24:0] channel;
  logic [19:0] if_offset;
  logic        measure, long_window, measured;
  logic [3:0]  settle;
  logic [9:0]  count;
  logic        analog_en, pump_en, pchg, frc_lo, frc_mid, frc_hi;
  logic [6:0]  vco_code, band_result;
  logic        loop_closed, band_load, icp_load, cal_done, cal_failed;
  logic [5:0]  icp_result;

  logic [9:0]  table_counts [0:1023];
  string       table_path;
  int          cycles = 0;
  int          pending = -1;
  logic [1:0]  level;

  sequencer dut (
    .clk(clk), .rst_n(rst_n),
    .enable(1'b1), .start(1'b0), .hold_band(1'b0), .hold_pump(1'b0),
    .channel(channel), .if_offset(if_offset), .band(7'd0),
    .measure(measure), .settle(settle), .long_window(long_window), .measured(measured), .count(count),
    .analog_en(analog_en), .pump_en(pump_en), .pchg(pchg),
    .frc_lo(frc_lo), .frc_mid(frc_mid), .frc_hi(frc_hi), .vco_code(vco_code),
    .loop_closed(loop_closed), .locked(1'b0), .lost(1'b0),
    .band_load(band_load), .band_result(band_result), .icp_load(icp_load), .icp_result(icp_result),
    .cal_done(cal_done), .cal_failed(cal_failed)
  );

  always #250 clk = ~clk;

  initial begin
    if (!$value$plusargs("table=%s", table_path) || !$value$plusargs("channel=%d", channel)
        || !$value$plusargs("if_offset=%d", if_offset)) begin
      $display("error: +table, +channel and +if_offset are needed");
      $finish;
    end
    $readmemh(table_path, table_counts);
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
  end

  // answer each request from the table, with the forcing level seen when the answer is given
  always @(posedge clk) begin
    measured <= 1'b0;
    cycles = cycles + 1;
    if (measure) begin
      pending = ANSWER_CYCLES;
    end else if (pending > 0) begin
      pending = pending - 1;
    end else if (pending == 0) begin
      pending = -1;
      level = frc_lo ? 2'd1 : frc_hi ? 2'd2 : 2'd0;
      if (frc_mid + frc_lo + frc_hi != 1)
        $display("error: %0d forcing outputs high at a count", frc_mid + frc_lo + frc_hi);
      count <= table_counts[{long_window, level, vco_code}];
      measured <= 1'b1;
      $display("trial %0d %0d %0d %0d", vco_code, level, long_window, table_counts[{long_window, level, vco_code}]);
    end

    if (band_load)
      $display("band %0d", band_result);
    if (icp_load)
      $display("icp %0d", icp_result);
    if (cal_done) begin
      $display("done");
      $finish;
    end
    if (cal_failed) begin
      $display("failed");
      $finish;
    end
    if (cycles > LIMIT_CYCLES) begin
      $display("error: no result within %0d cycles", LIMIT_CYCLES);
      $finish;
    end
  end

endmodule

`timescale 1ns / 1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        lo_dig = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n;
  logic        clocks_on = 1'b0;
  logic [2:0]  address = 3'd7;
  logic [24:0] write_data = '0;
  logic        write = 1'b0;
  logic        data = 1'b0;

  logic [24:0] read_data;
  logic        en, pump_en, frc_lo, frc_mid, frc_hi, pchg, locked;
  logic [1:0]  coarse;
  logic [4:0]  band;
  logic [5:0]  icp;
  logic [3:0]  p;
  logic signed [5:0] q;

  needlo_logic dut (
    .ref_clk(ref_clk), .lo_dig(lo_dig), .fb(fb), .rst_n(rst_n),
    .address(address), .write_data(write_data), .write(write), .read_data(read_data),
    .data(data),
    .en(en), .pump_en(pump_en), .coarse(coarse), .band(band), .icp(icp),
    .frc_lo(frc_lo), .frc_mid(frc_mid), .frc_hi(frc_hi), .pchg(pchg),
    .p(p), .q(q), .locked(locked)
  );

  always #250 ref_clk = !ref_clk;
  always #18.4 if (clocks_on) lo_dig = !lo_dig;
  always #250.3 if (clocks_on) fb = !fb;

  logic [66:0] outputs;
  assign outputs = {read_data, en, pump_en, coarse, band, icp, frc_lo, frc_mid, frc_hi, pchg, p, q, locked};

  logic [66:0] unknown;

  task automatic look();
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        unknown[i] = 1'b1;
  endtask

  task automatic one_case(input string name, input logic clocks);
    unknown   = '0;
    clocks_on = clocks;
    rst_n     = 1'bx;
    #1 rst_n = 1'b0;
    #1 look();
    repeat (4) @(posedge ref_clk);
    look();

    // every register address read back while the reset is released
    #100 rst_n = 1'b1;
    for (int a = 0; a < 8; a++) begin
      @(negedge ref_clk) address = 3'(a);
      #1 look();
    end
    address = 3'd7;
    repeat (20) @(posedge ref_clk);
    #1 look();
    $display("unknown outputs after reset (%s): %0d", name, $countones(unknown));
  endtask

  // one power-up a run, so that nothing is left over from an earlier case
  initial begin
    int clocks;
    if (!$value$plusargs("clocks=%d", clocks))
      $fatal(1, "the clocks plusarg is required");
    one_case(clocks ? "every clock running" : "lo_dig and fb still", clocks != 0);
    $finish;
  end

endmodule

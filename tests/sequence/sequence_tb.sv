`timescale 1ns / 1ps

module sequence_tb;

  logic        ref_clk = 1'b0, lo_dig = 1'b0, rst_n = 1'b0, write = 1'b0;
  logic [2:0]  address = 3'd7;
  logic [24:0] write_data = '0;
  logic [24:0] read_data;
  logic        en, pump_en, frc_lo, frc_mid, frc_hi, pchg, locked;
  logic [1:0]  coarse;
  logic [4:0]  band;
  logic [5:0]  icp;
  logic [3:0]  p;
  logic signed [5:0] q;

  needlo_logic dut (
    .ref_clk(ref_clk), .lo_dig(lo_dig), .fb(1'b0), .rst_n(rst_n),
    .address(address), .write_data(write_data), .write(write), .read_data(read_data),
    .data(1'b0), .en(en), .pump_en(pump_en), .coarse(coarse), .band(band), .icp(icp),
    .frc_lo(frc_lo), .frc_mid(frc_mid), .frc_hi(frc_hi), .pchg(pchg), .p(p), .q(q), .locked(locked)
  );

  // 2 MHz reference
  always #250 ref_clk = ~ref_clk;

  // lo_dig from a plant linear in the codes and the forced voltage
  real base_hz, coarse_hz, fine_hz, force_hz, lo_hz;
  initial begin
    if (!$value$plusargs("base=%f", base_hz) || !$value$plusargs("coarse=%f", coarse_hz)
        || !$value$plusargs("fine=%f", fine_hz) || !$value$plusargs("force=%f", force_hz)) begin
      $display("error plant plusargs missing");
      $finish;
    end
  end

  always begin
    lo_hz = base_hz + coarse * coarse_hz + band * fine_hz + (frc_hi ? force_hz : 0.0) - (frc_lo ? force_hz : 0.0);
    #(0.5e9 / lo_hz) lo_dig = ~lo_dig;
  end

  // host writes
  task automatic host_write(input logic [2:0] where, input logic [24:0] value);
    @(posedge ref_clk) #1;
    address = where;
    write_data = value;
    write = 1'b1;
    @(posedge ref_clk) #1;
    write = 1'b0;
    address = 3'd7;
  endtask

  // cycles counted from the edge that leaves OFF
  integer edge_number = -1, limit = 2000;
  string  last_state = "OFF";
  logic   last_measure = 1'b0, last_measured = 1'b0, last_gate = 1'b0, last_done = 1'b0, last_failed = 1'b0;
  logic   last_pump = 1'b0;
  logic [2:0] last_force = 3'b000;

  always @(posedge ref_clk) begin
    #1;
    if (edge_number < 0 && dut.control.state.name() != "OFF")
      edge_number = 0;
    if (edge_number >= 0) begin
      if (dut.control.state.name() != last_state)
        $display("state %0d %s", edge_number, dut.control.state.name());
      if (dut.control.measure && !last_measure)
        $display("request %0d", edge_number);
      if (dut.counter.gate != last_gate)
        $display("gate %0d %0d", edge_number, dut.counter.gate);
      if (dut.measured && !last_measured)
        $display("count %0d %0d %0d%0d%0d %0d %0d", edge_number, {coarse, band}, frc_lo, frc_mid, frc_hi,
                 dut.long_window, dut.count);
      if ({frc_lo, frc_mid, frc_hi} != last_force)
        $display("force %0d %0d%0d%0d", edge_number, frc_lo, frc_mid, frc_hi);
      if (pump_en && !last_pump)
        $display("pump %0d", edge_number);
      if (dut.cal_done && !last_done)
        $display("done %0d %0d %0d %0d", edge_number, {coarse, band}, dut.control.icp_result, icp);
      if (dut.cal_failed && !last_failed)
        $display("failed %0d", edge_number);
      last_state = dut.control.state.name();
      last_measure = dut.control.measure;
      last_measured = dut.measured;
      last_gate = dut.counter.gate;
      last_done = dut.cal_done;
      last_failed = dut.cal_failed;
      last_force = {frc_lo, frc_mid, frc_hi};
      last_pump = pump_en;
      if (dut.cal_done || dut.cal_failed || edge_number >= limit) begin
        if (edge_number >= limit)
          $display("timeout %0d", edge_number);
        $finish;
      end
      edge_number = edge_number + 1;
    end
  end

  integer channel, if_offset, held_band, held_icp, control;

  initial begin
    control = 32'h31;
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    if ($value$plusargs("channel=%d", channel))
      host_write(3'd0, channel);
    if ($value$plusargs("if_offset=%d", if_offset))
      host_write(3'd3, if_offset);
    if ($value$plusargs("hold_band=%d", held_band)) begin
      control = control | 32'h4;
      host_write(3'd4, 25'h4);
      host_write(3'd5, held_band);
    end
    if ($value$plusargs("hold_pump=%d", held_icp)) begin
      control = control | 32'h8;
      host_write(3'd4, control & 32'hC);
      host_write(3'd6, held_icp);
    end
    host_write(3'd4, control);
  end

endmodule

`timescale 1ps / 1ps

module logic_tb;

  localparam longint REF_HALF_PS = 250000;
  localparam longint FB_HIGH_PS  = 40000;

  logic        ref_base = 1'b0;
  logic        ref_run = 1'b1;
  logic        ref_clk;
  logic        lo_dig = 1'b0;
  logic        fb;
  logic        rst_n;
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

  // The plant keeps time on ref_base. The bench changes ref_run only while ref_base is low, so
  // a stopped reference leaves ref_clk low with no short pulse.
  always #(REF_HALF_PS) ref_base = !ref_base;

  assign ref_clk = ref_base & ref_run;

  // lo_dig: lo_count rising edges spread evenly over lo_span_ps from each
  // toggle of lo_arm; a burst always ends before the next toggle
  logic         lo_arm = 1'b0;
  logic [15:0]  lo_count = '0;
  logic [31:0]  lo_span_ps = '0;
  int unsigned  burst_edges;
  longint       spacing;

  always @(lo_arm) begin
    burst_edges = lo_count;
    if (burst_edges != 0) begin
      spacing = lo_span_ps / burst_edges;
      for (int i = 0; i < burst_edges; i++) begin
        #(i == 0 ? spacing / 4 : spacing / 2) lo_dig = 1'b1;
        #(spacing / 2) lo_dig = 1'b0;
      end
    end
  end

  // fb: four slots, each pulsing fb once at its absolute time, so that an
  // edge may fall after the next one has been scheduled
  logic [63:0] fb_at0 = '0, fb_at1 = '0, fb_at2 = '0, fb_at3 = '0;
  logic [3:0]  fb_arm = '0;
  logic [3:0]  fb_pulse = '0;

  task automatic pulse(input int slot, input longint at);
    if (at > $time)
      #(at - $time);
    fb_pulse[slot] = 1'b1;
    #(FB_HIGH_PS) fb_pulse[slot] = 1'b0;
  endtask

  always @(fb_arm[0]) pulse(0, fb_at0);
  always @(fb_arm[1]) pulse(1, fb_at1);
  always @(fb_arm[2]) pulse(2, fb_at2);
  always @(fb_arm[3]) pulse(3, fb_at3);

  assign fb = |fb_pulse;

  // the divider word that each fb edge left, newest in the low bits
  logic [31:0]  fb_edges = '0;
  logic [127:0] p_history = '0;

  always @(posedge fb) begin
    #1000;
    p_history = {p_history[123:0], p};
    fb_edges  = fb_edges + 1;
  end

endmodule

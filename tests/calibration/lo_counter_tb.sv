`timescale 1ps / 1ps

// one count of lo_dig over a gate of 16 or 64 reference periods
module lo_counter_tb;

  logic       ref_clk = 1'b0;
  logic       lo_dig = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       long_window;
  logic       done;
  logic [9:0] count;
  int         half_lo_ps, lo_delay_ps, long_arg;

  lo_counter dut (
    .ref_clk(ref_clk), .ref_rst_n(rst_n), .lo_dig(lo_dig), .lo_rst_n(rst_n),
    .start(start), .settle(4'd1), .long_window(long_window), .done(done), .count(count)
  );

  always #250000 ref_clk = ~ref_clk;

  initial begin
    if (!$value$plusargs("half_lo_ps=%d", half_lo_ps) || !$value$plusargs("lo_delay_ps=%d", lo_delay_ps)
        || !$value$plusargs("long=%d", long_arg)) begin
      $display("error: +half_lo_ps, +lo_delay_ps and +long are needed");
      $finish;
    end
    long_window = long_arg != 0;
    #(lo_delay_ps);
    forever #(half_lo_ps) lo_dig = ~lo_dig;
  end

  initial begin
    repeat (3) @(posedge ref_clk);
    rst_n <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b0;
    repeat (100) begin
      @(posedge ref_clk);
      if (done) begin
        $display("count %0d", count);
        $finish;
      end
    end
    $display("error: no count");
    $finish;
  end

endmodule

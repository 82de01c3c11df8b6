module lock_detector (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,

  input  logic active,
  input  logic mode_changed,
  output logic locked,
  output logic lost
);

  localparam int MASK_CYCLES = 200;

  // Gray-coded feedback count. It wraps by design: only its change over one
  // 64-cycle window is used, and fb never runs 16 times faster than ref.
  logic [9:0] fb_count, fb_gray;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 10'd1;
      fb_gray  <= (fb_count + 10'd1) ^ ((fb_count + 10'd1) >> 1);
    end
  end

  // The count is latched on the falling edge of ref, 250 ns from the locked
  // edges, so the modulator's movement of fb can't change it.
  logic [9:0] gray_fall, gray_ref, sample;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      gray_fall <= '0;
    else
      gray_fall <= fb_gray;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      gray_ref <= '0;
    else
      gray_ref <= gray_fall;
  end

  always_comb
    for (int i = 0; i < 10; i++)
      sample[i] = ^(gray_ref >> i);

  // window and mask timers
  logic [5:0] window;
  logic [7:0] mask;
  logic       window_end;

  assign window_end = window == 6'd63;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window <= '0;
      mask   <= '0;
    end else begin
      window <= active ? window + 6'd1 : 6'd0;
      if (mode_changed)
        mask <= 8'(MASK_CYCLES);
      else if (mask != '0)
        mask <= mask - 8'd1;
    end
  end

  // The difference between feedback and reference counts is carried from
  // window to window, so a steady frequency error adds up instead of hiding
  // below one count a window.
  logic [9:0]        previous;
  logic              primed;
  logic [2:0]        steady;
  logic signed [3:0] drift;
  logic signed [10:0] step;
  logic signed [11:0] drift_next;

  assign step = $signed({1'b0, sample - previous}) - 11'sd64;
  assign drift_next = 12'(drift) + 12'(step);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      previous <= '0;
      primed   <= 1'b0;
      steady   <= '0;
      drift    <= '0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!active) begin
        primed <= 1'b0;
        steady <= '0;
        drift  <= '0;
        locked <= 1'b0;
      end else if (window_end) begin
        previous <= sample;
        primed   <= 1'b1;
        if (!primed) begin
          steady <= '0;
        end else if (!locked) begin
          // lock after four windows in a row without change
          steady <= step == '0 ? (steady == 3'd4 ? steady : steady + 3'd1) : 3'd0;
          if (step == '0 && steady == 3'd3) begin
            locked <= 1'b1;
            drift  <= '0;
          end
        end else if (mask != '0) begin
          drift <= '0;
        end else if (drift_next >= 12'sd2 || drift_next <= -12'sd2) begin
          locked <= 1'b0;
          lost   <= 1'b1;
          steady <= '0;
          drift  <= '0;
        end else begin
          drift <= 4'(drift_next);
        end
      end
    end
  end

endmodule

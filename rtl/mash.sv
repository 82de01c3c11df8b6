module mash #(
  parameter int CANCEL_DELAY = 0
) (
  input  logic              fb,
  input  logic              rst_n,
  input  logic [4:0]        n_int,
  input  logic [19:0]       frac,
  input  logic              dither_en,
  input  logic              cancel_en,
  output logic [3:0]        p,
  output logic signed [5:0] q
);

  // PRBS23 (x^23 + x^18 + 1), shifted left, dither taken from bit 0
  localparam logic [22:0] LFSR_SEED = 23'h5A3C96;
  localparam logic [3:0]  P_RESET   = 4'd11;

  logic [22:0] lfsr;
  logic        dither;

  // accumulators and carry history
  logic [19:0] acc1, acc2, acc3;
  logic        c2_d, c3_d, c3_dd;

  // phase error (20 fraction bits) and requantizer residue (16 bits)
  logic signed [23:0] phase_error;
  logic [15:0]        residue;

  logic [20:0] x, sum1, sum2, sum3;
  logic        c1, c2, c3;
  logic signed [3:0]  y;
  logic signed [6:0]  ratio;
  logic [3:0]         p_next;
  logic signed [23:0] phase_error_next;
  logic signed [23:0] requant;
  logic signed [7:0]  q_whole;
  logic signed [5:0]  q_next;
  logic signed [5:0]  q_delayed;

  assign dither = dither_en & lfsr[0];
  assign x = {1'b0, frac} + {20'b0, dither};

  // three first-order stages, each fed with the previous stage's new residue
  assign sum1 = {1'b0, acc1} + x;
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};
  assign c1 = sum1[20];
  assign c2 = sum2[20];
  assign c3 = sum3[20];

  // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, in -3..4
  assign y = {3'b0, c1} + {3'b0, c2} - {3'b0, c2_d}
           + {3'b0, c3} - {2'b0, c3_d, 1'b0} + {3'b0, c3_dd};

  // divider word, held at the ends of the 16..31 range
  assign ratio = {2'b0, n_int} + {{3{y[3]}}, y};
  assign p_next = (ratio < 7'sd16) ? 4'd0
                : (ratio > 7'sd31) ? 4'd15
                : ratio[3:0];

  // e = sum(y - x / 2^20). The dithered input is subtracted rather than frac
  // alone, which keeps e within +-2 periods and leaves the dither's half-LSB
  // mean to the loop.
  assign phase_error_next = phase_error + {y, 20'b0} - {3'b0, x};

  // first-order requantizer of 16 e to the 6-bit DAC word
  assign requant = phase_error_next + {8'b0, residue};
  assign q_whole = requant[23:16];
  assign q_next = (q_whole > 8'sd31)  ? 6'sd31
                : (q_whole < -8'sd32) ? -6'sd32
                : q_whole[5:0];

  // q after edge k carries y_k, plus CANCEL_DELAY whole fb cycles
  generate
    if (CANCEL_DELAY == 0) begin : no_delay
      assign q_delayed = q_next;
    end else begin : delay_line
      logic signed [5:0] stage [CANCEL_DELAY];
      always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
          for (int i = 0; i < CANCEL_DELAY; i++)
            stage[i] <= '0;
        end else begin
          stage[0] <= q_next;
          for (int i = 1; i < CANCEL_DELAY; i++)
            stage[i] <= stage[i - 1];
        end
      end
      assign q_delayed = stage[CANCEL_DELAY - 1];
    end
  endgenerate

  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      lfsr        <= LFSR_SEED;
      acc1        <= '0;
      acc2        <= '0;
      acc3        <= '0;
      c2_d        <= 1'b0;
      c3_d        <= 1'b0;
      c3_dd       <= 1'b0;
      phase_error <= '0;
      residue     <= '0;
      p           <= P_RESET;
      q           <= '0;
    end else begin
      lfsr        <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      acc1        <= sum1[19:0];
      acc2        <= sum2[19:0];
      acc3        <= sum3[19:0];
      c2_d        <= c2;
      c3_d        <= c3;
      c3_dd       <= c3_d;
      phase_error <= phase_error_next;
      residue     <= requant[15:0];
      p           <= p_next;
      q           <= cancel_en ? q_delayed : 6'sd0;
    end
  end

endmodule

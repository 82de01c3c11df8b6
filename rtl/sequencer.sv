module sequencer #(
  parameter int TRIM_K = 2320
) (
  input  logic        clk,
  input  logic        rst_n,

  // settings
  input  logic        enable,
  input  logic        start,
  input  logic        hold_band,
  input  logic        hold_pump,
  input  logic [24:0] channel,
  input  logic [19:0] if_offset,
  input  logic [6:0]  band,

  // lo_dig count
  output logic        measure,
  output logic [3:0]  settle,
  output logic        long_window,
  input  logic        measured,
  input  logic [9:0]  count,

  // analog controls
  output logic        analog_en,
  output logic        pump_en,
  output logic        pchg,
  output logic        frc_lo,
  output logic        frc_mid,
  output logic        frc_hi,
  output logic [6:0]  vco_code,

  // loop and results
  output logic        loop_closed,
  input  logic        locked,
  input  logic        lost,
  output logic        band_load,
  output logic [6:0]  band_result,
  output logic        icp_load,
  output logic [5:0]  icp_result,
  output logic        cal_done,
  output logic        cal_failed
);

  localparam logic [3:0] SETTLE_BAND  = 4'd1;
  localparam logic [3:0] SETTLE_FORCE = 4'd7;
  localparam logic [4:0] BIAS_CYCLES  = 5'd20;

  // The zero node of the filter charges only through R2, which takes up to
  // 63 us, so the loop never closes before 70 us of precharge.
  localparam logic [7:0] PRECHARGE_CYCLES = 8'd140;

  // Lock time-out of eight detector windows (512 cycles) from closing. The detector needs five
  // windows to lock (one to prime, four without change), which leaves three windows at slow, and
  // with about 190 us of calibration ahead of it the time-out falls past the 400 us lock time.
  localparam logic [8:0] LOCK_TIMEOUT = 9'd511;

  typedef enum logic [3:0] {
    OFF, BIAS, SEARCH, NEIGHBOUR, PICK, EDGE, TRIM, TRIM_LOW, TRIM_HIGH, DIVIDE, CLOSED, FAILED
  } state_t;

  typedef enum logic [1:0] {MID, LOW, HIGH, NONE} force_t;

  state_t     state;
  force_t     force_level;
  logic [4:0] timer;
  logic [6:0] code, low_code;
  logic [2:0] bit_index;
  logic [9:0] low_count, high_count;
  logic       low_known, neighbour_high;
  logic [7:0] precharged;
  logic [8:0] lock_timer;
  logic       retried, lock_expired;

  assign lock_expired = loop_closed && !locked && lock_timer == LOCK_TIMEOUT;

  // target: 16 reference periods of the LO halfway between TX and RX, in
  // sixteenths of a count
  logic [27:0] target_full;
  logic [13:0] target, count16, low16, high16;
  logic [13:0] low_distance, high_distance;
  logic        at_or_below;

  assign target_full   = {channel, 3'b000} - {6'd0, if_offset, 2'b00};
  assign target        = {2'b00, target_full[27:16]};
  assign count16       = {count, 4'b0000};
  assign low16         = {low_count, 4'b0000};
  assign high16        = {high_count, 4'b0000};
  assign at_or_below   = count16 <= target;
  assign low_distance  = low16 > target ? low16 - target : target - low16;
  assign high_distance = high16 > target ? high16 - target : target - high16;

  // pump code K / (count_high - count_low), rounded as (2K + d) / 2d
  logic signed [10:0] delta;
  logic [13:0] dividend, quotient;
  logic [11:0] divisor;
  logic [11:0] remainder;
  logic [12:0] partial;
  logic [3:0]  steps;

  assign delta   = $signed({1'b0, count}) - $signed({1'b0, low_count});
  assign partial = {remainder, dividend[13]};

  // The analog controls are registered from the next state, so they change together on the
  // clock edge that changes the state, with no decode glitch between forcing levels.
  always_ff @(posedge clk or negedge rst_n) begin : step
    state_t next_state;
    force_t next_force;
    logic   next_done, next_closed, next_pchg;

    next_state  = OFF;
    next_force  = NONE;
    next_done   = 1'b0;
    next_closed = 1'b0;
    next_pchg   = 1'b0;

    if (!rst_n) begin
      state          <= OFF;
      force_level    <= NONE;
      timer          <= '0;
      precharged     <= '0;
      code           <= 7'h50;
      low_code       <= '0;
      bit_index      <= '0;
      low_count      <= '0;
      high_count     <= '0;
      low_known      <= 1'b0;
      neighbour_high <= 1'b0;
      measure        <= 1'b0;
      settle         <= '0;
      long_window    <= 1'b0;
      band_load      <= 1'b0;
      band_result    <= 7'h50;
      icp_load       <= 1'b0;
      icp_result     <= 6'd32;
      cal_done       <= 1'b0;
      cal_failed     <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      remainder      <= '0;
      quotient       <= '0;
      steps          <= '0;
      lock_timer     <= '0;
      retried        <= 1'b0;
      analog_en      <= 1'b0;
      pump_en        <= 1'b0;
      loop_closed    <= 1'b0;
      pchg           <= 1'b0;
      frc_lo         <= 1'b0;
      frc_mid        <= 1'b0;
      frc_hi         <= 1'b0;
    end else begin
      next_state = state;
      next_force = force_level;
      next_done  = cal_done;
      measure    <= 1'b0;
      band_load  <= 1'b0;
      icp_load   <= 1'b0;

      if (loop_closed && !locked && lock_timer != LOCK_TIMEOUT)
        lock_timer <= lock_timer + 9'd1;
      else if (!loop_closed || locked)
        lock_timer <= '0;

      if (!enable || start || locked)
        retried <= 1'b0;

      if (!enable) begin
        next_state = OFF;
        next_force = NONE;
        next_done  = 1'b0;
        cal_failed <= 1'b0;
      end else if (!start && state == CLOSED && lock_expired && retried) begin
        next_state = FAILED;
        next_force = NONE;
        next_done  = 1'b0;
        cal_failed <= 1'b1;
      end else if (start || state == OFF || (state == CLOSED && (lost || lock_expired))) begin
        // bias start and precharge, also the way back after loss of lock and the one retry
        // after the lock time-out
        next_state = BIAS;
        next_force = MID;
        next_done  = 1'b0;
        timer      <= BIAS_CYCLES - 5'd1;
        precharged <= '0;
        cal_failed <= 1'b0;
        if (!start && state == CLOSED && lock_expired)
          retried <= 1'b1;
      end else begin
        if (pchg && precharged != '1)
          precharged <= precharged + 8'd1;

        case (state)
          BIAS:
            if (timer != '0) begin
              timer <= timer - 5'd1;
            end else if (hold_band) begin
              next_state = TRIM;
            end else begin
              // coarse bits at the middle fine band, then the fine bits
              next_state  = SEARCH;
              code        <= 7'b10_10000;
              bit_index   <= 3'd6;
              low_known   <= 1'b0;
              measure     <= 1'b1;
              settle      <= SETTLE_BAND;
              long_window <= 1'b0;
            end

          SEARCH:
            if (measured) begin
              if (bit_index <= 3'd4) begin
                if (at_or_below) begin
                  low_count <= count;
                  low_known <= 1'b1;
                end else begin
                  high_count <= count;
                end
              end

              if (bit_index != 3'd0) begin
                if (!at_or_below)
                  code[bit_index] <= 1'b0;
                if (bit_index != 3'd5)
                  code[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
                measure   <= 1'b1;
              end else if (at_or_below) begin
                low_code <= code;
                if (code[4:0] == 5'd31) begin
                  next_state = PICK;
                end else begin
                  next_state     = NEIGHBOUR;
                  neighbour_high <= 1'b1;
                  code           <= code + 7'd1;
                  measure        <= 1'b1;
                end
              end else begin
                low_code <= {code[6:1], 1'b0};
                if (low_known) begin
                  next_state = PICK;
                end else begin
                  // every fine trial was fast: count band 0 as well
                  next_state     = NEIGHBOUR;
                  neighbour_high <= 1'b0;
                  code           <= {code[6:1], 1'b0};
                  measure        <= 1'b1;
                end
              end
            end

          NEIGHBOUR:
            if (measured) begin
              if (neighbour_high)
                high_count <= count;
              else
                low_count <= count;
              next_state = PICK;
            end

          PICK: begin
            // keep the nearer of the two bands around the target
            if (low_code[4:0] != 5'd31 && high_distance < low_distance)
              code <= low_code + 7'd1;
            else
              code <= low_code;
            next_state = EDGE;
          end

          EDGE:
            if (force_level == MID) begin
              band_load   <= 1'b1;
              band_result <= code;
              if (code[4:0] == 5'd0 || code[4:0] == 5'd31) begin
                // an edge band is counted again at its extreme voltage
                if (code[4:0] == 5'd0)
                  next_force = LOW;
                else
                  next_force = HIGH;
                measure     <= 1'b1;
                settle      <= SETTLE_FORCE;
              end else begin
                next_state = TRIM;
              end
            end else if (measured) begin
              if (force_level == LOW ? !at_or_below : count16 < target)
                next_state = FAILED;
              else
                next_state = TRIM;
            end

          TRIM:
            if (hold_pump) begin
              next_state = CLOSED;
            end else begin
              next_state  = TRIM_LOW;
              next_force  = LOW;
              measure     <= 1'b1;
              settle      <= SETTLE_FORCE;
              long_window <= 1'b1;
            end

          TRIM_LOW:
            if (measured) begin
              low_count  <= count;
              next_state = TRIM_HIGH;
              next_force = HIGH;
              measure    <= 1'b1;
            end

          TRIM_HIGH:
            if (measured) begin
              if (delta <= 11'sd0) begin
                next_state = FAILED;
              end else begin
                next_state = DIVIDE;
                dividend   <= 14'(2 * TRIM_K) + {4'd0, delta[9:0]};
                divisor    <= {1'b0, delta[9:0], 1'b0};
                remainder  <= '0;
                quotient   <= '0;
                steps      <= 4'd13;
              end
            end

          DIVIDE: begin
            dividend <= {dividend[12:0], 1'b0};
            if (partial >= {1'b0, divisor}) begin
              remainder <= 12'(partial - {1'b0, divisor});
              quotient  <= {quotient[12:0], 1'b1};
            end else begin
              remainder <= partial[11:0];
              quotient  <= {quotient[12:0], 1'b0};
            end
            if (steps != '0) begin
              steps <= steps - 4'd1;
            end else begin
              next_state = CLOSED;
            end
          end

          CLOSED:
            if (!cal_done && !cal_failed && precharged >= PRECHARGE_CYCLES) begin
              if (!hold_pump && (quotient < 14'd8 || quotient > 14'd63)) begin
                next_state = FAILED;
                cal_failed <= 1'b1;
              end else begin
                next_done  = 1'b1;
                icp_load   <= !hold_pump;
                icp_result <= quotient[5:0];
                next_force = NONE;
              end
            end

          FAILED: begin
            cal_failed <= 1'b1;
            next_force = NONE;
          end

          default: next_state = OFF;
        endcase
      end

      state       <= next_state;
      force_level <= next_force;
      cal_done    <= next_done;

      // the analog blocks are switched off once calibration has failed
      next_closed = next_state == CLOSED && next_done;
      next_pchg   = next_state != OFF && next_state != FAILED && !next_closed;
      analog_en   <= next_state != OFF && next_state != FAILED;
      loop_closed <= next_closed;
      pump_en     <= next_closed;
      pchg        <= next_pchg;
      frc_mid     <= next_pchg && next_force == MID;
      frc_lo      <= next_pchg && next_force == LOW;
      frc_hi      <= next_pchg && next_force == HIGH;
    end
  end

  assign vco_code = hold_band ? band : code;

endmodule

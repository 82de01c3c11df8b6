module lo_counter (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       lo_dig,
  input  logic       lo_rst_n,

  input  logic       start,
  input  logic [3:0] settle,
  input  logic       long_window,
  output logic       done,
  output logic [9:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLE, GATE, DRAIN} phase_t;

  // The busy flag falls three lo_dig edges and two ref edges after the gate closes, which takes
  // three cycles at any band. An LO that stops inside the gate never lets it fall, so DRAIN gives
  // up after 16 cycles (any LO above 0.4 MHz drains in that time), answers zero and clears the
  // lo_dig side, so that a count after lo_dig resumes starts from zero.
  localparam logic [6:0] DRAIN_CYCLES = 7'd16;

  phase_t     phase;
  logic [6:0] timer;
  logic       gate;
  logic       busy_meta, busy_ref, seen_busy;
  logic       lo_clear;

  // lo_dig domain
  logic       gate_meta, gate_lo, running, lo_clear_n;
  logic [9:0] lo_count;

  // gate timing on ref
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase     <= IDLE;
      timer     <= '0;
      gate      <= 1'b0;
      seen_busy <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
      lo_clear  <= 1'b0;
    end else begin
      done     <= 1'b0;
      lo_clear <= 1'b0;
      if (start) begin
        // a new request drops any gate still open
        phase <= SETTLE;
        timer <= {3'd0, settle};
        gate  <= 1'b0;
      end else case (phase)
        IDLE: ;
        SETTLE:
          if (timer == '0) begin
            phase     <= GATE;
            gate      <= 1'b1;
            seen_busy <= 1'b0;
            timer     <= long_window ? 7'd63 : 7'd15;
          end else begin
            timer <= timer - 7'd1;
          end
        GATE: begin
          if (busy_ref)
            seen_busy <= 1'b1;
          if (timer == '0) begin
            phase <= DRAIN;
            gate  <= 1'b0;
            timer <= DRAIN_CYCLES - 7'd1;
          end else begin
            timer <= timer - 7'd1;
          end
        end
        DRAIN:
          // lo_count is stable once the synchronised busy flag has fallen.
          // A gate that lo_dig never saw reads as zero.
          if (!busy_ref) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= seen_busy ? lo_count : '0;
          end else if (timer == '0) begin
            phase    <= IDLE;
            done     <= 1'b1;
            count    <= '0;
            lo_clear <= 1'b1;
          end else begin
            seen_busy <= 1'b1;
            timer     <= timer - 7'd1;
          end
        default: phase <= IDLE;
      endcase
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      busy_meta <= 1'b0;
      busy_ref  <= 1'b0;
    end else begin
      busy_meta <= running;
      busy_ref  <= busy_meta;
    end
  end

  // The clear is a register and the gate is low while it lasts, so each lo_dig flop is held at
  // the value it would load anyway and its release needs no synchroniser.
  assign lo_clear_n = lo_rst_n && !lo_clear;

  // saturating edge counter on lo_dig
  always_ff @(posedge lo_dig or negedge lo_clear_n) begin
    if (!lo_clear_n) begin
      gate_meta <= 1'b0;
      gate_lo   <= 1'b0;
      running   <= 1'b0;
      lo_count  <= '0;
    end else begin
      gate_meta <= gate;
      gate_lo   <= gate_meta;
      running   <= gate_lo;
      if (gate_lo && !running)
        lo_count <= 10'd1;
      else if (gate_lo && lo_count != '1)
        lo_count <= lo_count + 10'd1;
    end
  end

endmodule

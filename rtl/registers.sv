module registers (
  input  logic        clk,
  input  logic        rst_n,

  // host port
  input  logic [2:0]  address,
  input  logic [24:0] write_data,
  input  logic        write,
  output logic [24:0] read_data,

  // settings
  output logic [24:0] channel,
  output logic        mode,
  output logic [15:0] deviation,
  output logic [19:0] if_offset,
  output logic        enable,
  output logic        start,
  output logic        hold_band,
  output logic        hold_pump,
  output logic        dither_en,
  output logic        cancel_en,
  output logic        mode_changed,

  // calibration results and status
  input  logic        band_load,
  input  logic [6:0]  band_result,
  input  logic        icp_load,
  input  logic [5:0]  icp_result,
  output logic [6:0]  band,
  output logic [5:0]  icp,
  input  logic        locked,
  input  logic        lost,
  input  logic        cal_done,
  input  logic        cal_failed
);

  localparam logic [2:0] CHANNEL   = 3'd0;
  localparam logic [2:0] MODE      = 3'd1;
  localparam logic [2:0] DEVIATION = 3'd2;
  localparam logic [2:0] IF_OFFSET = 3'd3;
  localparam logic [2:0] CONTROL   = 3'd4;
  localparam logic [2:0] BAND      = 3'd5;
  localparam logic [2:0] ICP       = 3'd6;
  localparam logic [2:0] STATUS    = 3'd7;

  logic       lost_sticky;
  logic [3:0] status;

  assign status = {cal_failed, cal_done, lost_sticky, locked};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      channel      <= {5'd27, 20'd125829};
      mode         <= 1'b0;
      deviation    <= 16'd10486;
      if_offset    <= 20'd477102;
      enable       <= 1'b0;
      start        <= 1'b0;
      hold_band    <= 1'b0;
      hold_pump    <= 1'b0;
      dither_en    <= 1'b0;
      cancel_en    <= 1'b0;
      band         <= 7'h50;
      icp          <= 6'd32;
      lost_sticky  <= 1'b0;
      mode_changed <= 1'b0;
    end else begin
      start        <= 1'b0;
      mode_changed <= 1'b0;

      // calibration results, unless held
      if (band_load && !hold_band)
        band <= band_result;
      if (icp_load && !hold_pump)
        icp <= icp_result;

      // lost lock stays set until written with a one or until disabled
      if (lost)
        lost_sticky <= 1'b1;
      else if (!enable || (write && address == STATUS && write_data[1]))
        lost_sticky <= 1'b0;

      if (write) begin
        case (address)
          CHANNEL:   channel <= write_data;
          MODE: begin
            mode         <= write_data[0];
            mode_changed <= write_data[0] != mode;
          end
          DEVIATION: deviation <= write_data[15:0];
          IF_OFFSET: if_offset <= write_data[19:0];
          CONTROL: begin
            enable    <= write_data[0];
            start     <= write_data[1];
            hold_band <= write_data[2];
            hold_pump <= write_data[3];
            dither_en <= write_data[4];
            cancel_en <= write_data[5];
          end
          BAND: if (hold_band) band <= write_data[6:0];
          ICP:  if (hold_pump) icp <= write_data[5:0];
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (address)
      CHANNEL:   read_data = channel;
      MODE:      read_data = {24'd0, mode};
      DEVIATION: read_data = {9'd0, deviation};
      IF_OFFSET: read_data = {5'd0, if_offset};
      CONTROL:   read_data = {19'd0, cancel_en, dither_en, hold_pump, hold_band, 1'b0, enable};
      BAND:      read_data = {18'd0, band};
      ICP:       read_data = {19'd0, icp};
      default:   read_data = {21'd0, status};
    endcase
  end

endmodule

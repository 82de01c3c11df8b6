`timescale 1ps / 1ps

// behavioural stand-in for mmd, and for the retiming flop and window generator of pfd
module clocking_behavioural #(
  parameter int DIV_DELAY = 950,
  parameter int DIV_HIGH  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] p,
  output logic       div,
  output logic       retimed,
  output logic       win
);

  logic [4:0] edges;
  logic [4:0] length;
  logic       second, third;

  // divider, 16 + p clock periods; the cells take their word on the fourth edge after out rises
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges  <= '0;
      length <= 5'd31;
      div    <= 1'b0;
    end else begin
      if (edges + 5'd1 == length) begin
        edges <= '0;
        div   <= #(DIV_DELAY) 1'b1;
      end else begin
        edges <= edges + 5'd1;
      end
      if (edges + 5'd1 == 5'd4)
        length <= 5'd16 + {1'b0, p};
      if (edges + 5'd1 == DIV_HIGH[4:0])
        div <= #(DIV_DELAY) 1'b0;
    end
  end

  // retiming flop, and a window of two clock periods from the edge after retimed rises
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      retimed <= 1'b0;
      second  <= 1'b0;
      third   <= 1'b0;
      win     <= 1'b0;
    end else begin
      retimed <= div;
      second  <= retimed;
      third   <= second;
      win     <= retimed & ~third;
    end
  end

endmodule

module word_handshake #(
  parameter int WIDTH = 27
) (
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             fb,
  input  logic             fb_rst_n,

  input  logic             run,
  input  logic [WIDTH-1:0] word,
  output logic [WIDTH-1:0] fb_word,
  output logic             fb_loaded
);

  logic [WIDTH-1:0] held;
  logic             request, sent;
  logic             ack, ack_meta, ack_ref;
  logic             request_meta, request_fb;

  // ref side: held stays put from a toggle of request until ack follows it
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      held    <= '0;
      request <= 1'b0;
      sent    <= 1'b0;
    end else if (!run) begin
      held    <= word;
      request <= 1'b0;
      sent    <= 1'b0;
    end else if (request == ack_ref && (!sent || held != word)) begin
      held    <= word;
      request <= !request;
      sent    <= 1'b1;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ack_meta <= 1'b0;
      ack_ref  <= 1'b0;
    end else begin
      ack_meta <= ack;
      ack_ref  <= ack_meta;
    end
  end

  // fb side
  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      request_meta <= 1'b0;
      request_fb   <= 1'b0;
      ack          <= 1'b0;
      fb_word      <= '0;
      fb_loaded    <= 1'b0;
    end else begin
      request_meta <= request;
      request_fb   <= request_meta;
      if (request_fb != ack) begin
        fb_word   <= held;
        ack       <= request_fb;
        fb_loaded <= 1'b1;
      end
    end
  end

endmodule

// Request and acknowledge data synchroniser
`timescale 1ns / 1ps

// Two-phase handshake. The source holds its data register from the request
// toggle until the acknowledge returns, so the destination may capture the
// whole word at once after synchronising only the request.
module shrike_handshake #(
  parameter int unsigned      Width      = 1,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             src_clk_i,
  input  logic             src_rst_ni,
  input  logic             src_send_i,
  input  logic [Width-1:0] src_data_i,
  output logic             src_busy_o,

  input  logic             dst_clk_i,
  input  logic             dst_rst_ni,
  output logic             dst_valid_o,
  output logic [Width-1:0] dst_data_o
);

  logic             src_req_q;
  logic [Width-1:0] src_data_q;
  logic             src_ack;
  logic             dst_req;
  logic             dst_req_q;
  logic             dst_valid_q;
  logic [Width-1:0] dst_data_q;

  // Launch a word
  always_ff @(posedge src_clk_i or negedge src_rst_ni) begin
    if (!src_rst_ni) begin
      src_req_q  <= 1'b0;
      src_data_q <= ResetValue;
    end else if (src_send_i && !src_busy_o) begin
      src_req_q  <= ~src_req_q;
      src_data_q <= src_data_i;
    end
  end

  shrike_sync2 u_req_sync (
    .clk_i  (dst_clk_i),
    .rst_ni (dst_rst_ni),
    .d_i    (src_req_q),
    .q_o    (dst_req)
  );

  // Capture the word on a new request
  always_ff @(posedge dst_clk_i or negedge dst_rst_ni) begin
    if (!dst_rst_ni) begin
      dst_req_q   <= 1'b0;
      dst_valid_q <= 1'b0;
      dst_data_q  <= ResetValue;
    end else begin
      dst_req_q   <= dst_req;
      dst_valid_q <= dst_req != dst_req_q;
      if (dst_req != dst_req_q) begin
        dst_data_q <= src_data_q;
      end
    end
  end

  shrike_sync2 u_ack_sync (
    .clk_i  (src_clk_i),
    .rst_ni (src_rst_ni),
    .d_i    (dst_req_q),
    .q_o    (src_ack)
  );

  assign src_busy_o  = src_req_q != src_ack;
  assign dst_valid_o = dst_valid_q;
  assign dst_data_o  = dst_data_q;

endmodule

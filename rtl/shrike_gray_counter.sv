// Gray-coded edge counter
`timescale 1ns / 1ps

module shrike_gray_counter #(
  parameter int unsigned Width = 7
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] binary_q;
  logic [Width-1:0] binary_next;
  logic [Width-1:0] gray_q;

  assign binary_next = binary_q + 1'b1;

  // Register the Gray code so that only one output bit moves per edge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_next;
      gray_q   <= binary_next ^ (binary_next >> 1);
    end
  end

  assign gray_o = gray_q;

endmodule

// Gray to binary decoder
`timescale 1ns / 1ps

module shrike_gray_decode #(
  parameter int unsigned Width = 7
) (
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] binary_o
);

  for (genvar i = 0; i < Width; i++) begin : g_bit
    assign binary_o[i] = ^gray_i[Width-1:i];
  end

endmodule

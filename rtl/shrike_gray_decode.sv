// Gray to binary decoder
`timescale 1ns / 1ps

module shrike_gray_decode #(
  parameter int unsigned Width = 7
) (
  input  logic [Width-1:0] gray_i,
  output logic [Width-1:0] binary_o
);

  assign binary_o[Width-1] = gray_i[Width-1];

  for (genvar i = Width - 2; i >= 0; i--) begin : g_bit
    assign binary_o[i] = binary_o[i+1] ^ gray_i[i];
  end

endmodule

// Pump code from N and band
`timescale 1ns / 1ps

module shrike_pump_code (
  input  logic [5:0] icp_base_i,
  input  logic [7:0] icp_scale_i,
  input  logic [5:0] band_offset_i,
  input  logic [4:0] n_i,
  input  logic [4:0] band_i,
  output logic [5:0] code_o
);

  logic [6:0]  speed;
  logic [19:0] product;
  logic [10:0] sum;
  logic        unused_fraction;

  // Ring speed estimate N (band_offset + band), scaled by icp_scale / 1024
  assign speed   = {1'b0, band_offset_i} + {2'b00, band_i};
  assign product = icp_scale_i * n_i * speed;
  assign unused_fraction = ^product[9:0];
  assign sum     = {5'd0, icp_base_i} + {1'b0, product[19:10]};

  // Clamp to 1 to 63
  assign code_o = (sum == '0)    ? 6'd1  :
                  (sum > 11'd63) ? 6'd63 : sum[5:0];

endmodule

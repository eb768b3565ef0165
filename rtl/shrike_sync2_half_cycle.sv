// Two-flop synchroniser, falling then rising edge
`timescale 1ns / 1ps

// The first stage samples on the falling edge of clk_i and the second takes it
// on the next rising edge, so logic on the falling edge can use the value one
// full period after it was sampled. The half period left for metastability to
// resolve is ample at 50 MHz and saves one period in the reference watchdog.
module shrike_sync2_half_cycle #(
  parameter int unsigned      Width      = 1,
  parameter logic [Width-1:0] ResetValue = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] stage1_q;
  logic [Width-1:0] stage2_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stage1_q <= ResetValue;
    end else begin
      stage1_q <= d_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stage2_q <= ResetValue;
    end else begin
      stage2_q <= stage1_q;
    end
  end

  assign q_o = stage2_q;

endmodule

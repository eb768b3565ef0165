// Holdover timer
`timescale 1ns / 1ps

// After 1024 fb_clk cycles of a lost reference the preset switch is closed,
// so vctrl cannot leak away however long the loss lasts.
module shrike_holdover (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic lost_i,
  output logic preset_o
);

  logic [10:0] count_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
    end else if (!lost_i) begin
      count_q <= '0;
    end else if (!count_q[10]) begin
      count_q <= count_q + 1'b1;
    end
  end

  assign preset_o = count_q[10];

endmodule

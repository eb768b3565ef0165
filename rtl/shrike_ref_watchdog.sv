// Reference watchdog
`timescale 1ns / 1ps

module shrike_ref_watchdog (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [2:0] ref_gray_i,
  input  logic       arm_i,
  input  logic       ack_i,
  output logic       park_o,
  output logic       lost_o
);

  logic [2:0] ref_gray;
  logic [2:0] last_q;
  logic       arm;
  logic       ack;
  logic       empty;
  logic       miss_q;
  logic       lost_q;

  // Sample the reference count on the falling edge
  shrike_sync2_half_cycle #(.Width(3)) u_ref_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ref_gray_i),
    .q_o    (ref_gray)
  );

  shrike_sync2 u_arm_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (arm_i),
    .q_o    (arm)
  );

  shrike_sync2 u_ack_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ack_i),
    .q_o    (ack)
  );

  assign empty = ref_gray == last_q;

  // Park on the first empty sample, flag on the second. Detection goes on while the flag is
  // acknowledged, so a reference that stops again within the acknowledge is flagged at once,
  // and the flag clears only on an acknowledge with the reference running.
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q <= '0;
      miss_q <= 1'b0;
      lost_q <= 1'b0;
    end else begin
      last_q <= ref_gray;
      miss_q <= arm && empty;
      lost_q <= arm && ((miss_q && empty) || (lost_q && !ack));
    end
  end

  assign park_o = miss_q;
  assign lost_o = lost_q;

endmodule

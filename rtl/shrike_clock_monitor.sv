// Clock activity check on the host clock
`timescale 1ns / 1ps

// A Gray count of another clock's edges is read through two flops. While enable_i is set, a
// count that has not moved for Cycles clock cycles raises stalled_o, and clear_o follows one
// cycle later, so that a gate still clocked has closed on gate_en before its flops are
// cleared. The flag holds until ack_i is seen with the count moving again, so a flag raised
// while the other domain has no clock waits for that domain to acknowledge it.
module shrike_clock_monitor #(
  parameter int unsigned Width  = 3,
  parameter int unsigned Cycles = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] gray_i,
  input  logic             enable_i,
  input  logic             ack_i,
  output logic             stalled_o,
  output logic             clear_o
);

  localparam int unsigned IdleWidth = $clog2(Cycles + 1);
  localparam logic [IdleWidth-1:0] IdleLimit = IdleWidth'(Cycles);

  logic [Width-1:0]     gray;
  logic [Width-1:0]     last_q;
  logic [IdleWidth-1:0] idle_q;
  logic                 stalled_q;
  logic                 clear_q;
  logic                 moved;
  logic                 idle;

  shrike_sync2 #(.Width(Width)) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (gray_i),
    .q_o    (gray)
  );

  assign moved = gray != last_q;
  assign idle  = idle_q == IdleLimit;

  // Count cycles without a new edge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q    <= '0;
      idle_q    <= '0;
      stalled_q <= 1'b0;
      clear_q   <= 1'b0;
    end else begin
      last_q <= gray;
      if (!enable_i || moved) begin
        idle_q <= '0;
      end else if (!idle) begin
        idle_q <= idle_q + 1'b1;
      end
      stalled_q <= enable_i && (idle || (stalled_q && !(ack_i && moved)));
      clear_q   <= stalled_q && enable_i;
    end
  end

  assign stalled_o = stalled_q;
  assign clear_o   = clear_q;

endmodule

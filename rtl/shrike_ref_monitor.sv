// Reference activity check on the host clock
`timescale 1ns / 1ps

// The reference's Gray count is sampled on the falling edge of clk_i and compared with the
// sample taken two periods earlier. Two periods of a clock below 95 MHz always span a rising
// edge of the 50 MHz reference, so an unchanged count means the reference has stopped, in any
// state and at any fb_clk rate. At 50 MHz lost_o rises 2 to 3 reference periods after the first
// missing edge. The flag holds until ack_i is seen with the count moving again, and detection
// goes on while it is acknowledged.
module shrike_ref_monitor #(
  parameter int unsigned Width = 3
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] gray_i,
  input  logic             enable_i,
  input  logic             ack_i,
  output logic             lost_o
);

  logic [Width-1:0] gray;
  logic [Width-1:0] last_q;
  logic [Width-1:0] older_q;
  logic [1:0]       filled_q;
  logic             filled;
  logic             moved;
  logic             still;
  logic             lost_q;

  // Sample on the falling edge, resolved by the rising one
  shrike_sync2_half_cycle #(.Width(Width)) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (gray_i),
    .q_o    (gray)
  );

  assign filled = filled_q == 2'd3;
  assign moved  = gray != last_q;
  assign still  = gray == older_q;

  // Compare only once three samples have followed the reset, since the history starts at the
  // reset value and not at a sample
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q   <= '0;
      older_q  <= '0;
      filled_q <= '0;
      lost_q   <= 1'b0;
    end else begin
      last_q  <= gray;
      older_q <= last_q;
      if (!filled) begin
        filled_q <= filled_q + 1'b1;
      end
      lost_q <= enable_i && ((filled && still) || (lost_q && !(ack_i && moved)));
    end
  end

  assign lost_o = lost_q;

endmodule

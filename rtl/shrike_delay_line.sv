// Delay line of kit delay cells
`timescale 1ns / 1ps

// Each sg13g2_dlygate4sd3_1 gives about 0.35 to 0.4 ns at the typical corner,
// so 50 stages delay both edges by about 20 ns with no clock.
module shrike_delay_line #(
  parameter int unsigned Stages = 50
) (
  input  logic in_i,
  output logic out_o
);

  logic [Stages:0] tap;

  assign tap[0] = in_i;

  for (genvar i = 0; i < Stages; i++) begin : g_stage
    sg13g2_dlygate4sd3_1 u_cell (
      .A (tap[i]),
      .X (tap[i+1])
    );
  end

  assign out_o = tap[Stages];

endmodule

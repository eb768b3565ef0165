// Delay line of kit delay cells
`timescale 1ns / 1ps

// The chain must reach the flow as it is written: mark every u_cell dont_touch, so that
// repair_timing neither removes nor resizes it. rst_ni through the chain is not a timed path,
// because every domain releases the delayed reset through its own shrike_reset_sync, so set
// it false (set_false_path) rather than let the flow fix it as a 20 to 50 ns path.
//
// OpenROAD reads the dont_touch attribute as a number and stops at "true", so it is "1".
module shrike_delay_line #(
  parameter int unsigned Stages = 84
) (
  input  logic in_i,
  output logic out_o
);

  logic [Stages:0] tap;

  assign tap[0] = in_i;

  for (genvar i = 0; i < Stages; i++) begin : g_stage
    (* keep, dont_touch = "1" *)
    sg13g2_dlygate4sd3_1 u_cell (
      .A (tap[i]),
      .X (tap[i+1])
    );
  end

  assign out_o = tap[Stages];

endmodule

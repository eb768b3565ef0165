// Delay cell model for simulation
`timescale 1ns / 1ps

// One delayed assignment per edge gives a transport delay that Verilator
// with --timing and Icarus both schedule.
module sg13g2_dlygate4sd3_1 (
  output logic X,
  input  logic A
);

  always @(posedge A) X <= #0.4 1'b1;
  always @(negedge A) X <= #0.4 1'b0;

endmodule

// Delayed reset
`timescale 1ns / 1ps

// The delayed reset rst_late_no asserts a chain's delay after rst_ni falls, with no clock, and
// quiet_o is low from the moment rst_ni falls until rst_late_no has released again. A pulse on
// rst_ni that ends before the delayed reset has asserted is held at the chain's input until it
// has, so a reset of any width runs the whole sequence.
//
// The chain sets how long the output gate has to close before the analog controls move. The
// gate needs about three output periods, 5 ns at 600 MHz, for its two-flop synchroniser and
// latch. In the kit's fast library (sg13g2_stdcell_fast_1p32V_m40C.lib) sg13g2_dlygate4sd3_1
// takes 0.240 ns rising and 0.244 ns falling at its smallest slew and load, so 84 cells give
// 20.5 ns, four times the closing time. The slow library (1.08 V, 125 C) gives 0.599 ns a cell
// falling, or 50.3 ns.
module shrike_reset_delay #(
  parameter int unsigned Stages = 84
) (
  input  logic rst_ni,
  output logic rst_late_no,
  output logic quiet_o
);

  logic arrived;
  logic request_n;

  // Remember that the delayed reset has asserted since rst_ni fell. A latch with a clear answers
  // a pulse of any width, where a flop clocked by the chain would miss a release that comes
  // after the chain's output is already low.
  //
  // The latch is not dont_touch. OpenROAD's resizer stops with an error when it buffers the
  // chain's output and one of its loads may not be moved, and the kit has no other cell with
  // this latch's footprint, so the flow can neither resize nor remove it.
  (* keep *)
  sg13g2_dllrq_1 u_arrived (
    .D       (1'b1),
    .GATE_N  (rst_late_no),
    .RESET_B (rst_ni),
    .Q       (arrived)
  );

  assign request_n = rst_ni && arrived;

  shrike_delay_line #(.Stages(Stages)) u_chain (
    .in_i  (request_n),
    .out_o (rst_late_no)
  );

  // request_n can only rise while rst_late_no is low, so the two lows overlap
  assign quiet_o = request_n && rst_late_no;

endmodule

// Delay cell model for simulation
`timescale 1ns / 1ps

// Delays from A to X in the kit's timing libraries. The fast figure is the smallest entry of
// sg13g2_stdcell_fast_1p32V_m40C.lib (slew 0.0186 ns, 1 fF), a lower bound. The typical and
// slow figures are a cell driving the next one in the chain through 0.5 and 1 fF of wire
// (sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_slow_1p08V_125C.lib). Run with
// +dlygate=fast or +dlygate=slow to take another corner than typical.
//
// One delayed assignment per edge gives a transport delay that Verilator with --timing and
// Icarus both schedule.
module sg13g2_dlygate4sd3_1 (
  output logic X,
  input  logic A
);

  localparam realtime FastRise    = 0.240;
  localparam realtime FastFall    = 0.244;
  localparam realtime TypicalRise = 0.355;
  localparam realtime TypicalFall = 0.371;
  localparam realtime SlowRise    = 0.567;
  localparam realtime SlowFall    = 0.599;

  realtime rise_delay = TypicalRise;
  realtime fall_delay = TypicalFall;

  // Pick the corner
  initial begin
    string corner;
    if ($value$plusargs("dlygate=%s", corner)) begin
      if (corner == "fast") begin
        rise_delay = FastRise;
        fall_delay = FastFall;
      end else if (corner == "slow") begin
        rise_delay = SlowRise;
        fall_delay = SlowFall;
      end else if (corner != "typical") begin
        $fatal(1, "sg13g2_dlygate4sd3_1: +dlygate=%s is not fast, typical or slow", corner);
      end
    end
  end

  // The delays are set at time 0 and are never zero
  /* verilator lint_off ZERODLY */
  always @(posedge A) X <= #(rise_delay) 1'b1;
  always @(negedge A) X <= #(fall_delay) 1'b0;
  /* verilator lint_on ZERODLY */

endmodule

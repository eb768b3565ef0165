// SHRIKE logic types
`timescale 1ns / 1ps

package shrike_pkg;

  // ICP register reset, fitted over five corners (tables/fit_pump_code.py)
  localparam logic [5:0] IcpBaseReset    = 6'd11;
  localparam logic [7:0] IcpScaleReset   = 8'd14;
  localparam logic [5:0] BandOffsetReset = 6'd17;

  typedef enum logic [3:0] {
    StOff,
    StWake,
    StSettle,
    StCount,
    StRetry,
    StDispatch,
    StApply,
    StAcquire,
    StLocked,
    StClose,
    StPark,
    StLost
  } state_e;

  typedef enum logic [1:0] {
    ResumeSearch,
    ResumeRetry,
    ResumeRelock,
    ResumeClose
  } resume_e;

endpackage

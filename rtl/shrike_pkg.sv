// SHRIKE logic types
`timescale 1ns / 1ps

package shrike_pkg;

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

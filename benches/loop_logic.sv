// Logic wrapper for the loop bench
`timescale 1ns / 1ps

// The bench compiles this with rtl/sim.f and sets the parameters with
// iverilog -P loop_logic.NAME=value. The logic is reset at power-up, then its
// registers are preset at T_RELEASE_NS to the start state of the run, as .ic
// presets the analog nodes. T_RELEASE_NS must lie away from a clock edge and
// after the delayed reset has asserted and released. A power-up pulse shorter
// than the chain is held until the chain has passed it, so this takes twice
// the chain's delay, 61 ns with the typical delay cells, which the preset
// checks. A positive T_CHAIN_CELL_NS runs every cell of the chain at that
// delay instead.
module loop_logic
  import shrike_pkg::*;
#(
  parameter real         T_COUNTER_NS = 100.0,
  parameter real         T_RELEASE_NS = 200.0,
  parameter real         T_CHAIN_CELL_NS = 0.0,
  parameter int unsigned START        = 0,
  parameter int unsigned BAND         = 16,
  parameter int unsigned ICP_CODE     = 14,
  parameter int unsigned N            = 16
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       pclk,
  output logic [4:0] band,
  output logic [5:0] icp,
  output logic       hold,
  output logic       preset,
  output logic       gate_en,
  output logic       gate_clr,
  output logic       bias_en,
  output logic       reg_en,
  output logic [4:0] n,
  output logic       cnt_rstb,
  output logic       ref_lost,
  output logic       locked
);

  localparam logic [4:0] Band    = BAND[4:0];
  localparam logic [5:0] IcpCode = ICP_CODE[5:0];
  localparam logic [4:0] Divider = N[4:0];
  localparam logic       Locked  = START == 1;
  localparam int unsigned ChainStages = 84;

  logic        rst_n;
  logic        reset_arrived;
  logic        counter_run;
  logic        released;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  logic [4:0]  logic_band;
  logic [5:0]  logic_icp;
  logic        logic_hold;
  logic        logic_preset;
  logic        logic_gate_en;
  logic        logic_gate_clr;
  logic        logic_bias_en;
  logic        logic_reg_en;
  logic [4:0]  logic_n;
  logic        logic_cnt_rstb;
  logic        logic_ref_lost;
  logic        logic_locked;

  shrike_logic u_logic (
    .ref_clk_i  (ref_clk),
    .fb_clk_i   (fb_clk),
    .pclk_i     (pclk),
    .rst_ni     (rst_n),
    .psel_i     (1'b0),
    .penable_i  (1'b0),
    .pwrite_i   (1'b0),
    .paddr_i    (5'd0),
    .pwdata_i   (32'd0),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .pslverr_o  (pslverr),
    .band_o     (logic_band),
    .icp_o      (logic_icp),
    .hold_o     (logic_hold),
    .preset_o   (logic_preset),
    .gate_en_o  (logic_gate_en),
    .gate_clr_o (logic_gate_clr),
    .bias_en_o  (logic_bias_en),
    .reg_en_o   (logic_reg_en),
    .n_o        (logic_n),
    .cnt_rstb_o (logic_cnt_rstb),
    .ref_lost_o (logic_ref_lost),
    .locked_o   (logic_locked)
  );

  // Power-up reset pulse
  initial begin
    rst_n = 1'b0;
    #5 rst_n = 1'b1;
  end

  // Shorten the reset chain
  // The chain only sets when the power-up reset ends, and every pin stays
  // parked until the release, so the bench may run it on short cells and
  // start the loop some 50 ns earlier. Each register still passes through its
  // own reset.
  for (genvar stage = 0; stage < ChainStages; stage++) begin : g_chain
    initial begin
      if (T_CHAIN_CELL_NS > 0.0) begin
        u_logic.u_reset_delay.u_chain.g_stage[stage].u_cell.rise_delay = T_CHAIN_CELL_NS;
        u_logic.u_reset_delay.u_chain.g_stage[stage].u_cell.fall_delay = T_CHAIN_CELL_NS;
      end
    end
  end

  initial begin
    if (u_logic.u_reset_delay.Stages != ChainStages) begin
      $fatal(1, "loop_logic: the reset chain has %0d cells, the wrapper shortens %0d",
             u_logic.u_reset_delay.Stages, ChainStages);
    end
  end

  initial reset_arrived = 1'b0;
  always @(negedge u_logic.rst_late_n) reset_arrived = 1'b1;

  initial begin
    counter_run = 1'b0;
    #(T_COUNTER_NS) counter_run = 1'b1;
  end

  // Preset the logic to the start state
  initial begin
    released = 1'b0;
    #(T_RELEASE_NS);
    if (!reset_arrived || u_logic.reset_quiet !== 1'b1) begin
      $fatal(1, "loop_logic: T_RELEASE_NS = %0.3f is inside the power-up reset", T_RELEASE_NS);
    end
    $display("loop_logic: preset at %0.3f ns, START = %0d, BAND = %0d, ICP_CODE = %0d, N = %0d",
             $realtime, START, BAND, ICP_CODE, N);

    // Release every reset synchroniser
    u_logic.u_ref_reset_sync.stage1_q  = 1'b1;
    u_logic.u_ref_reset_sync.stage2_q  = 1'b1;
    u_logic.u_fb_reset_sync.stage1_q   = 1'b1;
    u_logic.u_fb_reset_sync.stage2_q   = 1'b1;
    u_logic.u_pclk_reset_sync.stage1_q = 1'b1;
    u_logic.u_pclk_reset_sync.stage2_q = 1'b1;

    // Registers as the host would have written them
    // ICP is set to base ICP_CODE and scale 0, so that any recomputation of
    // the pump code during the run gives ICP_CODE again.
    u_logic.u_apb_regs.enable_q        = 1'b1;
    u_logic.u_apb_regs.gate_request_q  = 1'b1;
    u_logic.u_apb_regs.band_override_q = 1'b0;
    u_logic.u_apb_regs.lock_window_q   = 2'd2;
    u_logic.u_apb_regs.n_q             = Divider;
    u_logic.u_apb_regs.icp_base_q      = IcpCode;
    u_logic.u_apb_regs.icp_scale_q     = 8'd0;
    u_logic.u_apb_regs.band_in_use_q   = Band;

    u_logic.u_sequencer.enable_q        = 1'b1;
    u_logic.u_sequencer.gate_request_q  = 1'b1;
    u_logic.u_sequencer.band_override_q = 1'b0;
    u_logic.u_sequencer.lock_window_q   = 2'd2;
    u_logic.u_sequencer.n_q             = Divider;
    u_logic.u_sequencer.n_sent_q        = Divider;
    u_logic.u_sequencer.icp_base_q      = IcpCode;
    u_logic.u_sequencer.icp_scale_q     = 8'd0;
    u_logic.u_sequencer.band_cfg_q      = Band;
    u_logic.u_n_handshake.dst_data_q    = Divider;

    // Band search done, pump code set, preset and pump released
    u_logic.u_sequencer.band_q          = Band;
    u_logic.u_sequencer.best_band_q     = Band;
    u_logic.u_sequencer.band_sent_q     = Band;
    u_logic.u_sequencer.icp_q           = IcpCode;
    u_logic.u_sequencer.hold_q          = 1'b0;
    u_logic.u_sequencer.preset_q        = 1'b0;
    u_logic.u_sequencer.analog_en_q     = 1'b1;
    u_logic.u_sequencer.gate_clr_q      = 1'b0;
    u_logic.u_sequencer.relock_q        = 1'b0;
    u_logic.u_sequencer.relock_next_q   = 1'b0;
    u_logic.u_sequencer.change_full_q   = 1'b0;
    u_logic.u_sequencer.change_icp_q    = 1'b0;
    u_logic.u_sequencer.ack_q           = 1'b0;
    u_logic.u_sequencer.arm_q           = 1'b1;

    // Lock detector counting 16-cycle windows from now. The fb_clk counter
    // leaves reset here, so its first edge falls on the window's first
    // reference edge, which reads it as not yet counted, and two sync stages
    // follow. The base therefore sits three counts back, or the first window
    // reads 13 edges and trips the monitor after lock (a fb_clk edge ahead of
    // the reference reads 17, which the monitor takes).
    u_logic.u_sequencer.base_q          = u_logic.fb_count - 7'd3;
    u_logic.u_sequencer.window_timer_q  = 7'd0;
    u_logic.u_sequencer.window_last_q   = 7'd15;
    u_logic.u_sequencer.good_q          = 2'd0;
    u_logic.u_sequencer.sum_q           = 2'd0;
    if (Locked) begin
      u_logic.u_sequencer.state_q         = StLocked;
      u_logic.u_sequencer.locked_q        = 1'b1;
      u_logic.u_sequencer.gate_en_q       = 1'b1;
      u_logic.u_sequencer.acquire_timer_q = 11'd2000;
    end else begin
      u_logic.u_sequencer.state_q         = StAcquire;
      u_logic.u_sequencer.locked_q        = 1'b0;
      u_logic.u_sequencer.gate_en_q       = 1'b0;
      u_logic.u_sequencer.acquire_timer_q = 11'd0;
    end

    // Watchdog armed, its last sample one reference edge behind
    u_logic.u_watchdog.u_arm_sync.stage1_q = 1'b1;
    u_logic.u_watchdog.u_arm_sync.stage2_q = 1'b1;
    u_logic.u_watchdog.u_ack_sync.stage1_q = 1'b0;
    u_logic.u_watchdog.u_ack_sync.stage2_q = 1'b0;
    u_logic.u_watchdog.u_ref_sync.stage1_q = u_logic.ref_gray;
    u_logic.u_watchdog.u_ref_sync.stage2_q = u_logic.ref_gray;
    u_logic.u_watchdog.last_q              = previous_gray(u_logic.ref_gray);
    u_logic.u_watchdog.miss_q              = 1'b0;
    u_logic.u_watchdog.lost_q              = 1'b0;

    released = 1'b1;
  end

  function automatic logic [2:0] previous_gray(input logic [2:0] gray);
    logic [2:0] binary;
    binary[2] = gray[2];
    binary[1] = binary[2] ^ gray[1];
    binary[0] = binary[1] ^ gray[0];
    binary    = binary - 3'd1;
    return binary ^ (binary >> 1);
  endfunction

  // Parked start-up state until the release
  assign band     = released ? logic_band     : Band;
  assign icp      = released ? logic_icp      : IcpCode;
  assign hold     = released ? logic_hold     : 1'b1;
  assign preset   = released ? logic_preset   : !Locked;
  assign gate_en  = released ? logic_gate_en  : 1'b0;
  assign gate_clr = released ? logic_gate_clr : 1'b0;
  assign bias_en  = released ? logic_bias_en  : 1'b1;
  assign reg_en   = released ? logic_reg_en   : 1'b1;
  assign n        = released ? logic_n        : Divider;
  assign cnt_rstb = counter_run && (released ? logic_cnt_rstb : 1'b1);
  assign ref_lost = released ? logic_ref_lost : 1'b0;
  assign locked   = released ? logic_locked   : 1'b0;

endmodule

// SHRIKE control logic
`timescale 1ns / 1ps

module shrike_logic (
  input  logic        ref_clk_i,
  input  logic        fb_clk_i,
  input  logic        pclk_i,
  input  logic        rst_ni,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [4:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  output logic [4:0]  band_o,
  output logic [5:0]  icp_o,
  output logic        hold_o,
  output logic        preset_o,
  output logic        gate_en_o,
  output logic        gate_clr_o,
  output logic        bias_en_o,
  output logic        reg_en_o,
  output logic [4:0]  n_o,
  output logic        cnt_rstb_o,
  output logic        ref_lost_o,
  output logic        locked_o
);

  localparam int unsigned CfgWidth    = 38;
  localparam int unsigned StatusWidth = 7;
  localparam logic [CfgWidth-1:0] CfgReset = {
    3'b000, 1'b0, 1'b0, 1'b0, 2'd0, 5'd16, shrike_pkg::IcpBaseReset, shrike_pkg::IcpScaleReset,
    shrike_pkg::BandOffsetReset, 5'd16
  };

  logic rst_late_n;
  logic reset_quiet;
  logic rst_ref_n;
  logic rst_fb_n;
  logic rst_pclk_n;

  logic                cfg_send;
  logic                cfg_busy;
  logic [CfgWidth-1:0] cfg_src;
  logic                cfg_valid;
  logic [CfgWidth-1:0] cfg;

  logic                   status_send;
  logic                   status_busy;
  logic [StatusWidth-1:0] status_src;
  logic                   status_valid;
  logic [StatusWidth-1:0] status;

  logic       n_send;
  logic       n_busy;
  logic [4:0] n_ref;
  logic       unused_n_valid;

  logic [6:0] fb_gray;
  logic [6:0] fb_gray_ref;
  logic [6:0] fb_count;
  logic [2:0] ref_gray;
  logic       watchdog_arm;
  logic       watchdog_ack;
  logic       watchdog_park;
  logic       watchdog_lost;
  logic       holdover_preset;
  logic       ref_lost_ref;

  logic       seq_hold;
  logic       seq_preset;
  logic       seq_gate_en;
  logic       seq_gate_clr;
  logic       seq_analog_en;
  logic       seq_locked;
  logic       locked_pclk;
  logic       ref_lost_pclk;
  logic       enable_pclk;
  logic       ack_pclk;
  logic       ref_stalled;
  logic       fb_stalled;
  logic       fb_stall_clear;
  logic [1:0] stalled_ref;
  logic       lost_ref;

  // Delayed reset
  // The analog controls must not move until the gate has closed, so the reset
  // reaches every register a chain's delay after rst_ni falls, with no clock.
  shrike_reset_delay u_reset_delay (
    .rst_ni      (rst_ni),
    .rst_late_no (rst_late_n),
    .quiet_o     (reset_quiet)
  );

  shrike_reset_sync u_ref_reset_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_late_n),
    .rst_no (rst_ref_n)
  );

  shrike_reset_sync u_fb_reset_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (rst_late_n),
    .rst_no (rst_fb_n)
  );

  shrike_reset_sync u_pclk_reset_sync (
    .clk_i  (pclk_i),
    .rst_ni (rst_late_n),
    .rst_no (rst_pclk_n)
  );

  // Register block
  shrike_apb_regs u_apb_regs (
    .clk_i               (pclk_i),
    .rst_ni              (rst_pclk_n),
    .psel_i              (psel_i),
    .penable_i           (penable_i),
    .pwrite_i            (pwrite_i),
    .paddr_i             (paddr_i),
    .pwdata_i            (pwdata_i),
    .prdata_o            (prdata_o),
    .pready_o            (pready_o),
    .pslverr_o           (pslverr_o),
    .cfg_send_o          (cfg_send),
    .cfg_busy_i          (cfg_busy),
    .cfg_write_div_o     (cfg_src[37]),
    .cfg_write_icp_o     (cfg_src[36]),
    .cfg_write_band_o    (cfg_src[35]),
    .cfg_enable_o        (enable_pclk),
    .cfg_gate_request_o  (cfg_src[33]),
    .cfg_band_override_o (cfg_src[32]),
    .cfg_lock_window_o   (cfg_src[31:30]),
    .cfg_n_o             (cfg_src[29:25]),
    .cfg_icp_base_o      (cfg_src[24:19]),
    .cfg_icp_scale_o     (cfg_src[18:11]),
    .cfg_band_offset_o   (cfg_src[10:5]),
    .cfg_band_o          (cfg_src[4:0]),
    .status_valid_i      (status_valid),
    .status_band_i       (status[6:2]),
    .status_freq_error_i (status[1]),
    .status_cal_failed_i (status[0]),
    .locked_i            (locked_pclk && !ref_lost_pclk && !ref_stalled && !fb_stalled),
    .ref_lost_i          (ref_lost_pclk || ref_stalled)
  );

  assign cfg_src[34] = enable_pclk;

  // Crossings between pclk and ref_clk
  shrike_handshake #(
    .Width      (CfgWidth),
    .ResetValue (CfgReset)
  ) u_cfg_handshake (
    .src_clk_i   (pclk_i),
    .src_rst_ni  (rst_pclk_n),
    .src_send_i  (cfg_send),
    .src_data_i  (cfg_src),
    .src_busy_o  (cfg_busy),
    .dst_clk_i   (ref_clk_i),
    .dst_rst_ni  (rst_ref_n),
    .dst_valid_o (cfg_valid),
    .dst_data_o  (cfg)
  );

  shrike_handshake #(
    .Width      (StatusWidth),
    .ResetValue ({5'd16, 2'b00})
  ) u_status_handshake (
    .src_clk_i   (ref_clk_i),
    .src_rst_ni  (rst_ref_n),
    .src_send_i  (status_send),
    .src_data_i  (status_src),
    .src_busy_o  (status_busy),
    .dst_clk_i   (pclk_i),
    .dst_rst_ni  (rst_pclk_n),
    .dst_valid_o (status_valid),
    .dst_data_o  (status)
  );

  shrike_sync2 #(.Width(2)) u_status_sync (
    .clk_i  (pclk_i),
    .rst_ni (rst_pclk_n),
    .d_i    ({seq_locked, watchdog_lost}),
    .q_o    ({locked_pclk, ref_lost_pclk})
  );

  // Count fb_clk edges and read the count on ref_clk
  shrike_gray_counter #(.Width(7)) u_fb_counter (
    .clk_i  (fb_clk_i),
    .rst_ni (rst_fb_n),
    .gray_o (fb_gray)
  );

  shrike_sync2 #(.Width(7)) u_fb_count_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    (fb_gray),
    .q_o    (fb_gray_ref)
  );

  shrike_gray_decode #(.Width(7)) u_fb_count_decode (
    .gray_i   (fb_gray_ref),
    .binary_o (fb_count)
  );

  // Reference watchdog and holdover on fb_clk
  shrike_gray_counter #(.Width(3)) u_ref_counter (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .gray_o (ref_gray)
  );

  shrike_ref_watchdog u_watchdog (
    .clk_i      (fb_clk_i),
    .rst_ni     (rst_fb_n),
    .ref_gray_i (ref_gray),
    .arm_i      (watchdog_arm),
    .ack_i      (watchdog_ack),
    .park_o     (watchdog_park),
    .lost_o     (watchdog_lost)
  );

  shrike_holdover u_holdover (
    .clk_i    (fb_clk_i),
    .rst_ni   (rst_fb_n),
    .lost_i   (watchdog_lost),
    .preset_o (holdover_preset)
  );

  shrike_sync2 u_ref_lost_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    (watchdog_lost),
    .q_o    (ref_lost_ref)
  );

  // Both clocks watched from the host clock, which runs when neither does. The reference
  // check flags a loss in every state within 4 reference periods, whatever the rate of fb_clk.
  shrike_ref_monitor #(.Width(3)) u_ref_monitor (
    .clk_i    (pclk_i),
    .rst_ni   (rst_pclk_n),
    .gray_i   (ref_gray),
    .enable_i (enable_pclk),
    .ack_i    (ack_pclk),
    .lost_o   (ref_stalled)
  );

  shrike_clock_monitor #(.Width(7)) u_fb_monitor (
    .clk_i     (pclk_i),
    .rst_ni    (rst_pclk_n),
    .gray_i    (fb_gray),
    .enable_i  (enable_pclk),
    .ack_i     (ack_pclk),
    .stalled_o (fb_stalled),
    .clear_o   (fb_stall_clear)
  );

  shrike_sync2 u_ack_sync (
    .clk_i  (pclk_i),
    .rst_ni (rst_pclk_n),
    .d_i    (watchdog_ack),
    .q_o    (ack_pclk)
  );

  shrike_sync2 #(.Width(2)) u_stalled_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .d_i    ({ref_stalled, fb_stalled}),
    .q_o    (stalled_ref)
  );

  assign lost_ref = ref_lost_ref || (|stalled_ref);

  // N into the fb_clk domain, loaded just after a rising edge
  shrike_handshake #(
    .Width      (5),
    .ResetValue (5'd16)
  ) u_n_handshake (
    .src_clk_i   (ref_clk_i),
    .src_rst_ni  (rst_ref_n),
    .src_send_i  (n_send),
    .src_data_i  (n_ref),
    .src_busy_o  (n_busy),
    .dst_clk_i   (fb_clk_i),
    .dst_rst_ni  (rst_fb_n),
    .dst_valid_o (unused_n_valid),
    .dst_data_o  (n_o)
  );

  // Sequencer
  shrike_sequencer u_sequencer (
    .clk_i               (ref_clk_i),
    .rst_ni              (rst_ref_n),
    .cfg_valid_i         (cfg_valid),
    .cfg_write_div_i     (cfg[37]),
    .cfg_write_icp_i     (cfg[36]),
    .cfg_write_band_i    (cfg[35]),
    .cfg_enable_i        (cfg[34]),
    .cfg_gate_request_i  (cfg[33]),
    .cfg_band_override_i (cfg[32]),
    .cfg_lock_window_i   (cfg[31:30]),
    .cfg_n_i             (cfg[29:25]),
    .cfg_icp_base_i      (cfg[24:19]),
    .cfg_icp_scale_i     (cfg[18:11]),
    .cfg_band_offset_i   (cfg[10:5]),
    .cfg_band_i          (cfg[4:0]),
    .fb_count_i          (fb_count),
    .ref_lost_i          (lost_ref),
    .watchdog_arm_o      (watchdog_arm),
    .watchdog_ack_o      (watchdog_ack),
    .status_send_o       (status_send),
    .status_busy_i       (status_busy),
    .status_band_o       (status_src[6:2]),
    .status_freq_error_o (status_src[1]),
    .status_cal_failed_o (status_src[0]),
    .n_send_o            (n_send),
    .n_busy_i            (n_busy),
    .n_o                 (n_ref),
    .band_o              (band_o),
    .icp_o               (icp_o),
    .hold_o              (seq_hold),
    .preset_o            (seq_preset),
    .gate_en_o           (seq_gate_en),
    .gate_clr_o          (seq_gate_clr),
    .analog_en_o         (seq_analog_en),
    .locked_o            (seq_locked)
  );

  // Outputs
  // A reset and the clock flags close the gate directly, because neither the
  // delayed reset nor a sequencer without a reference clock can act in time.
  // gate_clr clears the gate's latch with no clock, so it follows only the
  // delayed reset, the sequencer and a stopped fb_clk, each well after gate_en
  // has fallen. A stopped ring has no phase left to cut.
  assign gate_en_o  = reset_quiet && seq_gate_en && !watchdog_lost && !ref_stalled && !fb_stalled;
  assign gate_clr_o = !rst_late_n || seq_gate_clr || fb_stall_clear;
  assign hold_o     = seq_hold || watchdog_park || watchdog_lost || ref_stalled || fb_stalled;
  assign preset_o   = seq_preset || holdover_preset;
  assign bias_en_o  = seq_analog_en;
  assign reg_en_o   = seq_analog_en;
  assign cnt_rstb_o = seq_analog_en;
  assign ref_lost_o = watchdog_lost || ref_stalled;
  assign locked_o   = seq_locked && !watchdog_lost && !ref_stalled && !fb_stalled;

endmodule

// Start-up sequencer, band search and lock monitor
`timescale 1ns / 1ps

module shrike_sequencer
  import shrike_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       cfg_valid_i,
  input  logic       cfg_write_div_i,
  input  logic       cfg_write_icp_i,
  input  logic       cfg_write_band_i,
  input  logic       cfg_enable_i,
  input  logic       cfg_gate_request_i,
  input  logic       cfg_band_override_i,
  input  logic [1:0] cfg_lock_window_i,
  input  logic [4:0] cfg_n_i,
  input  logic [5:0] cfg_icp_base_i,
  input  logic [7:0] cfg_icp_scale_i,
  input  logic [5:0] cfg_band_offset_i,
  input  logic [4:0] cfg_band_i,

  input  logic [6:0] fb_count_i,
  input  logic       ref_lost_i,
  output logic       watchdog_arm_o,
  output logic       watchdog_ack_o,

  output logic       status_send_o,
  input  logic       status_busy_i,
  output logic [4:0] status_band_o,
  output logic       status_freq_error_o,
  output logic       status_cal_failed_o,

  output logic       n_send_o,
  input  logic       n_busy_i,
  output logic [4:0] n_o,

  output logic [4:0] band_o,
  output logic [5:0] icp_o,
  output logic       hold_o,
  output logic       preset_o,
  output logic       gate_en_o,
  output logic       gate_clr_o,
  output logic       analog_en_o,
  output logic       locked_o
);

  // Sequence timing in reference cycles
  localparam logic [11:0] WakeCycles    = 12'd100;
  localparam logic [11:0] SettleCycles  = 12'd16;
  localparam logic [11:0] RetryCycles   = 12'd3200;
  localparam logic [11:0] CloseCycles   = 12'd4;
  localparam logic [11:0] ParkCycles    = 12'd4;
  localparam logic [10:0] AcquireCycles = 11'd2000;
  localparam logic [6:0]  SearchCount   = 7'd64;
  localparam logic [6:0]  SearchLast    = 7'd63;
  // The final code and its neighbour are counted over four windows, because
  // one count in 64 is too coarse for the 6% limit. A kept band more than 6%
  // (15.4 counts) from 256 fails the calibration.
  localparam logic [9:0]  FinalCount    = 10'd256;
  localparam logic [9:0]  CalLimit      = 10'd15;
  // A held band is counted again at the preset after a freq_error in lock. It is kept within
  // 9 counts (3.5%), over half the largest band step (7.3 counts) plus one count of
  // quantisation, so the band that a new search would keep always passes.
  localparam logic [2:0]  CheckStep     = 3'd7;
  localparam logic [9:0]  CheckLimit    = 10'd9;

  state_e      state_q, state_d;
  resume_e     resume_q, resume_d;
  logic [11:0] timer_q, timer_d;
  logic [2:0]  step_q, step_d;
  logic [4:0]  band_q, band_d;
  logic [4:0]  best_band_q, best_band_d;
  logic [9:0]  best_error_q, best_error_d;
  logic [9:0]  total_q, total_d;
  logic [1:0]  part_q, part_d;
  logic [5:0]  icp_q, icp_d;
  logic [6:0]  base_q, base_d;
  logic [6:0]  window_timer_q, window_timer_d;
  logic [6:0]  window_last_q, window_last_d;
  logic [1:0]  good_q, good_d;
  logic [1:0]  sum_q, sum_d;
  logic [10:0] acquire_timer_q, acquire_timer_d;
  logic        relock_q, relock_d;
  logic        relock_next_q, relock_next_d;
  logic        check_next_q, check_next_d;
  logic        change_full_q, change_full_d;
  logic        change_icp_q, change_icp_d;

  logic        enable_q, enable_d;
  logic        gate_request_q, gate_request_d;
  logic        band_override_q, band_override_d;
  logic [1:0]  lock_window_q, lock_window_d;
  logic [4:0]  n_q, n_d;
  logic [5:0]  icp_base_q, icp_base_d;
  logic [7:0]  icp_scale_q, icp_scale_d;
  logic [5:0]  band_offset_q, band_offset_d;
  logic [4:0]  band_cfg_q, band_cfg_d;

  logic        hold_q, hold_d;
  logic        preset_q, preset_d;
  logic        gate_en_q;
  logic        gate_clr_q;
  logic        analog_en_q;
  logic        locked_q;
  logic        arm_q;
  logic        ack_q, ack_d;

  logic        freq_error_d;
  logic        cal_failed_d;
  logic        freq_error_pending_q;
  logic        cal_failed_pending_q;
  logic [4:0]  band_sent_q;
  logic [4:0]  n_sent_q;
  logic        status_send;
  logic        n_send;

  logic [5:0]  pump_code;
  logic [6:0]  count;
  logic [6:0]  lock_last;
  logic        window_start;
  logic        window_end;
  logic        write_full;
  logic        change_full_now;
  logic [9:0]  total;
  logic [9:0]  final_error;
  logic [9:0]  final_distance;
  logic [7:0]  window_error;
  logic [8:0]  sum_next;
  logic [1:0]  sum_kept;
  logic        in_lock_range;
  logic        sum_tripped;

  shrike_pump_code u_pump_code (
    .icp_base_i    (icp_base_q),
    .icp_scale_i   (icp_scale_q),
    .band_offset_i (band_offset_q),
    .n_i           (n_q),
    .band_i        (band_q),
    .code_o        (pump_code)
  );

  // Count fb_clk edges over the window
  assign count      = fb_count_i - base_q;
  assign window_end = window_timer_q == window_last_q;

  always_comb begin
    case (lock_window_q)
      2'd1:    lock_last = 7'd31;
      2'd2:    lock_last = 7'd15;
      default: lock_last = 7'd63;
    endcase
  end

  // Window errors in two's complement
  assign total           = total_q + {3'b000, count};
  assign final_error     = total - FinalCount;
  assign final_distance  = final_error[9] ? -final_error : final_error;
  assign window_error    = {1'b0, count} - {1'b0, window_last_q} - 8'd1;
  assign sum_next        = {{7{sum_q[1]}}, sum_q} + {window_error[7], window_error};
  assign sum_kept        = sum_next[1:0];
  assign in_lock_range   = (window_error == 8'd0) || (window_error == 8'd1) || (window_error == 8'hFF);
  assign sum_tripped     = !sum_next[8] ? (sum_next >= 9'd2) : (sum_next <= 9'h1FE);

  // A BAND write only matters while the override is set
  assign write_full = cfg_write_div_i || (cfg_write_band_i && cfg_band_override_i) ||
                      cfg_enable_i != enable_q || cfg_band_override_i != band_override_q;
  assign change_full_now = change_full_q || (cfg_valid_i && write_full);

  // Sequence
  always_comb begin
    state_d         = state_q;
    resume_d        = resume_q;
    timer_d         = (timer_q != '0) ? timer_q - 1'b1 : timer_q;
    step_d          = step_q;
    band_d          = band_q;
    best_band_d     = best_band_q;
    best_error_d    = best_error_q;
    total_d         = total_q;
    part_d          = part_q;
    icp_d           = icp_q;
    good_d          = good_q;
    sum_d           = sum_q;
    acquire_timer_d = (acquire_timer_q != AcquireCycles) ? acquire_timer_q + 1'b1 : acquire_timer_q;
    relock_d        = relock_q;
    relock_next_d   = relock_next_q;
    check_next_d    = check_next_q;
    change_full_d   = change_full_now;
    change_icp_d    = change_icp_q || (cfg_valid_i && cfg_write_icp_i);
    freq_error_d    = 1'b0;
    cal_failed_d    = 1'b0;
    window_start    = 1'b0;

    enable_d        = enable_q;
    gate_request_d  = cfg_valid_i ? cfg_gate_request_i : gate_request_q;
    lock_window_d   = cfg_valid_i ? cfg_lock_window_i : lock_window_q;
    band_override_d = band_override_q;
    n_d             = n_q;
    icp_base_d      = icp_base_q;
    icp_scale_d     = icp_scale_q;
    band_offset_d   = band_offset_q;
    band_cfg_d      = band_cfg_q;

    case (state_q)
      StOff: begin
        // Nothing runs, so take the registers as they come
        enable_d        = cfg_enable_i;
        band_override_d = cfg_band_override_i;
        n_d             = cfg_n_i;
        icp_base_d      = cfg_icp_base_i;
        icp_scale_d     = cfg_icp_scale_i;
        band_offset_d   = cfg_band_offset_i;
        band_cfg_d      = cfg_band_i;
        change_full_d   = 1'b0;
        change_icp_d    = 1'b0;
        if (cfg_enable_i) begin
          state_d = StWake;
          timer_d = WakeCycles - 1'b1;
        end
      end

      StWake: begin
        if (!cfg_enable_i) begin
          state_d = StClose;
          timer_d = CloseCycles - 1'b1;
        end else begin
          band_override_d = cfg_band_override_i;
          n_d             = cfg_n_i;
          icp_base_d      = cfg_icp_base_i;
          icp_scale_d     = cfg_icp_scale_i;
          band_offset_d   = cfg_band_offset_i;
          band_cfg_d      = cfg_band_i;
          change_full_d   = 1'b0;
          change_icp_d    = 1'b0;
          if (timer_q == '0) begin
            state_d       = StDispatch;
            relock_next_d = 1'b0;
          end
        end
      end

      StSettle, StCount, StRetry: begin
        if (ref_lost_i) begin
          state_d  = StLost;
          resume_d = ResumeSearch;
          if (state_q == StRetry) begin
            resume_d = ResumeRetry;
          end
        end else if (change_full_q) begin
          state_d       = StClose;
          timer_d       = CloseCycles - 1'b1;
          relock_next_d = 1'b0;
        end else begin
          // Take a new ICP at once, the pump code is set after the search
          if (change_icp_q) begin
            icp_base_d    = cfg_icp_base_i;
            icp_scale_d   = cfg_icp_scale_i;
            band_offset_d = cfg_band_offset_i;
            change_icp_d  = cfg_valid_i && cfg_write_icp_i;
          end

          if (state_q == StRetry) begin
            if (timer_q == '0) begin
              state_d       = StDispatch;
              relock_next_d = 1'b0;
            end
          end else if (state_q == StSettle) begin
            if (timer_q == '0) begin
              state_d      = StCount;
              window_start = 1'b1;
            end
          end else if (window_end) begin
            state_d = StSettle;
            timer_d = SettleCycles - 1'b1;
            if (step_q <= 3'd4) begin
              // Binary step, a fast ring keeps the bit
              if (count <= SearchCount) begin
                band_d[3'd4 - step_q] = 1'b0;
              end
              if (step_q != 3'd4) begin
                band_d[3'd3 - step_q] = 1'b1;
              end
              step_d = step_q + 1'b1;
            end else if (part_q != 2'd3) begin
              // Keep counting the final code or its neighbour
              state_d = StCount;
              timer_d = timer_q;
              total_d = total;
              part_d  = part_q + 1'b1;
            end else if (step_q == CheckStep) begin
              // Relock on the held band if it still fits, otherwise search from the MSB
              if (final_distance <= CheckLimit) begin
                state_d  = StApply;
                relock_d = 1'b1;
              end else begin
                band_d = 5'd16;
                step_d = '0;
              end
            end else begin
              // Count the final code, then its neighbour towards the target
              if (step_q == 3'd5) begin
                best_band_d  = band_q;
                best_error_d = final_distance;
              end else if (final_distance >= best_error_q) begin
                band_d = best_band_q;
              end else begin
                best_error_d = final_distance;
              end

              if (step_q == 3'd5 && total > FinalCount && band_q != 5'd31) begin
                band_d = band_q + 1'b1;
                step_d = 3'd6;
              end else if (step_q == 3'd5 && total < FinalCount && band_q != 5'd0) begin
                band_d = band_q - 1'b1;
                step_d = 3'd6;
              end else if (best_error_d > CalLimit) begin
                cal_failed_d = 1'b1;
                state_d      = StRetry;
                timer_d      = RetryCycles - 1'b1;
              end else begin
                state_d  = StApply;
                relock_d = 1'b0;
              end
            end
          end
        end
      end

      StDispatch: begin
        check_next_d = 1'b0;
        if (!enable_q) begin
          state_d = StOff;
        end else if (relock_next_q && check_next_q && !band_override_q) begin
          // The ring may have moved, so count the held band at the preset first. The
          // preset settles for as long as at wake.
          state_d = StSettle;
          timer_d = WakeCycles - 1'b1;
          step_d  = CheckStep;
        end else if (relock_next_q) begin
          state_d  = StApply;
          relock_d = 1'b1;
        end else if (band_override_q) begin
          state_d  = StApply;
          band_d   = band_cfg_q;
          relock_d = 1'b0;
        end else begin
          state_d = StSettle;
          timer_d = SettleCycles - 1'b1;
          band_d  = 5'd16;
          step_d  = '0;
        end
      end

      StApply: begin
        if (ref_lost_i) begin
          state_d  = StLost;
          resume_d = ResumeRelock;
        end else if (change_full_q || change_icp_q) begin
          state_d       = StClose;
          timer_d       = CloseCycles - 1'b1;
          relock_next_d = 1'b1;
        end else begin
          icp_d           = pump_code;
          state_d         = StAcquire;
          window_start    = 1'b1;
          good_d          = '0;
          acquire_timer_d = '0;
        end
      end

      StAcquire, StLocked: begin
        if (ref_lost_i) begin
          state_d  = StLost;
          resume_d = ResumeRelock;
        end else if (change_full_q || change_icp_q) begin
          // An ICP write alone relocks on the band in use, since the band
          // does not depend on the pump code. Any other change searches.
          state_d       = StClose;
          timer_d       = CloseCycles - 1'b1;
          relock_next_d = 1'b1;
        end else if (state_q == StAcquire) begin
          if (acquire_timer_q == AcquireCycles - 1'b1) begin
            // No lock in 40 us
            freq_error_d  = 1'b1;
            state_d       = StDispatch;
            relock_next_d = 1'b0;
          end else if (window_end) begin
            if (in_lock_range) begin
              good_d = good_q + 1'b1;
              if (good_q == 2'd1) begin
                state_d = StLocked;
                sum_d   = '0;
              end
            end else begin
              good_d = '0;
            end
          end
        end else if (window_end) begin
          // Accumulate the count error since lock
          if (sum_tripped) begin
            freq_error_d  = 1'b1;
            state_d       = StClose;
            timer_d       = CloseCycles - 1'b1;
            relock_next_d = !(relock_q && acquire_timer_q != AcquireCycles);
            check_next_d  = 1'b1;
          end else begin
            sum_d = sum_kept;
          end
        end
      end

      StClose, StPark: begin
        if (ref_lost_i) begin
          state_d  = StLost;
          resume_d = ResumeClose;
        end else if (timer_q == '0) begin
          if (state_q == StClose) begin
            state_d = StPark;
            timer_d = ParkCycles - 1'b1;
          end else begin
            // Apply the registers with the gate closed and the pump parked
            enable_d        = cfg_enable_i;
            band_override_d = cfg_band_override_i;
            n_d             = cfg_n_i;
            icp_base_d      = cfg_icp_base_i;
            icp_scale_d     = cfg_icp_scale_i;
            band_offset_d   = cfg_band_offset_i;
            band_cfg_d      = cfg_band_i;
            change_full_d   = 1'b0;
            change_icp_d    = 1'b0;
            relock_next_d   = relock_next_q && !change_full_now;
            state_d         = StDispatch;
          end
        end
      end

      StLost: begin
        if (!ref_lost_i) begin
          case (resume_q)
            ResumeSearch: begin
              state_d = StSettle;
              timer_d = SettleCycles - 1'b1;
            end
            ResumeRetry: begin
              state_d = StRetry;
              timer_d = RetryCycles - 1'b1;
            end
            ResumeRelock: begin
              state_d  = StApply;
              relock_d = 1'b1;
            end
            default: begin
              state_d = StClose;
              timer_d = CloseCycles - 1'b1;
            end
          endcase
        end
      end

      default: state_d = StOff;
    endcase

    // Acknowledge a lost clock in the lost state, and at once while off or waking
    ack_d = state_d == StLost || ((state_q == StOff || state_q == StWake) && ref_lost_i);

    // Run the count window
    if (window_start) begin
      total_d        = '0;
      part_d         = '0;
      base_d         = fb_count_i;
      window_timer_d = '0;
      window_last_d  = (state_d == StCount) ? SearchLast : lock_last;
    end else if ((state_q == StCount || state_q == StAcquire || state_q == StLocked) && window_end) begin
      base_d         = fb_count_i;
      window_timer_d = '0;
      window_last_d  = (state_q == StCount) ? SearchLast : lock_last;
    end else begin
      base_d         = base_q;
      window_timer_d = window_timer_q + 1'b1;
      window_last_d  = window_last_q;
    end
  end

  // Analog controls for the next state
  always_comb begin
    case (state_d)
      StAcquire, StLocked:               hold_d = 1'b0;
      StClose, StDispatch, StApply:      hold_d = hold_q;
      default:                           hold_d = 1'b1;
    endcase

    case (state_d)
      StAcquire, StLocked:                       preset_d = 1'b0;
      StClose, StPark, StDispatch, StApply, StLost: preset_d = preset_q;
      default:                                   preset_d = 1'b1;
    endcase
  end

  // The gate is cleared whenever the sequencer is off, and the clear falls with
  // the analog enables at wake, while gate_en is still low.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StOff;
      resume_q        <= ResumeSearch;
      timer_q         <= '0;
      step_q          <= '0;
      band_q          <= 5'd16;
      best_band_q     <= 5'd16;
      best_error_q    <= '0;
      total_q         <= '0;
      part_q          <= '0;
      icp_q           <= 6'd1;
      base_q          <= '0;
      window_timer_q  <= '0;
      window_last_q   <= SearchLast;
      good_q          <= '0;
      sum_q           <= '0;
      acquire_timer_q <= '0;
      relock_q        <= 1'b0;
      relock_next_q   <= 1'b0;
      check_next_q    <= 1'b0;
      change_full_q   <= 1'b0;
      change_icp_q    <= 1'b0;
      enable_q        <= 1'b0;
      gate_request_q  <= 1'b0;
      band_override_q <= 1'b0;
      lock_window_q   <= 2'd0;
      n_q             <= 5'd16;
      icp_base_q      <= IcpBaseReset;
      icp_scale_q     <= IcpScaleReset;
      band_offset_q   <= BandOffsetReset;
      band_cfg_q      <= 5'd16;
      hold_q          <= 1'b1;
      preset_q        <= 1'b1;
      gate_en_q       <= 1'b0;
      gate_clr_q      <= 1'b1;
      analog_en_q     <= 1'b0;
      locked_q        <= 1'b0;
      arm_q           <= 1'b0;
      ack_q           <= 1'b0;
    end else begin
      state_q         <= state_d;
      resume_q        <= resume_d;
      timer_q         <= timer_d;
      step_q          <= step_d;
      band_q          <= band_d;
      best_band_q     <= best_band_d;
      best_error_q    <= best_error_d;
      total_q         <= total_d;
      part_q          <= part_d;
      icp_q           <= icp_d;
      base_q          <= base_d;
      window_timer_q  <= window_timer_d;
      window_last_q   <= window_last_d;
      good_q          <= good_d;
      sum_q           <= sum_d;
      acquire_timer_q <= acquire_timer_d;
      relock_q        <= relock_d;
      relock_next_q   <= relock_next_d;
      check_next_q    <= check_next_d;
      change_full_q   <= change_full_d;
      change_icp_q    <= change_icp_d;
      enable_q        <= enable_d;
      gate_request_q  <= gate_request_d;
      band_override_q <= band_override_d;
      lock_window_q   <= lock_window_d;
      n_q             <= n_d;
      icp_base_q      <= icp_base_d;
      icp_scale_q     <= icp_scale_d;
      band_offset_q   <= band_offset_d;
      band_cfg_q      <= band_cfg_d;
      hold_q          <= hold_d;
      preset_q        <= preset_d;
      gate_en_q       <= (state_d == StLocked) && gate_request_d;
      gate_clr_q      <= state_d == StOff;
      analog_en_q     <= state_d != StOff;
      locked_q        <= state_d == StLocked;
      arm_q           <= state_d != StOff && state_d != StWake;
      ack_q           <= ack_d;
    end
  end

  // Report the band in use and the events to the register block
  assign status_send = !status_busy_i &&
                       (band_q != band_sent_q || freq_error_pending_q || cal_failed_pending_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      band_sent_q          <= 5'd16;
      freq_error_pending_q <= 1'b0;
      cal_failed_pending_q <= 1'b0;
    end else begin
      if (status_send) begin
        band_sent_q <= band_q;
      end
      freq_error_pending_q <= (freq_error_pending_q && !status_send) || freq_error_d;
      cal_failed_pending_q <= (cal_failed_pending_q && !status_send) || cal_failed_d;
    end
  end

  // Pass N to the fb_clk domain
  assign n_send = !n_busy_i && n_sent_q != n_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      n_sent_q <= 5'd16;
    end else if (n_send) begin
      n_sent_q <= n_q;
    end
  end

  assign watchdog_arm_o      = arm_q;
  assign watchdog_ack_o      = ack_q;
  assign status_send_o       = status_send;
  assign status_band_o       = band_q;
  assign status_freq_error_o = freq_error_pending_q;
  assign status_cal_failed_o = cal_failed_pending_q;
  assign n_send_o            = n_send;
  assign n_o                 = n_q;
  assign band_o              = band_q;
  assign icp_o               = icp_q;
  assign hold_o              = hold_q;
  assign preset_o            = preset_q;
  assign gate_en_o           = gate_en_q;
  assign gate_clr_o          = gate_clr_q;
  assign analog_en_o         = analog_en_q;
  assign locked_o            = locked_q;

endmodule

rtl/shrike_pkg.sv
rtl/shrike_sync2.sv
rtl/shrike_sync2_half_cycle.sv
rtl/shrike_reset_sync.sv
rtl/shrike_gray_counter.sv
rtl/shrike_gray_decode.sv
rtl/shrike_handshake.sv
rtl/shrike_delay_line.sv
rtl/shrike_reset_delay.sv
rtl/shrike_apb_regs.sv
rtl/shrike_ref_watchdog.sv
rtl/shrike_ref_monitor.sv
rtl/shrike_clock_monitor.sv
rtl/shrike_holdover.sv
rtl/shrike_pump_code.sv
rtl/shrike_sequencer.sv
rtl/shrike_logic.sv

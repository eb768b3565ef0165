# SHRIKE logic constraints

# Clocks, all at 50 MHz
create_clock -name ref_clk -period 20.0 [get_ports ref_clk_i]
create_clock -name fb_clk -period 20.0 [get_ports fb_clk_i]
create_clock -name pclk -period 20.0 [get_ports pclk_i]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Every crossing between the three clocks passes a named synchroniser or handshake
set_clock_groups -asynchronous -group ref_clk -group fb_clk -group pclk

# Derate of 5% early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reset through the delay line
# rst_ni is asynchronous and every domain releases the delayed reset through its own
# reset synchroniser, so no path from it is timed. The latch that holds a short reset closes
# a loop through the chain, which the timer cuts at the AND gate ahead of the chain.
set_false_path -from [get_ports rst_ni]

# Host bus on pclk
source /opt/signoff/sdc.tcl
set apb_inputs [get_ports {psel_i penable_i pwrite_i paddr_i[*] pwdata_i[*]}]
set apb_outputs [get_ports {prdata_o[*] pready_o pslverr_o}]
set pclk_edge [at_mean_arrival pclk]
set_input_delay {*}$pclk_edge -max 4.0 $apb_inputs
set_input_delay {*}$pclk_edge -min 0.0 $apb_inputs
set_output_delay {*}$pclk_edge -max 4.0 $apb_outputs
set_output_delay {*}$pclk_edge -min 0.0 $apb_outputs

# Analog controls and flags, from whichever clock launches them
set analog_outputs [get_ports {band_o[*] icp_o[*] hold_o preset_o gate_en_o gate_clr_o bias_en_o
  reg_en_o n_o[*] cnt_rstb_o ref_lost_o locked_o}]
set add ""
foreach clock {ref_clk fb_clk pclk} {
  set edge [at_mean_arrival $clock]
  set_output_delay {*}$edge -max 4.0 {*}$add $analog_outputs
  set_output_delay {*}$edge -min 0.0 -add_delay $analog_outputs
  set add -add_delay
}

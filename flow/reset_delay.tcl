# Reset delay line in the flow

# The 84 delay cells of u_reset_delay, which the RTL marks dont_touch, after a check that the
# chain and its latch are all there
proc reset_delay_instances {} {
  set chain {}
  set latches 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {![string match "u_reset_delay.*" [$inst getName]]} continue
    switch [[$inst getMaster] getName] {
      sg13g2_dlygate4sd3_1 { lappend chain $inst }
      sg13g2_dllrq_1 { incr latches }
    }
  }
  if {[llength $chain] != 84 || $latches != 1} {
    error "reset_delay: found [llength $chain] delay cells and $latches latches in u_reset_delay, expected 84 and 1"
  }
  return $chain
}

proc keep_reset_delay {keep} {
  set chain [reset_delay_instances]
  foreach inst $chain {
    $inst setDoNotTouch $keep
  }
  puts "reset_delay: dont_touch $keep on [llength $chain] delay cells"
}

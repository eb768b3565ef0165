# Routed logic at one corner

set results $::env(SHRIKE_RESULTS)
set corner $::env(SHRIKE_CORNER)

# Load the routed design with this corner's Liberty alone
read_liberty $::env(SHRIKE_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints on the built tree, then the parasitics again, because a load set after
# the SPEF is timed wrongly until it is read once more
set ::clock_tree_built 1
read_sdc $::env(SHRIKE_SDC)
read_spef $results/6_final.spef
puts "shrike corner $corner liberty [file tail $::env(SHRIKE_LIBERTY)]"

# Stop unless the reset delay line came through whole
source [file join [file dirname [info script]] reset_delay.tcl]
reset_delay_instances

# Worst paths for the record
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slack, setup and recovery, then hold and removal
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Antenna rule
check_antennas

# Signal nets without a wire, and supply pins left open
set unrouted 0
set open_supply 0
set block [ord::get_db_block]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      puts "open supply pin [$inst getName]/[[$iterm getMTerm] getName]"
      incr open_supply
    }
  }
}
puts "shrike unrouted nets $unrouted"
puts "shrike open supply pins $open_supply"

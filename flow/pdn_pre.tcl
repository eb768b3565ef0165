# Release the reset delay line for the supply connection

# global_connect skips dont_touch instances, which would leave the chain's supply pins open
source [file join [file dirname [info script]] reset_delay.tcl]
keep_reset_delay 0

# Keep the reset delay line whole again
source [file join [file dirname [info script]] reset_delay.tcl]
keep_reset_delay 1

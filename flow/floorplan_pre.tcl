# Keep the reset delay line whole

# The floorplan's timing repair would otherwise remove or resize the chain, which sets how
# long the output gate has to close before the analog controls move.
source [file join [file dirname [info script]] reset_delay.tcl]
keep_reset_delay 1

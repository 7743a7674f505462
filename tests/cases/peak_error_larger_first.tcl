# Peak error with the larger miss on the first code
# The model is below the transistors here, 3920 MHz against 4000 MHz (2%) and 3465 MHz against 3500 MHz (1%).
# expect peak_error_pct 2.0 0.001
source [file join [file dirname [info script]] .. .. tools peak_error.tcl]

set codes {{4 100} {2 10}}
set transistors [dict create {4 100} 4000e6 {2 10} 3500e6]
set predicted [dict create {4 100} 3920e6 {2 10} 3465e6]
puts "peak_error_pct = [peak_error_pct $codes $transistors $predicted]"

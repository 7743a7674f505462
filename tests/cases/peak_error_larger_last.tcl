# Peak error with the larger miss on the last code
# 3500 MHz against 3535 MHz is 1%, and 4000 MHz against 4080 MHz is 2%.
# expect peak_error_pct 2.0 0.001
source [file join [file dirname [info script]] .. .. tools peak_error.tcl]

set codes {{2 10} {4 100}}
set transistors [dict create {2 10} 3500e6 {4 100} 4000e6]
set predicted [dict create {2 10} 3535e6 {4 100} 4080e6]
puts "peak_error_pct = [peak_error_pct $codes $transistors $predicted]"

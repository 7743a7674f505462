# Peak error with a code that the transistors never gave
# expect failure no peak for code
source [file join [file dirname [info script]] .. .. tools peak_error.tcl]

set codes {{2 10} {4 100}}
set transistors [dict create {2 10} 3500e6]
set predicted [dict create {2 10} 3535e6 {4 100} 4080e6]
puts "peak_error_pct = [peak_error_pct $codes $transistors $predicted]"

# Ring fit with no ring runs
# expect failure ring samples
source [file join [file dirname [info script]] .. .. tools ring_fit.tcl]

set fit [fit_ring {} 177e-6 3.2e-6 8.5e-15]
puts "ring_gain = [dict get $fit RING_GAIN]"

# Ring fit on one code repeated
# Nine equal samples cannot separate the edge time from the starved part, so the fit must refuse.
# expect failure singular fit
source [file join [file dirname [info script]] .. .. tools ring_fit.tcl]

set samples [lrepeat 9 {2 128 5.8e-10 1.2e-11}]
set fit [fit_ring $samples 177e-6 3.2e-6 8.5e-15]
puts "ring_gain = [dict get $fit RING_GAIN]"

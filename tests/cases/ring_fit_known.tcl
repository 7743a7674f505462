# Ring fit on periods from a known law
# Every parameter must come back, so a swapped C and F or a factor of 2 shows.
# expect edge_time_ps 300 0.01
# expect edge_step_ps 40 0.01
# expect node_cap_ff 25 0.01
# expect ring_gain 0.5 0.0001
# expect first_charge_fc 10 0.01
# expect edge_curve_ps 3 0.01
# expect cap_curve_ff 0.6 0.001
# expect overdrive_ps_sqrt_ma 2 0.001
source [file join [file dirname [info script]] .. .. tools ring_fit.tcl]

set base 177e-6
set step 3.2e-6
set cap_step 8.5e-15
set law [dict create EDGE_TIME 300e-12 EDGE_STEP 40e-12 EDGE_CURVE 3e-12 NODE_CAP 25e-15 CAP_CURVE 0.6e-15 \
    RING_GAIN 0.5 OVERDRIVE [expr {2e-12 * sqrt(1e-3)}] FIRST_CHARGE 10e-15]

# Build the grid of the model bench from the law
set samples {}
foreach c {0 2 4} {
    foreach f {0 128 255} {
        set period [ring_period $law $c $f $base $step $cap_step]
        lappend samples [list $c $f $period [expr {10e-15 / ($base + $f * $step)}]]
    }
}

set fit [fit_ring $samples $base $step $cap_step]
puts "edge_time_ps = [expr {[dict get $fit EDGE_TIME] * 1e12}]"
puts "edge_step_ps = [expr {[dict get $fit EDGE_STEP] * 1e12}]"
puts "node_cap_ff = [expr {[dict get $fit NODE_CAP] * 1e15}]"
puts "ring_gain = [dict get $fit RING_GAIN]"
puts "first_charge_fc = [expr {[dict get $fit FIRST_CHARGE] * 1e15}]"
puts "edge_curve_ps = [expr {[dict get $fit EDGE_CURVE] * 1e12}]"
puts "cap_curve_ff = [expr {[dict get $fit CAP_CURVE] * 1e15}]"
puts "overdrive_ps_sqrt_ma = [expr {[dict get $fit OVERDRIVE] / sqrt(1e-3) * 1e12}]"

# Ring law fit for the model

# Solve the normal equations of a least-squares fit by elimination
# A pivot that falls below 1e-9 of its column's own scale marks a singular fit.
proc least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set right [expr {$j < $size ? [lindex $row $j] : $value}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lset matrix $i $j $sum
        }
    }
    set scales {}
    for {set i 0} {$i < $size} {incr i} {
        lappend scales [expr {abs([lindex $matrix $i $i])}]
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) <= 1e-9 * [lindex $scales $i]} {
            error "singular fit: column $i depends on the others"
        }
        for {set k 0} {$k < $size} {incr k} {
            if {$k == $i} continue
            set factor [expr {[lindex $matrix $k $i] / $pivot}]
            for {set j $i} {$j <= $size} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Fit period = edge time + c edge step + (node cap + c cap step) / (gain I)
# Samples are {c f period excess}. The four unknowns enter linearly once the
# capacitor step and the DAC law are known, and the first period's excess is
# fitted as a charge over the tail current.
proc fit_ring {samples dac_base dac_step cap_step} {
    if {[llength $samples] < 4} {
        error "[llength $samples] ring samples, at least 4 needed"
    }
    set rows {}
    set values {}
    set first_rows {}
    set first_values {}
    foreach sample $samples {
        lassign $sample c f period excess
        set current [expr {$dac_base + $f * $dac_step}]
        lappend rows [list 1.0 [expr {double($c)}] [expr {1.0 / $current}] [expr {$c * $cap_step / $current}]]
        lappend values $period
        lappend first_rows [list [expr {1.0 / $current}]]
        lappend first_values $excess
    }
    lassign [least_squares $rows $values] edge_time edge_step cap_over_gain inverse_gain
    if {$inverse_gain <= 0} {
        error "the fit gave a ring gain of 1/$inverse_gain"
    }
    set ring_gain [expr {1.0 / $inverse_gain}]
    return [dict create EDGE_TIME $edge_time EDGE_STEP $edge_step RING_GAIN $ring_gain \
        NODE_CAP [expr {$cap_over_gain * $ring_gain}] \
        FIRST_CHARGE [lindex [least_squares $first_rows $first_values] 0]]
}

# Settled ring period of the fitted law
proc ring_period {fit c f dac_base dac_step cap_step} {
    set current [expr {$dac_base + $f * $dac_step}]
    dict with fit {
        return [expr {$EDGE_TIME + $c * $EDGE_STEP + ($NODE_CAP + $c * $cap_step) / ($RING_GAIN * $current)}]
    }
}

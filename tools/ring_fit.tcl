# Ring law fit for the model

# Solve a weighted least-squares fit through its normal equations
# Each column is scaled to a largest entry of 1 first, because the regressors
# span fifteen decades. A pivot that falls below 1e-9 of its column's own
# scale marks a singular fit.
proc least_squares {rows values {weights {}}} {
    set size [llength [lindex $rows 0]]
    if {$weights eq ""} {
        set weights [lrepeat [llength $rows] 1.0]
    }
    set scales [lrepeat $size 0.0]
    foreach row $rows {
        for {set j 0} {$j < $size} {incr j} {
            lset scales $j [expr {max([lindex $scales $j], abs([lindex $row $j]))}]
        }
    }
    for {set j 0} {$j < $size} {incr j} {
        if {[lindex $scales $j] == 0} {
            error "singular fit: column $j is zero"
        }
    }
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows value $values weight $weights {
                set left [expr {[lindex $row $i] / [lindex $scales $i]}]
                set right [expr {$j < $size ? [lindex $row $j] / [lindex $scales $j] : $value}]
                set sum [expr {$sum + $weight * $weight * $left * $right}]
            }
            lset matrix $i $j $sum
        }
    }
    set diagonal {}
    for {set i 0} {$i < $size} {incr i} {
        lappend diagonal [expr {abs([lindex $matrix $i $i])}]
    }
    for {set i 0} {$i < $size} {incr i} {
        set pivot [lindex $matrix $i $i]
        if {abs($pivot) <= 1e-9 * [lindex $diagonal $i]} {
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
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i] / [lindex $scales $i]}]
    }
    return $solution
}

# Fit the settled ring period
#   edge time + c edge step + c^2 edge curve
#   + (node cap + c cap step + c^2 cap curve) / (gain I) + overdrive / sqrt(I)
# Samples are {c f period excess}. The unknowns enter linearly once the capacitor
# step and the DAC law are known, and each period is weighted by its inverse, so
# the fit holds the carrier's relative error. The first period's excess is fitted
# as a charge over the tail current.
proc fit_ring {samples dac_base dac_step cap_step} {
    if {[llength $samples] < 7} {
        error "[llength $samples] ring samples, at least 7 needed"
    }
    set rows {}
    set values {}
    set weights {}
    set first_rows {}
    set first_values {}
    foreach sample $samples {
        lassign $sample c f period excess
        set current [expr {$dac_base + $f * $dac_step}]
        lappend rows [list 1.0 [expr {double($c)}] [expr {double($c * $c)}] [expr {1.0 / $current}] \
            [expr {$c * $cap_step / $current}] [expr {$c * $c / $current}] [expr {1.0 / sqrt($current)}]]
        lappend values $period
        lappend weights [expr {1.0 / $period}]
        lappend first_rows [list [expr {1.0 / $current}]]
        lappend first_values $excess
    }
    lassign [least_squares $rows $values $weights] edge_time edge_step edge_curve cap_over_gain inverse_gain curve_over_gain overdrive
    if {$inverse_gain <= 0} {
        error "the fit gave a ring gain of 1/$inverse_gain"
    }
    set ring_gain [expr {1.0 / $inverse_gain}]
    return [dict create EDGE_TIME $edge_time EDGE_STEP $edge_step EDGE_CURVE $edge_curve RING_GAIN $ring_gain \
        NODE_CAP [expr {$cap_over_gain * $ring_gain}] CAP_CURVE [expr {$curve_over_gain * $ring_gain}] \
        OVERDRIVE $overdrive FIRST_CHARGE [lindex [least_squares $first_rows $first_values] 0]]
}

# Settled ring period of the fitted law
proc ring_period {fit c f dac_base dac_step cap_step} {
    set current [expr {$dac_base + $f * $dac_step}]
    dict with fit {
        return [expr {$EDGE_TIME + $c * $EDGE_STEP + $c * $c * $EDGE_CURVE
            + ($NODE_CAP + $c * $cap_step + $c * $c * $CAP_CURVE) / ($RING_GAIN * $current)
            + $OVERDRIVE / sqrt($current)}]
    }
}

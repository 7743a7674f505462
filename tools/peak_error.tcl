# Spectral peak comparison of the model bench

# Largest error of the model's peak against the transistors' over the codes, in percent
# Both dicts are keyed by code, and a code missing from either is an error.
proc peak_error_pct {codes transistors predicted} {
    if {[llength $codes] == 0} {
        error "no test codes"
    }
    set worst -1
    foreach code $codes {
        foreach {side peaks} [list transistors $transistors model $predicted] {
            if {![dict exists $peaks $code]} {
                error "no peak for code $code from the $side"
            }
        }
        set actual [dict get $transistors $code]
        if {$actual <= 0} {
            error "the transistors' peak for code $code is $actual Hz"
        }
        set worst [expr {max($worst, 100.0 * abs([dict get $predicted $code] - $actual) / $actual)}]
    }
    return $worst
}

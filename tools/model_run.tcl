# Model builds and runs outside sign-off

set model_root [file normalize [file join [file dirname [info script]] ..]]
set model_names {RING_GAIN OVERDRIVE NODE_CAP CAP_STEP CAP_CURVE EDGE_TIME EDGE_STEP EDGE_CURVE FIRST_CHARGE
    DAC_BASE DAC_STEP PUSHING VDD_NOMINAL START_DELAY NETWORK_CENTRE NETWORK_WIDTH}

proc fail {message} {
    puts "$::prefix: $message"
    exit 1
}

# Read the 'NAME value' lines of make model-params
proc read_parameters {path} {
    global model_names
    if {[catch {open $path} channel]} {
        fail "cannot read $path, run make model-params first"
    }
    set parameters {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || [lindex $line 0] ni $model_names || ![string is double -strict [lindex $line 1]]} {
            close $channel
            fail "$path: unreadable line '$line'"
        }
        dict set parameters {*}$line
    }
    close $channel
    foreach name $model_names {
        if {![dict exists $parameters $name]} {
            fail "$path has no $name"
        }
    }
    return $parameters
}

# Compile the model and its testbench with these parameters
proc build_model {parameters target} {
    global model_root
    set flags {}
    dict for {name value} $parameters {
        lappend flags -Pdoorpulse_tb.$name=$value
    }
    if {[catch {exec iverilog -g2012 {*}$flags -o $target \
            [file join $model_root model doorpulse.sv] [file join $model_root model doorpulse_tb.sv] 2>@1} message]} {
        fail "iverilog failed: $message"
    }
}

proc run_model {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} output]} {
        fail "the model failed: $output"
    }
    return $output
}

# Find the model's code nearest a carrier
proc nearest_code {vvp hz} {
    set output [run_model $vvp +search_hz=$hz]
    if {![regexp {best coarse (\d+) fine (\d+) carrier_hz (\S+)} $output -> coarse fine carrier]
            || ![string is double -strict $carrier]} {
        fail "the model's code search printed nothing for $hz Hz"
    }
    return [list $coarse $fine $carrier]
}

#!/usr/bin/env tclsh
# doorpulse model bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools paste.tcl]
source [file join $root tools ring_fit.tcl]
source [file join $root tools peak_error.tcl]

proc fail {message} {
    puts "model: $message"
    exit 1
}

# Read the corner's header, netlist and run folder
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so there is no corner to run"
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set mode full
if {[llength $argv] > 0} {
    set mode [lindex $argv 0]
}
if {$mode ni {full params}} {
    fail "unknown mode $mode, expected full or params"
}
file mkdir $work
puts "model: corner $corner, [expr {$mode eq {full} ? {block runs, then model against transistors} : {block runs only}}]"

# Static code pins through 1 kohm, from the ccode and fcode parameters
proc code_lines {kind} {
    set lines {}
    if {$kind eq "coarse"} {
        foreach bit {0 1 2 3} {
            lappend lines "Bc$bit c${bit}s 0 v=\{vdd*(ccode >= [expr {$bit + 1}] ? 1 : 0)\}" "Rc$bit c${bit}s c$bit 1k"
        }
    } else {
        foreach bit {0 1 2 3 4 5 6 7} {
            set weight [expr {1 << $bit}]
            lappend lines "Bf$bit f${bit}s 0 v=\{vdd*(floor(fcode/$weight) - 2*floor(fcode/[expr {2 * $weight}]))\}" "Rf$bit f${bit}s f$bit 1k"
        }
    }
    return [join $lines \n]
}

# Fill a deck template and run it in the corner's folder
proc simulate {name text} {
    global root work header netlist
    set text [string map [list @header@ $header @netlist@ $netlist @root@ $root \
        @coarse_codes@ [code_lines coarse] @fine_codes@ [code_lines fine]] $text]
    set deck [file join $work model_$name.sp]
    emit $deck [expand $root $text]
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $work .spiceinit]
    puts "model: running $name"
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b [file tail $deck] << "" > [file join $work model_$name.log] 2>@1} message]
    set log [slurp [file join $work model_$name.log]]
    if {$status} {
        fail "ngspice failed on $name: [lindex [split $message \n] 0]"
    }
    if {[regexp -line {^Error.*$} $log line]} {
        fail "ngspice reported an error on $name: $line"
    }
    return $log
}

# Pick the lines of a log that start with a word
proc lines_of {log word} {
    set found {}
    foreach line [split $log \n] {
        if {[string match "$word *" $line]} {
            lappend found $line
        }
    }
    return $found
}

proc template {name} {
    global root
    return [slurp [file join $root bench model $name]]
}

cd $work

# Read 'WORD code N UNIT value' lines into a dict by code, with both end codes present
proc code_table {log word unit ends} {
    set table {}
    foreach line [lines_of $log $word] {
        if {![regexp "^$word code (\\d+) $unit (\\S+)\$" $line -> code value] || ![string is double -strict $value]} {
            fail "unreadable $word line: $line"
        }
        dict set table $code $value
    }
    foreach code $ends {
        if {![dict exists $table $code]} {
            fail "the $word run gave no $unit at code $code"
        }
    }
    return $table
}

# DAC: base unit and F step of one tail
set tail [code_table [simulate dac [template dac.sp]] dac tail_a {0 255}]
set dac_base [dict get $tail 0]
set dac_step [expr {([dict get $tail 255] - $dac_base) / 255.0}]
if {$dac_base <= 0 || $dac_step <= 0} {
    fail "the DAC run gave a base of $dac_base A and a step of $dac_step A"
}

# Capacitor bank: the step of one unit on a ring node
set node [code_table [simulate caps [template caps.sp]] caps node_f {0 4}]
set cap_step [expr {([dict get $node 4] - [dict get $node 0]) / 4.0}]
if {$cap_step <= 0} {
    fail "the capacitor run gave a step of $cap_step F"
}

# Oneshot: data edge to en_fast
set log [simulate oneshot [template oneshot.sp]]
if {![regexp -line {^oneshot enable_s (\S+)$} $log -> enable_delay] || ![string is double -strict $enable_delay] || $enable_delay <= 0} {
    fail "the oneshot run gave no enable delay"
}

# Output network: centre and -3 dB width of its transimpedance
set log [simulate network [template network.sp]]
if {![regexp -line {^network centre_hz (\S+) width_hz (\S+) gain_ohm (\S+)$} $log -> network_centre network_width network_gain]
        || ![string is double -strict $network_width] || $network_width <= 0} {
    fail "the network run gave no -3 dB width"
}

# Ring on a grid of codes, and its pushing
set coarse_list {0 2 4}
set fine_list {0 128 255}
set text [string map [list @coarse_list@ $coarse_list @fine_list@ $fine_list @push_coarse@ 2 @push_fine@ 128] [template dco.sp]]
set log [simulate dco $text]
set samples {}
set starts {}
foreach line [lines_of $log ring] {
    if {![regexp {^ring coarse (\d+) fine (\d+) period_s (\S+) first_s (\S+) start_s (\S+)$} $line -> c f period excess start]
            || ![string is double -strict $period] || ![string is double -strict $excess] || ![string is double -strict $start]} {
        fail "ring run failed or unreadable: $line"
    }
    lappend samples [list $c $f $period $excess]
    lappend starts $start
}
if {[llength $samples] != [llength $coarse_list] * [llength $fine_list]} {
    fail "the DCO run gave [llength $samples] ring periods, expected [expr {[llength $coarse_list] * [llength $fine_list]}]"
}
set push {}
foreach line [lines_of $log push] {
    if {![regexp {^push step (\S+) period_s (\S+) supply_v (\S+)$} $line -> step period level]
            || ![string is double -strict $period] || ![string is double -strict $level]} {
        fail "pushing run failed or unreadable: $line"
    }
    lappend push [list $period $level]
}
if {[llength $push] != 2} {
    fail "the DCO run gave [llength $push] pushing runs, expected 2"
}
lassign [lindex $push 0] period_low supply_low
lassign [lindex $push 1] period_high supply_high
set pushing [expr {(3.0 / $period_high - 3.0 / $period_low) / ($supply_high - $supply_low)}]

# Fit the ring law and the first period's stretch
if {[catch {fit_ring $samples $dac_base $dac_step $cap_step} fit]} {
    fail "ring fit: $fit"
}
set start_delay [expr {$enable_delay + [tcl::mathop::+ {*}$starts] / [llength $starts]}]

set parameters [dict merge $fit [dict create CAP_STEP $cap_step DAC_BASE $dac_base DAC_STEP $dac_step \
    PUSHING $pushing VDD_NOMINAL $vdd START_DELAY $start_delay NETWORK_CENTRE $network_centre NETWORK_WIDTH $network_width]]
dict for {name value} $parameters {
    puts [format "model parameter %-12s %.6g" $name $value]
}

# Show how well the fitted law holds on the grid
foreach sample $samples {
    lassign $sample c f period excess
    set current [expr {$dac_base + $f * $dac_step}]
    set fitted [ring_period $fit $c $f $dac_base $dac_step $cap_step]
    puts [format "model fit coarse %d fine %3d carrier %.4f GHz, fitted %.4f GHz, first period %.1f ps long, fitted %.1f ps" \
        $c $f [expr {3e-9 / $period}] [expr {3e-9 / $fitted}] [expr {$excess * 1e12}] [expr {[dict get $fit FIRST_CHARGE] / $current * 1e12}]]
}

# Write the parameters for the make targets that run the model alone
set channel [open [file join $work model_parameters.txt] w]
dict for {name value} $parameters {
    puts $channel "$name $value"
}
close $channel
if {$mode eq "params"} {
    puts "model: parameters written to [file join $work model_parameters.txt]"
    exit 0
}

# Build the model with this corner's parameters
set flags {}
dict for {name value} $parameters {
    lappend flags -Pdoorpulse_tb.$name=$value
}
if {[catch {exec iverilog -g2012 {*}$flags -o [file join $work model.vvp] \
        [file join $root model doorpulse.sv] [file join $root model doorpulse_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}

proc model_run {args} {
    global work
    if {[catch {exec vvp -n [file join $work model.vvp] {*}$args 2>@1} output]} {
        fail "the model failed: $output"
    }
    return $output
}

# Choose the codes that the model puts 4% below, on and 4% above each channel
# A fixed F offset spans about 1 GHz near the bottom of a band at fast, beyond the spectrum window.
set codes {}
foreach channel {3494.4e6 3993.6e6 4492.8e6} {
    foreach scale {0.96 1.0 1.04} {
        set target [expr {$channel * $scale}]
        set output [model_run +search_hz=$target +vdd=$vdd]
        if {![regexp {best coarse (\d+) fine (\d+) carrier_hz (\S+)} $output -> c f carrier]} {
            fail "the model's code search printed nothing for $target Hz"
        }
        if {[list $c $f] ni $codes} {
            lappend codes [list $c $f]
        }
    }
}

# Run the transistors on every test code
set runs {}
foreach code $codes {
    lassign $code c f
    lappend runs [string map [list @coarse@ $c @fine@ $f] [template whole_run.ctl]]
}
set log [simulate whole [string map [list @runs@ [join $runs \n]] [template whole.sp]]]
# A carrier outside the spectrum window is taken from the ring instead, as the code search does.
set transistors {}
foreach line [lines_of $log whole] {
    if {[regexp {^whole coarse (\d+) fine (\d+) peak_hz (\S+)$} $line -> c f peak] && [string is double -strict $peak]} {
        dict set transistors [list $c $f] $peak
    } elseif {[regexp {^whole coarse (\d+) fine (\d+) ring_hz (\S+)$} $line -> c f ring] && [string is double -strict $ring]} {
        puts [format "model: code c %d f %d has no spectral peak in 2.5 to 6 GHz, so three times its ring rate stands in, %.4f GHz" $c $f [expr {$ring / 1e9}]]
        dict set transistors [list $c $f] $ring
    } elseif {![string match "whole failed_runs *" $line]} {
        fail "whole-transmitter run failed or unreadable: $line"
    }
}

# Run the model on the same codes and take its spectra
set sources {}
set runs {}
set index 0
foreach code $codes {
    lassign $code c f
    set wave [file join $work model_wave$index.txt]
    model_run +ccode=$c +fcode=$f +vdd=$vdd +first_ns=0.55 +stop_ns=5.5 +wave=$wave
    set points {}
    foreach line [split [string trim [slurp $wave]] \n] {
        lassign $line time value
        if {[llength $points] == 0 || $time > [lindex $points end-1]} {
            lappend points $time $value
        }
    }
    if {[llength $points] < 40} {
        fail "the model wrote no burst for code c $c f $f"
    }
    lappend sources "Vwave$index wave$index 0 pwl($points)" "Rwave$index wave$index 0 1k"
    lappend runs [string map [list @index@ $index] [template model_run.ctl]]
    incr index
}
set text [string map [list @sources@ [join $sources \n] @runs@ [join $runs \n]] [template model.sp]]
set log [simulate spectra $text]
set predicted {}
foreach line [lines_of $log model] {
    if {[regexp {^model index (\d+) peak_hz (\S+)$} $line -> index peak] && [string is double -strict $peak]} {
        dict set predicted [lindex $codes $index] $peak
    } elseif {![string match "model failed_runs *" $line]} {
        fail "model spectrum failed or unreadable: $line"
    }
}

# Compare the spectral peaks
foreach code $codes {
    if {[dict exists $transistors $code] && [dict exists $predicted $code]} {
        set actual [dict get $transistors $code]
        set model [dict get $predicted $code]
        puts [format "model code c %d f %3d: transistors %.4f GHz, model %.4f GHz, error %.2f%%" {*}$code \
            [expr {$actual / 1e9}] [expr {$model / 1e9}] [expr {100.0 * abs($model - $actual) / $actual}]]
    }
}
if {[catch {peak_error_pct $codes $transistors $predicted} worst]} {
    fail $worst
}
puts [format "peak_error_pct = %.3f" $worst]

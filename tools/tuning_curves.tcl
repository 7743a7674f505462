#!/usr/bin/env tclsh
# Model tuning curves at several corners

set prefix tuning-curves
source [file join [file dirname [info script]] model_run.tcl]
source [file join $model_root tools paste.tcl]

if {[llength $argv] < 3} {
    fail "usage: tuning_curves.tcl FOLDER DOC_PNG CORNER..."
}
set argv [lassign $argv work doc_png]
set channels {3494.4e6 3993.6e6 4492.8e6}
file mkdir $work

set arguments {}
foreach corner $argv {
    # Build the model on this corner's parameters
    set parameters [read_parameters [file join $model_root build model-$corner model_parameters.txt]]
    set vvp [file join $work model_$corner.vvp]
    build_model $parameters $vvp

    # Write every code's carrier
    set lines {}
    foreach line [split [run_model $vvp +curves] \n] {
        if {[regexp {^curve coarse (\d+) fine (\d+) carrier_hz (\S+)$} $line -> coarse fine carrier]} {
            if {![string is double -strict $carrier]} {
                fail "unreadable carrier at $corner: $line"
            }
            lappend lines "$coarse $fine $carrier"
        }
    }
    if {[llength $lines] != 5 * 256} {
        fail "the model printed [llength $lines] codes at $corner, expected [expr {5 * 256}]"
    }
    set table [file join $work curves_$corner.txt]
    emit $table [join $lines \n]\n

    # Find the code nearest each channel
    set codes {}
    foreach channel $channels {
        lassign [nearest_code $vvp $channel] coarse fine carrier
        puts [format "tuning-curves: %s, %.1f MHz on C %d F %d at %.1f MHz" $corner [expr {$channel / 1e6}] $coarse $fine [expr {$carrier / 1e6}]]
        lappend codes "$coarse,$fine"
    }
    lappend arguments "$corner=$table=[join $codes :]"
}

if {[catch {exec python3 [file join $model_root tools plot_curves.py] $doc_png {*}$arguments 2>@1} output]} {
    fail "tools/plot_curves.py failed: $output"
}
if {[file size $doc_png] > 150000} {
    fail "$doc_png takes [file size $doc_png] bytes, more than 150 kB"
}
puts "tuning-curves: wrote $doc_png"

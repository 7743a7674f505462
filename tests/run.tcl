#!/usr/bin/env tclsh
# Measurement script tests

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools paste.tcl]
set work [file join $root build tests]
file mkdir $work

# Read the listed misses, which are reported but do not fail the run
set misses {}
set miss_file [file join $root tests known_misses]
if {[file exists $miss_file]} {
    foreach line [split [slurp $miss_file] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
}

proc figures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set found $key $value
        }
    }
    return $found
}

# Judge one case against the expectations in its header
proc judge {text log} {
    set errors [regexp -all -line {^Error} $log]
    set found [figures $log]
    set wanted {}
    set failure_expected 0
    set message ""
    foreach line [split $text \n] {
        if {[regexp {^[*#] expect failure ?(.*)$} $line -> message]} {
            set failure_expected 1
        } elseif {[regexp {^[*#] expect (\w+) (\S+) (\S+)} $line -> key value tolerance]} {
            lappend wanted $key $value $tolerance
        }
    }
    if {$failure_expected} {
        if {$errors == 0 && [dict size $found] > 0} {
            return "gave figures [dict keys $found] with no error"
        }
        if {$message ne "" && [string first $message $log] < 0} {
            return "did not say '$message'"
        }
        return ""
    }
    if {[llength $wanted] == 0} {
        return "the case expects nothing"
    }
    if {$errors > 0} {
        return "the run reported an error"
    }
    foreach {key value tolerance} $wanted {
        if {![dict exists $found $key]} {
            return "no figure $key"
        }
        set seen [dict get $found $key]
        if {abs($seen - $value) > $tolerance} {
            return "$key = $seen, expected $value within $tolerance"
        }
    }
    return ""
}

set passed 0
set failed 0
set missed 0
proc count {name problem} {
    global passed failed missed misses
    if {$problem eq ""} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $misses} {
        incr missed
        puts "miss  $name: $problem (listed in tests/known_misses)"
    } else {
        incr failed
        puts "FAIL  $name: $problem"
    }
}

# Run the ngspice cases
foreach case [lsort [glob -directory [file join $root tests cases] *.sp]] {
    set name [file rootname [file tail $case]]
    set text [slurp $case]
    set deck [file join $work $name.sp]
    emit $deck [expand $root $text]
    set status [catch {exec ngspice -n -b $deck 2>@1} log]
    if {$status && ![regexp {Error|error:} $log]} {
        append log "\nError: ngspice exited abnormally"
    }
    emit [file join $work $name.log] $log
    count $name [judge $text $log]
}

# Run the Tcl cases of the model bench's fit
foreach case [lsort [glob -directory [file join $root tests cases] *.tcl]] {
    set name [file rootname [file tail $case]]
    set status [catch {exec tclsh $case 2>@1} log]
    if {$status} {
        append log "\nError: the case script exited abnormally"
    }
    emit [file join $work $name.log] $log
    count $name [judge [slurp $case] $log]
}

# Run the PSD cases, each a script that writes its own input
# A script that writes nothing stands for a missing input, so old outputs are deleted first.
foreach case [lsort [glob -directory [file join $root tests cases] psd_*.py]] {
    set name [file rootname [file tail $case]]
    set text [slurp $case]
    set wave [file join $work $name.txt]
    file delete -force $wave [file join $work $name.png] [file join $work $name.table]
    if {[catch {exec python3 $case $wave 2>@1} message]} {
        count $name "its input script failed: $message"
        continue
    }
    set options {}
    regexp -line {^# args (.*)$} $text -> options
    set status [catch {exec python3 [file join $root tools psd.py] $wave --png [file join $work $name.png] \
        --table [file join $work $name.table] {*}$options 2>@1} log]
    if {$status} {
        append log "\nError: tools/psd.py exited abnormally"
    }
    emit [file join $work $name.log] $log
    count $name [judge $text $log]
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

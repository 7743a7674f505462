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
        if {[regexp {^\* expect failure ?(.*)$} $line -> message]} {
            set failure_expected 1
        } elseif {[regexp {^\* expect (\w+) (\S+) (\S+)} $line -> key value tolerance]} {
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
        return "ngspice reported an error"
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
    set problem [judge $text $log]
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
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

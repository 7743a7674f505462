#!/usr/bin/env tclsh
# Seconds each bench run took

set runs [glob -nocomplain -directory build/signoff -type d */spec/*/*]
if {[llength $runs] == 0} {
    puts "bench seconds: no bench run was found under build/signoff"
    exit 0
}

# Take each run's time from its deck and log, which signoff writes at the start and end
puts "bench seconds (from the run folders' file times):"
foreach run [lsort $runs] {
    set deck [file join $run run.sp]
    set log [file join $run run.log]

    # A command bench leaves its command line and its log instead
    if {![file exists $deck] && [file exists [file join $run command.log.cmd]]} {
        set deck [file join $run command.log.cmd]
        set log [file join $run command.log]
    }
    if {![file exists $deck] || ![file exists $log]} {
        puts [format "  %-40s no run.sp or run.log" [file join {*}[lrange [file split $run] end-2 end]]]
        continue
    }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    puts [format "  %-40s %5d s" [file join {*}[lrange [file split $run] end-2 end]] $seconds]
}

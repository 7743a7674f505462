#!/usr/bin/env tclsh
# Metered copy of the top level

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools paste.tcl]
if {[llength $argv] != 2} {
    puts stderr "usage: meter_supplies.tcl TOP.spice OUT.spice"
    exit 2
}
lassign $argv source_path out_path
set metered_nets {vdd iref}

# Join continuation lines, so that each instance is one line
set text [regsub -all {\n\+} [slurp $source_path] { }]

# Move each instance's vdd and iref onto a net of its own, fed through a zero-volt source
set lines {}
set meters {}
foreach line [split $text \n] {
    if {![string match {[Xx]*} $line]} {
        lappend lines $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[string first = $line] >= 0} {
        error "meter_supplies: instance with parameters, not handled: $line"
    }
    set name [string range [lindex $words 0] 1 end]
    set nodes {}
    foreach node [lrange $words 1 end-1] {
        if {$node in $metered_nets} {
            lappend lines "V${node}_$name $node ${node}_$name 0"
            lappend meters V${node}_$name
            set node ${node}_$name
        }
        lappend nodes $node
    }
    lappend lines [join [list [lindex $words 0] {*}$nodes [lindex $words end]]]
}
if {[llength $meters] == 0} {
    error "meter_supplies: no instance in $source_path connects to [join $metered_nets { or }]"
}

# Write the copy under the original title
set lines [linsert $lines 1 "* written by tools/meter_supplies.tcl from $source_path, do not edit"]
file mkdir [file dirname $out_path]
emit $out_path "[join $lines \n]\n"
puts "wrote $out_path with meters [join $meters {, }]"

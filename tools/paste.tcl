# Control-script pasting for bench and test decks

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc emit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace each '*@ NAME' line with bench/NAME.ctl, recursively
proc expand {root text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\*@ (\w+)$} [string trim $line] -> part]} {
            set path [file join $root bench $part.ctl]
            if {![file exists $path]} {
                error "no control script bench/$part.ctl"
            }
            lappend lines "* bench/$part.ctl, pasted by tools/paste.tcl"
            lappend lines [expand $root [string trimright [slurp $path] \n]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

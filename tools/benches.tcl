#!/usr/bin/env tclsh
# Bench deck generator

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools paste.tcl]
set out [file join $root build bench]
file mkdir $out

# Write the single-purpose benches
foreach name {function idle ripple prf sleep energy edge_spacing} {
    emit [file join $out $name.sp] [expand $root [slurp [file join $root bench src $name.sp]]]
    puts "wrote build/bench/$name.sp"
}

# Write one channel bench and one burst display for each carrier
foreach kind {chan show} {
    set template [slurp [file join $root bench src $kind.sp]]
    foreach {channel hertz} {3494 3494.4e6 3994 3993.6e6 4493 4492.8e6} {
        set text [string map [list @target@ $hertz @name@ $kind$channel] $template]
        emit [file join $out $kind$channel.sp] [expand $root $text]
        puts "wrote build/bench/$kind$channel.sp"
    }
}

# Write the drawn driver's bench, chan3994 with the leaf cells that driver.toml does not list
set text [string map {@target@ 3993.6e6 @name@ drive} [slurp [file join $root bench src chan.sp]]]
set leaves {oneshot dco_ring dco_dac dco_caps mask_generator predriver dcblock decap}
regsub {\n} $text "\n[join [lmap cell $leaves {string cat .include { } ../../build/netlist/$cell.spice}] \n]\n" text
emit [file join $out drive.sp] [expand $root $text]
puts "wrote build/bench/drive.sp"

#!/usr/bin/env tclsh
# Long pulse train against the FCC mask

set prefix long-train
source [file join [file dirname [info script]] model_run.tcl]
source [file join $model_root tools paste.tcl]

if {[llength $argv] != 4} {
    fail "usage: long_train.tcl PARAMETERS DRIVER_FIGURES FOLDER DOC_PNG"
}
lassign $argv parameter_file driver_file work doc_png
set channels {3494.4e6 3993.6e6 4492.8e6}
set edges 1000
set spacing_ns 100
set seed 1
set hops {0 50}
set no_lines_db -200
set psd_keys {power_dbm peak_dbm_mhz peak_mhz smooth_peak_dbm_mhz smooth_peak_mhz margin_db margin_mhz}

# Read the corner's model parameters and the model's time step
set parameters [read_parameters $parameter_file]
if {![regexp -line {parameter real STEP = ([-+0-9.eE]+)} [slurp [file join $model_root model doorpulse.sv]] -> step]
        || ![string is double -strict $step]} {
    fail "model/doorpulse.sv has no readable STEP"
}

# Read swing and spur of each ring rate from the driver block run
if {[catch {slurp $driver_file} driver_log]} {
    fail "cannot read $driver_file, run make driver-block first"
}
if {![regexp -line {^driver block run: done$} $driver_log]} {
    fail "$driver_file does not end with a finished driver block run"
}
set block {}
foreach line [split $driver_log \n] {
    if {[regexp {^ring rate (\S+) Hz: vpp (\S+) V,} $line -> rate vpp]} {
        dict set block $rate vpp $vpp
    } elseif {[regexp {^ring rate (\S+) Hz: spectral peak .* spur (\S+) dB$} $line -> rate spur]} {
        dict set block $rate spur $spur
    }
}

# Match each channel to its ring rate
set figures {}
foreach channel $channels {
    set found 0
    dict for {rate values} $block {
        if {abs(3.0 * $rate - $channel) < 5e6} {
            foreach name {vpp spur} {
                if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
                    fail "$driver_file gives no $name at ring rate $rate Hz"
                }
            }
            dict set figures $channel [dict merge $values [dict create rate $rate]]
            set found 1
        }
    }
    if {!$found} {
        fail "$driver_file has no ring rate for the $channel Hz channel"
    }
}

# Gain of the model's bilinear band-pass at one frequency
proc network_gain {parameters step frequency} {
    set pi 3.14159265358979
    set centre [dict get $parameters NETWORK_CENTRE]
    set omega [expr {2.0 * $pi * $centre * $step}]
    set alpha [expr {sin($omega) * [dict get $parameters NETWORK_WIDTH] / (2.0 * $centre)}]
    set b0 [expr {$alpha / (1.0 + $alpha)}]
    set a1 [expr {-2.0 * cos($omega) / (1.0 + $alpha)}]
    set a2 [expr {(1.0 - $alpha) / (1.0 + $alpha)}]
    set theta [expr {2.0 * $pi * $frequency * $step}]
    set real [expr {1.0 + $a1 * cos($theta) + $a2 * cos(2.0 * $theta)}]
    set imaginary [expr {-$a1 * sin($theta) - $a2 * sin(2.0 * $theta)}]
    return [expr {2.0 * $b0 * abs(sin($theta)) / hypot($real, $imaginary)}]
}

# Read the 'name = value' figures of tools/psd.py
proc psd_figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $::psd_keys {
        if {![dict exists $found $name]} {
            fail "tools/psd.py printed no $name"
        }
    }
    return $found
}

file mkdir $work
set search [file join $work model_search.vvp]
build_model $parameters $search
set rows {}
set tables {}
foreach channel $channels {
    set name [expr {round($channel / 1e6)}]
    lassign [nearest_code $search $channel] coarse fine carrier
    set vpp [dict get $figures $channel vpp]
    set spur [dict get $figures $channel spur]

    # Refer the block run's swing to the drive, so the model's load swing equals it
    set gain [network_gain $parameters $step $carrier]
    set swing [expr {$vpp / $gain}]

    # Bracket the block run's lines with no lines and with lines raised to the load
    # The model adds its lines ahead of its band-pass, so the line at a third of the carrier
    # reaches the load some 12 dB under SPUR_DB. The raise puts it at the block run's figure.
    set third_loss [expr {20.0 * log10($gain / [network_gain $parameters $step [expr {$carrier / 3.0}]])}]
    set variants [list block $spur none $no_lines_db load [expr {$spur + $third_loss}]]
    puts [format "long-train: %s MHz on C %d F %d, model carrier %.1f MHz, block vpp %.3f V and spur %.1f dB at ring rate %s Hz" \
        $name $coarse $fine [expr {$carrier / 1e6}] $vpp $spur [dict get $figures $channel rate]]
    puts [format "long-train: %s MHz band-pass gain %.3f at the carrier, SWING %.3f V, loss at a third of the carrier %.1f dB" \
        $name $gain $swing $third_loss]

    dict for {lines spur_db} $variants {
        set vvp [file join $work model_${name}_$lines.vvp]
        build_model [dict merge $parameters [dict create SWING $swing SPUR_DB $spur_db]] $vvp

        # Measure one burst of the model at the load
        set wave [file join $work burst_${name}_$lines.txt]
        run_model $vvp +ccode=$coarse +fcode=$fine +mwcode=2 +edges=1 +first_ns=0.5 +stop_ns=10 +wave=$wave
        set low 0.0
        set high 0.0
        foreach line [split [string trim [slurp $wave]] \n] {
            set value [lindex $line 1]
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set model_vpp [expr {$high - $low}]
        puts [format "long-train: %s MHz, lines %s, model burst vpp %.3f V at the load" $name $lines $model_vpp]

        foreach hop $hops {
            if {$lines ne "block" && $hop != [lindex $hops end]} continue
            set run ${name}_hop${hop}_$lines
            set wave [file join $work train_$run.txt]
            puts "long-train: $run, $edges bursts"
            set output [run_model $vvp +ccode=$coarse +fcode=$fine +mwcode=2 +edges=$edges +first_ns=0.5 \
                +spacing_ns=$spacing_ns +hop_ns=$hop +seed=$seed +stop_ns=[expr {$edges * $spacing_ns}] +wave=$wave]
            if {![string match "*doorpulse_tb: done at*" $output]} {
                fail "the model run $run did not finish: $output"
            }
            set table [file join $work psd_$run.txt]
            if {[catch {exec python3 [file join $model_root tools psd.py] $wave --png [file join $work psd_$run.png] \
                    --table $table --title "model, $name MHz channel, hop $hop ns, lines $lines" 2>@1} output]} {
                fail "tools/psd.py failed on $run: $output"
            }
            set result [psd_figures $output]
            dict set tables $run $table
            lappend rows [list $name $coarse $fine [expr {$carrier / 1e6}] $swing $spur_db $model_vpp $lines $hop \
                {*}[lmap key $psd_keys {dict get $result $key}]]
            puts [format "long-train: %s peak %.1f dBm/MHz at %.0f MHz, least margin %.1f dB at %.0f MHz" \
                $run {*}[lmap key {peak_dbm_mhz peak_mhz margin_db margin_mhz} {dict get $result $key}]]
        }
    }
}

# Write the summary
set lines_text [list \
    "doorpulse long train at the model's typical parameters ($parameter_file) and the driver block run ($driver_file)" \
    "$edges bursts, edges every $spacing_ns ns moved by a pseudo-random hop in \[0, hop) ns, seed $seed, MW code 2" \
    "PSD of the load voltage across 50 ohm in 1 MHz bins over the whole record, taken as EIRP with a 0 dBi antenna" \
    "lines: block is SPUR_DB from the block run, none has no lines, load raises SPUR_DB so that the line at a third of the carrier reaches the load at the block run's figure" \
    "smooth: the peak of the PSD's running mean over 51 bins" \
    "" \
    [format "%-8s %-7s %-8s %-8s %-7s %-7s %-6s %-4s %-9s %-9s %-6s %-9s %-6s %-9s %-6s" \
        channel code carrier swing_v spur_db vpp_v lines hop power_dbm peak mhz smooth mhz margin_db mhz]]
foreach row $rows {
    lassign $row name coarse fine carrier swing spur_db model_vpp lines hop power peak peak_mhz smooth smooth_mhz margin margin_mhz
    lappend lines_text [format "%-8s %-7s %-8.1f %-8.3f %-7.1f %-7.3f %-6s %-4s %-9.2f %-9.2f %-6.0f %-9.2f %-6.0f %-9.2f %-6.0f" \
        $name "$coarse/$fine" $carrier $swing $spur_db $model_vpp $lines $hop $power $peak $peak_mhz $smooth $smooth_mhz $margin $margin_mhz]
}
emit [file join $work summary.txt] [join $lines_text \n]\n
puts [join $lines_text \n]

# Plot every channel against the mask, without and with the hop
set arguments {}
foreach hop $hops {
    if {$hop == 0} {
        set title "no hop, the 10 MHz lines alone (the empty bins between them left out)"
    } else {
        set title "edges moved by a pseudo-random hop in \[0, $hop) ns"
    }
    lappend arguments --panel $title
    foreach channel $channels {
        set name [expr {round($channel / 1e6)}]
        lappend arguments "$name MHz=[dict get $tables ${name}_hop${hop}_block]"
    }
}
set png [file join $work long_train_psd.png]
if {[catch {exec python3 [file join $model_root tools plot_psd.py] $png \
        --title "make long-train: model at typical, $edges bursts at 10 Mpulse/s, load power as EIRP with 0 dBi" {*}$arguments 2>@1} output]} {
    fail "tools/plot_psd.py failed: $output"
}
if {[file size $png] > 150000} {
    fail "$png takes [file size $png] bytes, more than 150 kB"
}
file copy -force $png $doc_png
puts "long-train: wrote [file join $work summary.txt] and $doc_png"

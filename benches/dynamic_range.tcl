# Dynamic range from THD and noise

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval dynamic_range {
    variable clock 10000.0
    variable offset 50e-6
    variable usage "usage: tclsh dynamic_range.tcl NOISEFILE LIMIT_DB START TONE PERIODS FILE:VPP ?FILE:VPP ...?"
}

proc dynamic_range::fail {message} {
    return -code error -errorcode {DYNAMIC_RANGE FAIL} $message
}

# Read the integrated output noise written by print onoise_total

proc dynamic_range::read_noise {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read noise file $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read noise file $path: $message"
    }

    # Accept other printed scalars beside onoise_total, one name = value a line
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value_text]} {
            fail "$path line $line_number: expected \"name = value\", got \"[string trim $line]\""
        }
        if {$name ne "onoise_total"} {
            continue
        }
        set value [tone::parse_number $value_text]
        if {$value eq ""} {
            fail "$path line $line_number: onoise_total \"$value_text\" is not a number"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        fail "$path: no onoise_total line (print it from the noise2 plot)"
    }
    if {[llength $values] > 1} {
        fail "$path: [llength $values] onoise_total lines, expected one"
    }
    set noise [lindex $values 0]
    if {$noise <= 0} {
        fail "$path: onoise_total is $noise V, expected above 0"
    }
    return $noise
}

# Split FILE:VPP pairs and sort them by amplitude

proc dynamic_range::parse_pairs {pairs} {
    set result {}
    foreach pair $pairs {
        # Split at the last colon, so a path may hold colons of its own
        if {![regexp {^(.+):([^:]*)$} $pair -> path vpp_text]} {
            fail "expected FILE:VPP, not \"$pair\""
        }
        set vpp [tone::parse_number $vpp_text]
        if {$vpp eq "" || $vpp <= 0} {
            fail "amplitude in \"$pair\" must be a positive number of volts peak to peak"
        }
        lappend result [list $vpp $path]
    }
    set result [lsort -real -index 0 $result]

    # Reject amplitudes that repeat or share a figure name
    set previous ""
    foreach entry $result {
        set vpp [lindex $entry 0]
        if {$previous ne ""} {
            if {$vpp == $previous} {
                fail "amplitude $vpp Vpp is given twice"
            }
            if {[millivolts $vpp] == [millivolts $previous]} {
                fail "amplitudes $previous and $vpp Vpp both round to [millivolts $vpp] mVpp"
            }
        }
        set previous $vpp
    }
    return $result
}

proc dynamic_range::millivolts {vpp} {
    return [expr {round($vpp * 1000.0)}]
}

# Measure THD and the output fundamental in rms volts

proc dynamic_range::measure {path start tone periods} {
    variable clock
    variable offset
    set wave [tone::read_wave $path]
    if {[catch {tone::measure $wave $start $tone $periods $clock $offset} result]} {
        fail "$path: $result"
    }
    if {![dict exists $result figures thd_db]} {
        fail "$path: [join [dict get $result notes] {, }]"
    }

    # Take the rms from the same bin that tone::measure uses
    set count [dict get $result count]
    set moments [tone::instants $start $offset $clock $count]
    lassign [tone::sample [dict get $wave times] [list [dict get $wave output]] $moments] outputs
    set rms [expr {sqrt(2.0) * [tone::magnitude [tone::dft $outputs $periods]] / $count}]

    return [dict create thd_db [dict get $result figures thd_db] rms $rms \
        notes [dict get $result notes] count $count points [llength [dict get $wave times]]]
}

# Find the THD-limited input and format the figures

proc dynamic_range::evaluate {noise limit entries} {
    # Stop at the first amplitude over the limit, so a dip in THD above it is never chosen
    set chosen ""
    foreach entry $entries {
        lassign $entry vpp path measurement
        if {[dict get $measurement thd_db] > $limit} {
            break
        }
        set chosen $entry
    }
    if {$chosen eq ""} {
        lassign [lindex $entries 0] vpp path measurement
        fail [format "THD at the smallest amplitude %g Vpp is %.2f dB, above the limit of %g dB" \
            $vpp [dict get $measurement thd_db] $limit]
    }

    lassign $chosen vpp path measurement
    set lines {}
    lappend lines [format "dr_db = %.4f" [expr {20.0 * log10([dict get $measurement rms] / $noise)}]]
    lappend lines [format "dr_input_vpp = %.6g" $vpp]
    lappend lines [format "dr_thd_db = %.4f" [dict get $measurement thd_db]]
    lappend lines [format "noise_uv = %.6g" [expr {$noise * 1e6}]]
    foreach entry $entries {
        lassign $entry vpp path measurement
        lappend lines [format "thd_at_%dmvpp_db = %.4f" [millivolts $vpp] [dict get $measurement thd_db]]
    }
    return $lines
}

# Run the command line

proc dynamic_range::main {arguments} {
    variable usage
    variable clock
    variable offset
    if {[llength $arguments] < 6} {
        fail $usage
    }
    lassign $arguments noise_path limit_text start_text tone_text periods_text
    set limit [tone::argument_number LIMIT_DB $limit_text]
    set start [tone::argument_number START $start_text]
    set tone [tone::argument_number TONE $tone_text]
    if {![regexp {^[0-9]+$} $periods_text]} {
        fail "PERIODS must be a whole number, not \"$periods_text\""
    }
    set periods [scan $periods_text %d]
    set pairs [parse_pairs [lrange $arguments 5 end]]

    # Check the arguments before reading long files
    tone::sample_count $tone $periods $clock $offset
    if {2.0 * $tone >= $clock / 2.0} {
        fail [format "second harmonic of %g Hz is at or above %g Hz, so THD cannot be measured" \
            $tone [expr {$clock / 2.0}]]
    }
    set noise [read_noise $noise_path]

    # Measure every amplitude
    set entries {}
    foreach pair $pairs {
        lassign $pair vpp path
        lappend entries [list $vpp $path [measure $path $start $tone $periods]]
    }
    set lines [evaluate $noise $limit $entries]

    # Report only after every file has passed, so a failure leaves one line on stderr
    foreach note [dict get [lindex $entries 0 2] notes] {
        puts stderr "dynamic_range: $note"
    }
    foreach entry $entries {
        lassign $entry vpp path measurement
        puts stderr [format "dynamic_range: %g Vpp, THD %.2f dB, output %.4g V rms, %d samples from %d points of %s" \
            $vpp [dict get $measurement thd_db] [dict get $measurement rms] \
            [dict get $measurement count] [dict get $measurement points] $path]
    }
    foreach line $lines {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {dynamic_range::main $::argv} message]} {
        puts stderr "dynamic_range: $message"
        exit 1
    }
}

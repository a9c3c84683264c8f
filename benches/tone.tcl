# Tone gain, phase and distortion

namespace eval tone {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable harmonics 10
    variable usage "usage: tclsh tone.tcl FILE PREFIX START TONE PERIODS ?CLOCK? ?OFFSET?"
}

proc tone::fail {message} {
    return -code error -errorcode {TONE FAIL} $message
}

# Parse one decimal number, or return an empty string

proc tone::parse_number {text} {
    variable number
    if {![regexp "^$number\$" $text]} {
        return ""
    }
    set value [scan $text %g]
    if {!(abs($value) < Inf)} {
        return ""
    }
    return $value
}

proc tone::argument_number {name text} {
    set value [parse_number $text]
    if {$value eq ""} {
        fail "$name must be a number, not \"$text\""
    }
    return $value
}

# Read a wrdata file into a dict of names, times, output and input

proc tone::read_wave {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }

    # Drop only the final line ends, so an empty line inside the data is still an error
    set lines [split [string trimright $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "$path: no header line"
    }

    # Check the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != 3} {
        fail "$path: header has [llength $names] names, expected 3 (time, output, input)"
    }
    foreach name $names {
        if {[parse_number $name] ne ""} {
            fail "$path: header holds the number $name, expected names (set wr_vecnames)"
        }
    }

    # Parse the rows
    set row "^\\s*($number)\\s+($number)\\s+($number)\\s*\$"
    set times {}
    set outputs {}
    set inputs {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {![regexp $row $line -> time output input]} {
            fail "$path line $line_number: expected three numbers, got \"[string trim $line]\""
        }
        set values [scan "$time $output $input" "%g %g %g"]
        foreach value $values {
            if {!(abs($value) < Inf)} {
                fail "$path line $line_number: value out of range"
            }
        }
        lassign $values time output input
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            fail "$path line $line_number: time $time does not increase"
        }
        lappend times $time
        lappend outputs $output
        lappend inputs $input
    }
    if {[llength $times] < 2} {
        fail "$path: [llength $times] data points, at least 2 are needed"
    }

    return [dict create names $names times $times output $outputs input $inputs]
}

# List the ADC sampling instants

proc tone::instants {start offset clock count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$start + $offset + double($index) / $clock}]
    }
    return $result
}

# Interpolate every column at increasing instants

proc tone::sample {times columns instants} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set span [expr {$last - $first}]

    # Allow a rounding error of 1e-9 of the file's span at either end
    set slack [expr {1e-9 * $span}]
    if {[lindex $instants 0] < $first - $slack || [lindex $instants end] > $last + $slack} {
        fail [format "sampling window %.9g s to %.9g s runs outside the data (%.9g s to %.9g s)" \
            [lindex $instants 0] [lindex $instants end] $first $last]
    }

    set results [lrepeat [llength $columns] {}]
    set upper [expr {[llength $times] - 1}]
    set index 0
    foreach instant $instants {
        set instant [expr {min(max($instant, $first), $last)}]

        # Find the segment that holds the instant
        while {$index < $upper - 1 && [lindex $times $index+1] <= $instant} {
            incr index
        }
        set left [lindex $times $index]
        set right [lindex $times $index+1]
        set weight [expr {($instant - $left) / ($right - $left)}]

        set column_index 0
        foreach column $columns {
            set low [lindex $column $index]
            set high [lindex $column $index+1]
            lset results $column_index end+1 [expr {$low + $weight * ($high - $low)}]
            incr column_index
        }
    }
    return $results
}

# Return the DFT of samples at one bin as {real imaginary}

proc tone::dft {samples bin} {
    set count [llength $samples]
    set step [expr {2.0 * acos(-1) / $count}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        # Reduce the phase in integers to keep long records exact
        set angle [expr {$step * (($bin * $index) % $count)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [list $real $imaginary]
}

proc tone::magnitude {pair} {
    lassign $pair real imaginary
    return [expr {hypot($real, $imaginary)}]
}

proc tone::swing {samples} {
    set low [lindex $samples 0]
    set high $low
    foreach value $samples {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [expr {($high - $low) / 2.0}]
}

# Check the arguments and return the sample count

proc tone::sample_count {tone periods clock offset} {
    if {$tone <= 0} {
        fail "TONE must be above 0 Hz"
    }
    if {$clock <= 0} {
        fail "CLOCK must be above 0 Hz"
    }
    if {$periods < 1} {
        fail "PERIODS must be at least 1"
    }
    if {$offset < 0 || $offset >= 1.0 / $clock} {
        fail "OFFSET must lie within one clock period (0 to [expr {1.0 / $clock}] s)"
    }
    if {$tone >= $clock / 2.0} {
        fail "tone $tone Hz is at or above the Nyquist frequency [expr {$clock / 2.0}] Hz"
    }
    set exact [expr {$periods * $clock / $tone}]
    set count [expr {round($exact)}]
    if {abs($exact - $count) > 1e-6} {
        fail [format "%d periods of %g Hz at %g Hz give %.6f samples, not a whole number (sampling must be coherent)" \
            $periods $tone $clock $exact]
    }
    return $count
}

# Measure gain, phase and THD and return them as a dict with notes

proc tone::measure {wave start tone periods {clock 10000} {offset 50e-6}} {
    variable harmonics
    set count [sample_count $tone $periods $clock $offset]
    set moments [instants $start $offset $clock $count]
    lassign [sample [dict get $wave times] \
        [list [dict get $wave output] [dict get $wave input]] $moments] outputs inputs

    # Compare both columns at the fundamental
    set output_bin [dft $outputs $periods]
    set input_bin [dft $inputs $periods]
    set input_size [magnitude $input_bin]
    set output_size [magnitude $output_bin]
    if {2.0 * $input_size / $count <= 1e-6 * [swing $inputs]} {
        fail "input amplitude at $tone Hz is zero"
    }
    if {2.0 * $output_size / $count <= 1e-6 * [swing $outputs]} {
        fail "output amplitude at $tone Hz is zero"
    }
    lassign $output_bin output_real output_imaginary
    lassign $input_bin input_real input_imaginary
    set denominator [expr {$input_real ** 2 + $input_imaginary ** 2}]
    set ratio_real [expr {($output_real * $input_real + $output_imaginary * $input_imaginary) / $denominator}]
    set ratio_imaginary [expr {($output_imaginary * $input_real - $output_real * $input_imaginary) / $denominator}]
    set phase [expr {atan2($ratio_imaginary, $ratio_real) * 180.0 / acos(-1)}]
    if {$ratio_real < 0} {
        fail [format "output is inverted at %g Hz (phase %.1f deg), check the node order of both columns" \
            $tone $phase]
    }
    set gain [expr {20.0 * log10(hypot($ratio_real, $ratio_imaginary))}]

    # Add the harmonic powers below Nyquist
    set notes {}
    set skipped {}
    set power 0.0
    set used 0
    for {set order 2} {$order <= $harmonics} {incr order} {
        if {$order * $tone >= $clock / 2.0} {
            lappend skipped $order
            continue
        }
        set power [expr {$power + [magnitude [dft $outputs [expr {$order * $periods}]]] ** 2}]
        incr used
    }
    if {[llength $skipped] > 0} {
        lappend notes [format "harmonics %s are at or above %g Hz and are skipped" \
            [join $skipped ", "] [expr {$clock / 2.0}]]
    }
    set figures [dict create gain_db $gain phase_deg $phase]
    if {$used == 0} {
        lappend notes "no harmonic lies below Nyquist, so THD is not reported"
    } else {
        # Clamp a distortion-free record to -300 dB to avoid the log of zero
        set distortion [expr {$power / $output_size ** 2}]
        dict set figures thd_db [expr {$distortion > 1e-30 ? 10.0 * log10($distortion) : -300.0}]
    }

    return [dict create figures $figures notes $notes count $count]
}

# Format the figures as name = number lines

proc tone::figure_lines {prefix figures} {
    set lines {}
    dict for {name value} $figures {
        if {$prefix ne "-"} {
            set name [expr {$name eq "gain_db" ? "${prefix}_db" : "${prefix}_$name"}]
        }
        lappend lines [format "%s = %.4f" $name $value]
    }
    return $lines
}

# Run the command line

proc tone::main {arguments} {
    variable usage
    if {[llength $arguments] < 5 || [llength $arguments] > 7} {
        fail $usage
    }
    lassign $arguments path prefix start_text tone_text periods_text clock_text offset_text
    if {![regexp {^-$|^[A-Za-z_][A-Za-z0-9_]*$} $prefix]} {
        fail "PREFIX must be a name or -, not \"$prefix\""
    }
    set start [argument_number START $start_text]
    set tone [argument_number TONE $tone_text]
    if {![regexp {^[0-9]+$} $periods_text]} {
        fail "PERIODS must be a whole number, not \"$periods_text\""
    }
    set periods [scan $periods_text %d]
    set clock 10000.0
    if {$clock_text ne ""} {
        set clock [argument_number CLOCK $clock_text]
    }
    set offset 50e-6
    if {$offset_text ne ""} {
        set offset [argument_number OFFSET $offset_text]
    }

    # Check the arguments before reading a long file
    sample_count $tone $periods $clock $offset

    set wave [read_wave $path]
    set result [measure $wave $start $tone $periods $clock $offset]
    puts stderr [format "tone: %d samples at %g Hz over %d tone periods, from %d points" \
        [dict get $result count] $clock $periods [llength [dict get $wave times]]]
    foreach note [dict get $result notes] {
        puts stderr "tone: $note"
    }
    foreach line [figure_lines $prefix [dict get $result figures]] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {tone::main $::argv} message]} {
        puts stderr "tone: $message"
        exit 1
    }
}

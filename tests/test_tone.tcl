# Tone measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches tone.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp lulfilt_tone_[pid]]
file mkdir $scratch
source $script

set pi [expr {acos(-1)}]
set half_db [expr {20.0 * log10(0.5)}]

# Build a time grid from repeating steps

proc time_grid {stop steps} {
    set times {0.0}
    set index 0
    while {[lindex $times end] < $stop} {
        lappend times [expr {[lindex $times end] + [lindex $steps [expr {$index % [llength $steps]}]]}]
        incr index
    }
    return $times
}

# Evaluate a sum of sines given as {amplitude order phase_deg} terms

proc tone_sum {times frequency terms {level 0.0}} {
    global pi
    lmap time $times {
        set value $level
        foreach term $terms {
            lassign $term amplitude order phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $order * $frequency * $time + $phase * $pi / 180)}]
        }
        set value
    }
}

proc write_wave {name times outputs inputs} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel " time            v(lpp,lpn)      v(sigp,sign)"
    foreach time $times output $outputs input $inputs {
        puts $channel [format " %.12e  %.12e  %.12e" $time $output $input]
    }
    close $channel
    return $path
}

# Write a 1 kHz test wave on a 2 us grid, input 30 mV

proc tone_file {name output_terms {level 0.0}} {
    set times [time_grid 4.2e-3 {2e-6}]
    return [write_wave $name $times [tone_sum $times 1000 $output_terms $level] \
        [tone_sum $times 1000 {{0.03 1 0}}]]
}

# Run the command line and return its exit code, figures and messages

proc run_tone {args} {
    global script scratch
    run_script $script $scratch {*}$args
}

proc check_failure {result pattern} {
    check_failed $result "tone: $pattern"
}

# Known gains and phases

test tone.gain_unity {
    set path [tone_file unity.dat {{0.03 1 0}}]
    check_figures [run_tone $path - 0 1000 4] {gain_db 0.0 phase_deg 0.0} 0.01
}

test tone.gain_half {
    set path [tone_file half.dat {{0.015 1 0}}]
    check_figures [run_tone $path - 0 1000 4] [list gain_db $half_db phase_deg 0.0] 0.01
}

test tone.phase_lag {
    set path [tone_file lag.dat {{0.024 1 -45}}]
    check_figures [run_tone $path - 0 1000 4] \
        [list gain_db [expr {20.0 * log10(0.8)}] phase_deg -45.0] 0.01
}

test tone.phase_lag_80 {
    set path [tone_file lag80.dat {{0.03 1 -80}}]
    check_figures [run_tone $path - 0 1000 4] {gain_db 0.0 phase_deg -80.0} 0.01
}

test tone.dc_offset {
    set path [tone_file offset.dat {{0.015 1 0}} 0.2]
    set result [run_tone $path - 0 1000 4]
    check_figures $result [list gain_db $half_db phase_deg 0.0] 0.01
    if {[dict get $result figures thd_db] > -100} {
        error "thd_db is [dict get $result figures thd_db], expected below -100"
    }
}

# Known distortion

test tone.thd_third {
    set path [tone_file third.dat {{0.03 1 0} {0.0003 3 0}}]
    check_figures [run_tone $path - 0 1000 4] {gain_db 0.0 thd_db -40.0} 0.1
}

test tone.thd_two_harmonics {
    set path [tone_file two.dat {{0.03 1 0} {0.0003 2 30} {0.0003 3 -60}}]
    check_figures [run_tone $path - 0 1000 4] \
        [list gain_db 0.0 thd_db [expr {10.0 * log10(2e-4)}]] 0.1
}

test tone.thd_skips_above_nyquist {
    set times [time_grid 2.2e-3 {1e-6}]
    set path [write_wave skip.dat $times [tone_sum $times 2000 {{0.03 1 0} {0.0003 2 0}}] \
        [tone_sum $times 2000 {{0.03 1 0}}]]
    set result [run_tone $path - 0 2000 2]
    check_figures $result {gain_db 0.0 thd_db -40.0} 0.1
    check_match "note" "*harmonics 3, 4, 5, 6, 7, 8, 9, 10 are at or above 5000 Hz*" \
        [dict get $result messages]
}

# Sampling instants and interpolation

test tone.interpolation_exact {
    set times {0.0 1e-5 4e-5 5e-5}
    set columns {{0.0 1.0 -2.0 3.0} {3.0 -2.0 1.0 0.0}}
    set instants {0.0 0.5e-5 2e-5 4e-5 4.5e-5 5e-5}
    lassign [tone::sample $times $columns $instants] first second
    foreach actual $first expected {0.0 0.5 0.0 -2.0 0.5 3.0} {
        check_near "output sample" $actual $expected 1e-12
    }
    foreach actual $second expected {3.0 0.5 -1.0 1.0 0.5 0.0} {
        check_near "input sample" $actual $expected 1e-12
    }
}

test tone.dft_sign {
    set cosine {}
    set sine {}
    for {set index 0} {$index < 20} {incr index} {
        lappend cosine [expr {cos(2 * $pi * 3 * $index / 20)}]
        lappend sine [expr {sin(2 * $pi * 3 * $index / 20)}]
    }
    lassign [tone::dft $cosine 3] real imaginary
    check_near "cosine real" $real 10.0 1e-9
    check_near "cosine imaginary" $imaginary 0.0 1e-9
    lassign [tone::dft $sine 3] real imaginary
    check_near "sine real" $real 0.0 1e-9
    check_near "sine imaginary" $imaginary -10.0 1e-9
}

test tone.nonuniform_steps {
    set times [time_grid 10.2e-3 {3e-6 7e-6 11e-6 5e-6 13e-6 2e-6}]
    set path [write_wave ragged.dat $times [tone_sum $times 200 {{0.015 1 -30}}] \
        [tone_sum $times 200 {{0.03 1 0}}]]
    check_figures [run_tone $path - 0 200 2] [list gain_db $half_db phase_deg -30.0] 0.01
}

# Build an output that follows the input at half gain only near each sampling instant and
# is inverted elsewhere, so a wrong START, OFFSET or CLOCK reads an inverted output.
proc held_output {times inputs start offset clock} {
    lmap time $times input $inputs {
        set phase [expr {fmod($time - $start - $offset + 0.5 / $clock, 1.0 / $clock)}]
        if {$phase < 0} {
            set phase [expr {$phase + 1.0 / $clock}]
        }
        expr {abs($phase - 0.5 / $clock) <= 5e-6 ? 0.5 * $input : -$input}
    }
}

test tone.sampling_instants {
    set times [time_grid 5.2e-3 {1e-6}]
    set inputs [tone_sum $times 1000 {{0.03 1 0}}]
    set path [write_wave held.dat $times [held_output $times $inputs 1.03e-3 50e-6 10000] $inputs]
    check_figures [run_tone $path - 1.03e-3 1000 4] [list gain_db $half_db phase_deg 0.0] 0.01
}

test tone.sampling_instants_clock_offset {
    set times [time_grid 5.2e-3 {1e-6}]
    set inputs [tone_sum $times 1000 {{0.03 1 0}}]
    set path [write_wave held_fast.dat $times [held_output $times $inputs 1.03e-3 20e-6 20000] $inputs]
    check_figures [run_tone $path - 1.03e-3 1000 4 20000 20e-6] \
        [list gain_db $half_db phase_deg 0.0] 0.01
}

# Figure names

test tone.names_prefix {
    set result [run_tone [file join $cases good.dat] gain_2k 0 1000 1]
    check_equal "names" [lmap line [dict get $result lines] {lindex $line 0}] \
        {gain_2k_db gain_2k_phase_deg gain_2k_thd_db}
    foreach line [dict get $result lines] {
        check_match "line" "* = *" $line
    }
    check_figures $result [list gain_2k_db $half_db gain_2k_phase_deg 0.0] 0.01
}

test tone.names_unprefixed {
    set result [run_tone [file join $cases good.dat] - 0 1000 1]
    check_equal "names" [lmap line [dict get $result lines] {lindex $line 0}] \
        {gain_db phase_deg thd_db}
}

# Faults that must fail

test tone.inverted_output {
    set path [tone_file inverted.dat {{-0.015 1 0}}]
    check_failure [run_tone $path - 0 1000 4] "*inverted*"
}

test tone.phase_lag_100_fails {
    set path [tone_file lag100.dat {{0.03 1 -100}}]
    check_failure [run_tone $path - 0 1000 4] "*inverted*"
}

test tone.zero_input {
    set times [time_grid 4.2e-3 {2e-6}]
    set path [write_wave zero.dat $times [tone_sum $times 1000 {{0.03 1 0}}] \
        [tone_sum $times 1000 {} 0.0]]
    check_failure [run_tone $path - 0 1000 4] "*input amplitude*zero*"
}

test tone.noncoherent_window {
    check_failure [run_tone [file join $cases good.dat] - 0 300 1] "*not a whole number*"
}

test tone.tone_at_nyquist {
    check_failure [run_tone [file join $cases good.dat] - 0 5000 1] "*Nyquist*"
}

test tone.window_after_data {
    check_failure [run_tone [file join $cases good.dat] - 0 1000 2] "*outside the data*"
}

test tone.window_before_data {
    check_failure [run_tone [file join $cases good.dat] - -1e-4 1000 1] "*outside the data*"
}

test tone.missing_file {
    check_failure [run_tone [file join $scratch absent.dat] - 0 1000 1] "cannot read*"
}

test tone.bad_arguments {
    set good [file join $cases good.dat]
    foreach {arguments pattern} [list \
        [list $good - 0 1000] "usage:*" \
        [list $good - 0 1000 1 10000 50e-6 extra] "usage:*" \
        [list $good - 0 1k 1] "TONE must be a number*" \
        [list $good - 0 1000 1.5] "PERIODS must be a whole number*" \
        [list $good - 0 1000 0] "PERIODS must be at least 1*" \
        [list $good - 0 -1000 1] "TONE must be above 0 Hz*" \
        [list $good "" 0 1000 1] "PREFIX must be a name*" \
        [list $good - 0 1000 1 10000 100e-6] "OFFSET must lie within one clock period*"] {
        check_failure [run_tone {*}$arguments] $pattern
    }
}

# Committed file cases

test tone.case_good {
    check_figures [run_tone [file join $cases good.dat] - 0 1000 1] \
        [list gain_db $half_db phase_deg 0.0] 0.01
}

foreach {name pattern} {
    garbled.dat "*line 9: expected three numbers*"
    short_row.dat "*line 9: expected three numbers*"
    long_row.dat "*line 9: expected three numbers*"
    nan_value.dat "*line 9: expected three numbers*"
    blank_line.dat "*line 11: expected three numbers*"
    header_two_names.dat "*header has 2 names, expected 3*"
    header_four_names.dat "*header has 4 names, expected 3*"
    no_header.dat "*header holds the number*"
    time_backwards.dat "*line 10: time * does not increase*"
    repeated_time.dat "*line 10: time * does not increase*"
    one_point.dat "*1 data points, at least 2*"
} {
    test tone.case_[file rootname $name] {
        check_failure [run_tone [file join $cases $name] - 0 1000 1] $pattern
    }
}

file delete -force $scratch

# Tuned bench measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches tuned.tcl]
set scratch [file join /tmp lulfilt_tuned_[pid]]
file mkdir $scratch
source $script

set pi [expr {acos(-1)}]

proc check_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected \"$pattern\""
    }
    check_match "message" $pattern $message
}

# Phase in degrees of a band-pass response at one frequency
proc bp_phase {f0 quality frequency} {
    expr {atan($quality * ($f0 / $frequency - $frequency / $f0)) * 180.0 / acos(-1)}
}

# Write a wrdata file of time, output and input
proc write_wave {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [format " %.15e  %.15e  %.15e" {*}$row]
    }
    close $channel
}

# LP record: 1 mV in the running windows, with a step of extra in the late windows
proc lp_rows {dc_extra tone_extra} {
    set rows {}
    for {set index 0} {$index <= 1940} {incr index} {
        set time [expr {14.9e-3 + 5e-6 * $index}]
        set value 1e-3
        if {$time >= 21.5e-3 && $time < 22.5e-3} {
            set value [expr {$value + $dc_extra}]
        }
        if {$time >= 23.5e-3 && $time < 24.5e-3} {
            set value [expr {$value + $tone_extra}]
        }
        lappend rows [list $time $value 0.0]
    }
    return $rows
}

# BP record of a two-tone input through a band-pass of f0 and Q
proc bp_rows {f0 quality} {
    global pi
    set rows {}
    for {set index 0} {$index <= 4800} {incr index} {
        set time [expr {18.9e-3 + 0.25e-6 * $index}]
        set input 0.0
        set output 0.0
        foreach frequency {19000.0 21000.0} {
            set detune [expr {$quality * ($f0 / $frequency - $frequency / $f0)}]
            set gain [expr {1.0 / sqrt(1.0 + $detune ** 2)}]
            set phase [expr {atan($detune)}]
            set angle [expr {2.0 * $pi * $frequency * $time}]
            set input [expr {$input + 2.5e-3 * sin($angle)}]
            set output [expr {$output + 2.5e-3 * $gain * sin($angle + $phase)}]
        }
        lappend rows [list $time $output $input]
    }
    return $rows
}

# f0 from two phases

test tuned.solve_known {
    foreach {f0 quality} {20400.0 1.05 18000.0 0.95 22500.0 1.0 20000.0 1.1} {
        lassign [tuned::solve 19000.0 [bp_phase $f0 $quality 19000.0] 21000.0 [bp_phase $f0 $quality 21000.0] 200] found q
        check_near "f0 for $f0 Hz" $found $f0 [expr {1e-6 * $f0}]
        check_near "Q for $f0 Hz" $q $quality 1e-6
    }
}

test tuned.solve_errors {
    check_error "phase does not fall with frequency*" {tuned::solve 19000.0 -5.0 21000.0 5.0 200}
    check_error "tones must be positive and in rising order*" {tuned::solve 21000.0 5.0 19000.0 -5.0 200}
    check_error "band-pass phase 89.5 deg lies too near 90 deg*" {tuned::solve 19000.0 89.5 21000.0 5.0 200}
}

# Samples with the loop running against frozen

test tuned.shift_known {
    set path [file join $scratch shift.txt]
    write_wave $path "time lp in" [lp_rows 50e-6 -20e-6]
    set wave [tone::read_wave $path]
    check_near "DC shift" [tuned::largest_shift $wave 15e-3 1e-3 6.5e-3 10000.0 50e-6] 50e-6 1e-12
    check_near "tone shift" [tuned::largest_shift $wave 17e-3 1e-3 6.5e-3 10000.0 50e-6] 20e-6 1e-12

    # Reversing which window is larger gives the same magnitude
    write_wave $path "time lp in" [lp_rows -50e-6 20e-6]
    set wave [tone::read_wave $path]
    check_near "DC shift, other sign" [tuned::largest_shift $wave 15e-3 1e-3 6.5e-3 10000.0 50e-6] 50e-6 1e-12
}

test tuned.shift_outside {
    set path [file join $scratch short.txt]
    write_wave $path "time lp in" [lrange [lp_rows 0.0 0.0] 0 1000]
    set wave [tone::read_wave $path]
    check_error "sampling window * runs outside the data*" {tuned::largest_shift $wave 15e-3 1e-3 6.5e-3 10000.0 50e-6}
}

# Whole script

test tuned.main_known {
    set lp [file join $scratch lp.txt]
    set bp [file join $scratch bp.txt]
    write_wave $lp "time lp in" [lp_rows 40e-6 0.0]
    write_wave $bp "time bp in" [bp_rows 20300.0 1.02]
    set result [run_script $script $scratch $lp $bp]
    check_figures $result {lp_shift_dc_uv 40.0 lp_shift_tone_uv 0.0 f0_err_pct 1.5 q 1.02} 0.001
}

test tuned.main_failures {
    set lp [file join $scratch lp.txt]
    set bp [file join $scratch bp.txt]
    check_failed [run_script $script $scratch $lp [file join $scratch missing.txt]] "tuned: cannot read *missing.txt"
    set channel [open [file join $scratch garbled.txt] w]
    puts $channel "time bp in"
    puts $channel " 1.5e-02 2.0e-03 x"
    close $channel
    check_failed [run_script $script $scratch $lp [file join $scratch garbled.txt]] "tuned: *line 2: expected three numbers*"
    check_failed [run_script $script $scratch $lp] "tuned: usage: *"
}

file delete -force $scratch

# Tuned bench measurements

source [file join [file dirname [file normalize [info script]]] tone.tcl]

namespace eval tuned {
    variable usage "usage: tclsh tuned.tcl LP_FILE BP_FILE"
    variable target 20000.0
    variable clock 10000.0
    variable offset 50e-6
    variable shift 6.5e-3
    variable dc_start 15e-3
    variable tone_start 17e-3
    variable window 1e-3
    variable pair_start 19e-3
    variable low_tone 19000.0
    variable high_tone 21000.0
    variable pair_clock 2.0e6
    variable steps 200
}

proc tuned::fail {message} {
    return -code error -errorcode {TUNED FAIL} $message
}

# Give the largest difference between the samples of one window and the
# samples of another, shift seconds later

proc tuned::largest_shift {wave start window shift clock offset} {
    set count [expr {round($window * $clock)}]
    if {$count < 1} {
        fail "the window of $window s holds no sample at $clock Hz"
    }
    set early [tone::instants $start $offset $clock $count]
    set late [tone::instants [expr {$start + $shift}] $offset $clock $count]
    lassign [tone::sample [dict get $wave times] [list [dict get $wave output]] $early] first
    lassign [tone::sample [dict get $wave times] [list [dict get $wave output]] $late] second
    set largest 0.0
    foreach one $first other $second {
        set largest [expr {max($largest, abs($one - $other))}]
    }
    return $largest
}

# Solve f0 and Q of a band-pass response from its phase at two tones.
# tan(phase) = Q (f0/f - f/f0) at each tone, so the ratio of the two tangents
# fixes f0 alone, and f0 is bisected on a log scale between the tones' reach.

proc tuned::solve {low_tone low_phase high_tone high_phase steps} {
    if {!($low_tone > 0) || !($high_tone > $low_tone)} {
        fail "tones must be positive and in rising order, not $low_tone Hz and $high_tone Hz"
    }
    foreach phase [list $low_phase $high_phase] {
        if {abs($phase) >= 89.0} {
            fail "band-pass phase $phase deg lies too near 90 deg to solve"
        }
    }
    set degrees [expr {acos(-1) / 180.0}]
    set low_tangent [expr {tan($low_phase * $degrees)}]
    set high_tangent [expr {tan($high_phase * $degrees)}]
    if {$low_tangent <= $high_tangent} {
        fail "phase does not fall with frequency ($low_phase deg at $low_tone Hz, $high_phase deg at $high_tone Hz)"
    }

    # Residue of the two tangents' ratio at a trial f0
    set residue {{f0 low_tone low_tangent high_tone high_tangent} {
        set low_detune [expr {$f0 / $low_tone - $low_tone / $f0}]
        set high_detune [expr {$f0 / $high_tone - $high_tone / $f0}]
        expr {$low_tangent * $high_detune - $high_tangent * $low_detune}
    }}
    set bottom [expr {log($low_tone / 4.0)}]
    set top [expr {log($high_tone * 4.0)}]
    set bottom_value [apply $residue [expr {exp($bottom)}] $low_tone $low_tangent $high_tone $high_tangent]
    set top_value [apply $residue [expr {exp($top)}] $low_tone $low_tangent $high_tone $high_tangent]
    if {$bottom_value * $top_value > 0} {
        fail "no f0 between [expr {$low_tone / 4.0}] Hz and [expr {$high_tone * 4.0}] Hz fits both phases"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($bottom + $top) / 2.0}]
        set value [apply $residue [expr {exp($middle)}] $low_tone $low_tangent $high_tone $high_tangent]
        if {$value * $bottom_value > 0} {
            set bottom $middle
            set bottom_value $value
        } else {
            set top $middle
        }
    }
    set f0 [expr {exp(($bottom + $top) / 2.0)}]
    set detune [expr {$f0 / $low_tone - $low_tone / $f0}]
    if {abs($detune) < 1e-9} {
        set detune [expr {$f0 / $high_tone - $high_tone / $f0}]
        set quality [expr {$high_tangent / $detune}]
    } else {
        set quality [expr {$low_tangent / $detune}]
    }
    if {!($quality > 0)} {
        fail "the phases give a Q of $quality, which is not positive"
    }
    return [list $f0 $quality]
}

proc tuned::main {arguments} {
    variable usage
    variable target
    variable clock
    variable offset
    variable shift
    variable dc_start
    variable tone_start
    variable window
    variable pair_start
    variable low_tone
    variable high_tone
    variable pair_clock
    variable steps
    if {[llength $arguments] != 2} {
        fail $usage
    }
    lassign $arguments lp_path bp_path

    # Read both records before any work
    set lp [tone::read_wave $lp_path]
    set bp [tone::read_wave $bp_path]

    # Compare the LP samples with the loop running and frozen
    puts stderr "tuned: comparing the LP samples of [llength [dict get $lp times]] points, loop running against frozen"
    set dc [largest_shift $lp $dc_start $window $shift $clock $offset]
    set tone [largest_shift $lp $tone_start $window $shift $clock $offset]

    # Take f0 from the BP phase at two tones that no harmonic of clk reaches
    puts stderr "tuned: solving f0 from the BP phase at $low_tone Hz and $high_tone Hz"
    set phases {}
    foreach frequency [list $low_tone $high_tone] {
        set periods [expr {round($window * $frequency)}]
        set result [tone::measure $bp $pair_start $frequency $periods $pair_clock 0.0]
        lappend phases [dict get $result figures phase_deg]
    }
    lassign $phases low_phase high_phase
    lassign [solve $low_tone $low_phase $high_tone $high_phase $steps] f0 quality

    puts [format "lp_shift_dc_uv = %.4f" [expr {1e6 * $dc}]]
    puts [format "lp_shift_tone_uv = %.4f" [expr {1e6 * $tone}]]
    puts [format "bp_phase_low_deg = %.4f" $low_phase]
    puts [format "bp_phase_high_deg = %.4f" $high_phase]
    puts [format "f0_hz = %.6g" $f0]
    puts [format "q = %.5f" $quality]
    puts [format "f0_err_pct = %.4f" [expr {100.0 * ($f0 / $target - 1.0)}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {tuned::main $::argv} message]} {
        puts stderr "tuned: $message"
        exit 1
    }
}

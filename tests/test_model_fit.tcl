# Model fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join /tmp lulfilt_model_fit_[pid]]
file mkdir $scratch
source [file join $root scripts model_fit.tcl]

set pi [expr {acos(-1)}]

# Known Gm law at 27 C, a and b in ohms for each code

set temp_c 27.0
set kelvin [expr {$temp_c + 273.15}]
set vcm 0.55
set slope 1.35
set laws {200 {3.0e8 5.0e8} 2K {3.1e7 4.8e7} 20K {2.9e6 5.2e6}}

proc check_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected \"$pattern\""
    }
    check_match "message" $pattern $message
}

# Make nine vtune points from vcm - 40 mV to vcm + 40 mV, sign -1 flipping the exponent

proc gm_points {a b {sign 1}} {
    global kelvin vcm slope
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set points {}
    for {set index -4} {$index <= 4} {incr index} {
        set vtune [expr {$vcm + 0.01 * $index}]
        set inverse [expr {$a + $b * exp(-$sign * ($vtune - $vcm) / ($slope * $thermal))}]
        lappend points [list $vtune [expr {1.0 / $inverse}]]
    }
    return $points
}

proc gm_data {{sign 1} {doubled ""}} {
    global laws
    set data [dict create]
    dict for {code law} $laws {
        lassign $law a b
        if {$code eq $doubled} {
            set b [expr {2.0 * $b}]
        }
        dict set data $code [gm_points $a $b $sign]
    }
    return $data
}

# Compare a fit with the known law, a and b to 0.1 % and n to 0.001

proc check_law {fit {codes ""}} {
    global laws slope kelvin
    if {$codes eq ""} {
        set codes [dict keys $laws]
    }
    check_near "n" [dict get $fit n] $slope 0.001
    foreach code $codes {
        lassign [dict get $laws $code] a b
        check_near "$code a" [dict get $fit $code a] $a [expr {1e-3 * $a}]
        check_near "$code b" [dict get $fit $code b] $b [expr {1e-3 * $b}]
        check_near "$code a_t" [dict get $fit $code a_t] [expr {$a / $kelvin}] [expr {1e-3 * $a / $kelvin}]
        check_near "$code b_t" [dict get $fit $code b_t] [expr {$b / $kelvin}] [expr {1e-3 * $b / $kelvin}]
        check_near "$code max_pct" [dict get $fit $code max_pct] 0.0 0.01
    }
}

# Gm law fit

test model_fit.gm_known {
    check_law [modelfit::fit_gm $temp_c $vcm [gm_data]]
}

test model_fit.gm_flipped_exponent {
    if {![catch {modelfit::fit_gm $temp_c $vcm [gm_data -1]} fit]} {
        check_error "*" {check_law $fit}
    }
}

test model_fit.gm_doubled_b {
    set fit [modelfit::fit_gm $temp_c $vcm [gm_data 1 2K]]
    check_error "2K b is *" {check_law $fit}
    check_near "2K b" [dict get $fit 2K b] 9.6e7 9.6e4
    check_law $fit {200 20K}
}

test model_fit.gm_three_points {
    set data [gm_data]
    dict set data 2K [lrange [dict get $data 2K] 0 2]
    check_error "code 2K has 3 points, at least 4*" {modelfit::fit_gm $temp_c $vcm $data}
}

test model_fit.gm_negative {
    set data [gm_data]
    dict set data 20K [lreplace [dict get $data 20K] 5 5 {0.56 -1e-7}]
    check_error "code 20K point 6: Gm * is not positive" {modelfit::fit_gm $temp_c $vcm $data}
}

test model_fit.gm_word {
    set data [gm_data]
    dict set data 200 [lreplace [dict get $data 200] 2 2 {0.53 high}]
    check_error "code 200 point 3 Gm \"high\" is not a finite number" \
        {modelfit::fit_gm $temp_c $vcm $data}
}

# Tables

test model_fit.table_good {
    set rows [modelfit::read_table [file join $cases model_fit_good.txt] {vtune gm}]
    check_equal "rows" [llength $rows] 9
    check_near "first vtune" [lindex $rows 0 0] 0.51 1e-12
    check_near "last Gm" [lindex $rows end 1] 2.161399875476e-08 1e-20
    set fit [modelfit::fit_gm $temp_c $vcm [dict create 2K $rows]]
    check_law $fit 2K
}

test model_fit.table_missing_file {
    check_error "cannot read *absent.txt" \
        {modelfit::read_table [file join $scratch absent.txt] {vtune gm}}
}

foreach {name pattern} {
    garbled "*line 6: gm \"2.1e-8x\" is not a finite number"
    nan_value "*line 6: gm \"nan\" is not a finite number"
    extra_column "*line 6: expected 2 numbers, got *"
    blank_line "*line 6: expected 2 numbers, got \"\""
    missing_column "*header has 1 names (vtune), expected 2 (vtune gm)"
    swapped_header "*header column 1 is \"gm\", expected \"vtune\""
    header_only "*no data rows*"
} {
    test model_fit.table_$name [list check_error $pattern \
        [list modelfit::read_table [file join $cases model_fit_$name.txt] {vtune gm}]]
}

# Large-signal transfer fit

proc transfer_points {gm k3 k5} {
    lmap voltage {-0.24 -0.2 -0.16 -0.12 -0.08 -0.04 0.0 0.04 0.08 0.12 0.16 0.2 0.24} {
        list $voltage [expr {$gm * ($voltage + $k3 * $voltage ** 3 + $k5 * $voltage ** 5)}]
    }
}

test model_fit.transfer_known {
    # A compressing transfer like the block's: k3 -20.7 per V2, k5 270 per V4
    lassign [modelfit::fit_transfer 58e-9 [transfer_points 58e-9 -20.7 270.0]] k3 k5 limit
    check_near "k3" $k3 -20.7 0.01
    check_near "k5" $k5 270.0 0.1
    check_near "limit" $limit 0.12 0.0
}

test model_fit.transfer_expanding {
    lassign [modelfit::fit_transfer 58e-9 [transfer_points 58e-9 5.0 -20.0]] k3 k5
    check_near "k3" $k3 5.0 0.01
    check_near "k5" $k5 -20.0 0.1
}

test model_fit.transfer_wrong_sign {
    set points [transfer_points 58e-9 -20.7 270.0]
    lset points 8 1 [expr {-[lindex $points 8 1]}]
    check_error "point 9: current * does not have the sign of vd" \
        {modelfit::fit_transfer 58e-9 $points}
}

test model_fit.transfer_garbled {
    set points [transfer_points 58e-9 -20.7 270.0]
    lset points 3 1 "2.3e-9x"
    check_error "point 4 i \"2.3e-9x\" is not a finite number" {modelfit::fit_transfer 58e-9 $points}
}

test model_fit.transfer_too_few {
    check_error "3 points within 0.12 V, at least 4*" \
        {modelfit::fit_transfer 58e-9 {{0.04 2.3e-9} {0.08 4.1e-9} {0.12 5.3e-9} {0.2 6.4e-9}}}
}

test model_fit.transfer_one_size {
    check_error "the points do not fix both coefficients*" \
        {modelfit::fit_transfer 58e-9 {{-0.08 -4.1e-9} {-0.08 -4.1e-9} {0.08 4.1e-9} {0.08 4.1e-9}}}
}

test model_fit.transfer_falling {
    # Compression strong enough that the cubic turns over inside 0.12 V
    set points [lmap voltage {-0.12 -0.08 -0.04 0.04 0.08 0.12} {
        list $voltage [expr {58e-9 * ($voltage - 25.0 * $voltage ** 3)}]
    }]
    check_error "the fitted transfer * falls at vd *" {modelfit::fit_transfer 58e-9 $points}
}

# Ratios

test model_fit.ratio_mean {
    check_near "mean" [modelfit::ratio {2.0 4.0 6.06} {1.0 2.0 3.0}] [expr {6.02 / 3.0}] 1e-12
}

test model_fit.ratio_lengths {
    check_error "3 numerators against 2 denominators" {modelfit::ratio {1 2 3} {1 2}}
}

test model_fit.ratio_spread {
    check_error "ratios spread by 5.00 %*" {modelfit::ratio {0.975 1.025} {1.0 1.0}}
}

test model_fit.ratio_zero {
    check_error "pair 2 * is not positive" {modelfit::ratio {1.0 0.0} {1.0 1.0}}
}

# Band-pass f0 search

proc bandpass_phase {f0 quality frequency} {
    global pi
    set ratio [expr {$frequency / $f0}]
    expr {90.0 - atan2($ratio / $quality, 1.0 - $ratio ** 2) * 180.0 / $pi}
}

proc counted_phase {frequency} {
    incr ::evaluations
    bandpass_phase 1234.5 1.0 $frequency
}

foreach {name guess} {low 864.15 high 1604.85} {
    test model_fit.f0_from_$name [string map [list GUESS $guess] {
        set ::evaluations 0
        set result [modelfit::find_f0 counted_phase GUESS]
        check_near "f0" [dict get $result f0] 1234.5 0.12345
        check_equal "count" [dict get $result count] $::evaluations
        if {$::evaluations > 60} {
            error "$::evaluations evaluations, expected at most 60"
        }
    }]
}

proc flat_phase {frequency} {
    return 45.0
}

proc word_phase {frequency} {
    return ten
}

proc broken_phase {frequency} {
    error "simulation did not converge"
}

test model_fit.f0_no_crossing {
    check_error "phase keeps its sign*no zero crossing*" {modelfit::find_f0 flat_phase 1000}
}

test model_fit.f0_word {
    check_error "phase command returned \"ten\"*" {modelfit::find_f0 word_phase 1000}
}

test model_fit.f0_command_error {
    check_error "phase command failed at 1000* Hz: simulation did not converge" \
        {modelfit::find_f0 broken_phase 1000}
}

# Tone phase from a written record

proc phase_record {name tone periods step phase} {
    global scratch pi
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel " time            v(bpp,bpn)      v(sigp,sign)"
    set count [expr {round($periods / $tone / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set angle [expr {2.0 * $pi * $tone * $time}]
        puts $channel [format " %.12e  %.12e  %.12e" $time \
            [expr {0.02 * sin($angle + $phase * $pi / 180.0)}] [expr {0.03 * sin($angle)}]]
    }
    close $channel
    return $path
}

test model_fit.tone_lead {
    set path [phase_record lead.dat 1000.0 4 2e-6 20.0]
    check_near "phase" [modelfit::tone_phase $path 1000 4 0 10000] 20.0 0.05
}

test model_fit.tone_lag {
    set path [phase_record lag.dat 1000.0 4 2e-6 -20.0]
    check_near "phase" [modelfit::tone_phase $path 1000 4 0 10000] -20.0 0.05
}

test model_fit.tone_fast_clock {
    set path [phase_record fast.dat 10000.0 4 2e-7 20.0]
    check_near "phase" [modelfit::tone_phase $path 10000 4 0 50000] 20.0 0.05
}

test model_fit.tone_missing_file {
    check_error "cannot read *absent.dat" \
        {modelfit::tone_phase [file join $scratch absent.dat] 1000 4 0 10000}
}

# I_B against temperature

test model_fit.bias_law_two_points {
    lassign [modelfit::bias_law {{0 7.0e-9} {70 7.7e-9}}] cold hot
    check_near "I_B at 0 C" $cold 7.0e-9 1e-15
    check_near "I_B at 70 C" $hot 7.7e-9 1e-15
}

test model_fit.bias_law_line {
    # Three points on I_B = 7 nA + 10 pA/K T, given out of order
    lassign [modelfit::bias_law {{27 7.27e-9} {70 7.7e-9} {0 7.0e-9}}] cold hot
    check_near "I_B at 0 C" $cold 7.0e-9 1e-15
    check_near "I_B at 70 C" $hot 7.7e-9 1e-15
}

test model_fit.bias_law_falling {
    lassign [modelfit::bias_law {{0 8.0e-9} {70 7.3e-9}}] cold hot
    check_near "I_B at 0 C" $cold 8.0e-9 1e-15
    check_near "I_B at 70 C" $hot 7.3e-9 1e-15
}

test model_fit.bias_law_errors {
    check_error "1 bias points, at least 2 are needed" {modelfit::bias_law {{27 7e-9}}}
    check_error "bias point 2 current \"n/a\" is not a finite number" \
        {modelfit::bias_law {{0 7e-9} {70 n/a}}}
    check_error "bias point 1: expected a temperature and a current*" \
        {modelfit::bias_law {{0} {70 7e-9}}}
    check_error "bias point 2: current -7e-*9 A is not positive" \
        {modelfit::bias_law {{0 7e-9} {70 -7e-9}}}
    check_error "the bias points span less than 1 C" \
        {modelfit::bias_law {{27 7e-9} {27.5 7.1e-9}}}
}

# Curvature against the followers' share

test model_fit.quadratic_known {
    # Points on k3 T^2 = -4e6 + 9e6 s - 7e6 s^2, shares as the block runs give them
    set points [lmap share {0.27 0.42 0.57 0.72 0.83} {
        list $share [expr {-4e6 + 9e6 * $share - 7e6 * $share ** 2}]
    }]
    lassign [modelfit::quadratic $points] c0 c1 c2
    check_near "c0" $c0 -4e6 1.0
    check_near "c1" $c1 9e6 1.0
    check_near "c2" $c2 -7e6 1.0
}

test model_fit.quadratic_order {
    # The same points in reverse give the same fit, and a sign flip of one term shows
    set points [lmap share {0.83 0.72 0.57 0.42 0.27} {
        list $share [expr {2.0 - 3.0 * $share + 0.5 * $share ** 2}]
    }]
    lassign [modelfit::quadratic $points] c0 c1 c2
    check_near "c0" $c0 2.0 1e-9
    check_near "c1" $c1 -3.0 1e-9
    check_near "c2" $c2 0.5 1e-9
}

test model_fit.quadratic_least_squares {
    # Errors of +0.1 at x = 1 and -0.1 at x = 3 about y = 1 + 2 x tilt the line to
    # 1.04 + 1.98 x and add no curvature, as numpy's polyfit also gives
    lassign [modelfit::quadratic {{0 1.0} {1 3.1} {2 5.0} {3 6.9} {4 9.0}}] c0 c1 c2
    check_near "c0" $c0 1.04 1e-9
    check_near "c1" $c1 1.98 1e-9
    check_near "c2" $c2 0.0 1e-9
}

test model_fit.quadratic_errors {
    check_error "2 points, at least 3 are needed for a quadratic" {modelfit::quadratic {{0 1} {1 2}}}
    check_error "point 2 y \"abc\" is not a finite number" {modelfit::quadratic {{0 1} {1 abc} {2 3}}}
    check_error "point 3: expected x and y*" {modelfit::quadratic {{0 1} {1 2} {2}}}
    check_error "the points take fewer than three distinct x*" {modelfit::quadratic {{0 1} {0 1} {1 2} {1 2}}}
    check_error "the points share one x*" {modelfit::quadratic {{1 1} {1 2} {1 3}}}
}

# Gm against temperature beyond T/I_B

test model_fit.gm_residual_none {
    # Gm = I_B/(T a) exactly leaves rho at one everywhere
    set points [lmap temp {0 27 70} {
        set ib [expr {7e-9 * (1.0 + 0.001 * $temp)}]
        list $temp [expr {$ib / (($temp + 273.15) * 3.3e4)}] $ib
    }]
    foreach rho [modelfit::gm_residual $points 27] {
        check_near "rho" $rho 1.0 1e-12
    }
}

test model_fit.gm_residual_known {
    # Gm 8 % higher at 0 C than the law gives, 3 % lower at 70 C
    set points {}
    foreach temp {0 27 70} factor {1.08 1.0 0.97} {
        lappend points [list $temp [expr {$factor * 7e-9 / (($temp + 273.15) * 3.3e4)}] 7e-9]
    }
    lassign [modelfit::gm_residual $points 27] cold warm hot
    check_near "rho at 0 C" $cold 1.08 1e-12
    check_near "rho at 27 C" $warm 1.0 1e-12
    check_near "rho at 70 C" $hot 0.97 1e-12

    # Fitted at 0 C instead, every value is relative to 0 C
    lassign [modelfit::gm_residual $points 0] cold warm hot
    check_near "rho at 0 C" $cold 1.0 1e-12
    check_near "rho at 27 C" $warm [expr {1.0 / 1.08}] 1e-12
    check_near "rho at 70 C" $hot [expr {0.97 / 1.08}] 1e-12
}

test model_fit.gm_residual_errors {
    check_error "no Gm point at the fit temperature 27*" {modelfit::gm_residual {{0 5e-8 7e-9} {70 4e-8 7e-9}} 27}
    check_error "Gm point 2 Gm \"5e-8x\" is not a finite number" \
        {modelfit::gm_residual {{0 5e-8 7e-9} {27 5e-8x 7e-9}} 27}
    check_error "Gm point 1: expected a temperature, Gm and I_B*" {modelfit::gm_residual {{0 5e-8} {27 5e-8 7e-9}} 27}
    check_error "Gm point 2: Gm * and I_B * must both be positive" {modelfit::gm_residual {{0 5e-8 7e-9} {27 5e-8 -7e-9}} 27}
    check_error "Gm point 2: 0* C is given twice" {modelfit::gm_residual {{0 5e-8 7e-9} {0 5e-8 7e-9}} 0}
}

# Error and worst value

test model_fit.error_pct {
    check_near "error" [modelfit::error_pct 1.02 1.0] 2.0 1e-9
    check_near "error" [modelfit::error_pct 0.99 1.1] -10.0 1e-9
    check_error "reference 0.0 is not positive" {modelfit::error_pct 1.0 0.0}
}

test model_fit.worst {
    check_near "worst" [modelfit::worst {1 -3 2}] -3.0 0.0
    check_near "worst" [modelfit::worst {2 -3 1}] -3.0 0.0
    check_near "worst" [modelfit::worst {3 -1 -2}] 3.0 0.0
    check_error "no values to compare" {modelfit::worst {}}
    check_error "value 2 \"x\" is not a finite number" {modelfit::worst {1 x}}
}

file delete -force $scratch

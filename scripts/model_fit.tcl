# Behavioural model fits

source [file join [file dirname [file dirname [file normalize [info script]]]] benches tone.tcl]

namespace eval modelfit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable slope_low 1.0
    variable slope_high 2.5
    variable slope_margin 0.01
    variable transfer_limit 0.12
    variable golden_steps 60
    variable gm_points 4
    variable gm_residual_pct 2.0
    variable transfer_points 4
    variable ratio_spread 0.02
    variable widen_factor 1.5
    variable widen_steps 12
    variable f0_tolerance 1e-5
    variable f0_evaluations 60
}

proc modelfit::fail {message} {
    return -code error -errorcode {MODELFIT FAIL} $message
}

# Parse one finite number or fail with its label

proc modelfit::number {label text} {
    set value [tone::parse_number $text]
    if {$value eq ""} {
        fail "$label \"$text\" is not a finite number"
    }
    return $value
}

# Read a table of numbers under a fixed header

proc modelfit::read_table {path names} {
    set names [regexp -all -inline {\S+} $names]
    if {[llength $names] == 0} {
        fail "no column names given for $path"
    }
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

    # Trim only the end, so a blank line between rows is still an error
    set lines [split [string trimright $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "$path: no header line"
    }

    # Check the header
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != [llength $names]} {
        fail "$path: header has [llength $header] names ($header), expected [llength $names] ($names)"
    }
    set column 0
    foreach found $header expected $names {
        incr column
        if {$found ne $expected} {
            fail "$path: header column $column is \"$found\", expected \"$expected\""
        }
    }

    # Parse the rows
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            fail "$path line $line_number: expected [llength $names] numbers, got \"[string trim $line]\""
        }
        set row {}
        foreach word $words name $names {
            set value [tone::parse_number $word]
            if {$value eq ""} {
                fail "$path line $line_number: $name \"$word\" is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path: no data rows below the header"
    }
    return $rows
}

# Minimize a function of one variable by golden section

proc modelfit::golden {command low high steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_value [{*}$command $left]
    set right_value [{*}$command $right]
    for {set step 0} {$step < $steps} {incr step} {
        if {$left_value <= $right_value} {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_value [{*}$command $left]
        } else {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_value [{*}$command $right]
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Fit a and b of one code at a given slope factor

proc modelfit::fit_code {code offsets gms slope thermal} {
    # Minimize the sum of (Gm * (a + b * x) - 1)^2, which is the relative error of Gm to
    # first order. Solve it by Gram-Schmidt on the columns Gm and Gm * x.
    set first {}
    set second {}
    foreach offset $offsets gm $gms {
        lappend first $gm
        lappend second [expr {$gm * exp(-$offset / ($slope * $thermal))}]
    }
    set first_norm 0.0
    set second_norm 0.0
    set cross 0.0
    foreach u $first w $second {
        set first_norm [expr {$first_norm + $u * $u}]
        set second_norm [expr {$second_norm + $w * $w}]
        set cross [expr {$cross + $u * $w}]
    }
    set first_norm [expr {sqrt($first_norm)}]
    set second_norm [expr {sqrt($second_norm)}]
    set r12 [expr {$cross / $first_norm}]

    # Project the exponential column off the constant one
    set orthogonal {}
    set r22 0.0
    foreach u $first w $second {
        set value [expr {$w - $r12 * $u / $first_norm}]
        lappend orthogonal $value
        set r22 [expr {$r22 + $value * $value}]
    }
    set r22 [expr {sqrt($r22)}]
    if {$r22 <= 1e-9 * $second_norm} {
        fail "code $code: the vtune points do not separate a from b (too narrow a vtune span)"
    }

    # Solve the triangular system for a target of one at every point
    set c1 0.0
    set c2 0.0
    foreach u $first value $orthogonal {
        set c1 [expr {$c1 + $u / $first_norm}]
        set c2 [expr {$c2 + $value / $r22}]
    }
    set b [expr {$c2 / $r22}]
    set a [expr {($c1 - $r12 * $b) / $first_norm}]

    set squares 0.0
    foreach u $first w $second {
        set squares [expr {$squares + ($a * $u + $b * $w - 1.0) ** 2}]
    }
    return [list $a $b $squares]
}

proc modelfit::slope_error {samples thermal slope} {
    set total 0.0
    dict for {code sample} $samples {
        lassign $sample offsets gms
        set total [expr {$total + [lindex [fit_code $code $offsets $gms $slope $thermal] 2]}]
    }
    return $total
}

# Fit 1/Gm = a + b * exp(-(vtune - vcm) / (n * Ut)) over every code

proc modelfit::fit_gm {temp_c vcm data} {
    variable boltzmann
    variable charge
    variable slope_low
    variable slope_high
    variable slope_margin
    variable golden_steps
    variable gm_points
    variable gm_residual_pct

    set temp_c [number "temperature" $temp_c]
    set vcm [number "vcm" $vcm]
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        fail "temperature $temp_c C is below absolute zero"
    }
    set thermal [expr {$boltzmann * $kelvin / $charge}]
    if {[catch {dict size $data} size]} {
        fail "Gm data is not a dict of code and points"
    }
    if {$size == 0} {
        fail "Gm data holds no code"
    }

    # Check the points of every code
    set samples [dict create]
    dict for {code points} $data {
        if {$code eq "n"} {
            fail "code name n clashes with the slope factor in the result"
        }
        if {[llength $points] < $gm_points} {
            fail "code $code has [llength $points] points, at least $gm_points are needed"
        }
        set offsets {}
        set gms {}
        set index 0
        foreach point $points {
            incr index
            if {[llength $point] != 2} {
                fail "code $code point $index: expected vtune and Gm, got \"$point\""
            }
            lassign $point vtune_text gm_text
            set vtune [number "code $code point $index vtune" $vtune_text]
            set gm [number "code $code point $index Gm" $gm_text]
            if {$gm <= 0} {
                fail "code $code point $index: Gm $gm S is not positive"
            }
            lappend offsets [expr {$vtune - $vcm}]
            lappend gms $gm
        }
        dict set samples $code [list $offsets $gms]
    }

    # Search the shared slope factor
    set slope [golden [list [namespace current]::slope_error $samples $thermal] \
        $slope_low $slope_high $golden_steps]
    if {$slope - $slope_low < $slope_margin || $slope_high - $slope < $slope_margin} {
        fail [format "slope factor n ends at %.4f, within %g of the search bound (%g to %g)" \
            $slope $slope_margin $slope_low $slope_high]
    }

    # Refit every code at that slope and check its residuals
    set result [dict create n $slope]
    dict for {code sample} $samples {
        lassign $sample offsets gms
        lassign [fit_code $code $offsets $gms $slope $thermal] a b
        if {$a < 0} {
            fail [format "code %s: a is negative (%.4g ohm) at n = %.4f" $code $a $slope]
        }
        if {$b < 0} {
            fail [format "code %s: b is negative (%.4g ohm) at n = %.4f" $code $b $slope]
        }
        set squares 0.0
        set largest 0.0
        foreach offset $offsets gm $gms {
            set inverse [expr {$a + $b * exp(-$offset / ($slope * $thermal))}]
            if {$inverse <= 0} {
                fail "code $code: the fitted 1/Gm is not positive"
            }
            set error [expr {100.0 * (1.0 / ($inverse * $gm) - 1.0)}]
            set squares [expr {$squares + $error ** 2}]
            set largest [expr {max($largest, abs($error))}]
        }
        set rms [expr {sqrt($squares / [llength $gms])}]
        if {$largest > $gm_residual_pct} {
            fail [format "code %s: Gm residual reaches %.3f %%, above %g %% (n = %.4f)" \
                $code $largest $gm_residual_pct $slope]
        }
        dict set result $code [dict create a $a b $b a_t [expr {$a / $kelvin}] \
            b_t [expr {$b / $kelvin}] rms_pct $rms max_pct $largest]
    }
    return $result
}

# Fit the large-signal transfer i = GM * (vd + k3 vd^3 + k5 vd^5) to a DC sweep
# by least squares over the points within the limit, and check that it rises
# over the whole of that range

proc modelfit::fit_transfer {gm points} {
    variable transfer_limit
    variable transfer_points

    set gm [number "GM" $gm]
    if {$gm <= 0} {
        fail "GM $gm S is not positive"
    }

    # Check every point, leaving the sign of the current at vd = 0 free for the offset
    set voltages {}
    set currents {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            fail "point $index: expected vd and i, got \"$point\""
        }
        lassign $point voltage_text current_text
        set voltage [number "point $index vd" $voltage_text]
        set current [number "point $index i" $current_text]
        if {$voltage != 0 && !($current * $voltage > 0)} {
            fail "point $index: current $current A at vd $voltage V does not have the sign of vd"
        }
        if {$voltage != 0 && abs($voltage) <= $transfer_limit + 1e-12} {
            lappend voltages $voltage
            lappend currents $current
        }
    }
    if {[llength $voltages] < $transfer_points} {
        fail "[llength $voltages] points within $transfer_limit V, at least $transfer_points are needed to fit the transfer"
    }

    # Solve the normal equations for k3 and k5 on the residual i/GM - vd
    set s6 0.0
    set s8 0.0
    set s10 0.0
    set r3 0.0
    set r5 0.0
    foreach voltage $voltages current $currents {
        set residual [expr {$current / $gm - $voltage}]
        set s6 [expr {$s6 + $voltage ** 6}]
        set s8 [expr {$s8 + $voltage ** 8}]
        set s10 [expr {$s10 + $voltage ** 10}]
        set r3 [expr {$r3 + $residual * $voltage ** 3}]
        set r5 [expr {$r5 + $residual * $voltage ** 5}]
    }
    set determinant [expr {$s6 * $s10 - $s8 * $s8}]
    if {abs($determinant) <= 1e-12 * $s6 * $s10} {
        fail "the points do not fix both coefficients (they need two sizes of vd)"
    }
    set k3 [expr {($r3 * $s10 - $r5 * $s8) / $determinant}]
    set k5 [expr {($s6 * $r5 - $s8 * $r3) / $determinant}]

    # The transfer must rise over the fitted range
    for {set step 0} {$step <= 100} {incr step} {
        set voltage [expr {$transfer_limit * $step / 100.0}]
        if {1.0 + 3.0 * $k3 * $voltage ** 2 + 5.0 * $k5 * $voltage ** 4 <= 0} {
            fail [format "the fitted transfer (k3 %.4g, k5 %.4g) falls at vd %.3g V" $k3 $k5 $voltage]
        }
    }
    return [list $k3 $k5 $transfer_limit]
}

# Fit I_B = I_0 + s T through bias runs at two or more temperatures, and give
# the line's I_B at 0 C and 70 C

proc modelfit::bias_law {points} {
    if {[llength $points] < 2} {
        fail "[llength $points] bias points, at least 2 are needed"
    }
    set temps {}
    set currents {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            fail "bias point $index: expected a temperature and a current, got \"$point\""
        }
        lassign $point temp_text current_text
        set temp [number "bias point $index temperature" $temp_text]
        set current [number "bias point $index current" $current_text]
        if {$current <= 0} {
            fail "bias point $index: current $current A is not positive"
        }
        lappend temps $temp
        lappend currents $current
    }
    if {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps] < 1.0} {
        fail "the bias points span less than 1 C"
    }

    # Least-squares line through the points
    set count [llength $temps]
    set temp_mean [expr {[tcl::mathop::+ {*}$temps] / double($count)}]
    set current_mean [expr {[tcl::mathop::+ {*}$currents] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach temp $temps current $currents {
        set covariance [expr {$covariance + ($temp - $temp_mean) * ($current - $current_mean)}]
        set variance [expr {$variance + ($temp - $temp_mean) ** 2}]
    }
    set slope [expr {$covariance / $variance}]
    set result {}
    foreach temp {0.0 70.0} {
        set current [expr {$current_mean + $slope * ($temp - $temp_mean)}]
        if {$current <= 0} {
            fail [format "the bias line gives %.4g A at %g C, which is not positive" $current $temp]
        }
        lappend result $current
    }
    return $result
}

# Fit y = c0 + c1 x + c2 x^2 by least squares through three or more points

proc modelfit::quadratic {points} {
    if {[llength $points] < 3} {
        fail "[llength $points] points, at least 3 are needed for a quadratic"
    }
    set xs {}
    set ys {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 2} {
            fail "point $index: expected x and y, got \"$point\""
        }
        lappend xs [number "point $index x" [lindex $point 0]]
        lappend ys [number "point $index y" [lindex $point 1]]
    }

    # Centre and scale x, so the normal equations stay well conditioned
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low <= 1e-12 * max(abs($low), abs($high), 1e-300)} {
        fail "the points share one x, which fixes no quadratic"
    }
    set centre [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]

    # Build and solve the 3 by 3 normal equations by elimination with pivoting
    set matrix {{0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {0.0 0.0 0.0 0.0}}
    foreach x $xs y $ys {
        set u [expr {($x - $centre) / $half}]
        set powers [list 1.0 $u [expr {$u * $u}]]
        for {set row 0} {$row < 3} {incr row} {
            for {set column 0} {$column < 3} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    + [lindex $powers $row] * [lindex $powers $column]}]
            }
            lset matrix $row 3 [expr {[lindex $matrix $row 3] + [lindex $powers $row] * $y}]
        }
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {abs([lindex $matrix $best $pivot]) <= 1e-12 * [llength $xs]} {
            fail "the points take fewer than three distinct x, which fix no quadratic"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $best]
        lset matrix $best $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column $pivot} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column]
                    - $factor * [lindex $matrix $pivot $column]}]
            }
        }
    }
    set d0 [expr {[lindex $matrix 0 3] / [lindex $matrix 0 0]}]
    set d1 [expr {[lindex $matrix 1 3] / [lindex $matrix 1 1]}]
    set d2 [expr {[lindex $matrix 2 3] / [lindex $matrix 2 2]}]

    # Return to the unscaled x
    set c2 [expr {$d2 / ($half * $half)}]
    set c1 [expr {$d1 / $half - 2.0 * $c2 * $centre}]
    set c0 [expr {$d0 - $d1 * $centre / $half + $d2 * $centre * $centre / ($half * $half)}]
    return [list $c0 $c1 $c2]
}

# Give the part of Gm against temperature that T/I_B leaves out, rho = Gm T/I_B,
# at each point {temp Gm I_B}, relative to its value at the fit temperature

proc modelfit::gm_residual {points fit_temp} {
    set fit_temp [number "fit temperature" $fit_temp]
    set values [dict create]
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 3} {
            fail "Gm point $index: expected a temperature, Gm and I_B, got \"$point\""
        }
        lassign $point temp_text gm_text ib_text
        set temp [number "Gm point $index temperature" $temp_text]
        set gm [number "Gm point $index Gm" $gm_text]
        set ib [number "Gm point $index I_B" $ib_text]
        if {$gm <= 0 || $ib <= 0} {
            fail "Gm point $index: Gm $gm S and I_B $ib A must both be positive"
        }
        if {$temp + 273.15 <= 0} {
            fail "Gm point $index: $temp C is below absolute zero"
        }
        if {[dict exists $values $temp]} {
            fail "Gm point $index: $temp C is given twice"
        }
        dict set values $temp [expr {$gm * ($temp + 273.15) / $ib}]
    }
    if {![dict exists $values $fit_temp]} {
        fail "no Gm point at the fit temperature $fit_temp C"
    }
    set reference [dict get $values $fit_temp]
    set result {}
    dict for {temp value} $values {
        lappend result [expr {$value / $reference}]
    }
    return $result
}

# Average element-wise ratios that must agree within 2 %

proc modelfit::ratio {numerators denominators} {
    variable ratio_spread
    if {[llength $numerators] != [llength $denominators]} {
        fail "[llength $numerators] numerators against [llength $denominators] denominators"
    }
    if {[llength $numerators] == 0} {
        fail "no values to divide"
    }
    set ratios {}
    set index 0
    foreach numerator_text $numerators denominator_text $denominators {
        incr index
        set numerator [number "numerator $index" $numerator_text]
        set denominator [number "denominator $index" $denominator_text]
        if {$numerator <= 0 || $denominator <= 0} {
            fail "pair $index ($numerator / $denominator) is not positive"
        }
        lappend ratios [expr {$numerator / $denominator}]
    }
    set total 0.0
    foreach value $ratios {
        set total [expr {$total + $value}]
    }
    set mean [expr {$total / [llength $ratios]}]
    set spread [expr {[tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]}]
    if {$spread > $ratio_spread * $mean} {
        fail [format "ratios spread by %.2f %% of their mean %.6g, above %g %%" \
            [expr {100.0 * $spread / $mean}] $mean [expr {100.0 * $ratio_spread}]]
    }
    return $mean
}

# Measure the output phase of a wrdata record at one tone

proc modelfit::tone_phase {path tone periods start clock} {
    set tone [number "TONE" $tone]
    set start [number "START" $start]
    set clock [number "CLOCK" $clock]
    if {![regexp {^[0-9]+$} $periods]} {
        fail "PERIODS must be a whole number, not \"$periods\""
    }
    if {$clock <= 0} {
        fail "CLOCK must be above 0 Hz, not $clock"
    }

    # Sample half a clock period after each edge, which is tone.tcl's own 50 us at
    # 10 kHz, because its fixed default would lie outside the period above 20 kHz.
    set wave [tone::read_wave $path]
    set result [tone::measure $wave $start $tone [scan $periods %d] $clock [expr {0.5 / $clock}]]
    return [dict get $result figures phase_deg]
}

proc modelfit::phase_at {command frequency} {
    if {[catch {uplevel #0 [list {*}$command $frequency]} value]} {
        fail "phase command failed at $frequency Hz: $value"
    }
    set phase [tone::parse_number $value]
    if {$phase eq ""} {
        fail "phase command returned \"$value\" at $frequency Hz, not a number of degrees"
    }
    return $phase
}

# Find where a band-pass phase falls through zero

proc modelfit::find_f0 {command guess} {
    variable widen_factor
    variable widen_steps
    variable f0_tolerance
    variable f0_evaluations

    set guess [number "F_GUESS" $guess]
    if {$guess <= 0} {
        fail "F_GUESS $guess Hz is not positive"
    }
    if {[llength $command] == 0} {
        fail "no phase command given"
    }

    # Widen from the guess toward the crossing
    set phase [phase_at $command $guess]
    set count 1
    if {$phase == 0} {
        return [dict create f0 $guess count $count]
    }
    set factor [expr {$phase > 0 ? $widen_factor : 1.0 / $widen_factor}]
    set frequency $guess
    set crossed 0
    for {set step 0} {$step < $widen_steps} {incr step} {
        set next [expr {$frequency * $factor}]
        set next_phase [phase_at $command $next]
        incr count
        if {$next_phase == 0} {
            return [dict create f0 $next count $count]
        }
        if {($next_phase > 0) != ($phase > 0)} {
            set crossed 1
            break
        }
        set frequency $next
        set phase $next_phase
    }
    if {!$crossed} {
        fail [format "phase keeps its sign (%.4g deg) from %.6g Hz to %.6g Hz, no zero crossing found" \
            $next_phase $guess $next]
    }

    # Hold the positive phase at the low end, in log frequency
    if {$phase > 0} {
        set low [expr {log($frequency)}]
        set low_phase $phase
        set high [expr {log($next)}]
        set high_phase $next_phase
    } else {
        set low [expr {log($next)}]
        set low_phase $next_phase
        set high [expr {log($frequency)}]
        set high_phase $phase
    }

    # Narrow by ITP steps (Oliveira and Takahashi), which take the secant point when it
    # helps and still shrink the bracket at least as fast as bisection in the worst case.
    set half_width [expr {0.49 * log(1.0 + $f0_tolerance)}]
    set width [expr {$high - $low}]
    set limit [expr {int(ceil(log($width / (2.0 * $half_width)) / log(2.0))) + 1}]
    set truncation [expr {0.2 / $width}]
    set iteration 0
    while {exp($high - $low) - 1.0 >= $f0_tolerance} {
        if {$count >= $f0_evaluations} {
            fail [format "no f0 within %d phase evaluations (bracket %.8g Hz to %.8g Hz)" \
                $f0_evaluations [expr {exp($low)}] [expr {exp($high)}]]
        }
        set middle [expr {($low + $high) / 2.0}]
        set reach [expr {$half_width * 2.0 ** ($limit - $iteration) - ($high - $low) / 2.0}]
        set shift [expr {$truncation * ($high - $low) ** 2}]
        set secant [expr {($high_phase * $low - $low_phase * $high) / ($high_phase - $low_phase)}]
        set side [expr {$middle >= $secant ? 1.0 : -1.0}]
        set point [expr {$shift <= abs($middle - $secant) ? $secant + $side * $shift : $middle}]
        if {abs($point - $middle) > $reach} {
            set point [expr {$middle - $side * $reach}]
        }
        set point_phase [phase_at $command [expr {exp($point)}]]
        incr count
        incr iteration
        if {$point_phase > 0} {
            set low $point
            set low_phase $point_phase
        } elseif {$point_phase < 0} {
            set high $point
            set high_phase $point_phase
        } else {
            return [dict create f0 [expr {exp($point)}] count $count]
        }
    }

    # Report the secant point of the final bracket
    set secant [expr {($high_phase * $low - $low_phase * $high) / ($high_phase - $low_phase)}]
    set secant [expr {min(max($secant, $low), $high)}]
    return [dict create f0 [expr {exp($secant)}] count $count]
}

proc modelfit::error_pct {model reference} {
    set model [number "model" $model]
    set reference [number "reference" $reference]
    if {$reference <= 0} {
        fail "reference $reference is not positive"
    }
    return [expr {100.0 * ($model / $reference - 1.0)}]
}

# Pick the value of largest magnitude, keeping its sign

proc modelfit::worst {values} {
    if {[llength $values] == 0} {
        fail "no values to compare"
    }
    set result ""
    set index 0
    foreach text $values {
        incr index
        set value [number "value $index" $text]
        if {$result eq "" || abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Behavioural model tests

set root [file dirname [file dirname [file normalize [info script]]]]
set model [file join $root model lulfilt_model.sv]
set bench [file join $root model lulfilt_model_tb.sv]
set tone_script [file join $root benches tone.tcl]
set cases [file join $root tests cases]
set parameters [file join $cases model_params.f]
set scratch [file join /tmp lulfilt_model_[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Run a command and return its exit code, output lines and messages.
# A command that cannot be started raises an error, so a missing simulator fails the test.
proc run_command {name args} {
    global scratch
    set output_path [file join $scratch $name.out]
    set error_path [file join $scratch $name.err]
    set code 0
    if {[catch {exec {*}$args >$output_path 2>$error_path} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "cannot run [lindex $args 0]: $message"
        }
        set code [lindex $status 2]
    }
    set channel [open $output_path]
    set text [string trimright [read $channel]]
    close $channel
    set channel [open $error_path]
    set messages [string trim [read $channel]]
    close $channel
    set lines [expr {$text eq "" ? {} : [split $text \n]}]
    return [dict create code $code lines $lines messages $messages]
}

proc compile {name parameter_file model_file} {
    global scratch bench
    set result [run_command $name iverilog -g2012 -c $parameter_file \
        -o [file join $scratch $name.vvp] $model_file $bench]
    dict set result program [file join $scratch $name.vvp]
    return $result
}

proc check_success {label result} {
    if {[dict get $result code] != 0} {
        error "$label exit code [dict get $result code]: [dict get $result messages]"
    }
}

# Read the defines of a parameter file into a dict
proc read_parameters {path} {
    set values [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\+define\+LULFILT_(\w+)=(\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $channel
    return $values
}

# Give Gm of one code at vtune = vcm from the transconductor law, inputs at vcm + offset
proc formula_gm {values code kelvin offset} {
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set b [expr {[dict get $values B_T_$code] * $kelvin}]
    expr {1.0 / ([dict get $values A_T_$code] * $kelvin + $b * exp($offset / ([dict get $values N] * $thermal)))}
}

# Give f0 of one code at vtune = vcm, with gm3 and gm4 on the nodes' common mode
proc formula_f0 {values code kelvin} {
    global pi
    set gm [formula_gm $values $code $kelvin [expr {[dict get $values DCM_T_$code] * $kelvin}]]
    expr {$gm / ($pi * sqrt([dict get $values C_BP_$code] * [dict get $values C_LP_$code]))}
}

# Give the BP gain at f0, KG Gm(vcm) / (KQ Gm(node))
proc formula_bp_gain {values code kelvin} {
    set ratio [expr {[formula_gm $values $code $kelvin 0.0]
        / [formula_gm $values $code $kelvin [expr {[dict get $values DCM_T_$code] * $kelvin}]]}]
    expr {[dict get $values KG_$code] * $ratio / [dict get $values KQ_$code]}
}

proc tone_arguments {f0 lp_path bp_path} {
    list +mode=tone +code=1 +vtune=0.55 +vcm=0.55 +temp_c=27 [format +tone_hz=%.10f $f0] +amp=0.001 \
        +settle_periods=10 +record_periods=4 +steps_per_period=200 +lp_file=$lp_path +bp_file=$bp_path
}

# Build the model

test model.compile {
    set compiled [compile model $parameters $model]
    check_success "iverilog" $compiled
    if {![file isfile [dict get $compiled program]]} {
        error "iverilog wrote no [dict get $compiled program]"
    }
}

test model.missing_parameter {
    set result [compile missing [file join $cases model_params_missing.f] $model]
    if {[dict get $result code] == 0} {
        error "compilation without LULFILT_KG_2K passed"
    }
    check_match "message" "*LULFILT_KG_2K*" [dict get $result messages]
}

# Check mode

test model.check {
    set result [run_command check vvp [dict get $compiled program] +mode=check]
    check_success "check mode" $result
    set lines [dict get $result lines]
    if {![regexp {^check: (\d+) passed, 0 failed$} [lindex $lines end] -> count]} {
        error "last line is \"[lindex $lines end]\""
    }
    foreach line [lrange $lines 0 end-1] {
        check_match "line" "pass  *" $line
    }
    check_equal "check lines" [expr {[llength $lines] - 1}] $count
    foreach pattern {"*200 Hz code*LP gain at DC*" "*2 kHz code*BP phase at f0*" "*20 kHz code*BP gain at f0*"
                     "*+ 30 mV, 70 C*model f0*" "*- 20 mV, 0 C*model f0*" "no code*" "code 011*"} {
        if {[lsearch -glob $lines "pass  $pattern"] < 0} {
            error "no check \"$pattern\" in the output"
        }
    }
    check_match "warning" "lulfilt_model: warning: code 011 *not one-hot*" [dict get $result messages]
}

test model.check_fails_on_fault {
    set channel [open $model]
    set text [read $channel]
    close $channel
    set correct {lp_slope = 2.0 * current(gm, k3, k5, bp_voltage) / c_lp;}
    if {[string first $correct $text] < 0} {
        error "the LP integrator line is not in $model"
    }
    set faulty [file join $scratch faulty_model.sv]
    set channel [open $faulty w]
    puts -nonewline $channel [string map [list $correct [string map {2.0 1.9} $correct]] $text]
    close $channel
    set build [compile faulty $parameters $faulty]
    check_success "iverilog" $build
    set result [run_command faulty vvp [dict get $build program] +mode=check]
    check_equal "exit code" [dict get $result code] 1
    check_match "last line" "check: * passed, * failed" [lindex [dict get $result lines] end]
    if {[lsearch -glob [dict get $result lines] "FAIL  *BP phase at f0*"] < 0} {
        error "no BP phase check failed"
    }
}

# Tone mode

test model.tone_files {
    set values [read_parameters $parameters]
    set f0 [formula_f0 $values 2K 300.15]
    set lp_path [file join $scratch tone_lp.dat]
    set bp_path [file join $scratch tone_bp.dat]
    set result [run_command tone vvp [dict get $compiled program] {*}[tone_arguments $f0 $lp_path $bp_path]]
    check_success "tone mode" $result
    check_equal "output lines" [llength [dict get $result lines]] 1
    if {![regexp {^tone: 2 kHz code, .* rows from (\S+) s in } [lindex [dict get $result lines] 0] -> start]} {
        error "output is \"[dict get $result lines]\""
    }

    # Check the header and every row of both files
    foreach {path output} [list $lp_path v(lp) $bp_path v(bp)] {
        set channel [open $path]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        check_equal "header of [file tail $path]" [regexp -all -inline {\S+} [lindex $lines 0]] \
            [list time $output v(in)]
        check_equal "rows of [file tail $path]" [expr {[llength $lines] - 1}] [expr {4 * 200 + 1}]
        set last -1.0
        foreach line [lrange $lines 1 end] {
            if {[scan $line " %e %e %e%s" time value input extra] != 3} {
                error "[file tail $path]: row \"$line\" is not three numbers"
            }
            if {$time <= $last} {
                error "[file tail $path]: time $time does not increase"
            }
            set last $time
        }
    }

    # Measure the BP file at f0, from the first row, where it is in phase
    set clock [format %.10f [expr {8.0 * $f0}]]
    set measured [run_command measure tclsh $tone_script $bp_path - $start [format %.10f $f0] 4 $clock 0]
    check_success "tone.tcl" $measured
    set figures [dict create]
    foreach line [dict get $measured lines] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {gain_db phase_deg} {
        if {![dict exists $figures $name]} {
            error "tone.tcl gave no $name: [dict get $measured lines]"
        }
    }
    check_near "BP phase" [dict get $figures phase_deg] 0.0 0.05
    check_near "BP gain" [dict get $figures gain_db] \
        [expr {20.0 * log10([formula_bp_gain $values 2K 300.15])}] 0.01
}

test model.tone_bad_arguments {
    set f0 [formula_f0 [read_parameters $parameters] 2K 300.15]
    set arguments [tone_arguments $f0 [file join $scratch bad_lp.dat] [file join $scratch bad_bp.dat]]

    # Drop each plusarg but vcm, which has a default
    foreach argument $arguments {
        regexp {^\+(\w+)=} $argument -> name
        if {$name in {mode vcm}} {
            continue
        }
        set result [run_command missing_$name vvp [dict get $compiled program] \
            {*}[lsearch -all -inline -exact -not $arguments $argument]]
        check_equal "exit code without +$name" [dict get $result code] 1
        check_equal "output without +$name" [dict get $result lines] {}
        check_match "message" "*+$name is missing*" [dict get $result messages]
    }

    # Put each unparsable value ahead of the good one, since the first match is read
    foreach {argument pattern} {
        +amp=abc "*+amp=abc is not a number*"
        +vcm=0.5x "*+vcm=0.5x is not a number*"
        +tone_hz=nan "*+tone_hz=nan is not a number*"
        +code=1.0 "*+code=1.0 is not a whole number*"
        +code=3 "*+code=3 is not a code bit index*"
        +steps_per_period=2e2 "*+steps_per_period=2e2 is not a whole number*"
    } {
        set result [run_command bad vvp [dict get $compiled program] $argument {*}$arguments]
        check_equal "exit code with $argument" [dict get $result code] 1
        check_equal "output with $argument" [dict get $result lines] {}
        check_match "message" $pattern [dict get $result messages]
    }
}

file delete -force $scratch

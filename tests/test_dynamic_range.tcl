# Dynamic range tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches dynamic_range.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp lulfilt_dynamic_range_[pid]]
file mkdir $scratch
source $script

set pi [expr {acos(-1)}]
set gain 0.8
set good_noise [file join $cases noise_good.txt]

# Give the expected range for an amplitude, gain 0.8 and 10 uV of noise

proc expected_dr {vpp} {
    global gain
    expr {20.0 * log10($gain * $vpp / 2.0 / sqrt(2.0) / 10e-6)}
}

# Write a 1 kHz wave on a 2 us grid with a set third-harmonic THD

proc wave_file {vpp thd_db} {
    global scratch pi gain
    set path [file join $scratch [format "tone_%g_%g.dat" $vpp $thd_db]]
    if {[file exists $path]} {
        return $path
    }
    set fundamental [expr {$gain * $vpp / 2.0}]
    set third [expr {$fundamental * 10.0 ** ($thd_db / 20.0)}]
    set channel [open $path w]
    puts $channel " time            v(lpp,lpn)      v(sigp,sign)"
    for {set index 0} {$index <= 2100} {incr index} {
        set time [expr {$index * 2e-6}]
        set angle [expr {2.0 * $pi * 1000.0 * $time}]
        set output [expr {$fundamental * sin($angle - $pi / 6.0) + $third * sin(3.0 * $angle + 0.4)}]
        set input [expr {$vpp / 2.0 * sin($angle)}]
        puts $channel [format " %.12e  %.12e  %.12e" $time $output $input]
    }
    close $channel
    return $path
}

proc noise_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Build FILE:VPP pairs from vpp thd_db pairs

proc pairs {args} {
    lmap {vpp thd_db} $args {
        string cat [wave_file $vpp $thd_db] : $vpp
    }
}

# Run the command line and return its exit code, figures and messages

proc run_range {args} {
    global script scratch
    run_script $script $scratch {*}$args
}

proc check_failure {result pattern} {
    check_failed $result "dynamic_range: $pattern"
}

set standard {0.1 -60 0.2 -45 0.4 -35}

# Choice of the THD-limited input

test dynamic_range.ascending {
    set result [run_range $good_noise -40 0 1000 4 {*}[pairs {*}$standard]]
    check_figures $result [list dr_db [expected_dr 0.2]] 0.01
    check_figures $result {dr_input_vpp 0.2 noise_uv 10.0} 1e-9
    check_figures $result {dr_thd_db -45 thd_at_100mvpp_db -60 thd_at_200mvpp_db -45 thd_at_400mvpp_db -35} 0.1
}

test dynamic_range.descending {
    set ascending [run_range $good_noise -40 0 1000 4 {*}[pairs {*}$standard]]
    set descending [run_range $good_noise -40 0 1000 4 {*}[lreverse [pairs {*}$standard]]]
    check_figures $descending [list dr_db [expected_dr 0.2] dr_input_vpp 0.2] 0.01
    check_equal "lines" [dict get $descending lines] [dict get $ascending lines]
}

test dynamic_range.figure_names {
    set result [run_range $good_noise -40 0 1000 4 {*}[pairs 0.4 -35 0.1 -60 0.2 -45]]
    check_equal "names" [lmap line [dict get $result lines] {lindex $line 0}] \
        {dr_db dr_input_vpp dr_thd_db noise_uv thd_at_100mvpp_db thd_at_200mvpp_db thd_at_400mvpp_db}
}

test dynamic_range.tight_limit {
    set result [run_range $good_noise -50 0 1000 4 {*}[pairs {*}$standard]]
    check_figures $result [list dr_db [expected_dr 0.1] dr_input_vpp 0.1 dr_thd_db -60] 0.01
}

test dynamic_range.loose_limit {
    set result [run_range $good_noise -30 0 1000 4 {*}[pairs {*}$standard]]
    check_figures $result [list dr_db [expected_dr 0.4] dr_input_vpp 0.4 dr_thd_db -35] 0.01
}

test dynamic_range.limit_is_inclusive {
    set result [run_range $good_noise -44.5 0 1000 4 {*}[pairs {*}$standard]]
    check_figures $result {dr_input_vpp 0.2} 1e-9
}

test dynamic_range.single_pair {
    set result [run_range $good_noise -40 0 1000 4 {*}[pairs 0.2 -45]]
    check_figures $result [list dr_db [expected_dr 0.2] dr_input_vpp 0.2] 0.01
}

test dynamic_range.stops_at_first_failure {
    set result [run_range $good_noise -40 0 1000 4 {*}[pairs 0.1 -60 0.2 -30 0.3 -50 0.4 -55]]
    check_figures $result [list dr_db [expected_dr 0.1] dr_input_vpp 0.1 dr_thd_db -60] 0.01
}

test dynamic_range.smallest_fails {
    check_failure [run_range $good_noise -40 0 1000 4 {*}[pairs 0.1 -35 0.2 -60 0.4 -50]] \
        "THD at the smallest amplitude 0.1 Vpp is -35.* dB, above the limit of -40 dB"
}

test dynamic_range.all_fail {
    check_failure [run_range $good_noise -70 0 1000 4 {*}[pairs {*}$standard]] "*above the limit*"
}

# Noise file format

test dynamic_range.noise_case_value {
    check_near "noise" [dynamic_range::read_noise $good_noise] 1e-5 1e-15
}

test dynamic_range.noise_with_other_vectors {
    set path [noise_file two.txt "\nonoise_total = 2.000000e-05\ninoise_total = 1.444537e-04\n\n"]
    set result [run_range $path -40 0 1000 4 {*}[pairs {*}$standard]]
    check_figures $result [list dr_db [expr {[expected_dr 0.2] - 20.0 * log10(2.0)}]] 0.01
    check_figures $result {noise_uv 20.0} 1e-9
}

test dynamic_range.noise_case_garbled {
    check_failure [run_range [file join $cases noise_garbled.txt] -40 0 1000 4 {*}[pairs {*}$standard]] \
        "*line 1: expected \"name = value\"*"
}

foreach {name text pattern} {
    missing ""  "cannot read noise file*"
    empty ""  "*no onoise_total line*"
    input_only "inoise_total = 1.444537e-04\n"  "*no onoise_total line*"
    zero "onoise_total = 0.000000e+00\n"  "*onoise_total is 0* V, expected above 0"
    negative "onoise_total = -1.000000e-05\n"  "*expected above 0"
    not_a_number "onoise_total = nan\n"  "*\"nan\" is not a number"
    twice "onoise_total = 1.000000e-05\nonoise_total = 1.000000e-05\n"  "*2 onoise_total lines*"
    table "Index   frequency   onoise_spectrum\n0\t1.0e+00\t4.0e-08\n"  "*line 1: expected*"
} {
    test dynamic_range.noise_$name [list apply {{name text pattern} {
        global scratch
        if {$name eq "missing"} {
            set path [file join $scratch absent.txt]
        } else {
            set path [noise_file $name.txt [subst -nocommands -novariables $text]]
        }
        check_failure [run_range $path -40 0 1000 4 {*}[pairs {*}$::standard]] $pattern
    }} $name $text $pattern]
}

# Argument faults

test dynamic_range.bad_arguments {
    set waves [pairs {*}$standard]
    set wave [wave_file 0.2 -45]
    foreach {arguments pattern} [list \
        [list $good_noise -40 0 1000 4] "usage:*" \
        [list $good_noise -40dB 0 1000 4 {*}$waves] "LIMIT_DB must be a number*" \
        [list $good_noise "" 0 1000 4 {*}$waves] "LIMIT_DB must be a number*" \
        [list $good_noise -40 0 1000 4.5 {*}$waves] "PERIODS must be a whole number*" \
        [list $good_noise -40 0 300 1 {*}$waves] "*not a whole number*" \
        [list $good_noise -40 0 3000 3 {*}$waves] "second harmonic of 3000 Hz is at or above 5000 Hz*" \
        [list $good_noise -40 0 1000 4 $wave] "expected FILE:VPP*" \
        [list $good_noise -40 0 1000 4 $wave:] "amplitude in*positive number*" \
        [list $good_noise -40 0 1000 4 :0.2] "expected FILE:VPP*" \
        [list $good_noise -40 0 1000 4 $wave:0] "amplitude in*positive number*" \
        [list $good_noise -40 0 1000 4 $wave:-0.2] "amplitude in*positive number*" \
        [list $good_noise -40 0 1000 4 $wave:200m] "amplitude in*positive number*" \
        [list $good_noise -40 0 1000 4 {*}$waves $wave:0.20] "amplitude 0.2 Vpp is given twice" \
        [list $good_noise -40 0 1000 4 $wave:0.2001 $wave:0.2002] "*both round to 200 mVpp"] {
        check_failure [run_range {*}$arguments] $pattern
    }
}

# Wave faults as tone.tcl reports them

test dynamic_range.wave_missing {
    check_failure [run_range $good_noise -40 0 1000 4 {*}[pairs 0.1 -60] [file join $scratch absent.dat]:0.2] \
        "cannot read *absent.dat"
}

test dynamic_range.wave_garbled {
    check_failure [run_range $good_noise -40 0 1000 1 {*}[pairs 0.1 -60] [file join $cases garbled.dat]:0.2] \
        "*garbled.dat line 9: expected three numbers*"
}

test dynamic_range.wave_window_outside {
    check_failure [run_range $good_noise -40 0 1000 5 {*}[pairs {*}$standard]] "*outside the data*"
}

file delete -force $scratch

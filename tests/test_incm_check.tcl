# Input common-mode check tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts incm_check.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp lulfilt_incm_[pid]]
file mkdir $scratch

# Known answers

test "six figures within 0.25 dB pass, worst is the 200 Hz up figure" {
    set result [run_script $script $scratch [file join $cases incm_good.log] 0.25]
    check_figures $result {gain_incm_down_2k_db -0.0130695 incm_worst_db 0.0174295} 1e-9
    check_match "last line" "incm check: every figure within 0.25 dB" [lindex [dict get $result lines] end]
}

test "a down figure of -0.31 dB fails and is named" {
    set result [run_script $script $scratch [file join $cases incm_down_over.log] 0.25]
    check_equal "exit code" [dict get $result code] 1
    check_near "worst" [dict get $result figures incm_worst_db] -0.31 1e-9
    check_match "message" "*gain_incm_down_2k_db is -0.31 dB*" [dict get $result messages]
}

test "an up figure of 0.26 dB fails and is named" {
    set result [run_script $script $scratch [file join $cases incm_up_over.log] 0.25]
    check_equal "exit code" [dict get $result code] 1
    check_near "worst" [dict get $result figures incm_worst_db] 0.26 1e-9
    check_match "message" "*gain_incm_up_20k_db is 0.26 dB*" [dict get $result messages]
}

test "the same file passes with a bound above its worst figure" {
    set result [run_script $script $scratch [file join $cases incm_down_over.log] 0.32]
    check_figures $result {incm_worst_db -0.31} 1e-9
}

# Bad input

test "a missing figure fails" {
    check_failed [run_script $script $scratch [file join $cases incm_missing.log] 0.25] "*no figure gain_incm_up_2k_db*"
}

test "an empty value fails" {
    check_failed [run_script $script $scratch [file join $cases incm_empty_value.log] 0.25] "*gain_incm_down_200_db has no number*"
}

test "a garbled value fails" {
    check_failed [run_script $script $scratch [file join $cases incm_garbled.log] 0.25] "*gain_incm_up_200_db has no number*"
}

test "a figure printed twice fails" {
    check_failed [run_script $script $scratch [file join $cases incm_twice.log] 0.25] "*gain_incm_up_200_db is printed twice*"
}

test "a missing log fails" {
    check_failed [run_script $script $scratch [file join $cases no_such.log] 0.25] "*cannot read trim log*"
}

test "a bound that is no number fails" {
    check_failed [run_script $script $scratch [file join $cases incm_good.log] wide] "*limit \"wide\"*"
}

file delete -force $scratch

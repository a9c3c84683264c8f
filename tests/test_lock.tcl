# Lock bench reader tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lock.tcl]

proc check_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected \"$pattern\""
    }
    check_match "message" $pattern $message
}

set printed {
Note: Starting dynamic gmin stepping
lock_time_ms = 1.5850000000e+01
decisions_to_lock = 1.3000000000e+01
supply              =  1.800000e+00
vtune_end_v = 5.4252e-01
}

test lock.figures_known {
    set found [lock::figures $printed {lock_time_ms decisions_to_lock vtune_end_v}]
    check_near "lock time" [dict get $found lock_time_ms] 15.85 1e-9
    check_near "decisions" [dict get $found decisions_to_lock] 13.0 0.0
    check_near "vtune" [dict get $found vtune_end_v] 0.54252 1e-12
}

test lock.figures_errors {
    check_error "no f0_hz in the output" {lock::figures $printed {f0_hz}}
    check_error "lock_time_ms is printed twice" {lock::figures "$printed\nlock_time_ms = 2.0" {lock_time_ms}}
    check_error "vtune_end_v is \"nan\", not a number" {lock::figures "vtune_end_v = nan" {vtune_end_v}}
    check_error "vtune_end_v is \"0.5x\", not a number" {lock::figures "vtune_end_v = 0.5x" {vtune_end_v}}
}

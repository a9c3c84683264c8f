# LP gain against the input common mode

namespace eval incm {
    variable names {}
    foreach code {200 2k 20k} {
        foreach way {up down} {
            lappend names gain_incm_${way}_${code}_db
        }
    }
    variable usage "usage: tclsh incm_check.tcl TRIM_LOG LIMIT_DB"
}

proc incm::fail {message} {
    return -code error -errorcode {INCM FAIL} $message
}

# Read the six figures that the trim bench echoes, each exactly once

proc incm::read_figures {path} {
    variable names
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read trim log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^\s*(gain_incm_\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            fail "$path line $line_number: unknown figure $name"
        }
        if {![string is double -strict $value] || !(abs($value) < Inf)} {
            fail "$path line $line_number: $name has no number, got \"$value\""
        }
        if {[dict exists $figures $name]} {
            fail "$path line $line_number: $name is printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path: no figure $name"
        }
    }
    return $figures
}

# Pick the figure of largest size, the first one on a tie

proc incm::worst {figures} {
    set worst_name ""
    set worst_value 0.0
    dict for {name value} $figures {
        if {$worst_name eq "" || abs($value) > abs($worst_value)} {
            set worst_name $name
            set worst_value $value
        }
    }
    return [list $worst_name $worst_value]
}

proc incm::main {arguments} {
    variable names
    variable usage
    if {[llength $arguments] != 2} {
        fail $usage
    }
    lassign $arguments path limit
    if {![string is double -strict $limit] || $limit <= 0} {
        fail "limit \"$limit\" is not a positive number of dB"
    }
    set figures [read_figures $path]
    lassign [worst $figures] name value
    foreach figure $names {
        puts "$figure = [dict get $figures $figure]"
    }
    puts "incm_worst_db = $value"
    if {abs($value) > $limit} {
        fail "$name is $value dB, beyond the $limit dB bound"
    }
    puts "incm check: every figure within $limit dB"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {incm::main $argv} message]} {
        puts stderr "incm_check: $message"
        exit 1
    }
}

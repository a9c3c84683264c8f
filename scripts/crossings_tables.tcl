# Crossing results into the crossings document

set usage "usage: tclsh crossings_tables.tcl DOCUMENT RUN_FOLDER"
set crossings {x_ss_cold_low x_ff_hot_low x_ff_hot_high x_ff_cold_high}

# Figures that no row judges, and what each means, per bench
set benches {
    trim {
        {f0_error_200_pct f0_error_2k_pct f0_error_20k_pct vtune_200_mv vtune_2k_mv vtune_20k_mv
         lp_cm_offset_200_mv lp_cm_offset_2k_mv lp_cm_offset_20k_mv
         gain_incm_up_2k_db gain_incm_down_2k_db}
        "f0_error is the trimmed f0 against its target in %, vtune the trimmed setting in mV from the input's common mode, lp_cm_offset the LP node's common mode less the input's in mV, and gain_incm the change of the LP gain in dB when the input's common mode moves 5 mV up or down with vtune held."
    }
    cmfb {
        {fc_bp_200_hz fc_lp_200_hz dc_bp_200_db fc_bp_2k_hz fc_lp_2k_hz dc_bp_2k_db fc_bp_20k_hz fc_lp_20k_hz dc_bp_20k_db}
        "fc is the crossover frequency of each node's common-mode loop in Hz, and dc_bp the BP loop's gain at 0.01 Hz in dB."
    }
    startup {
        {final}
        "final is the largest distance of a node side from the input's common mode at 40 ms, in V."
    }
    leak {
        {i_pb_code0_na i_pb_off_pa i_code0_na i_off_pa i_floor_pa tail_off_pct}
        "i_pb_code0_na and i_pb_off_pa are the current on pb at the lowest code and with every code low, and i_code0_na, i_off_pa and i_floor_pa a tail's current at the lowest code, with every code low and with its gate on vss."
    }
    tune {
        {fcentre fup fdown}
        "fcentre, fup and fdown are the 2 kHz code's f0 in Hz with vtune at the input's common mode, 60 mV above it and 60 mV below it."
    }
    range {
        {}
        ""
    }
}

proc fail {message} {
    puts stderr "crossings_tables: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Find the last value printed under a name in a run log
proc figure {text name path} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        fail "$path: no number for $name"
    }
    return [format %.6g $found]
}

if {[llength $argv] != 2} {
    fail $usage
}
lassign $argv document folder
set text [read_text $document]
set begin "\n.. crossing results begin\n"
set end "\n.. crossing results end\n"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    fail "$document has no crossing results markers"
}

# Write one part per bench
set parts {}
foreach {bench entry} $benches {
    lassign $entry names meaning
    puts "reading $bench"
    set table [read_text [file join $folder $bench spec table.md]]
    set quoted {}
    foreach line [split [string trim $table] \n] {
        lappend quoted "   $line"
    }
    set part "[string totitle $bench]\n[string repeat ~ [string length $bench]]\n\n::\n\n   $ signoff sim crossings/lulfilt.toml $bench --corner [join $crossings ,] --samples 0 -j 2 --out build/crossings/$bench\n\nsignoff's table of the rows that the bench feeds, worst over the four crossings::\n\n[join $quoted \n]\n"
    if {[llength $names] > 0} {
        append part "\n$meaning\n\n.. list-table::\n   :header-rows: 1\n\n   * - Figure\n"
        foreach crossing $crossings {
            append part "     - $crossing\n"
        }
        set logs {}
        foreach crossing $crossings {
            set path [file join $folder $bench spec $bench $crossing run.log]
            if {$bench eq "leak"} {
                set path [file join $folder $bench spec $bench ${crossing}_temp_70 run.log]
            }
            lappend logs $path [read_text $path]
        }
        foreach name $names {
            append part "   * - $name\n"
            foreach {path log} $logs {
                append part "     - [figure $log $name $path]\n"
            }
        }
    }
    lappend parts $part
}

set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $parts \n]\n[string range $text $last end]"
set channel [open $document w]
puts -nonewline $channel $text
close $channel
puts "wrote $document"

# lulfilt model runs

namespace eval modelrun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable codes {200 2k 20k}
    variable settle_periods 8
    variable record_periods 4
    variable steps_per_period 500
    variable clock_per_period 50
}

source [file join $modelrun::root scripts model_fit.tcl]

proc modelrun::fail {message} {
    return -code error -errorcode {MODELRUN FAIL} $message
}

# Take the numbers of the figure lines that start with a key. Other lines, the
# simulator's notes and warnings among them, are passed over, but a line that
# starts with the key and does not parse fails.

proc modelrun::figure_rows {output key width} {
    set result {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $key} {
            continue
        }
        set values [lrange $fields 1 end]
        if {[llength $values] != $width} {
            fail "unparsed line \"$line\""
        }
        foreach value $values {
            if {[tone::parse_number $value] eq ""} {
                fail "unparsed line \"$line\""
            }
        }
        lappend result $values
    }
    return $result
}

# Write the parameters as an iverilog command file

proc modelrun::write_params {path params} {
    set lines {}
    dict for {key value} $params {
        if {[string match LULFILT_* $key]} {
            # Drop the plus of the exponent, because iverilog splits +define+ lines at every plus
            lappend lines "+define+$key=[string map {e+ e} [format %.9e $value]]"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the parameters back from such a file

proc modelrun::read_params {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    set params [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\+define\+(LULFILT_\w+)=(\S+)$} $line -> key value]
                || ![string is double -strict $value] || !(abs($value) < Inf)} {
            fail "$path: unparsed line \"$line\""
        }
        dict set params $key $value
    }
    return $params
}

# Build the model and its testbench with one parameter file

proc modelrun::build {params_path image} {
    variable root
    if {[catch {exec iverilog -g2012 -c $params_path -o $image \
            [file join $root model lulfilt_model.sv] [file join $root model lulfilt_model_tb.sv] 2>@1} message]} {
        fail "iverilog on $params_path: $message"
    }
    return $image
}

# Run one tone and return the record files and their first time

proc modelrun::tone {image folder index vtune vcm temp tone amplitude} {
    variable settle_periods
    variable record_periods
    variable steps_per_period
    set lp [file join $folder model_lp.txt]
    set bp [file join $folder model_bp.txt]
    file delete $lp $bp
    if {[catch {exec vvp -n $image +mode=tone +code=$index +vtune=$vtune +vcm=$vcm \
            +temp_c=$temp +tone_hz=$tone +amp=$amplitude +settle_periods=$settle_periods \
            +record_periods=$record_periods +steps_per_period=$steps_per_period \
            +lp_file=$lp +bp_file=$bp} message]} {
        fail "model run at $tone Hz: $message"
    }

    # Start at the first row, which the step rounding moves off settle_periods/tone
    if {![regexp {rows from (\S+) s } $message -> start] || ![string is double -strict $start]} {
        fail "model run at $tone Hz printed \"$message\""
    }
    return [dict create lp $lp bp $bp start $start]
}

# BP phase at one tone

proc modelrun::phase {image folder index vtune vcm temp tone} {
    variable record_periods
    variable clock_per_period
    set run [tone $image $folder $index $vtune $vcm $temp $tone 0.001]
    return [modelfit::tone_phase [dict get $run bp] $tone $record_periods [dict get $run start] \
        [expr {$clock_per_period * $tone}]]
}

# f0 of one code, searched from the law's own value

proc modelrun::f0 {image folder params index vtune vcm temp} {
    variable codes
    set suffix [string toupper [lindex $codes $index]]
    set kelvin [expr {$temp + 273.15}]
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set a [expr {[dict get $params LULFILT_A_T_$suffix] * $kelvin}]
    set b [expr {[dict get $params LULFILT_B_T_$suffix] * $kelvin}]
    set n [dict get $params LULFILT_N]
    set gm [expr {1.0 / ($a + $b * exp(-($vtune - $vcm) / ($n * $thermal)))}]
    set guess [expr {$gm / (acos(-1) * sqrt([dict get $params LULFILT_C_BP_$suffix]
        * [dict get $params LULFILT_C_LP_$suffix]))}]
    set found [modelfit::find_f0 [list modelrun::phase $image $folder $index $vtune $vcm $temp] $guess]
    return [dict get $found f0]
}

# THD of the LP output at one tone and amplitude

proc modelrun::thd {image folder index vtune vcm temp tone amplitude} {
    variable record_periods
    set run [tone $image $folder $index $vtune $vcm $temp $tone $amplitude]
    set wave [tone::read_wave [dict get $run lp]]
    set clock [expr {64.0 * $tone}]
    set result [tone::measure $wave [dict get $run start] $tone $record_periods $clock [expr {0.5 / $clock}]]
    return [dict get $result figures thd_db]
}

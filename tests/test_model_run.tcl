# Model run tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts model_run.tcl]

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc check_error {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected \"$pattern\""
    }
    check_match "message" $pattern $message
}

# Figure lines among the simulator's notes and warnings

test model_run.rows_among_notes {
    set rows [modelrun::figure_rows [read_case model_log_notes.txt] gm 4]
    check_equal "rows" [llength $rows] 3
    check_equal "first row" [lindex $rows 0] {0 -0.04 2.78333E-08 2.66010E-08}
    check_equal "last row" [lindex $rows 2] {0 -0.02 4.22671E-08 4.03953E-08}
    check_equal "ib rows" [modelrun::figure_rows [read_case model_log_notes.txt] ib 2] {{0 -5.28798E-10}}
}

test model_run.rows_absent {
    check_equal "rows" [modelrun::figure_rows [read_case model_log_notes.txt] f0 2] {}
}

test model_run.rows_garbled {
    # A note written into the middle of a figure line, as one shared stream can give
    check_error {unparsed line "gm 0 -0.03 3.51Starting dynamic gmin stepping"} \
        {modelrun::figure_rows [read_case model_log_garbled.txt] gm 4}
}

test model_run.rows_wrong_width {
    check_error {unparsed line "ib 0 -5.28798E-10"} \
        {modelrun::figure_rows [read_case model_log_notes.txt] ib 3}
    check_error {unparsed line "gm 1 0 nan 1e-8"} {modelrun::figure_rows "gm 1 0 nan 1e-8" gm 4}
}

# Results table tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts results_table.tcl]
set cases [file join $root tests cases]
set scratch [file join /tmp lulfilt_results_table_[pid]]
file mkdir $scratch
source $script

proc read_bytes {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set bytes [read $channel]
    close $channel
    return $bytes
}

proc write_bytes {name bytes} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# Copy a committed case into the scratch folder

proc copy_case {name} {
    global cases scratch
    set path [file join $scratch $name]
    file copy -force [file join $cases $name] $path
    return $path
}

# Run the command line from the cases folder and return its exit code and messages

proc run_table {args} {
    global script scratch cases
    set error_path [file join $scratch stderr.txt]
    set here [pwd]
    cd $cases
    set code 0
    try {
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>$error_path} message options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
    } finally {
        cd $here
    }
    set channel [open $error_path]
    set messages [string trim [read $channel]]
    close $channel
    return [dict create code $code messages $messages]
}

proc check_failure {result pattern} {
    check_equal "exit code" [dict get $result code] 1
    check_equal "message lines" [llength [split [dict get $result messages] \n]] 1
    check_match "one-line message" "results_table: $pattern" [dict get $result messages]
}

# Run a case that must fail and check that the README kept every byte

proc check_refused {limits values readme pattern} {
    set path [copy_case $readme]
    set before [read_bytes $path]
    check_failure [run_table $limits $values $path] $pattern
    check_equal "README after a failure" [read_bytes $path] $before
}

# Build a spec record as the limits reader gives it

proc spec {args} {
    set record [dict create name row bench trim unit dB samples 0 stretch 0]
    foreach {key value} $args {
        dict set record $key $value
        if {$key in {min max}} {
            dict set record ${key}_text $value
        }
    }
    return $record
}

proc status {spec values} {
    lindex [results_table::row_cells $spec $values] end
}

# Least and greatest

test results_table.extremes_rising {
    set cells [results_table::row_cells [spec min -1 max 1] {{tt -0.2 schematic} {ff_hot 0.3 schematic}}]
    check_equal "least" [lindex $cells 2] "-0.2 (tt)"
    check_equal "greatest" [lindex $cells 3] "0.3 (ff_hot)"
}

test results_table.extremes_falling {
    set cells [results_table::row_cells [spec min -1 max 1] {{ff_hot 0.3 schematic} {tt -0.2 schematic}}]
    check_equal "least" [lindex $cells 2] "-0.2 (tt)"
    check_equal "greatest" [lindex $cells 3] "0.3 (ff_hot)"
}

test results_table.extremes_middle {
    set values {{a 0.1 schematic} {b 0.7 schematic} {c -0.6 schematic} {d 0.2 schematic}}
    set cells [results_table::row_cells [spec min -1 max 1] $values]
    check_equal "least" [lindex $cells 2] "-0.6 (c)"
    check_equal "greatest" [lindex $cells 3] "0.7 (b)"
}

test results_table.extremes_tie_first {
    set values {{a 0.5 schematic} {b -0.5 schematic} {c 0.5 schematic} {d -0.5 schematic}}
    set cells [results_table::row_cells [spec min -1 max 1] $values]
    check_equal "least" [lindex $cells 2] "-0.5 (b)"
    check_equal "greatest" [lindex $cells 3] "0.5 (a)"
}

test results_table.four_digits {
    set cells [results_table::row_cells [spec max 1] {{{tt temp=70} 0.59125354165 schematic}}]
    check_equal "least" [lindex $cells 2] "0.5913 (tt temp=70)"
    check_equal "greatest" [lindex $cells 3] "0.5913 (tt temp=70)"
}

# Limit text

test results_table.limit_two_sided {
    check_equal "limit" [results_table::limit_text [spec min -0.5 max 0.5]] "-0.5 to 0.5 dB"
}

test results_table.limit_min_only {
    check_equal "limit" [results_table::limit_text [spec min 45 unit deg]] "at least 45 deg"
}

test results_table.limit_max_only {
    check_equal "limit" [results_table::limit_text [spec max 200 unit Hz]] "at most 200 Hz"
}

test results_table.limit_no_unit {
    check_equal "limit" [results_table::limit_text [spec min 0.9 max 1.1 unit ""]] "0.9 to 1.1"
}

# Met and missed at the limits

test results_table.at_min_met {
    check_equal "status" [status [spec min 45] {{tt 45 schematic}}] met
}

test results_table.below_min_missed {
    check_equal "status" [status [spec min 45] {{tt 44.999 schematic}}] missed
}

test results_table.at_max_met {
    check_equal "status" [status [spec max 200] {{tt 200 schematic}}] met
}

test results_table.above_max_missed {
    check_equal "status" [status [spec max 200] {{tt 200.001 schematic}}] missed
}

test results_table.two_sided_edges {
    set limits [spec min -0.5 max 0.5]
    check_equal "at both limits" [status $limits {{a -0.5 schematic} {b 0.5 schematic}}] met
    check_equal "below" [status $limits {{a -0.5001 schematic} {b 0.0 schematic}}] missed
    check_equal "above" [status $limits {{a 0.0 schematic} {b 0.5001 schematic}}] missed
}

# Rows without a full set of figures

test results_table.nan_value {
    set cells [results_table::row_cells [spec max -40] {{tt nan schematic} {ss_cold -50 schematic}}]
    check_equal "status" [lindex $cells end] "no figure"
    check_equal "least" [lindex $cells 2] "-50 (ss_cold)"
}

test results_table.nan_beats_missed {
    check_equal "status" [status [spec max -40] {{tt -30 schematic} {ss_cold nan schematic}}] "no figure"
}

test results_table.all_nan {
    set cells [results_table::row_cells [spec max -40] {{tt nan schematic}}]
    check_equal "least" [lindex $cells 2] ""
    check_equal "greatest" [lindex $cells 3] ""
    check_equal "netlist" [lindex $cells 5] schematic
}

test results_table.not_run {
    set cells [results_table::row_cells [spec min -3 max 3] {}]
    check_equal "cells" $cells [list row "-3 to 3 dB" "" "" trim "" "not run"]
}

# Stretch, samples and netlists

test results_table.stretch {
    set limits [spec min 50 stretch 1]
    check_equal "met" [status $limits {{tt 55.5 schematic}}] "stretch, met"
    check_equal "missed" [status $limits {{tt 49.99 schematic}}] "stretch, missed"
    check_equal "not run" [status $limits {}] "stretch, not run"
}

test results_table.samples {
    check_equal "bench" [results_table::bench_text [spec samples 20]] "trim, 20 seeds"
    check_equal "bench" [results_table::bench_text [spec]] trim
}

test results_table.netlists {
    set values {{tt 0.1 schematic} {tt 0.2 layout} {ss_cold 0.3 schematic}}
    set cells [results_table::row_cells [spec max 1] $values]
    check_equal "netlist" [lindex $cells 5] "schematic, layout"
}

# Limits reader

test results_table.limits_keys {
    set specs [results_table::read_limits [file join $cases results_limits.toml]]
    check_equal "names" [lmap spec $specs {dict get $spec name}] \
        {two_sided min_only max_only no_unit seeds leakage blank idle stretch_met stretch_missed}
    set seeds [lindex $specs 4]
    check_equal "bench" [dict get $seeds bench] trim
    check_equal "samples" [dict get $seeds samples] 3
    check_equal "min" [dict get $seeds min_text] -0.5
    check_equal "stretch" [dict get [lindex $specs 8] stretch] 1
    check_equal "unit" [dict get [lindex $specs 3] unit] ""
}

test results_table.limits_project_file {
    set specs [results_table::read_limits [file join $root signoff lulfilt.limits.toml]]
    check_equal "first" [dict get [lindex $specs 0] name] lp_gain_200
    check_equal "last" [dict get [lindex $specs end] name] dynamic_range
    foreach spec $specs {
        if {[dict get $spec name] eq "switch_leakage"} {
            check_equal "leakage limit" [results_table::limit_text $spec] "at most 1 %"
        }
    }
}

test results_table.limits_other_tables_not_checked {
    set path [write_bytes other.toml "\[models\]\nnote is free text here\n\n\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nmax = 1\n"]
    check_equal "names" [lmap spec [results_table::read_limits $path] {dict get $spec name}] a
}

test results_table.toml_values {
    check_equal "string" [results_table::parse_pair {about = "a \"quoted\" # word" # note}] \
        {about string {a "quoted" # word} {"a \"quoted\" # word"}}
    check_equal "number" [lrange [results_table::parse_pair {min = -20_000}] 0 1] {min number}
    check_equal "literal" [lindex [results_table::parse_pair {min = -20_000}] 3] -20000
    check_equal "array" [lindex [results_table::parse_pair {corners = ["tt", "ss_cold"]}] 2] \
        {{string tt} {string ss_cold}}
    check_equal "table" [lindex [results_table::parse_pair {at = { temp = 70 }}] 2] \
        {temp {number 70.0}}
    check_equal "boolean" [lindex [results_table::parse_pair {stretch = true}] 2] true
}

# Whole README

test results_table.readme_expected {
    set path [copy_case results_readme.md]
    set result [run_table results_limits.toml results_values.csv $path]
    check_equal "exit code" [dict get $result code] 0
    check_equal "README" [read_bytes $path] [read_bytes [file join $cases results_expected.md]]
    check_match "progress" "*10 rows in results_limits.toml, 14 values in results_values.csv*" \
        [dict get $result messages]
    check_match "progress" "*10 rows written to*" [dict get $result messages]
}

test results_table.readme_outside_unchanged {
    set original [read_bytes [file join $cases results_readme.md]]
    set path [copy_case results_readme.md]
    check_equal "exit code" [dict get [run_table results_limits.toml results_values.csv $path] code] 0
    set updated [read_bytes $path]
    set begin "<!-- results begin -->\n"
    set end "\n<!-- results end -->\n"
    set head [string range $original 0 [expr {[string first \n$begin $original] + [string length $begin]}]]
    set tail [string range $original [string first $end $original] end]
    check_equal "text before" [string range $updated 0 [expr {[string length $head] - 1}]] $head
    check_equal "text after" [string range $updated end-[expr {[string length $tail] - 1}] end] $tail
}

test results_table.readme_rerun {
    set path [copy_case results_readme.md]
    run_table results_limits.toml results_values.csv $path
    set first [read_bytes $path]
    run_table results_limits.toml results_values.csv $path
    check_equal "README" [read_bytes $path] $first
}

test results_table.readme_crlf {
    set path [write_bytes crlf.md "Top\r\n<!-- results begin -->\r\nold\r\n<!-- results end -->\r\nEnd\r\n"]
    check_equal "exit code" [dict get [run_table results_limits.toml results_values.csv $path] code] 0
    set updated [read_bytes $path]
    check_match "head" "Top\r\n<!-- results begin -->\r\n\r\n| Row |*" $updated
    check_match "tail" "*results_values.csv.\r\n\r\n<!-- results end -->\r\nEnd\r\n" $updated
    check_equal "bare line ends" [regexp {[^\r]\n} $updated] 0
}

test results_table.values_path_as_given {
    set path [copy_case results_readme.md]
    run_table results_limits.toml [file join $cases results_values.csv] $path
    check_match "footer" "*\nGenerated by scripts/results_table.tcl from [file join $cases results_values.csv].\n*" \
        [read_bytes $path]
}

# Inputs that must be refused

test results_table.usage {
    check_failure [run_table results_limits.toml results_values.csv] "usage:*"
}

test results_table.missing_limits {
    check_refused absent.toml results_values.csv results_readme.md "cannot read limits*absent.toml"
}

test results_table.missing_values {
    check_refused results_limits.toml absent.csv results_readme.md "cannot read values*absent.csv"
}

test results_table.unreadable_values {
    check_refused results_limits.toml $scratch results_readme.md "cannot read values*"
}

test results_table.missing_readme {
    set path [file join $scratch absent.md]
    check_failure [run_table results_limits.toml results_values.csv $path] "cannot read README*"
    check_equal "README created" [file exists $path] 0
}

foreach {name limits values readme pattern} {
    values_header results_limits.toml results_values_header.csv results_readme.md "*header is*"
    values_no_header results_limits.toml results_values_no_header.csv results_readme.md "*header is*"
    values_short results_limits.toml results_values_short.csv results_readme.md "*line 4: 4 fields, expected 5"
    values_long results_limits.toml results_values_long.csv results_readme.md "*line 4: 6 fields, expected 5"
    values_word results_limits.toml results_values_word.csv results_readme.md "*line 4: value \"n/a\" is neither*"
    values_unknown results_limits.toml results_values_unknown.csv results_readme.md "*line 4: row lp_gain_200 is not in the limits"
    limits_no_name results_limits_no_name.toml results_values.csv results_readme.md "*line 10 has no name"
    limits_no_figure results_limits_no_figure.toml results_values.csv results_readme.md "*line 10 has no figure"
    limits_no_bounds results_limits_no_bounds.toml results_values.csv results_readme.md "*(min_only) has neither min nor max"
    limits_garbled results_limits_garbled.toml results_values.csv results_readme.md "*line 13: unexpected text*"
    limits_unterminated results_limits_unterminated.toml results_values.csv results_readme.md "*line 14: unterminated string"
    limits_bad_header results_limits_bad_header.toml results_values.csv results_readme.md "*line 10: cannot read the table header*"
    readme_no_begin results_limits.toml results_values.csv results_readme_no_begin.md "*has no line <!-- results begin -->"
    readme_no_end results_limits.toml results_values.csv results_readme_no_end.md "*has no line <!-- results end -->"
    readme_twice results_limits.toml results_values.csv results_readme_twice.md "*<!-- results begin --> 2 times"
    readme_reversed results_limits.toml results_values.csv results_readme_reversed.md "*<!-- results end --> before*"
} {
    test results_table.refuses_$name [list check_refused $limits $values $readme $pattern]
}

file delete -force $scratch

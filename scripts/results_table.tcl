# Sign-off results table

package require csv

namespace eval results_table {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable toml_number {^[-+]?[0-9]+(?:_[0-9]+)*(?:\.[0-9]+(?:_[0-9]+)*)?(?:[eE][-+]?[0-9]+(?:_[0-9]+)*)?}
    variable header row,where,value,unit,netlist
    variable begin_marker "<!-- results begin -->"
    variable end_marker "<!-- results end -->"
    variable usage "usage: tclsh results_table.tcl LIMITS VALUES README"
}

proc results_table::fail {message} {
    return -code error -errorcode {RESULTS_TABLE FAIL} $message
}

proc results_table::read_text {path label {translation auto}} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $label $path"
    }
    if {[catch {
        set channel [open $path r]
        if {$translation eq "binary"} {
            fconfigure $channel -translation binary
        } else {
            fconfigure $channel -encoding utf-8
        }
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $label $path: [lindex [split $message \n] 0]"
    }
    return $text
}

# TOML subset

proc results_table::skip_space {text index} {
    while {[string index $text $index] in {" " "\t"}} {
        incr index
    }
    return $index
}

# Parse one value at index and return its type, value, literal text and the next index

proc results_table::parse_value {text index} {
    variable toml_number
    set index [skip_space $text $index]
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        "\"" {
            return [parse_basic_string $text $index]
        }
        "'" {
            set close [string first ' $text [expr {$index + 1}]]
            if {$close < 0} {
                error "unterminated string"
            }
            set value [string range $text [expr {$index + 1}] [expr {$close - 1}]]
            return [list string $value $value [expr {$close + 1}]]
        }
        "\[" {
            return [parse_array $text $index]
        }
        "\{" {
            return [parse_inline_table $text $index]
        }
    }

    if {[regexp {^(true|false)(?![A-Za-z0-9_])} $rest -> word]} {
        return [list boolean $word $word [expr {$index + [string length $word]}]]
    }

    # Keep the literal without underscores for display, and the double for comparisons
    if {[regexp $toml_number $rest literal] && ![regexp {^[A-Za-z0-9_.]} [string range $rest [string length $literal] end]]} {
        set clean [string map {_ ""} $literal]
        set value [scan $clean %g]
        if {!(abs($value) < Inf)} {
            error "number $literal out of range"
        }
        return [list number $value [string trimleft $clean +] [expr {$index + [string length $literal]}]]
    }

    if {$rest eq ""} {
        error "missing value"
    }
    error "cannot read the value \"[string trim $rest]\""
}

proc results_table::parse_basic_string {text index} {
    set value ""
    set position [expr {$index + 1}]
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\""} {
            set literal [string range $text $index $position]
            return [list string $value $literal [expr {$position + 1}]]
        }
        if {$char ne "\\"} {
            append value $char
            incr position
            continue
        }
        set escape [string index $text [expr {$position + 1}]]
        switch -- $escape {
            b { append value \b }
            t { append value \t }
            n { append value \n }
            f { append value \f }
            r { append value \r }
            "\"" { append value "\"" }
            "\\" { append value "\\" }
            u - U {
                set digits [expr {$escape eq "u" ? 4 : 8}]
                set hex [string range $text [expr {$position + 2}] [expr {$position + 1 + $digits}]]
                if {![regexp "^\[0-9A-Fa-f\]{$digits}\$" $hex]} {
                    error "bad escape \\$escape$hex"
                }
                append value [format %c [scan $hex %x]]
                incr position $digits
            }
            default {
                error "bad escape \\$escape"
            }
        }
        incr position 2
    }
    error "unterminated string"
}

proc results_table::parse_array {text index} {
    set start $index
    set items {}
    set index [skip_space $text [expr {$index + 1}]]
    while {[string index $text $index] ne "\]"} {
        lassign [parse_value $text $index] type value literal index
        lappend items [list $type $value]
        set index [skip_space $text $index]
        set char [string index $text $index]
        if {$char eq ","} {
            set index [skip_space $text [expr {$index + 1}]]
        } elseif {$char ne "\]"} {
            error "expected , or \] in an array"
        }
    }
    return [list array $items [string range $text $start $index] [expr {$index + 1}]]
}

proc results_table::parse_inline_table {text index} {
    set start $index
    set fields [dict create]
    set index [skip_space $text [expr {$index + 1}]]
    if {[string index $text $index] eq "\}"} {
        return [list table $fields "{}" [expr {$index + 1}]]
    }
    while 1 {
        if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=} [string range $text $index end] match key]} {
            error "expected key = value in an inline table"
        }
        if {[dict exists $fields $key]} {
            error "key $key given twice"
        }
        lassign [parse_value $text [expr {$index + [string length $match]}]] type value literal index
        dict set fields $key [list $type $value]
        set index [skip_space $text $index]
        set char [string index $text $index]
        if {$char eq "\}"} {
            break
        }
        if {$char ne ","} {
            error "expected , or \} in an inline table"
        }
        set index [skip_space $text [expr {$index + 1}]]
    }
    return [list table $fields [string range $text $start $index] [expr {$index + 1}]]
}

# Parse one key = value line into key, type, value and literal

proc results_table::parse_pair {line} {
    if {![regexp {^[ \t]*([A-Za-z0-9_-]+)[ \t]*=} $line match key]} {
        error "expected key = value"
    }
    lassign [parse_value $line [string length $match]] type value literal index
    set index [skip_space $line $index]
    if {$index < [string length $line] && [string index $line $index] ne "#"} {
        error "unexpected text \"[string range $line $index end]\" after the value"
    }
    return [list $key $type $value $literal]
}

# Read every [[spec]] table as a line number and a dict of key to {type value literal}

proc results_table::read_spec_tables {path} {
    set text [read_text $path limits]
    set tables {}
    set table ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trimright $line "\r"]
        set trimmed [string trim $line]

        # Skip blank lines and comments
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Start a table on a header
        if {[string index $trimmed 0] eq "\["} {
            if {$table ne ""} {
                lappend tables $table
                set table ""
            }
            if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\][ \t]*(#.*)?$} $trimmed -> name]} {
                if {$name eq "spec"} {
                    set table [list $line_number [dict create]]
                }
            } elseif {![regexp {^\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\][ \t]*(#.*)?$} $trimmed]} {
                fail "$path line $line_number: cannot read the table header \"$trimmed\""
            }
            continue
        }

        # Lines outside [[spec]] tables are not used, so only spec lines must parse
        if {$table eq ""} {
            continue
        }
        if {[catch {parse_pair $line} pair]} {
            fail "$path line $line_number: $pair"
        }
        lassign $pair key type value literal
        lassign $table start fields
        if {[dict exists $fields $key]} {
            fail "$path line $line_number: key $key given twice in one spec"
        }
        dict set fields $key [list $type $value $literal]
        set table [list $start $fields]
    }
    if {$table ne ""} {
        lappend tables $table
    }
    return $tables
}

# Check one [[spec]] table and reduce it to the fields the table needs

proc results_table::spec_record {path start fields} {
    set where "$path spec at line $start"
    foreach {key type} {name string figure string unit string samples number stretch boolean min number max number} {
        if {[dict exists $fields $key] && [lindex [dict get $fields $key] 0] ne $type} {
            fail "$where: $key must be a $type"
        }
    }
    foreach key {name figure} {
        if {![dict exists $fields $key] || [lindex [dict get $fields $key] 1] eq ""} {
            fail "$where has no $key"
        }
    }
    set name [lindex [dict get $fields name] 1]
    set figure [lindex [dict get $fields figure] 1]
    if {![regexp {^([^.]+)\.[^.]+$} $figure -> bench]} {
        fail "$where: figure \"$figure\" is not bench.name"
    }
    if {![dict exists $fields min] && ![dict exists $fields max]} {
        fail "$where ($name) has neither min nor max"
    }

    set record [dict create name $name bench $bench unit "" samples 0 stretch 0]
    foreach key {min max} {
        if {[dict exists $fields $key]} {
            lassign [dict get $fields $key] type value literal
            dict set record $key $value
            dict set record ${key}_text $literal
        }
    }
    if {[dict exists $record min] && [dict exists $record max] && [dict get $record min] > [dict get $record max]} {
        fail "$where ($name): min is above max"
    }
    if {[dict exists $fields unit]} {
        dict set record unit [lindex [dict get $fields unit] 1]
    }
    if {[dict exists $fields samples]} {
        set literal [lindex [dict get $fields samples] 2]
        if {![regexp {^[0-9]+$} $literal] || [scan $literal %d] < 1} {
            fail "$where ($name): samples must be a whole number above 0"
        }
        dict set record samples [scan $literal %d]
    }
    if {[dict exists $fields stretch]} {
        dict set record stretch [expr {[lindex [dict get $fields stretch] 1] eq "true"}]
    }
    return $record
}

proc results_table::read_limits {path} {
    set specs {}
    set names [dict create]
    foreach table [read_spec_tables $path] {
        lassign $table start fields
        set record [spec_record $path $start $fields]
        set name [dict get $record name]
        if {[dict exists $names $name]} {
            fail "$path line $start: spec $name is named twice"
        }
        dict set names $name 1
        lappend specs $record
    }
    if {[llength $specs] == 0} {
        fail "$path has no \[\[spec\]\] table"
    }
    return $specs
}

# Values

proc results_table::parse_value_field {text} {
    variable number
    if {[regexp -nocase {^[-+]?nan$} $text]} {
        return nan
    }
    if {![regexp $number $text]} {
        return ""
    }
    set value [scan $text %g]
    if {!(abs($value) < Inf)} {
        return ""
    }
    return $value
}

# Read values.csv into a dict of row name to a list of {where value netlist}

proc results_table::read_values {path specs} {
    variable header
    set text [read_text $path values]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $header} {
        fail "$path: header is \"[lindex $lines 0]\", expected \"$header\""
    }

    set known [dict create]
    foreach spec $specs {
        dict set known [dict get $spec name] 1
    }

    set rows [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $line_number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where text unit netlist
        set value [parse_value_field $text]
        if {$value eq ""} {
            fail "$path line $line_number: value \"$text\" is neither a number nor nan"
        }
        if {![dict exists $known $row]} {
            fail "$path line $line_number: row $row is not in the limits"
        }
        dict lappend rows $row [list $where $value $netlist]
    }
    return [list $rows [expr {$line_number - 1}]]
}

# Table cells

proc results_table::limit_text {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min_text] to [dict get $spec max_text]"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min_text]"
    } else {
        set text "at most [dict get $spec max_text]"
    }
    if {[dict get $spec unit] ne ""} {
        append text " [dict get $spec unit]"
    }
    return $text
}

proc results_table::bench_text {spec} {
    set text [dict get $spec bench]
    set samples [dict get $spec samples]
    if {$samples == 1} {
        append text ", 1 seed"
    } elseif {$samples > 1} {
        append text ", $samples seeds"
    }
    return $text
}

proc results_table::within {spec value} {
    expr {!([dict exists $spec min] && $value < [dict get $spec min]) &&
        !([dict exists $spec max] && $value > [dict get $spec max])}
}

# Give the seven cells of one row from its values, each {where value netlist}

proc results_table::row_cells {spec values} {
    set least ""
    set greatest ""
    set netlists {}
    set measured 1
    set met 1
    foreach entry $values {
        lassign $entry where value netlist
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        if {$value eq "nan"} {
            set measured 0
            continue
        }
        if {![within $spec $value]} {
            set met 0
        }
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $where]
        }
        if {$greatest eq "" || $value > [lindex $greatest 0]} {
            set greatest [list $value $where]
        }
    }

    if {[llength $values] == 0} {
        set status "not run"
    } elseif {!$measured} {
        set status "no figure"
    } elseif {$met} {
        set status met
    } else {
        set status missed
    }
    if {[dict get $spec stretch]} {
        set status "stretch, $status"
    }

    set cells [list [dict get $spec name] [limit_text $spec]]
    foreach extreme [list $least $greatest] {
        if {$extreme eq ""} {
            lappend cells ""
        } else {
            lappend cells [format "%.4g (%s)" {*}$extreme]
        }
    }
    lappend cells [bench_text $spec] [join $netlists ", "] $status
    return $cells
}

proc results_table::table_lines {specs rows values_path} {
    set lines [list "| Row | Limit | Least | Greatest | Bench | Netlist | Status |" "|---|---|---|---|---|---|---|"]
    foreach spec $specs {
        set values {}
        if {[dict exists $rows [dict get $spec name]]} {
            set values [dict get $rows [dict get $spec name]]
        }

        # Escape pipes so a where or netlist text cannot split a cell
        set cells [lmap cell [row_cells $spec $values] {string map {| \\|} $cell}]
        lappend lines "| [join $cells " | "] |"
    }
    lappend lines "" "Generated by scripts/results_table.tcl from $values_path."
    return $lines
}

# README

# Put the block between the marker lines, and return the new file as bytes
proc results_table::replace_block {text block path} {
    variable begin_marker
    variable end_marker
    set begins {}
    set ends {}
    set offset 0
    foreach line [split $text \n] {
        set next [expr {$offset + [string length $line] + 1}]
        switch -- [string trim $line] \
            $begin_marker { lappend begins [list $offset $next $line] } \
            $end_marker { lappend ends [list $offset $next $line] }
        set offset $next
    }
    foreach {marker found} [list $begin_marker $begins $end_marker $ends] {
        if {[llength $found] == 0} {
            fail "$path has no line $marker"
        }
        if {[llength $found] > 1} {
            fail "$path has the line $marker [llength $found] times"
        }
    }
    lassign [lindex $begins 0] begin_start begin_next begin_line
    lassign [lindex $ends 0] end_start
    if {$end_start < $begin_start} {
        fail "$path has $end_marker before $begin_marker"
    }

    # Follow the line ends of the begin marker
    set newline \n
    if {[string index $begin_line end] eq "\r"} {
        set newline \r\n
    }
    set body [encoding convertto utf-8 [join [list "" {*}$block ""] $newline]$newline]
    return [string range $text 0 [expr {$begin_next - 1}]]$body[string range $text $end_start end]
}

proc results_table::write_bytes {path bytes} {
    if {[catch {
        set channel [open $path w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $bytes
        close $channel
    } message]} {
        fail "cannot write $path: [lindex [split $message \n] 0]"
    }
}

proc results_table::main {arguments} {
    variable usage
    if {[llength $arguments] != 3} {
        fail $usage
    }
    lassign $arguments limits_path values_path readme_path

    # Check every input before the first progress line, so a failure prints one line
    set specs [read_limits $limits_path]
    lassign [read_values $values_path $specs] rows count
    set text [read_text $readme_path README binary]
    if {![file writable $readme_path]} {
        fail "cannot write README $readme_path"
    }
    set bytes [replace_block $text [table_lines $specs $rows $values_path] $readme_path]
    puts stderr "results_table: [llength $specs] rows in $limits_path, $count values in $values_path"

    write_bytes $readme_path $bytes
    puts stderr "results_table: [llength $specs] rows written to $readme_path"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {results_table::main $::argv} message]} {
        puts stderr "results_table: [lindex [split $message \n] 0]"
        exit 1
    }
}

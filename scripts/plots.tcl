# Datasheet plots

set usage "usage: tclsh scripts/plots.tcl --trim RUN --cmfb RUN --tuning RUN --tuning RUN --tuning RUN --f0-model CSV --thd-model CSV ?--out FOLDER?"
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set codes {200 2k 20k}
set code_labels {200 "200 Hz code" 2k "2 kHz code" 20k "20 kHz code"}
set code_colours {200 "#1f5fbf" 2k "#2e8b3e" 20k "#c0392b"}
set temperatures {0 27 70}
set temperature_colours {0 "#1f5fbf" 27 "#222222" 70 "#c0392b"}
set steps {-60 -40 -20 0 20 40 60}
set width 640
set height 400

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc note {message} {
    puts "plots: $message"
    flush stdout
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

# Split a file into lines, dropping only the line ends at its end
proc read_lines {path} {
    set text [string map {\r ""} [read_text $path]]
    set lines [split [string trimright $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "$path is empty"
    }
    return $lines
}

proc parse_number {text} {
    global number
    if {![regexp "^$number\$" $text]} {
        return ""
    }
    set value [scan $text %g]
    if {!(abs($value) < Inf)} {
        return ""
    }
    return $value
}

proc display_path {path} {
    set full [file normalize $path]
    set root "[pwd]/"
    if {[string first $root $full] == 0} {
        return [string range $full [string length $root] end]
    }
    return $full
}

# Describe one run folder of signoff sim from its deck and cells
proc read_run {folder bench} {
    if {![file isdirectory $folder]} {
        fail "$folder is not a folder"
    }
    set parts [file split [file normalize $folder]]
    if {[llength $parts] < 4 || [lindex $parts end-2] ne "spec" || [lindex $parts end-1] ne $bench} {
        fail "$folder is not a $bench run of signoff sim (expected OUT/spec/$bench/CORNER)"
    }
    set deck [file join $folder run.sp]
    set first [lindex [read_lines $deck] 0]
    if {![regexp {^\* run at (\S+), (\S+) V, (\S+) C$} $first -> corner vdd temp]} {
        fail "$deck: unexpected first line \"$first\""
    }
    if {[parse_number $vdd] eq "" || [parse_number $temp] eq ""} {
        fail "$deck: unexpected first line \"$first\""
    }
    set cells [file join $folder cells.spice]
    set lines [read_lines $cells]
    if {[lindex $lines 0] ne "* The cells of bench $bench"} {
        fail "$cells: expected the cells of bench $bench, got \"[lindex $lines 0]\""
    }
    set extracted [llength [lsearch -all -regexp $lines {^\* \S+, extracted by }]]
    set macro [llength [lsearch -all -regexp $lines {^\* lulfilt, extracted by }]]
    if {$macro > 0} {
        set netlist "extracted macro"
    } elseif {$extracted > 0} {
        set netlist "extracted blocks"
    } else {
        set netlist "schematic only"
    }
    set out [file join {*}[lrange $parts 0 end-3]]
    return [dict create folder $folder bench $bench corner $corner vdd $vdd temp [parse_number $temp] \
        netlist $netlist out [display_path $out] name [lindex $parts end] \
        caption "$bench bench, $corner, $vdd V, $temp C, $netlist"]
}

# Read rows of numbers without a header
proc read_numbers {path columns} {
    set rows {}
    set line_number 0
    foreach line [read_lines $path] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path line $line_number: expected $columns numbers, got \"[string trim $line]\""
        }
        set values {}
        foreach field $fields {
            set value [parse_number $field]
            if {$value eq ""} {
                fail "$path line $line_number: \"$field\" is not a number"
            }
            lappend values $value
        }
        lappend rows $values
    }
    return $rows
}

# Read a wrdata file of frequency and value pairs into rows of one frequency and the values
proc read_sweep {path values} {
    set rows {}
    set line_number 0
    set previous 0
    foreach pairs [read_numbers $path [expr {2*$values}]] {
        incr line_number
        set frequency [lindex $pairs 0]
        set row [list $frequency]
        foreach {scale value} $pairs {
            if {$scale != $frequency} {
                fail "$path line $line_number: the frequency columns differ"
            }
            lappend row $value
        }
        if {$frequency <= $previous} {
            fail "$path line $line_number: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend rows $row
    }
    if {[llength $rows] < 20} {
        fail "$path holds [llength $rows] points, too few for a curve"
    }
    return $rows
}

# Read a CSV file with exactly the given header
proc read_csv {path header} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne $header} {
        fail "$path: header \"[lindex $lines 0]\", expected \"$header\""
    }
    set columns [llength [split $header ,]]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != $columns} {
            fail "$path line $line_number: expected $columns fields, got \"$line\""
        }
        lappend rows [list $line_number {*}[lmap field $fields {string trim $field}]]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

proc check_code {path line_number code} {
    global codes
    if {$code ni $codes} {
        fail "$path line $line_number: code \"$code\" is not one of $codes"
    }
}

proc field_number {path line_number name text} {
    set value [parse_number $text]
    if {$value eq ""} {
        fail "$path line $line_number: $name \"$text\" is not a number"
    }
    return $value
}

proc check_vtune {path line_number value} {
    if {abs($value) > 100} {
        fail "$path line $line_number: vtune_mv $value is not vtune less vcm in mV"
    }
}

# Read a tuning table into a dict of code to sorted vtune and f0 pairs
proc read_tuning {path} {
    global codes steps
    set lines [read_lines $path]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {code vtune_mv f0_hz}} {
        fail "$path: header \"[lindex $lines 0]\", expected \"code vtune_mv f0_hz\""
    }
    set table [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $line_number: expected code, vtune_mv and f0_hz, got \"[string trim $line]\""
        }
        lassign $fields code vtune f0
        check_code $path $line_number $code
        set vtune [field_number $path $line_number vtune_mv $vtune]
        set f0 [field_number $path $line_number f0_hz $f0]
        if {$f0 <= 0} {
            fail "$path line $line_number: f0_hz $f0 is not positive"
        }
        dict lappend table $code [list $vtune $f0]
    }
    foreach code $codes {
        set found {}
        if {[dict exists $table $code]} {
            set found [lsort -real -index 0 [dict get $table $code]]
            dict set table $code $found
        }
        if {[lmap pair $found {expr {round([lindex $pair 0])}}] ne $steps} {
            fail "$path: the $code code has vtune steps {[lmap pair $found {lindex $pair 0}]}, expected {$steps}"
        }
    }
    return $table
}

# Read model rows into a dict of key to sorted x and y pairs, with at least two points a key
proc group_rows {path rows keys} {
    set groups [dict create]
    foreach {key pair} $rows {
        dict lappend groups $key $pair
    }
    foreach key $keys {
        if {![dict exists $groups $key] || [llength [dict get $groups $key]] < 2} {
            fail "$path holds fewer than two points for [join $key {, }]"
        }
        set sorted [lsort -real -index 0 [dict get $groups $key]]
        set previous ""
        foreach pair $sorted {
            if {[lindex $pair 0] == $previous} {
                fail "$path holds [lindex $pair 0] twice for [join $key {, }]"
            }
            set previous [lindex $pair 0]
        }
        dict set groups $key $sorted
    }
    return $groups
}

# Frequency where a falling gain crosses 0 dB and the phase margin there
proc crossover {path rows} {
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] f1 g1 p1
        lassign [lindex $rows $index] f2 g2 p2
        if {$g1 > 0 && $g2 <= 0} {
            set share [expr {$g1 / ($g1 - $g2)}]
            set frequency [expr {$f1 + $share * ($f2 - $f1)}]
            set phase [expr {$p1 + ($frequency - $f1) / ($f2 - $f1) * ($p2 - $p1)}]
            return [list $frequency [expr {180 + $phase}]]
        }
    }
    fail "$path: the loop gain never falls through 0 dB"
}

proc frequency_text {frequency} {
    if {$frequency >= 1000} {
        return [format "%.3g kHz" [expr {$frequency / 1000.0}]]
    }
    return [format "%.3g Hz" $frequency]
}

proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

proc png_header {path title caption} {
    global width height
    set lines [list \
        "set terminal pngcairo size $width,$height noenhanced font \"DejaVu Sans,9\"" \
        "set output \"$path\"" \
        "set grid lc rgb \"#d8d8d8\"" \
        "set tics nomirror"]
    if {$title ne ""} {
        lappend lines "set title \"$title\\n$caption\""
    }
    return "[join $lines \n]\n"
}

proc spoken_list {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Give the temperature of a run that is not at its corner's own
proc sweep_option {run} {
    set name [dict get $run name]
    set corner [dict get $run corner]
    if {$name eq $corner} {
        return ""
    }
    if {![regexp "^[string map {. \\.} $corner]_temp_(\\S+)\$" $name -> temp] || [parse_number $temp] != [dict get $run temp]} {
        fail "cannot tell how the run [display_path [dict get $run folder]] was made"
    }
    return " --at temp=$temp"
}

# Run gnuplot on one script, and treat anything it prints as a failure
proc render {path script} {
    if {[catch {exec gnuplot << $script 2>@1} message] || [string trim $message] ne ""} {
        return "gnuplot on [file tail $path]: [join [split [string trim $message] \n] { / }]"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        return "gnuplot wrote no $path"
    }
    return ""
}

# Read the arguments
if {[file normalize [info script]] ne [file normalize [file join [pwd] scripts plots.tcl]]} {
    fail "run scripts/plots.tcl from the project's root"
}
set options [dict create --out doc/plots]
set tuning_runs {}
if {[llength $argv] % 2 != 0} {
    fail $usage
}
foreach {option value} $argv {
    switch -- $option {
        --tuning {
            lappend tuning_runs $value
        }
        --trim - --cmfb - --f0-model - --thd-model - --out {
            dict set options $option $value
        }
        default {
            fail "unknown option $option; $usage"
        }
    }
}
foreach option {--trim --cmfb --f0-model --thd-model} {
    if {![dict exists $options $option]} {
        fail "$option is missing; $usage"
    }
}
if {[llength $tuning_runs] != [llength $temperatures]} {
    fail "give one --tuning run for each of [spoken_list $temperatures] C; $usage"
}
set out [dict get $options --out]

# Read the trim run
set trim [read_run [dict get $options --trim] trim]
note "reading trim run [display_path [dict get $trim folder]] ([dict get $trim caption])"
set responses [dict create]
foreach code $codes {
    dict set responses $code [read_sweep [file join [dict get $trim folder] response_$code.txt] 3]
}

# Read the cmfb run
set cmfb [read_run [dict get $options --cmfb] cmfb]
note "reading cmfb run [display_path [dict get $cmfb folder]] ([dict get $cmfb caption])"
set loops [dict create]
set margins [dict create]
foreach code $codes {
    set path [file join [dict get $cmfb folder] loop_bp_$code.txt]
    set rows [read_sweep $path 2]
    dict set loops $code $rows
    dict set margins $code [crossover $path $rows]
    lassign [dict get $margins $code] crossing margin
    note [format "BP loop of the %s crosses 0 dB at %s with %.2f deg of margin" [dict get $code_labels $code] [frequency_text $crossing] $margin]
}

# Read the tuning runs, one at each temperature
set tuning [dict create]
foreach folder $tuning_runs {
    set run [read_run $folder tuning]
    set temp [dict get $run temp]
    set key [lsearch -exact -real $temperatures $temp]
    if {$key < 0} {
        fail "[display_path $folder] ran at $temp C, expected one of [spoken_list $temperatures] C"
    }
    set temp [lindex $temperatures $key]
    if {[dict exists $tuning $temp]} {
        fail "two tuning runs at $temp C"
    }
    note "reading tuning run [display_path $folder] ([dict get $run caption])"
    dict set run table [read_tuning [file join $folder tuning.txt]]
    dict set tuning $temp $run
}
set tuning_run [dict get $tuning [lindex $temperatures 0]]
foreach temp $temperatures {
    foreach item {corner vdd netlist} {
        if {[dict get $tuning $temp $item] ne [dict get $tuning_run $item]} {
            fail "the tuning runs differ in $item"
        }
    }
}

# Read the model's f0 sweep
set f0_model_path [dict get $options --f0-model]
note "reading [display_path $f0_model_path]"
set rows {}
set ignored {}
foreach row [read_csv $f0_model_path temp_c,code,vtune_mv,f0_hz] {
    lassign $row line_number temp code vtune f0
    set temp [field_number $f0_model_path $line_number temp_c $temp]
    check_code $f0_model_path $line_number $code
    set vtune [field_number $f0_model_path $line_number vtune_mv $vtune]
    check_vtune $f0_model_path $line_number $vtune
    set f0 [field_number $f0_model_path $line_number f0_hz $f0]
    if {$f0 <= 0} {
        fail "$f0_model_path line $line_number: f0_hz $f0 is not positive"
    }
    set key [lsearch -exact -real $temperatures $temp]
    if {$key < 0} {
        dict set ignored $temp 1
        continue
    }
    lappend rows [list [lindex $temperatures $key] $code] [list $vtune $f0]
}
set keys {}
foreach temp $temperatures {
    foreach code $codes {
        lappend keys [list $temp $code]
    }
}
set f0_model [group_rows $f0_model_path $rows $keys]
if {[dict size $ignored] > 0} {
    note "plotting [spoken_list $temperatures] C and leaving out the model rows at [spoken_list [dict keys $ignored]] C"
}

# Read the model's distortion sweep
set thd_model_path [dict get $options --thd-model]
note "reading [display_path $thd_model_path]"
set rows {}
foreach row [read_csv $thd_model_path code,amplitude_mvpp,thd_db] {
    lassign $row line_number code amplitude thd
    check_code $thd_model_path $line_number $code
    set amplitude [field_number $thd_model_path $line_number amplitude_mvpp $amplitude]
    if {$amplitude <= 0} {
        fail "$thd_model_path line $line_number: amplitude_mvpp $amplitude is not positive"
    }
    set thd [field_number $thd_model_path $line_number thd_db $thd]
    lappend rows [list $code] [list $amplitude $thd]
}
set thd_model [group_rows $thd_model_path $rows [lmap code $codes {list $code}]]

# Say how the plots were made
set command "tclsh scripts/plots.tcl"
foreach {option value} $argv {
    if {[regexp {[\s"$\\]} $value]} {
        set value "\"$value\""
    }
    append command " \\\n    $option $value"
}

set runs {}
set trim_option [sweep_option $trim]
set cmfb_option [sweep_option $cmfb]
lappend runs "signoff sim signoff/lulfilt.toml trim --corner [dict get $trim corner]$trim_option --samples 0 -j 1 --out [dict get $trim out]"
lappend runs "signoff sim signoff/lulfilt.toml cmfb --corner [dict get $cmfb corner]$cmfb_option -j 1 --out [dict get $cmfb out]"
set tuning_outs [lsort -unique [lmap temp $temperatures {dict get $tuning $temp out}]]
if {[llength $tuning_outs] == 1} {
    lappend runs "signoff sim datasheet/lulfilt.toml tuning --corner [dict get $tuning_run corner] --at temp=[join $temperatures ,] -j 2 --out [lindex $tuning_outs 0]"
} else {
    foreach temp $temperatures {
        lappend runs "signoff sim datasheet/lulfilt.toml tuning --corner [dict get $tuning_run corner] --at temp=$temp -j 1 --out [dict get $tuning $temp out]"
    }
}
set tuning_folders [join [lmap temp $temperatures {display_path [dict get $tuning $temp folder]}] ", "]
set readme "# Datasheet plots

The PNG files in this folder are generated by scripts/plots.tcl, and you should not edit them by hand. They were last generated from the project's root with this command:

```
$command
```

| Plot | Contents | Made from |
|---|---|---|
| response.png | LP and BP gain at each code, with vtune trimmed to the code's f0 | [dict get $trim caption] ([display_path [dict get $trim folder]]) |
| f0_vtune.png | f0 against vtune at [spoken_list $temperatures] C, model lines and transistor points | tuning bench, [dict get $tuning_run corner], [dict get $tuning_run vdd] V, [dict get $tuning_run netlist] ($tuning_folders), and [display_path $f0_model_path] |
| thd_amplitude.png | THD against the differential input amplitude at each code | [display_path $thd_model_path] |
| cmfb_loop_bp.png | Common-mode loop gain and phase of the BP node at each code, with the phase margin at crossover | [dict get $cmfb caption] ([display_path [dict get $cmfb folder]]) |

The transistor runs were made with these commands, after `make layout`:

```
[join $runs \n]
```

The two CSV files come from the model sweeps. The script checks every input before it draws, and it stops on a missing or malformed file, so the four plots always come from one set of inputs.
"
# Find gnuplot, and install it when it is missing
if {[auto_execok gnuplot] eq ""} {
    note "gnuplot is missing, installing gnuplot-nox"
    set ::env(DEBIAN_FRONTEND) noninteractive
    if {[catch {exec apt-get install -y -qq gnuplot-nox 2>@1} message]} {
        fail "apt-get install -y -qq gnuplot-nox failed: [join [lrange [split [string trim $message] \n] end-4 end] { / }]"
    }
    unset -nocomplain ::auto_execs(gnuplot)
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is still missing after installing gnuplot-nox"
    }
}
if {[catch {file mkdir $out} message]} {
    fail "cannot make $out: $message"
}

# Frequency response
set plots {}
set path [file join $out response.png]
set script [png_header $path.new "LP and BP gain, vtune trimmed at each code" [dict get $trim caption]]
append script {
set logscale x
set format x "%.0s%c"
set xrange [1:1e6]
set xlabel "Frequency (Hz)"
set ylabel "Gain (dB)"
set key bottom left opaque box spacing 1.1
}
set items {}
foreach code $codes {
    set name r[string map {k 000} $code]
    append script [datablock $name [dict get $responses $code]]
    set colour [dict get $code_colours $code]
    set label [dict get $code_labels $code]
    lappend items "\$$name using 1:2 with lines lw 2 lc rgb \"$colour\" title \"LP, $label\""
    lappend items "\$$name using 1:3 with lines lw 2 dt 2 lc rgb \"$colour\" title \"BP, $label\""
}
append script "plot [join $items ", "]\n"
dict set plots $path $script

# f0 against vtune
set path [file join $out f0_vtune.png]
set caption "lines: model ([file tail $f0_model_path]), points: tuning bench, [dict get $tuning_run corner], [dict get $tuning_run vdd] V, [dict get $tuning_run netlist]"
set script [png_header $path.new "f0 against vtune at [spoken_list $temperatures] C" $caption]
append script {
set logscale y
set format y "%.0s%c"
set xlabel "vtune less the input common mode (mV)"
set ylabel "f0 (Hz)"
set xrange [-70:70]
set key top center vertical maxrows 2 samplen 2 spacing 1.1
}
set items {}
set lowest Inf
set highest 0
foreach code $codes {
    set lowest_end Inf
    foreach temp $temperatures {
        set model_name m[string map {k 000} $code]t$temp
        set run_name s[string map {k 000} $code]t$temp
        set steps_f0 [dict get $tuning $temp table $code]
        append script [datablock $model_name [dict get $f0_model [list $temp $code]]]
        append script [datablock $run_name $steps_f0]
        foreach pair [concat $steps_f0 [dict get $f0_model [list $temp $code]]] {
            set lowest [expr {min($lowest, [lindex $pair 1])}]
            set highest [expr {max($highest, [lindex $pair 1])}]
        }
        set lowest_end [expr {min($lowest_end, [lindex $steps_f0 end 1])}]
        set colour [dict get $temperature_colours $temp]
        if {$code eq [lindex $codes 0]} {
            set model_title "title \"model, $temp C\""
            set run_title "title \"transistors, $temp C\""
        } else {
            set model_title notitle
            set run_title notitle
        }
        lappend items "\$$model_name using 1:2 with lines lw 2 lc rgb \"$colour\" $model_title"
        lappend items "\$$run_name using 1:2 with points pt 7 ps 1 lc rgb \"$colour\" $run_title"
    }
    append script "set label \"[dict get $code_labels $code]\" at 38, [expr {$lowest_end / 1.7}] right\n"
}

# Leave the top decade free for the key
append script "set yrange \[[expr {0.7 * $lowest}]:[expr {6.0 * $highest}]\]\n"
append script "plot [join $items ", "]\n"
dict set plots $path $script

# Distortion against amplitude
set path [file join $out thd_amplitude.png]
set script [png_header $path.new "THD against input amplitude" "model ([file tail $thd_model_path])"]
append script {
set xlabel "Input amplitude (mVpp, differential)"
set ylabel "THD (dB)"
set key bottom right spacing 1.1
}
set items {}
foreach code $codes {
    set name d[string map {k 000} $code]
    append script [datablock $name [dict get $thd_model [list $code]]]
    set colour [dict get $code_colours $code]
    lappend items "\$$name using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb \"$colour\" title \"[dict get $code_labels $code]\""
}
append script "plot [join $items ", "]\n"
dict set plots $path $script

# Common-mode loop of the BP node
#
# Start the axis at 0.1 Hz, because below it the bench's loop-breaking inductor
# and capacitor add a phase lead (7 deg at 0.01 Hz) that the filter does not have.
set path [file join $out cmfb_loop_bp.png]
set script [png_header $path.new "" ""]
set gain_items {}
set phase_items {}
foreach code $codes {
    set name l[string map {k 000} $code]
    append script [datablock $name [dict get $loops $code]]
    set colour [dict get $code_colours $code]
    lassign [dict get $margins $code] crossing margin
    set title [format "%s, %.0f deg at %s" [dict get $code_labels $code] $margin [frequency_text $crossing]]
    lappend gain_items "\$$name using 1:2 with lines lw 2 lc rgb \"$colour\" title \"$title\""
    lappend phase_items "\$$name using 1:3 with lines lw 2 lc rgb \"$colour\" notitle"
}
append script [string map [list @TITLE@ "BP node common-mode loop gain and phase\\n[dict get $cmfb caption]" \
    @GAIN@ [join $gain_items ", "] @PHASE@ [join $phase_items ", "]] {
set multiplot layout 2,1 title "@TITLE@"
set logscale x
set format x ""
set xrange [0.1:1e7]
set ylabel "Gain (dB)"
set key bottom left opaque box spacing 1.1 title "Phase margin at crossover"
set lmargin 10
set rmargin 3
set bmargin 0.5
plot @GAIN@
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set tmargin 0.5
set bmargin 3
set ytics 90
unset key
plot @PHASE@
unset multiplot
}]
dict set plots $path $script

# Render every plot beside its place, then move them in together
foreach {path script} $plots {
    note "drawing [file tail $path]"
    set problem [render $path.new $script]
    if {$problem ne ""} {
        foreach {drawn unused} $plots {
            file delete $drawn.new
        }
        fail $problem
    }
}
foreach {path script} $plots {
    file rename -force $path.new $path
    note "wrote [display_path $path] ([file size $path] bytes)"
}

set channel [open [file join $out README.md] w]
puts -nonewline $channel $readme
close $channel
note "wrote [display_path [file join $out README.md]]"

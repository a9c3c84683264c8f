# Test runner

set test_folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Load the checks that every test file can call
set helpers {
    proc test {name body} {
        set code [catch {uplevel 1 $body} message]
        if {$code == 1} {
            report $name 0 $message
        } else {
            report $name 1 ""
        }
    }

    proc check_near {label actual expected tolerance} {
        if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
            error "$label is $actual, expected $expected within $tolerance"
        }
    }

    proc check_equal {label actual expected} {
        if {$actual ne $expected} {
            error "$label is \"$actual\", expected \"$expected\""
        }
    }

    proc check_match {label pattern text} {
        if {![string match $pattern $text]} {
            error "$label \"$text\" does not match \"$pattern\""
        }
    }
    proc run_script {script scratch args} {
        set output_path [file join $scratch stdout.txt]
        set error_path [file join $scratch stderr.txt]
        set code 0
        if {[catch {exec [info nameofexecutable] $script {*}$args >$output_path 2>$error_path} message options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
        }
        set lines {}
        set figures [dict create]
        set channel [open $output_path]
        foreach line [split [string trimright [read $channel]] \n] {
            lappend lines $line
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
        close $channel
        set channel [open $error_path]
        set messages [string trim [read $channel]]
        close $channel
        return [dict create code $code lines $lines figures $figures messages $messages]
    }

    proc check_figures {result expected tolerance} {
        if {[dict get $result code] != 0} {
            error "exit code [dict get $result code]: [dict get $result messages]"
        }
        dict for {name value} $expected {
            if {![dict exists $result figures $name]} {
                error "no figure $name in \"[dict get $result lines]\""
            }
            check_near $name [dict get $result figures $name] $value $tolerance
        }
    }

    proc check_failed {result pattern} {
        check_equal "exit code" [dict get $result code] 1
        check_equal "figure lines" [dict get $result lines] {}
        check_equal "message lines" [llength [split [dict get $result messages] \n]] 1
        check_match "one-line message" $pattern [dict get $result messages]
    }
}

proc report {name success message} {
    global passed failed
    if {$success} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $message"
    }
    flush stdout
}

# Run each file in its own interpreter
if {[llength $argv] > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain -directory $test_folder test_*.tcl]]
}
foreach file $files {
    puts "[file tail $file]"
    flush stdout
    set child [interp create]
    $child alias report report
    $child eval $helpers
    if {[catch {$child eval [list source $file]} message]} {
        report [file tail $file] 0 "stopped: $message"
    }
    interp delete $child
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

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

# lulfilt controller logic bench

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc note {message} {
    puts stderr "logic: $message"
}

# Compile one top with the controller
proc compile {name sources} {
    global folder root
    set image [file join $folder $name]
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            fail "cannot read $source"
        }
        lappend paths $path
    }
    note "compiling $name"
    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        fail "iverilog failed on $name: $message"
    }
    return $image
}

# Run one image, relay its lines as they come, and return them
proc run {name image} {
    global folder
    set log [file join $folder $name.log]
    note "running $name"
    set lines {}
    set output [open $log w]
    set channel [open |[list vvp -n $image 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $output $line
        puts stderr "$name: $line"
        lappend lines $line
    }
    close $output
    if {[catch {close $channel} message]} {
        fail "vvp failed on $name (see $log): $message"
    }
    return $lines
}

# Read the figure that must end the run's output, exactly once
proc figure {name lines key} {
    set found {}
    foreach line $lines {
        if {[string match "$key =*" $line]} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        fail "$name printed [llength $found] lines of $key, expected one"
    }
    set last {}
    foreach line $lines {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    if {$last ne [lindex $found 0]} {
        fail "$name did not end with its $key line"
    }
    if {![regexp "^$key = (\[0-9\]+)\$" $last -> value]} {
        fail "$name printed an unreadable $key line: $last"
    }
    return $value
}

set controller rtl/lulfilt_tune.sv

set bench [compile tune_tb [list $controller model/lulfilt_loop_model.sv model/lulfilt_tune_tb.sv]]
set failures [figure tune_tb [run tune_tb $bench] failures]

set reset [compile tune_reset [list $controller model/lulfilt_tune_reset.sv]]
set unknown [figure tune_reset [run tune_reset $reset] unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"

# lulfilt tuning loop lock bench

namespace eval lock {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable names {200 2k 20k}
    variable targets {200.0 2000.0 20000.0}
    variable periods {100 10 2}
    variable after {3 8 8}
    variable decisions 48
}

proc lock::fail {message} {
    return -code error -errorcode {LOCK FAIL} $message
}

# Take the value of each named figure from lines "name = number", each exactly once

proc lock::figures {text names} {
    variable number
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $result $name]} {
                fail "$name is printed twice"
            }
            if {![regexp "^$number\$" $value] || !(abs([scan $value %g]) < Inf)} {
                fail "$name is \"$value\", not a number"
            }
            dict set result $name [scan $value %g]
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "no $name in the output"
        }
    }
    return $result
}

proc lock::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc lock::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one deck in the run's folder, output and messages apart

proc lock::run {folder name text} {
    set deck [file join $folder $name.spice]
    write_text $deck $text
    puts stderr "lock: running $name"
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$name.log' 2> '$name.err'"} message]} {
        fail "ngspice failed on $name (see [file join $folder $name.log]): [lindex [split $message \n] 0]"
    }
    set output [read_text [file join $folder $name.log]]

    # Report the deck's own finding ahead of the errors that follow from it
    foreach line [split $output \n] {
        if {[regexp {^lock: } $line]} {
            fail "$name: [string range $line 6 end]"
        }
    }
    foreach line [concat [split $output \n] [split [read_text [file join $folder $name.err]] \n]] {
        if {[regexp -nocase {^\s*error|fatal} $line]} {
            fail "$name: $line"
        }
    }
    return $output
}

# Circuit lines shared by both decks. The filter's outputs carry no ADC here,
# to save run time: the ADC's six clock edges a period add about 60 % to the
# transient's time points (the first 2 ms at the 20 kHz code, tt). The ADC's
# switching does disturb the loop: with it, the loop at the 20 kHz code was
# seen to keep sending single-unit packets and never raise lock (datasheet,
# Background f0 tuning loop), so this bench's packet counts in lock hold
# without the ADC only. The tuned bench runs the loop with the ADC on every
# output, at tt.

proc lock::circuit {root controller lockcode duty} {
    return "
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root ip lulfilt_tuned.spice]
.include [file join $root model $controller]
.include [file join $root benches adc_load.spice]
.include [file join $root benches tuned_pins.spice]
.param clk_duty=$duty

* code pins
vcode0 code0drive 0 [expr {$lockcode == 0 ? {{vdd}} : 0}]
vcode1 code1drive 0 [expr {$lockcode == 1 ? {{vdd}} : 0}]
vcode2 code2drive 0 [expr {$lockcode == 2 ? {{vdd}} : 0}]
"
}

proc lock::main {} {
    variable names
    variable targets
    variable periods
    variable after
    variable decisions
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)

    # Select the code and the clock's duty cycle
    set lockcode 1
    if {[info exists ::env(SIGNOFF_LOCKCODE)]} {
        set lockcode [expr {round($::env(SIGNOFF_LOCKCODE))}]
    }
    if {$lockcode ni {0 1 2}} {
        fail "lockcode $lockcode is none of 0, 1 and 2"
    }
    set duty 0.5
    if {[info exists ::env(SIGNOFF_CLK_DUTY)]} {
        set duty $::env(SIGNOFF_CLK_DUTY)
    }
    set name [lindex $names $lockcode]
    set target [lindex $targets $lockcode]
    set decision [expr {([lindex $periods $lockcode] + 2) * 100e-6}]
    set limit [expr {$decisions * $decision + 150e-6}]
    set ending [expr {[lindex $after $lockcode] * $decision}]
    set stop [expr {$limit + $ending}]

    # Compile the controller into the run's folder
    puts stderr "lock: compiling the controller"
    if {[catch {exec iverilog -g2012 -o [file join $folder lulfilt_tune_cosim] \
            [file join $root rtl lulfilt_tune.sv] [file join $root rtl lulfilt_tune_cosim.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }

    # Lock from reset, then run on for a few decisions
    set text "* lulfilt lock bench, transient, $name code
[circuit $root lulfilt_tune.spice $lockcode $duty]
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
vtimer timer 0 pwl(0 0 10 10)

.control
set num_threads=1

* Keep the transient's own truncation tolerance, which ngspice otherwise cuts
* to 1 for the controller's XSPICE devices, slowing the run threefold
set xtrtol=7

* Stop at lock, then resume for a few decisions. The transient's own end
* leaves room for those after a lock at the last decision allowed, and a run
* that has not locked by then fails. The largest step, 5 us, is a twentieth of
* clk's half period; against 2 us it ran 16 % faster and moved f0 at lock by
* 0.03 % at tt, with the same decisions.
save lock clk timer inp inn xdut.vtune_int xdut.icm xdut.share xdut.rst_int
stop when v(lock) > 0.75
tran 1u $stop 0 5u
let now = timer\[length(timer) - 1\]
let ending = now + $ending
delete all
stop when v(timer) > \$&ending
resume

meas tran supply find v(clk) at=25u
meas tran t_start when v(xdut.rst_int)=0.75 fall=1
meas tran lock_high max v(lock)
if lock_high lt 0.75
  echo \"lock: no lock within $decisions decisions\"
end
meas tran t_lock when v(lock)=0.75 rise=1
if t_lock gt $limit
  echo \"lock: no lock within $decisions decisions\"
end
let lock_time_ms = (t_lock - 150u)/1m
let decisions_to_lock = floor((t_lock - t_start + 100u)/$decision + 0.5)
meas tran vtune_end find v(xdut.vtune_int) at=\$&ending
meas tran icm_end find v(xdut.icm) at=\$&ending
meas tran inp_end find v(inp) at=\$&ending
meas tran inn_end find v(inn) at=\$&ending
let vtune_int_mv = 1000*(vtune_end - icm_end)
let icm_offset_mv = 1000*(icm_end - (inp_end + inn_end)/2)
let settle = t_lock + $decision
meas tran lock_low min v(lock) from=\$&settle to=\$&ending
let lock_held = lock_low gt 0.75
meas tran share_area integ v(xdut.share) from=\$&t_lock to=\$&ending
let packets_in_lock = share_area/(supply*(1 - $duty)*100u)
let vtune_end_v = vtune_end
print lock_time_ms decisions_to_lock vtune_int_mv icm_offset_mv lock_held packets_in_lock vtune_end_v
.endc
.end
"
    set output [run $folder transient $text]
    set found [figures $output {lock_time_ms decisions_to_lock vtune_int_mv icm_offset_mv lock_held packets_in_lock vtune_end_v}]

    # Find the filter's f0 by AC with the pin at the hold node's level and the
    # controller held, which keeps every device's mismatch draw of the transient
    set tune [expr {[dict get $found vtune_end_v] - 0.55}]
    set low [expr {$target / 10.0}]
    set high [expr {$target * 10.0}]
    set text "* lulfilt lock bench, AC at the hold node's level, $name code
[circuit $root lulfilt_tune_held.spice $lockcode $duty]
.param auto_on=0 tune=$tune
vsigp sigp 0 dc {vcm} ac 0.5
vsign sign 0 dc {vcm} ac -0.5

.control
set num_threads=1
ac dec 100 $low $high
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fcross when bpph=0 fall=1
let fine_low = fcross*0.98
let fine_high = fcross*1.02
ac lin 201 \$&fine_low \$&fine_high
let bpph = 180/pi*cph(v(bpp,bpn)/v(sigp,sign))
meas ac fzero when bpph=0 fall=1
let f0_hz = fzero
print f0_hz
.endc
.end
"
    set output [run $folder ac $text]
    set f0 [dict get [figures $output {f0_hz}] f0_hz]

    dict unset found vtune_end_v
    dict for {key value} $found {
        puts [format "%s = %.6g" $key $value]
    }
    puts [format "f0_%s_hz = %.6g" $name $f0]
    puts [format "f0_err_%s_pct = %.4f" $name [expr {100.0 * ($f0 / $target - 1.0)}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lock::main} message]} {
        puts stderr "lock: $message"
        exit 1
    }
}

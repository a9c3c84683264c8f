# lulfilt drawing procedures

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[grid $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Straight wire with square ends
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Via of the kit's least size, centred on a point
proc via {kind x y} {
    set half [expr {[dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind] / 2.0}]
    rect space [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Label a port on a small square of metal and remember where it is
proc pin {cell name layer x y index} {
    global pins
    dict set pins $cell $name [list $layer $x $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make $index
}

# Place a cell by its upper left corner or another anchor, return its box in um
proc place {cell name x y {anchor ul}} {
    box position 0 0
    getcell $cell child {*}$anchor parent [um $x] [um $y]
    identify $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# Box of the cell being edited, in um
proc extent {} {
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# Write the cell to CELL.gds and report its size. Magic writes the xhigh
# resistor's implant only in a session's first GDS, so the macro's session
# sets drawonly and writes nothing but the macro.
proc write_cell {cell} {
    global drawonly
    if {[info exists drawonly]} {
        return
    }
    load $cell
    lassign [extent] x1 y1 x2 y2
    puts [format "%s: %.2f um by %.2f um, writing %s.gds" $cell [expr {$x2 - $x1}] \
        [expr {$y2 - $y1}] $cell]
    gds write $cell.gds
}

# Draw a tap ring on the centre lines of a box, n-tap in an n-well or p-tap,
# and cover it with metal1
proc tap_ring {kind x1 y1 x2 y2} {
    rect space $x1 $y1 $x2 $y2
    if {$kind eq "n"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    foreach y [list $y1 $y2] {
        rect space [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        sky130::mcon_draw
        rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
    }
    foreach x [list $x1 $x2] {
        rect space [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        sky130::mcon_draw
        rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    }
}

# Draw a cell of device rows between an n-well ring and a p-tap ring.
#
# spec is a dict:
#   rows     name {type w l gate supply slots}; each slot is {instance west-net
#            gate-net east-net ?w?}, and a slot named dummy has every terminal on
#            the row's supply, so LVS drops it
#   plan     floor plan from top to bottom: ring, zone, row and tap items
#   gaps     spacing in um from one kind of plan item to the next
#   straps   net x pairs: metal3 straps that join a net's buses across zones
#   supplies zone net pairs: supply buses run out to the rings
#   ports    port order; pinzones names the zone or ring of each port
#   ringx    half width of the rings
#   reach    half width to which the port buses run, for access from outside
proc draw_rows {cell spec} {
    global busy busx ringy
    dict with spec {}
    if {![info exists slotgap]} {
        set slotgap 0.6
    }
    if {![info exists reach]} {
        set reach 0
    }

    puts "drawing $cell"
    cellname create $cell
    load $cell
    set busy [dict create]
    set busx [dict create]
    set ringy [dict create]
    set taps {}
    set stubs {}
    set dummies {}

    # Walk the plan and place the rows
    set y 0.0
    set last start
    foreach {kind item} $plan {
        if {$kind eq "zone"} {
            lassign $item zone nets
            foreach net $nets {
                set y [expr {$y - [dict get $gaps $last,zone]}]
                dict set busy $zone $net [grid $y]
                set last zone
            }
            continue
        }
        set y [expr {$y - [dict get $gaps $last,$kind]}]
        set last $kind
        if {$kind eq "ring"} {
            dict set ringy $item [grid $y]
        } elseif {$kind eq "tap"} {
            lappend taps [grid $y]
        } else {
            lassign $item row sdzone gatezone
            lassign [dict get $rows $row] type w l gate supply slots
            puts "  row $row: [llength $slots] devices, W $w um, L $l um"
            set sides [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
            set devices [dict create]

            # The diffusion reaches 0.29 um past the gate, and the contact
            # stripes sit 0.145 um out from it.
            set pitch [expr {$l + 0.58 + $slotgap}]
            set stripe [expr {$l / 2.0 + 0.145}]
            set count [llength $slots]
            set bottom $y
            for {set index 0} {$index < $count} {incr index} {
                lassign [lindex $slots $index] name west gatenet east width
                if {$width eq ""} {
                    set width $w
                }
                if {![dict exists $devices $width]} {
                    dict set devices $width [magic::gencell_makecell \
                        sky130::sky130_fd_pr__$type w $width l $l nf 1 m 1 guard 0 {*}$sides]
                    load $cell
                }
                set xc [expr {($index - ($count - 1) / 2.0) * $pitch}]
                if {$name eq "dummy"} {
                    set name dummy_${row}_$index
                }
                lassign [place [dict get $devices $width] $name \
                    [expr {$xc - $l / 2.0 - 0.29}] $y] x1 y1 x2 y2
                set bottom [expr {min($bottom, $y1)}]
                set xc [expr {($x1 + $x2) / 2.0}]
                set yc [expr {($y1 + $y2) / 2.0}]
                if {[string match dummy* $name]} {
                    lappend dummies [list $x1 $y1 $x2 $y2 $yc]
                    continue
                }

                # The gate contact is centred 0.165 um in from the poly edge
                set gatey [expr {$gate eq "top" ? $y2 - 0.165 : $y1 + 0.165}]
                lappend stubs [list [expr {$xc - $stripe}] $yc $sdzone $west]
                lappend stubs [list [expr {$xc + $stripe}] $yc $sdzone $east]
                lappend stubs [list $xc $gatey $gatezone $gatenet]
            }
            set y $bottom
        }
    }

    # Drop the metal1 stubs onto their buses
    puts "  wiring [llength $stubs] terminals"
    foreach stub $stubs {
        lassign $stub x start zone net
        set y [dict get $busy $zone $net]
        wire m1 0.26 $x $start $x $y
        via via1 $x $y
        dict lappend busx $zone,$net $x
    }

    # Join each net's buses with its metal3 strap
    foreach {net x} $straps {
        set ys {}
        dict for {zone nets} $busy {
            if {[dict exists $nets $net]} {
                lappend ys [dict get $nets $net]
                via via2 $x [dict get $nets $net]
                dict lappend busx $zone,$net $x
            }
        }
        wire m3 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    }

    # Run the supply buses out to the rings
    foreach {zone net} $supplies {
        foreach x [list -$ringx $ringx] {
            via via1 $x [dict get $busy $zone $net]
            dict lappend busx $zone,$net $x
        }
    }

    # Run the port buses out to the cell's sides
    if {$reach > 0} {
        foreach name $ports {
            set zone [dict get $pinzones $name]
            if {[dict exists $busx $zone,$name]} {
                dict lappend busx $zone,$name -$reach $reach
            }
        }
    }

    # Draw the metal2 buses
    dict for {zone nets} $busy {
        dict for {net y} $nets {
            set xs [dict get $busx $zone,$net]
            wire m2 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }

    # Draw the n-well with its n-tap ring, and the p-tap ring
    set rings {}
    if {[dict exists $ringy ntop]} {
        set ntop [dict get $ringy ntop]
        set nbottom [dict get $ringy nbottom]
        rect space -$ringx $nbottom $ringx $ntop
        sky130::nwell_draw
        lappend rings $ntop $nbottom
    }
    if {[dict exists $ringy ptop]} {
        set ptop [dict get $ringy ptop]
        set pbottom [dict get $ringy pbottom]
        rect space -$ringx $pbottom $ringx $ptop
        sky130::subconn_guard_draw
        lappend rings $ptop $pbottom
    }

    # Cover the rings with metal1
    set inner [expr {$ringx - 0.3}]
    set outer [expr {$ringx + 0.145}]
    foreach {top bottom} $rings {
        foreach y [list $top $bottom] {
            rect space -$inner [expr {$y - 0.085}] $inner [expr {$y + 0.085}]
            sky130::mcon_draw
            rect m1 -$outer [expr {$y - 0.145}] $outer [expr {$y + 0.145}]
        }
        foreach x [list -$ringx $ringx] {
            rect space [expr {$x - 0.085}] [expr {$bottom + 0.3}] [expr {$x + 0.085}] [expr {$top - 0.3}]
            sky130::mcon_draw
            rect m1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
        }
    }

    # Magic's LU.2 wants every n-diffusion within 15 um of a p-tap, which tall
    # rows miss, so tap stripes on local interconnect cross the channels
    # between the rows and join the ring.
    foreach y $taps {
        rect space [expr {-$ringx + 0.4}] [expr {$y - 0.085}] [expr {$ringx - 0.4}] [expr {$y + 0.085}]
        sky130::subconn_draw
        rect li -$ringx [expr {$y - 0.085}] $ringx [expr {$y + 0.085}]
        rect psd -$ringx [expr {$y - 0.085}] $ringx [expr {$y + 0.085}]
    }

    # Short each dummy under a metal1 plate and tie it to its ring
    foreach dummy $dummies {
        lassign $dummy x1 y1 x2 y2 yc
        rect m1 $x1 $y1 $x2 $y2
        set edge [expr {$x1 < 0 ? $x1 : $x2}]
        set ring [expr {$x1 < 0 ? -$ringx : $ringx}]
        wire m1 1.0 $edge $yc $ring $yc
    }

    # Label the ports, on the rings or at the left end of their buses
    set index 0
    foreach name $ports {
        incr index
        set zone [dict get $pinzones $name]
        if {[dict exists $ringy $zone]} {
            pin $cell $name m1 0 [dict get $ringy $zone] $index
        } else {
            set x [tcl::mathfunc::min {*}[dict get $busx $zone,$name]]
            pin $cell $name m2 $x [dict get $busy $zone $name] $index
        }
    }
}

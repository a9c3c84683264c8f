# lulfilt integrator core layout

# Device rows from the kit's generators, one finger per schematic instance.
# Each slot is {instance west-net gate-net east-net}; a slot named dummy has
# every terminal on the row's supply, so LVS drops it.
set rows {
    pmos {pfet_01v8 6 6 top vdd {
        {dummy vdd vdd vdd} {xmdx1 cmx cmx vdd} {xmla1 vdd cmy outn} {xmlb1 outp cmy vdd}
        {xmdy1 vdd cmy cmy} {xmdy2 cmy cmy vdd} {xmdx2 vdd cmx cmx} {xmdy3 cmy cmy vdd}
        {xmlb2 vdd cmy outp} {xmla2 outn cmy vdd} {xmdx3 cmx cmx vdd} {dummy vdd vdd vdd}}}
    m1 {nfet_01v8_lvt 6 10 bottom vss {
        {dummy vss vss vss} {xm1a1 sa inp outn} {xm1b1 outp inn sb}
        {xm1b2 sb inn outp} {xm1a2 outn inp sa} {dummy vss vss vss}}}
    m2 {nfet_01v8_lvt 22 5.5 bottom vss {
        {dummy vss vss vss} {xm2a1 sa vg sm} {xm2b1 sm vg sb}
        {xm2b2 sb vg sm} {xm2a2 sm vg sa} {dummy vss vss vss}}}
    tail {nfet_01v8_lvt 24 10 bottom vss {
        {dummy vss vss vss} {xmta1 sa nb vss} {xmtb1 vss nb sb}
        {xmtb2 sb nb vss} {xmta2 vss nb sa} {dummy vss vss vss}}}
    ddatail {nfet_01v8_lvt 24 10 bottom vss {
        {dummy vss vss vss} {xmdt1a dt1 nb vss} {xmdt2a vss nb dt2} {xmdt2b dt2 nb vss}
        {xmdt1b vss nb dt1} {xmdt1c dt1 nb vss} {xmdt2c vss nb dt2} {dummy vss vss vss}}}
    dda {nfet_01v8_lvt 6 10 bottom vss {
        {dummy vss vss vss} {xmd1a cmx cmsp dt1} {xmd3a dt2 cmsn cmx} {xmd2a cmy cmrp dt1}
        {xmd2b dt1 cmrp cmy} {xmd4b cmy cmrn dt2} {xmd4a dt2 cmrn cmy} {xmd3b cmx cmsn dt2}
        {xmd1b dt1 cmsp cmx} {dummy vss vss vss}}}
}

# Floor plan from top to bottom. Every row sends its gates to one bus zone and
# its sources and drains to another, so that no two metal1 stubs cross.
set plan {
    ring {ntop}
    zone {pg {cmy cmx}}
    row  {pmos psd pg}
    zone {psd {outn outp cmx cmy vdd}}
    ring {nbottom}
    ring {ptop}
    zone {m1sd {outn outp sa sb}}
    row  {m1 m1sd m1g}
    zone {m1g {inp inn}}
    tap  {}
    zone {m2sd {sa sm sb}}
    row  {m2 m2sd m2g}
    zone {m2g {vg}}
    tap  {}
    zone {tsd {sa sb vss}}
    tap  {}
    row  {tail tsd tg}
    zone {tg {nb}}
    tap  {}
    zone {dtsd {dt1 dt2 vss}}
    tap  {}
    row  {ddatail dtsd dtg}
    zone {dtg {nb}}
    tap  {}
    zone {dsd {cmx cmy dt1 dt2}}
    row  {dda dsd dg}
    zone {dg {cmsp cmrp cmrn cmsn}}
    ring {pbottom}
}

# Metal3 straps that join the buses of one net across zones, at these x
set straps {cmx -9 outn -6 sa -2 sb 2 outp 6 cmy 9 dt1 -14 dt2 14 nb 18}

set ports {inp inn outp outn cmsp cmsn cmrp cmrn vg nb vdd vss}
set pinzones {inp m1g inn m1g outp m1sd outn m1sd cmsp dg cmsn dg cmrp dg cmrn dg
    vg m2g nb tg vdd ntop vss pbottom}

# Spacing from one item of the plan to the next, in um
set gaps {start,ring 0 ring,ring 1.6 ring,zone 1.2 zone,zone 1.0 zone,ring 1.2
    zone,row 1.0 row,zone 1.0 zone,tap 1.0 tap,zone 1.0 tap,row 1.0}

set ringx 58.0
set slotgap 0.6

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

proc pin {name layer x y index} {
    global pins
    dict set pins $name [list $layer $x $y]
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

proc draw_ota {} {
    global rows plan straps ports pinzones gaps ringx slotgap busy ringy pins

    puts "drawing lulfilt_ota"
    cellname create lulfilt_ota
    load lulfilt_ota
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
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
                w $w l $l nf 1 m 1 guard 0 {*}$sides]
            load lulfilt_ota

            # The diffusion reaches 0.29 um past the gate, and the contact
            # stripes sit 0.145 um out from it.
            set pitch [expr {$l + 0.58 + $slotgap}]
            set stripe [expr {$l / 2.0 + 0.145}]
            set count [llength $slots]
            for {set index 0} {$index < $count} {incr index} {
                lassign [lindex $slots $index] name west gatenet east
                set xc [expr {($index - ($count - 1) / 2.0) * $pitch}]
                if {$name eq "dummy"} {
                    set name dummy_${row}_$index
                }
                lassign [place $cell $name [expr {$xc - $l / 2.0 - 0.29}] $y] x1 y1 x2 y2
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
            set y $y1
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
    foreach {zone net} {psd vdd tsd vss dtsd vss} {
        foreach x [list -$ringx $ringx] {
            via via1 $x [dict get $busy $zone $net]
            dict lappend busx $zone,$net $x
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
    set ntop [dict get $ringy ntop]
    set nbottom [dict get $ringy nbottom]
    set ptop [dict get $ringy ptop]
    set pbottom [dict get $ringy pbottom]
    rect space -$ringx $nbottom $ringx $ntop
    sky130::nwell_draw
    rect space -$ringx $pbottom $ringx $ptop
    sky130::subconn_guard_draw

    # Cover the rings with metal1
    set inner [expr {$ringx - 0.3}]
    set outer [expr {$ringx + 0.145}]
    foreach {top bottom} [list $ntop $nbottom $ptop $pbottom] {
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

    # Magic's LU.2 wants every n-diffusion within 15 um of a p-tap, which the
    # tall tail and M2 rows miss, so tap stripes on local interconnect cross
    # the channels between the rows and join the ring.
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

    # Label the ports
    set pins [dict create]
    set index 0
    foreach name $ports {
        incr index
        set zone [dict get $pinzones $name]
        if {[dict exists $ringy $zone]} {
            pin $name m1 0 [dict get $ringy $zone] $index
        } else {
            set x [tcl::mathfunc::min {*}[dict get $busx $zone,$name]]
            pin $name m2 $x [dict get $busy $zone $name] $index
        }
    }
}

proc draw_integrator {} {
    global busy ringy pins ports

    puts "drawing lulfilt_integrator"
    cellname create lulfilt_integrator
    load lulfilt_integrator
    lassign [place lulfilt_ota xota 0 0 {0 0}] otax1 otay1 otax2 otay2

    # The unit's plate sits on a bottom plate 0.4 um larger, and its bottom
    # contact column adds 1.86 um to its width.
    set plate 27.75
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $plate l $plate nx 1 ny 1]
    load lulfilt_integrator
    set width [expr {$plate + 1.86}]
    set pitch [expr {$width + 1.2}]
    set half [expr {($plate + 0.4) / 2.0}]
    set reach [expr {$plate / 2.0 - 1.25}]
    set feed [expr {$otay2 + 2.0}]
    set row0 [expr {$otay2 + 5.0 + $half}]
    set outnbus [expr {$row0 + $half + 2.0}]
    set outpbus [expr {$outnbus + 5.0}]
    set row1 [expr {$outpbus + 2.0 + $half}]
    set bus [dict create outp $outpbus outn $outnbus]
    set busx [dict create outp {} outn {}]

    # Place the units as a checkerboard in two rows on either side of a bus channel
    puts "  8 MIM units, $plate um by $plate um"
    set names {0 {xcp1 xcn1 xcp2 xcn2} 1 {xcn3 xcp3 xcn4 xcp4}}
    foreach {row cy edge} [list 0 $row0 $reach 1 $row1 -$reach] {
        for {set column 0} {$column < 4} {incr column} {
            set name [lindex [dict get $names $row] $column]
            set net [expr {[string match xcp* $name] ? "outp" : "outn"}]
            set cx [expr {($column - 1.5) * $pitch}]
            place $unit $name $cx $cy {0 0}

            # Strap the top plate on metal5 into the channel, the two straps
            # of a column apart so that they pass each other.
            set side [expr {$cx < 0 ? -1.0 : 1.0}]
            set x [expr {$cx + ($row == 0 ? -5.0 : 5.0) * $side}]
            set y [dict get $bus $net]
            via via4 $x [expr {$cy + $edge}]
            via via4 $x $y
            wire m5 1.6 $x [expr {$cy + $edge}] $x $y
            dict lappend busx $net $x
        }
    }

    # Join the bottom plates on metal3 and tie them to the p-tap ring
    set x1 [expr {-1.5 * $pitch - $width / 2.0}]
    set x2 [expr {1.5 * $pitch + $width / 2.0}]
    rect m3 $x1 [expr {$row0 - $half}] $x2 [expr {$row0 + $half}]
    rect m3 $x1 [expr {$row1 - $half}] $x2 [expr {$row1 + $half}]
    foreach x [list -$pitch 0 $pitch] {
        wire m3 1.0 $x $row0 $x $row1
    }
    set ptop [dict get $ringy ptop]
    foreach x {-43 43} {
        via via1 $x $ptop
        wire m2 0.4 $x $ptop $x [expr {$ptop + 0.6}]
        via via2 $x [expr {$ptop + 0.6}]
        wire m3 2.0 $x [expr {$ptop + 0.6}] $x $row0
    }

    # Take outn out on the left and outp on the right, down to the output straps
    set drop [expr {[dict get $busy psd outp] - 1.0}]
    foreach {net side} {outn -1.0 outp 1.0} {
        set y [dict get $bus $net]
        set outer [expr {$side * ($x2 + 3.0)}]
        set inner [expr {$side * 6.0}]
        set xs [concat [dict get $busx $net] $outer]
        wire m4 1.6 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        wire m4 1.6 $outer $y $outer $feed
        wire m4 1.6 $outer $feed $inner $feed
        wire m4 1.6 $inner $feed $inner $drop
        via via3 $inner $drop
    }

    # Label the ports over the transconductor's own
    set index 0
    foreach name $ports {
        incr index
        lassign [dict get $pins $name] layer x y
        pin $name $layer $x $y $index
    }
}

units internal
snap internal
draw_ota
draw_integrator

# Write both cells
foreach cell {lulfilt_ota lulfilt_integrator} {
    load $cell
    select top cell
    set box [box values]
    puts [format "%s: %.2f um by %.2f um, writing %s.gds" $cell \
        [expr {([lindex $box 2] - [lindex $box 0]) * 0.005}] \
        [expr {([lindex $box 3] - [lindex $box 1]) * 0.005}] $cell]
    gds write $cell.gds
}
quit -noprompt

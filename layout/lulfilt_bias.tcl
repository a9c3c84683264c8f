# lulfilt bias mirror layout

source [file join [file dirname [info script]] draw.tcl]

# The block is drawn lying down in lulfilt_bias_core, with its rows along u
# and the cell's right edge at v = 0, and lulfilt_bias stands it up. A point
# (u, v) of the core lands on (height - v, u) of lulfilt_bias.

# Place a generator device with its origin at (u, v)
proc bias_device {name type w l nf u v} {
    global biasdevices
    set key "$type $w $l $nf"
    if {![dict exists $biasdevices $key]} {
        dict set biasdevices $key [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
        load lulfilt_bias_core
    }
    place [dict get $biasdevices $key] $name $u $v {0 0}
}

# Return the origin of a device whose diffusion top is at top
proc bias_origin {type w top} {
    set offset [expr {[string match pfet* $type] ? 0.18 : 0.155}]
    return [expr {$top - $w / 2.0 + $offset}]
}

# Return the gate contact strip of a device whose diffusion top is at top
proc bias_gate {type top} {
    set offset [expr {[string match pfet* $type] ? 0.205 : 0.16}]
    return [list [expr {$top + $offset}] [expr {$top + $offset + 0.23}]]
}

# Stack vias from one metal to another at a point
proc bias_stack {x y from to} {
    set kinds {m1 via1 m2 via2 m3 via3 m4}
    for {set index [lsearch $kinds $from]} {$index < [lsearch $kinds $to]} {incr index 2} {
        via [lindex $kinds [expr {$index + 1}]] $x $y
    }
}

# Draw a p-tap line with local interconnect and metal1 from u1 to u2
proc bias_tapline {u1 u2 v} {
    rect space $u1 [expr {$v - 0.085}] $u2 [expr {$v + 0.085}]
    sky130::subconn_draw
    rect li $u1 [expr {$v - 0.085}] $u2 [expr {$v + 0.085}]
    rect psd $u1 [expr {$v - 0.085}] $u2 [expr {$v + 0.085}]
    rect space [expr {$u1 + 0.3}] [expr {$v - 0.085}] [expr {$u2 - 0.3}] [expr {$v + 0.085}]
    sky130::mcon_draw
    rect m1 $u1 [expr {$v - 0.145}] $u2 [expr {$v + 0.145}]
}

proc draw_bias_core {} {
    global biasdevices biasheight biasstubs
    set biasdevices [dict create]
    set biasheight 38.32
    set via2top [expr {$biasheight - 0.9}]
    puts "drawing lulfilt_bias_core"
    cellname create lulfilt_bias_core
    load lulfilt_bias_core

    # Draw the pb diode and its copies in one row inside an n-well ring
    puts "  pb diode row, 8 slots"
    set top 10.95
    set bridge [bias_gate pfet $top]
    set bridgev [expr {([lindex $bridge 0] + [lindex $bridge 1]) / 2.0}]
    set slots {
        {dummy vdd vdd 10} {xpb1 vdd pb 10} {xpnb1 vdd nb 10} {xpnbq1 vdd nbq 9.5}
        {xpnbq2 nbq vdd 9.5} {xpnb2 nb vdd 10} {xpb2 pb vdd 10} {dummy vdd vdd 10}
    }
    set buses {nbq 1.75 nb 2.55}
    set busu [dict create nbq {} nb {}]
    set index 0
    foreach slot $slots {
        lassign $slot name west east width
        set uc [expr {11.005 + 20.88 * $index}]
        if {$name eq "dummy"} {
            set name dummy_p$index
        }
        bias_device $name pfet_01v8 $width 20 1 $uc [bias_origin pfet $width $top]
        set bottom [expr {$top - $width}]
        if {[string match dummy* $name]} {
            foreach us [list [expr {$uc - 10.145}] [expr {$uc + 10.145}]] {
                rect m1 [expr {$us - 0.115}] 0.4 [expr {$us + 0.115}] $bottom
            }
            wire m1 0.3 $uc [lindex $bridge 0] $uc 11.75
            incr index
            continue
        }
        foreach net [list $west $east] side {-1 1} {
            set us [expr {$uc + $side * 10.145}]
            switch $net {
                vdd { rect m1 [expr {$us - 0.115}] 0.4 [expr {$us + 0.115}] $bottom }
                pb { rect m1 [expr {$us - 0.115}] $top [expr {$us + 0.115}] [lindex $bridge 0] }
                default {
                    via via1 $us [dict get $buses $net]
                    dict lappend busu $net $us
                }
            }
        }
        incr index
    }
    rect m1 21.905 [lindex $bridge 0] 146.265 [lindex $bridge 1]

    # Add the buffer diode at the row's end
    set ub 168.645
    bias_device xbufp pfet_01v8 7.4 1 1 $ub [bias_origin pfet 7.4 8.35]
    lassign [bias_gate pfet 8.35] gate0 gate1
    rect m1 167.885 8.35 168.83 $gate1
    rect m1 169.175 4.0 170.03 5.0
    via via1 $ub 8.67
    wire m2 0.36 167.0 8.67 $ub 8.67
    via via2 167.0 8.67

    tap_ring n 0.265 0.4 169.885 11.75

    # Draw the tail diodes in one common-centroid row over a p-tap line
    puts "  tail diode row, 10 slots"
    bias_tapline 0.3 128.6 12.6
    bias_tapline 136.3 168.0 12.6
    set top 25.05
    lassign [bias_gate nfet $top] gate0 gate1
    set slots {
        {dummy vss vss vss} {xnb1 vss nb nb} {xnbq1 vss nbq nbq} {xnbq2 nbq nbq vss}
        {xnb2 nb nb vss} {xnb3 vss nb nb} {xnbq3 vss nbq nbq} {xnbq4 nbq nbq vss}
        {xnb4 nb nb vss} {dummy vss vss vss}
    }
    set buses {nb 23.4 nbq 24.0 pb 24.6}
    set index 0
    foreach slot $slots {
        lassign $slot name west gate east
        set uc [expr {6.005 + 10.88 * $index}]
        if {$name eq "dummy"} {
            set name dummy_n$index
        }
        bias_device $name nfet_01v8_lvt 12 10 1 $uc [bias_origin nfet 12 $top]
        if {[string match dummy* $name]} {
            rect m1 [expr {$uc - 5.26}] 13.05 [expr {$uc + 5.26}] $gate1
            rect m1 [expr {$uc - 1.0}] 12.6 [expr {$uc + 1.0}] 13.05
            incr index
            continue
        }
        foreach net [list $west $east] side {-1 1} {
            set us [expr {$uc + $side * 5.145}]
            if {$net eq "vss"} {
                rect m1 [expr {$us - 0.115}] 12.6 [expr {$us + 0.115}] 13.05
            } else {
                via via1 $us [dict get $buses $net]
            }
        }
        set v [dict get $buses $gate]
        wire m1 0.26 $uc $v $uc $gate0
        via via1 $uc $v
        incr index
    }

    # Place leg2 beside the tail row and join its sources below its drain
    puts "  leg2, switches and kick devices"
    set top 22.2
    bias_device xleg2 nfet_01v8_lvt 9.15 9 2 119.035 [bias_origin nfet 9.15 $top]
    lassign [bias_gate nfet $top] gate0 gate1
    rect m1 109.91 $gate0 128.16 $gate1
    foreach u {109.745 128.325} {
        via via1 $u 13.6
    }
    wire m2 0.36 109.745 13.6 128.325 13.6
    via via1 128.325 20.2
    bias_stack 119.035 15.0 m1 m3
    wire m3 0.4 119.035 15.0 119.035 24.6
    via via2 119.035 24.6
    bias_stack 112.0 [expr {($gate0 + $gate1) / 2.0}] m1 m3

    # Put the pull-ups in an n-well island. Its well is merged with the PMOS
    # band's well, which lies closer than the n-well spacing.
    tap_ring n 129.2 12.97 135.6 14.55
    rect nwell 128.935 11.9 135.865 13.1
    wire m1 0.3 132.4 11.75 132.4 12.97
    set top 13.775
    set uplist {xup2 130.39 code2 s2 xup1 132.37 code1 s1 xup0 134.35 code0 s0}
    set lines {}
    foreach {name uc gate drain} $uplist {
        bias_device $name pfet_01v8 0.42 1 1 $uc [bias_origin pfet 0.42 $top]
        set west [expr {$uc - 0.645}]
        rect m1 [expr {$west - 0.115}] 12.97 [expr {$west + 0.115}] 13.355
        lassign [bias_gate pfet $top] gate0 gate1
        set gatev [expr {($gate0 + $gate1) / 2.0}]
        via via1 [expr {$uc - 0.2}] $gatev
        wire m2 0.26 [expr {$uc - 0.2}] $gatev [expr {$uc - 0.2}] 15.0
        via via1 [expr {$uc + 0.645}] 13.565
        wire m2 0.26 [expr {$uc + 0.645}] 13.565 [expr {$uc + 0.645}] 15.0
        lappend lines [list [expr {$uc - 0.2}] 15.0 $gate] [list [expr {$uc + 0.645}] 15.0 $drain]
    }

    # Line up the switches and kick devices over the p-tap line
    set top 13.47
    lassign [bias_gate nfet $top] gate0 gate1
    set gatev [expr {($gate0 + $gate1) / 2.0}]
    set smalls {
        xsw2 nfet_01v8 2.1 137.64 code2 s2 xsw1 nfet_01v8 2.1 140.62 code1 s1
        xsw0 nfet_01v8 2.1 143.6 code0 s0 xkick nfet_01v8 8 149.53 k pb
        xdone nfet_01v8_lvt 1 154.91 nb k xhold nfet_01v8 1 156.79 vss k
    }
    foreach {name type l uc gate drain} $smalls {
        bias_device $name $type 0.42 $l 1 $uc [bias_origin nfet 0.42 $top]
        set half [expr {$l / 2.0 + 0.145}]
        set west [expr {$uc - $half}]
        set east [expr {$uc + $half}]
        rect m1 [expr {$west - 0.115}] 12.6 [expr {$west + 0.115}] 13.05
        via via1 $east 13.26
        wire m2 0.26 $east 13.26 $east 14.3
        lappend lines [list $east 14.3 $drain]
        if {$gate eq "vss"} {
            rect m1 [expr {$west - 0.115}] 13.05 [expr {$west + 0.255}] $gate1
        } else {
            set ug [expr {$l > 2 ? $uc - 0.3 : $uc}]
            lappend lines [list $ug $gatev $gate]
        }
    }

    # Raise every terminal on metal1 to its bus
    set buses {code2 17.8 code1 18.6 code0 19.4 s2 20.2 s1 21.0 s0 21.8 k 22.6 nb 23.4 pb 24.6}
    foreach line $lines {
        lassign $line u v net
        if {$v > 14.0} {
            via via1 $u $v
        }
        set target [dict get $buses $net]
        wire m1 0.26 $u $v $u $target
        via via1 $u $target
    }

    # Draw the unit finger rows of the reference, the buffer copy and the legs.
    # Sources and drains drop on metal2 columns to the buses between the groups
    # of rows. The reference is diode-connected, so its drains join the gate
    # strip above them instead, and leg0's source leaves on metal3.
    puts "  unit finger rows"
    set column 20.29
    set u0 0.8
    set collector 0.3
    set rows {
        36.78 {{xref1 8 0 {vss iref}}}
        35.55 {{xref2 8 0 {vss iref}}}
        34.32 {{xref3 8 0 {vss iref}}}
        32.77 {{xbufn4 1 0 {vss pbuf}} {xref4 1 40.58 {vss iref}}}
        31.54 {{xbufn1 8 0 {vss pbuf}}}
        30.31 {{xbufn2 8 0 {vss pbuf}}}
        29.08 {{xbufn3 8 0 {vss pbuf}}}
        27.44 {{xleg1b 6 0 {s1 pb}} {xleg0 1 122.34 {pb s0}}}
        26.21 {{xleg1a 8 0 {s1 pb}}}
    }
    set vssbus 33.57
    set buses [dict create vss $vssbus pbuf 28.385 s1 27.825 pb 24.6]
    foreach {row devices} $rows {
        set last 0
        foreach entry $devices {
            lassign $entry name nf offset nets
            set first [expr {$u0 + $offset}]
            bias_device $name nfet_01v8_lvt 0.45 20 $nf [expr {$first + $nf * $column / 2.0}] $row
            for {set index 0} {$index <= $nf} {incr index} {
                set us [expr {$first + $index * $column}]
                set net [lindex $nets [expr {$index % 2}]]
                set pad [expr {$row - 0.155}]
                if {$net eq "iref"} {
                    rect m1 [expr {$us - 0.115}] [expr {$row + 0.07}] [expr {$us + 0.115}] [expr {$row + 0.23}]
                } elseif {$net eq "s0"} {
                    via via1 $us $pad
                    wire m2 0.26 $us $pad $us [expr {$row - 0.54}]
                    bias_stack $us [expr {$row - 0.54}] m2 m3
                    wire m3 0.4 $us [expr {$row - 0.54}] $us 21.8
                    via via2 $us 21.8
                } else {
                    via via1 $us $pad
                    wire m2 0.26 $us $pad $us [dict get $buses $net]
                }
            }
            set last [expr {$net eq "iref" ? $us + 0.115 : $us - 0.165}]
        }
        rect m1 [expr {$collector - 0.15}] [expr {$row + 0.23}] $last [expr {$row + 0.46}]
    }
    rect m1 [expr {$collector - 0.15}] 26.44 [expr {$collector + 0.15}] 37.9
    wire m1 0.3 $collector 37.75 4.0 37.75

    # Tap the substrate under the ground bus between the reference and the buffer copy
    rect space 1.0 [expr {$vssbus - 0.085}] 163.0 [expr {$vssbus + 0.085}]
    sky130::subconn_draw
    rect li 1.0 [expr {$vssbus - 0.085}] 163.0 [expr {$vssbus + 0.085}]
    rect psd 1.0 [expr {$vssbus - 0.085}] 163.0 [expr {$vssbus + 0.085}]
    for {set index 0} {$index < 8} {incr index} {
        set u [expr {$u0 + ($index + 0.5) * $column}]
        rect space [expr {$u - 0.085}] [expr {$vssbus - 0.085}] [expr {$u + 0.085}] [expr {$vssbus + 0.085}]
        sky130::mcon_draw
        via via1 $u $vssbus
    }

    # Take leg2's gate up to iref on the lowest unit row's gate strip
    wire m3 0.4 112.0 22.475 112.0 26.555
    bias_stack 112.0 26.555 m1 m3

    # Strap the bands together and to the pins on metal3, at these u
    foreach {net u v1 v2} [list pb 92.0 0.9 24.6 nb 70.0 2.55 23.4 nbq 84.085 1.75 24.0 \
        pbuf 167.0 0.9 28.385 s1 164.5 21.0 27.825 vss 160.0 12.6 $via2top vss 10.0 0.9 12.6 \
        vdd 165.7 11.75 $via2top code2 131.5 17.8 $via2top code1 134.5 18.6 $via2top \
        code0 137.5 19.4 $via2top] {
        wire m3 0.4 $u $v1 $u $v2
    }
    foreach {u v} {92.0 24.6 70.0 2.55 70.0 23.4 84.085 1.75 84.085 24.0 167.0 28.385
        164.5 21.0 164.5 27.825 160.0 33.57 131.5 17.8 134.5 18.6 137.5 19.4} {
        via via2 $u $v
    }
    bias_stack 92.0 $bridgev m1 m3
    foreach {u v} {160.0 12.6 10.0 12.6 165.7 11.75} {
        bias_stack $u $v m1 m3
    }

    # Draw the metal2 buses of both bands
    foreach {net v} {nbq 1.75 nb 2.55} {
        set us [concat [dict get $busu $net] [dict get {nbq 84.085 nb 70.0} $net]]
        wire m2 0.4 [tcl::mathfunc::min {*}$us] $v [tcl::mathfunc::max {*}$us] $v
    }
    foreach {net v u1 u2} {
        nb 23.4 16.885 154.91 nbq 24.0 27.765 84.085 pb 24.6 21.09 153.675
        code2 17.8 130.19 137.34 code1 18.6 132.17 140.32 code0 19.4 134.15 143.3
        s2 20.2 128.325 138.835 s1 21.0 133.015 164.5 s0 21.8 134.995 144.795
        k 22.6 149.23 157.435 s1 27.825 0.8 164.5 pbuf 28.385 21.09 167.0
        vss 33.57 0.8 163.12} {
        wire m2 0.4 $u1 $v $u2 $v
    }

    # Put the kick capacitor over the tail row, with its bottom plate on the
    # n-well ring. The top plate leaves upward on metal4, because the unit's
    # bottom plate contact strip lies on its right.
    puts "  kick capacitor"
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10 nx 1 ny 1]
    load lulfilt_bias_core
    place $cap xck 102.43 18.7 {0 0}
    wire m3 1.0 100.0 11.75 100.0 14.0
    bias_stack 100.0 11.75 m1 m3
    wire m4 0.6 101.7 18.7 101.7 25.3
    wire m4 0.6 101.7 25.3 151.0 25.3
    wire m4 0.6 151.0 25.3 151.0 22.6
    via via3 151.0 22.6
    via via2 151.0 22.6
    rect m3 150.7 22.3 151.3 22.9

    # Add the pin stubs on both long sides, the only metal2 within 1.5 um of them
    set biasstubs [dict create]
    set stubs {
        right {vss 10.0 1.0 1.2 vdd 20.0 1.0 1.2 nb 70.0 0.5 2.55 nbq 84.085 0.5 1.75
            pb 92.0 0.5 1.2 pbuf 167.0 0.5 1.2}
        left {iref 4.0 0.5 1.25 code2 131.5 0.5 1.25 code1 134.5 0.5 1.25
            code0 137.5 0.5 1.25 vss 160.0 1.0 1.25 vdd 165.7 1.0 1.25}
    }
    dict for {side list} $stubs {
        foreach {net u width length} $list {
            set half [expr {$width / 2.0}]
            set v [expr {$side eq "right" ? 0 : $biasheight - $length}]
            rect m2 [expr {$u - $half}] $v [expr {$u + $half}] [expr {$v + $length}]
            dict lappend biasstubs $net [list $u $side]
        }
    }
    via via1 20.0 0.4
    foreach u {10.0 92.0 167.0} {
        via via2 $u 0.9
    }
    via via1 4.0 37.75
    foreach u {131.5 134.5 137.5 160.0 165.7} {
        via via2 $u $via2top
    }
}

# Stand the core up and label the ports on its stubs
proc draw_bias {} {
    global biasheight biasstubs
    puts "drawing lulfilt_bias"
    cellname create lulfilt_bias
    load lulfilt_bias
    box position 0 0
    getcell lulfilt_bias_core 270 child 0 0 parent [um $biasheight] 0
    identify xcore
    set index 0
    foreach name {iref code0 code1 code2 nb nbq pb pbuf vdd vss} {
        incr index
        foreach stub [dict get $biasstubs $name] {
            lassign $stub u side
            set x [expr {$side eq "left" ? 0.3 : $biasheight - 0.3}]
            pin lulfilt_bias $name m2 $x $u $index
        }
    }
}

units internal
snap internal
draw_bias_core
draw_bias
write_cell lulfilt_bias_core
write_cell lulfilt_bias

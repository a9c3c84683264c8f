# lulfilt Vg tuning bias layout

source [file join [file dirname [info script]] draw.tcl]

# Place a row of single-finger devices centred on x, with the row's bottom at y.
# Each slot is {instance west-net gate-net east-net}; a dummy has every terminal
# on the row's supply. Returns the terminal stubs {x y net kind} and dummy boxes.
proc vgbias_row {cell row type w l gate x y slots} {
    puts "  row $row: [llength $slots] devices, W $w um, L $l um"
    set sides [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set device [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf 1 m 1 guard 0 {*}$sides]
    load $device
    set bottom [lindex [extent] 1]
    load $cell

    # The pitch keeps the core's 0.6 um between neighbouring diffusions
    set pitch [expr {$l + 1.18}]
    set stripe [expr {$l / 2.0 + 0.145}]
    set count [llength $slots]
    set stubs {}
    set dummies {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $slots $index] name west gatenet east
        set xc [expr {$x + ($index - ($count - 1) / 2.0) * $pitch}]
        if {$name eq "dummy"} {
            set name dummy_${row}_$index
        }
        lassign [place $device $name $xc [expr {$y - $bottom}] {0 0}] x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {[string match dummy* $name]} {
            lappend dummies [list $x1 $y1 $x2 $y2]
            continue
        }
        set gatey [expr {$gate eq "top" ? $y2 - 0.165 : $y1 + 0.165}]
        lappend stubs [list [expr {$xc - $stripe}] $yc $west sd]
        lappend stubs [list [expr {$xc + $stripe}] $yc $east sd]
        lappend stubs [list $xc $gatey $gatenet gate]
    }
    return [list $stubs $dummies]
}

# Drop metal1 stubs onto their targets. targets maps kind and net to {y layer};
# a metal2 bus gets a via1 and remembers the stub's x for its extent.
proc vgbias_drop {stubs targets} {
    upvar spans spans
    foreach stub $stubs {
        lassign $stub x y net kind
        lassign [dict get $targets $kind $net] target layer
        wire m1 0.26 $x $y $x $target
        if {$layer eq "m2"} {
            via via1 $x $target
            dict lappend spans [list $net $target] $x
        }
    }
}

proc draw_vgbias {} {
    set cell lulfilt_vgbias
    puts "drawing $cell"
    cellname create $cell
    load $cell
    set spans [dict create]

    # Set out the floor plan in um. The p-tap ring runs from 0 to right and top;
    # the tap stripe splits the tail and M2 replica below from xmit (in its
    # n-well) and the follower above.
    set right 112.86
    set top 49.18
    set tap 29.77
    set nleft 1.6
    set nright 66.54
    set nbottom 31.37
    set ntop 47.58
    set west 34.07
    set east 89.8
    set edge -0.3
    set strap 78.0
    set vgx 67.1

    # Set the metal2 bus levels
    set gates 1.2
    set m2vg 25.77
    set smr 26.77
    set sr 27.77
    set vtune 30.77
    set xmitvg 32.57
    set xmitvdd 33.57
    set followersr 39.34
    set followervdd 40.34
    set pb 46.38

    # Place the rows as copies of the core's tail, M2 and M1 rows
    set tail [vgbias_row $cell tail nfet_01v8_lvt 24 10 bottom $west 2.2 {
        {dummy vss vss vss} {xmtr1 sr nb vss} {xmtr2 vss nb sr} {xmtr3 sr nb vss}
        {dummy vss vss vss}}]
    set m2 [vgbias_row $cell m2 nfet_01v8_lvt 22 5.5 bottom $east 2.2 {
        {dummy vss vss vss} {xm2ra1 vg vg smr} {xm2rb1 smr vg sr}
        {xm2rb2 sr vg smr} {xm2ra2 smr vg vg} {dummy vss vss vss}}]
    set follower [vgbias_row $cell m1 nfet_01v8_lvt 6 10 bottom $east 31.77 {
        {dummy vss vss vss} {xmr1 vdd vtune sr} {xmr2 sr vtune vdd} {dummy vss vss vss}}]
    set pmos [vgbias_row $cell pmos pfet_01v8 10 20 top $west 34.57 {
        {dummy vdd vdd vdd} {xmit vg pb vdd} {dummy vdd vdd vdd}}]

    # Drop the terminals onto their buses. The tail's sources go straight to
    # the tap stripe.
    vgbias_drop [lindex $tail 0] [dict create \
        sd [dict create sr [list $sr m2] vss [list $tap m1]] \
        gate [dict create nb [list $gates m2]]]
    vgbias_drop [lindex $m2 0] [dict create \
        sd [dict create vg [list $m2vg m2] smr [list $smr m2] sr [list $sr m2]] \
        gate [dict create vg [list $gates m2]]]
    vgbias_drop [lindex $follower 0] [dict create \
        sd [dict create sr [list $followersr m2] vdd [list $followervdd m2]] \
        gate [dict create vtune [list $vtune m2]]]
    vgbias_drop [lindex $pmos 0] [dict create \
        sd [dict create vg [list $xmitvg m2] vdd [list $xmitvdd m2]] \
        gate [dict create pb [list $pb m2]]]

    # Draw the rings and the tap stripe between the strips
    puts "  rings and tap stripe"
    tap_ring p 0 0 $right $top
    tap_ring n $nleft $nbottom $nright $ntop
    rect space 0.4 [expr {$tap - 0.085}] [expr {$right - 0.4}] [expr {$tap + 0.085}]
    sky130::subconn_draw
    rect li 0 [expr {$tap - 0.085}] $right [expr {$tap + 0.085}]
    rect psd 0 [expr {$tap - 0.085}] $right [expr {$tap + 0.085}]
    rect space 0.3 [expr {$tap - 0.085}] [expr {$right - 0.3}] [expr {$tap + 0.085}]
    sky130::mcon_draw
    rect m1 0 [expr {$tap - 0.145}] $right [expr {$tap + 0.145}]

    # Short the dummies under metal1 and tie them to the nearest tap
    foreach {dummies target} [list [concat [lindex $tail 1] [lindex $m2 1]] 0 \
        [lindex $follower 1] $tap] {
        foreach dummy $dummies {
            lassign $dummy x1 y1 x2 y2
            rect m1 $x1 $y1 $x2 $y2
            set xc [expr {($x1 + $x2) / 2.0}]
            rect m1 [expr {$xc - 0.5}] $target [expr {$xc + 0.5}] $y1
        }
    }
    foreach dummy [lindex $pmos 1] {
        lassign $dummy x1 y1 x2 y2
        rect m1 $x1 $y1 $x2 $y2
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$x1 < $west} {
            rect m1 $nleft [expr {$yc - 0.5}] $x1 [expr {$yc + 0.5}]
        } else {
            rect m1 $x2 [expr {$yc - 0.5}] $nright [expr {$yc + 0.5}]
        }
    }

    # Tie the vdd buses to the n-tap ring
    foreach {x y} [list $nleft $xmitvdd $nright $xmitvdd $nright $followervdd] {
        via via1 $x $y
        dict lappend spans [list vdd $y] $x
    }

    # Join the sr buses, and take vg from xmit down past the M2 replica
    foreach {net x ys} [list sr $strap [list $sr $followersr] \
        vg $vgx [list $gates $m2vg $xmitvg]] {
        foreach y $ys {
            via via2 $x $y
            dict lappend spans [list $net $y] $x
        }
    }
    wire m3 0.4 $strap $sr $strap $followersr

    # Run the pin stubs out to the bottom edge, and vtune's to the top edge.
    # The vg stub goes on up as the vg strap.
    puts "  pins"
    set stubs [list vtune 89.8 0.5 $vtune vg $vgx 0.5 $xmitvg nb 20.0 0.5 $gates \
        pb 28.5 0.5 $pb vdd 39.5 1.0 $xmitvdd vss 4.0 1.0 0]
    foreach {net x width y} $stubs {
        set half [expr {$width / 2.0}]
        if {$net eq "vtune"} {
            rect m3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$top - $edge}]
        } else {
            rect m3 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$y + 0.2}]
        }
        if {$net eq "vss"} {
            via via1 $x $y
            via via2 $x $y
        } elseif {$net ne "vg"} {
            via via2 $x $y
            dict lappend spans [list $net $y] $x
        }
    }

    # Draw the metal2 buses
    dict for {key xs} $spans {
        lassign $key net y
        wire m2 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }

    # Label the ports on their stubs
    set index 0
    foreach {net x width y} $stubs {
        incr index
        set y [expr {$net eq "vtune" ? $top - $edge - 0.3 : $edge + 0.3}]
        pin $cell $net m3 $x $y $index
    }
}

units internal
snap internal
draw_vgbias
write_cell lulfilt_vgbias

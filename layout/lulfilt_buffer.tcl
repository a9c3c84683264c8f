# lulfilt output buffer layout

source [file join [file dirname [info script]] draw.tcl]

# Current source rows, one finger per schematic instance, the upper row with
# its gates at the bottom and the lower row with its gates at the top. Each
# slot is {instance west-net east-net}. The halves are crossed between the
# rows, and each half carries current west to east in one row and east to
# west in the other.
set buffer_rows {
    upper {
        {dummy vdd vdd} {xsourcep1 vdd outp} {xsourcen1 outn vdd} {xsourcep2 vdd outp}
        {xsourcen2 outn vdd} {xsourcep3 vdd outp} {xsourcen3 outn vdd} {xsourcep4 vdd outp}
        {xsourcen4 outn vdd} {xsourcep5 vdd outp} {xsourcen5 outn vdd} {dummy vdd vdd}}
    lower {
        {dummy vdd vdd} {xsourcen6 vdd outn} {xsourcep6 outp vdd} {xsourcen7 vdd outn}
        {xsourcep7 outp vdd} {xsourcen8 vdd outn} {xsourcep8 outp vdd} {xsourcen9 vdd outn}
        {xsourcep9 outp vdd} {xsourcen10 vdd outn} {xsourcep10 outp vdd} {dummy vdd vdd}}
}

# Stack via1 and via2 on a point
proc buffer_stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# Vertical metal3 stub from an edge at y1, labelled 0.5 um in from the edge
proc buffer_stub {name width x y1 y2} {
    set ports {inp inn outp outn pbuf vdd vss}
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    set y [expr {$y1 < $y2 ? $y1 + 0.5 : $y1 - 0.5}]
    pin lulfilt_buffer $name m3 $x $y [expr {[lsearch $ports $name] + 1}]
}

proc draw_buffer {} {
    global buffer_rows
    puts "drawing lulfilt_buffer"
    cellname create lulfilt_buffer
    load lulfilt_buffer

    # Floor plan from the bottom edge up, in um. The generator centres a
    # finger on its diffusion and gate contact together, so the diffusion
    # sits 0.18 um off the cell origin, away from the gate contact. The gate
    # contacts of the two rows face each other 0.3 um apart, and the follower
    # wells keep 1.27 um from the vdd well.
    set pbottom 0.3
    set nbottom [expr {$pbottom + 0.8}]
    set lowery [expr {$nbottom + 2.3 + 3.18}]
    set uppery [expr {$lowery + 6.91}]
    set ntop [expr {$uppery + 3.18 + 2.3}]
    set bus [dict create \
        lower [list outn [expr {$nbottom + 0.8}] outp [expr {$nbottom + 1.6}]] \
        upper [list outp [expr {$ntop - 1.6}] outn [expr {$ntop - 0.8}]]]
    set tapy [expr {$ntop + 0.9}]
    set followy [expr {$ntop + 0.265 + 1.27 + 1.23}]
    set ptop [expr {$followy + 1.565}]
    set top [expr {$ptop + 0.4}]
    set nringx 12.6
    set pringx 13.4
    set pitch 2.0
    set stripe 0.645

    # Place the source rows and drop their terminals onto the buses and the ring
    puts "  source rows: 24 fingers, W 6 um, L 1 um"
    set upper [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 6 l 1 nf 1 m 1 guard 0 topc 0 botc 1]
    set lower [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 6 l 1 nf 1 m 1 guard 0 topc 1 botc 0]
    load lulfilt_buffer
    set busx [dict create]
    foreach {row cell y diff ring gate} [list \
        upper $upper $uppery [expr {$uppery + 3.18}] $ntop [expr {$uppery - 3.14}] \
        lower $lower $lowery [expr {$lowery - 3.18}] $nbottom [expr {$lowery + 3.14}]] {
        set index 0
        foreach slot [dict get $buffer_rows $row] {
            lassign $slot name west east
            set x [expr {($index - 5.5) * $pitch}]
            if {$name eq "dummy"} {
                set name dummy_${row}_$index
            }
            place $cell $name $x $y {0 0}
            incr index

            # Short each dummy under a metal1 plate and tie it to the ring
            if {[string match dummy* $name]} {
                rect m1 [expr {$x - 0.79}] [expr {$gate - 0.115}] [expr {$x + 0.79}] $diff
                set side [expr {$x < 0 ? -$nringx : $nringx}]
                wire m1 1.0 $x $y $side $y
                continue
            }
            foreach {net sx} [list $west [expr {$x - $stripe}] $east [expr {$x + $stripe}]] {
                if {$net eq "vdd"} {
                    wire m1 0.26 $sx $diff $sx $ring
                } else {
                    set by [dict get $bus $row $net]
                    wire m1 0.26 $sx $diff $sx $by
                    via via1 $sx $by
                    dict lappend busx $row,$net $sx
                }
            }
        }
    }

    # Join the gates of both rows under one metal1 plate
    set first [expr {-4.5 * $pitch - 0.48}]
    rect m1 $first [expr {$lowery + 3.025}] [expr {-$first}] [expr {$uppery - 3.025}]

    # Draw the n-well ring on vdd and the p-tap ring around the cell
    tap_ring n -$nringx $nbottom $nringx $ntop
    tap_ring p -$pringx $pbottom $pringx $ptop

    # Widen the p-tap ring's sides out to the edge of its implant, so that
    # Magic's bounding box is the one in the GDS
    foreach side {-1.0 1.0} {
        set x [expr {$side * $pringx}]
        rect m1 $x $pbottom [expr {$x + $side * 0.21}] $ptop
    }

    # Run a p-tap stripe between the source well and the follower wells
    set low [expr {$tapy - 0.085}]
    set high [expr {$tapy + 0.085}]
    rect space [expr {-$pringx + 0.4}] $low [expr {$pringx - 0.4}] $high
    sky130::subconn_draw
    sky130::mcon_draw
    rect li -$pringx $low $pringx $high
    rect psd -$pringx $low $pringx $high
    rect m1 -$pringx [expr {$tapy - 0.145}] $pringx [expr {$tapy + 0.145}]

    # Place the followers as mirror images, each with its own n-tap ring.
    # Turned on its side, the finger has its gate contact 4.14 um from the
    # origin on the outer end and its stripes 0.395 um above and below.
    puts "  followers: W 8 um, L 0.5 um, each in its own n-well"
    set follower [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
        w 8 l 0.5 nf 1 m 1 guard 1 topc 0 botc 1]
    load lulfilt_buffer
    set outx 7.0
    foreach {name side orient input output} {xfollowp -1 90 inp outp xfollown 1 90h inn outn} {
        set x [expr {$side * 5.6}]
        box position 0 0
        getcell $follower $orient child 0 0 parent [um $x] [um $followy]
        identify $name
        set outer [expr {$x + $side * 3.76}]
        set inner [expr {$x - $side * 4.12}]
        set stripetop [expr {$followy + 0.395}]
        set stripebottom [expr {$followy - 0.395}]

        # Tie the n-well ring to the source stripe on local interconnect
        rect li $inner [expr {$followy + 0.31}] $outer [expr {$followy + 0.88}]

        # Drop the drain onto the p-tap stripe
        foreach dx {-1.0 0.0 1.0} {
            wire m1 0.5 [expr {$x + $dx}] $stripebottom [expr {$x + $dx}] $tapy
        }

        # Take the gate down to its bottom pin
        set gatex [expr {$x + $side * 4.14}]
        buffer_stack $gatex $followy
        buffer_stub $input 0.5 $gatex 0 $followy

        # Strap the output from the lower bus through the follower to the top pin
        set sx [expr {$side * $outx}]
        foreach row {lower upper} {
            via via2 $sx [dict get $bus $row $output]
            dict lappend busx $row,$output $sx
        }
        buffer_stack $sx $stripetop
        wire m3 0.5 $sx [dict get $bus lower $output] $sx $stripetop
        buffer_stub $output 0.5 $sx $top $stripetop
    }

    # Take pbuf from the gate plate, vdd from the n-well ring and vss from the p-tap ring
    set middle [expr {($lowery + $uppery) / 2.0}]
    buffer_stack 0 $middle
    buffer_stub pbuf 0.5 0 0 $middle
    foreach dx {-0.25 0.25} {
        buffer_stack [expr {-4.5 + $dx}] $nbottom
        buffer_stack [expr {4.5 + $dx}] $pbottom
    }
    buffer_stub vdd 1.0 -4.5 0 [expr {$nbottom + 0.3}]
    buffer_stub vss 1.0 4.5 0 1.2

    # Draw the metal2 buses
    dict for {key xs} $busx {
        lassign [split $key ,] row net
        set y [dict get $bus $row $net]
        wire m2 0.4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
}

units internal
snap internal
draw_buffer
write_cell lulfilt_buffer

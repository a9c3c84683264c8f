# lulfilt macro layout

set here [file dirname [info script]]
set drawonly 1
foreach block {lulfilt_integrator lulfilt_bias lulfilt_vgbias lulfilt_buffer lulfilt_average} {
    source [file join $here $block.tcl]
    if {$block eq "lulfilt_integrator"} {
        set otabus $busy
    }
}

# Read each drawn cell's box in its own um
set boxes [dict create]
foreach cell {lulfilt_ota lulfilt_integrator lulfilt_bias lulfilt_vgbias lulfilt_buffer lulfilt_average} {
    load $cell
    dict set boxes $cell [extent]
}

# Draw a metal3 wire along y with a via2 onto metal2 at each end
proc drop {x y1 y2 {width 0.4}} {
    wire m3 $width $x $y1 $x $y2
    via via2 $x $y1
    via via2 $x $y2
}

# Draw a metal2 wire along x
proc run {y x1 x2 {width 0.4}} {
    wire m2 $width $x1 $y $x2 $y
}

# Place a cell with the lower left corner of its box at x, y, and keep the
# offset from its own coordinates to the top cell's
proc put {cell name x y} {
    global boxes offsets feet
    lassign [dict get $boxes $cell] x1 y1
    place $cell $name $x $y {ll}
    dict set offsets $name [list [expr {$x - $x1}] [expr {$y - $y1}]]
    dict set feet $name $y
}

# Return a placed instance's pin in the top cell's coordinates
proc at {name cell port} {
    global pins offsets
    lassign [dict get $pins $cell $port] layer x y
    lassign [dict get $offsets $name] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Run metal3 from a block's bottom pin down to a bus of the row below
proc sink {name cell port y width} {
    global feet
    set x [lindex [at $name $cell $port] 0]
    wire m3 $width $x [dict get $feet $name] $x $y
    via via2 $x $y
}

# Run metal3 from a block's bottom pin down to its line in the band
proc tap {name cell port net} {
    global band reach
    sink $name $cell $port [dict get $band $net] 0.5
    dict lappend reach $net [lindex [at $name $cell $port] 0]
}

# Run metal3 from a block's vdd pin down to the supply bar over the row
proc supply {name cell} {
    global feet
    set x [lindex [at $name $cell vdd] 0]
    wire m3 1.0 $x [dict get $feet $name] $x 1.3
    via via2 $x 1.3
    wire m2 0.4 $x 1.3 $x 0.355
    via via1 $x 0.355
}

proc draw_top {} {
    global boxes offsets pins otabus feet band reach biasstubs

    puts "drawing lulfilt"
    cellname create lulfilt
    load lulfilt
    set offsets [dict create]

    # Place the transconductors in one row with their rings at y = 0, so that
    # every bus of one kind lies at the same height in all four
    lassign [dict get $boxes lulfilt_bias] bx1 by1 bx2 by2
    set biasw [expr {$bx2 - $bx1}]
    set half 58.5
    set cx(gm2) [expr {$biasw + 9.3 + $half}]
    set cx(gm1) [expr {$cx(gm2) + 2 * $half + 3.0}]
    set cx(int4) [expr {$cx(gm1) + 2 * $half + 3.5}]
    set cx(int3) [expr {$cx(int4) + 2 * $half + 14.0}]
    foreach {name cell} {gm2 lulfilt_ota gm1 lulfilt_ota int4 lulfilt_integrator int3 lulfilt_integrator} {
        place $cell x$name $cx($name) 0 {0 0}
        dict set offsets x$name [list $cx($name) 0]
    }
    set y [dict get $pins lulfilt_ota]
    foreach port {inp inn outp outn cmsp cmsn cmrp cmrn vg nb} {
        set bus($port) [lindex [dict get $y $port] 2]
    }
    set bus(vss) [dict get $otabus tsd vss]
    set top [lindex [dict get $boxes lulfilt_integrator] 3]
    set reach [dict create]
    set feet [dict create]
    set left(gm1) [expr {$cx(gm1) - $half}]
    foreach name {gm2 gm1 int4 int3} {
        set left($name) [expr {$cx($name) - $half}]
        set right($name) [expr {$cx($name) + $half}]
    }

    # Join the buses that carry one net across the gaps between neighbours
    foreach {from to ports} {
        gm2 gm1 {outp outn cmsp cmsn cmrp cmrn vg}
        gm1 int4 {outp outn cmsp cmsn cmrp cmrn vg nb}
        int4 int3 {cmrp cmrn vg nb}
    } {
        foreach port $ports {
            run $bus($port) $right($from) $left($to)
        }
    }

    # Tie the damping transconductor's crossed inputs and its sense inputs to
    # the BP node over its own left edge, where no row has a contact.
    set x [expr {$cx(gm2) - 55.5}]
    drop $x $bus(outn) $bus(inp)
    drop $x $bus(inp) $bus(cmsn)
    set x [expr {$cx(gm2) - 54.3}]
    drop $x $bus(outp) $bus(inn)
    drop $x $bus(inn) $bus(cmsp)

    # Tie the LP integrator's sense inputs to its outputs over its right edge
    set x [expr {$cx(int3) + 55.5}]
    drop $x $bus(outn) $bus(cmsn)
    set x [expr {$cx(int3) + 54.3}]
    drop $x $bus(outp) $bus(cmsp)

    # Cross the integrators in the gap between them: the LP integrator's sense
    # buses feed the other's inputs, and the other's outputs feed its inputs.
    set gap $right(int4)
    foreach {track net from fromport to toport} {
        3.0 lp_n int4 inp int3 cmsn
        4.2 lp_p int4 inn int3 cmsp
        5.4 bp_p int4 outp int3 inp
        6.6 bp_n int4 outn int3 inn
    } {
        set x [expr {$gap + $track}]
        run $bus($fromport) $right($from) $x
        run $bus($toport) $x $left($to)
        drop $x $bus($fromport) $bus($toport)
    }

    # Join the supply rings in bars along the row
    rect m1 $left(gm2) -0.145 $right(int3) 0.855
    rect m1 $left(gm2) -142.0 $right(int3) -140.915

    # Tie the reference buses of the common-mode loops together
    set x [expr {$cx(gm2) - 53.1}]
    drop $x $bus(cmrp) $bus(cmrn)

    # Run the bias and LP lines in a band between the transconductor row and
    # the blocks above it, nb furthest from the LP lines
    set band [dict create lp_p 1.9 lp_n 3.0 pbuf 4.1 pb 5.2 nb 6.3 bp_p 7.4 bp_n 8.5]

    # Place the Vg bias above the damping transconductor
    put lulfilt_vgbias xvg [expr {$left(gm2) + 3.0}] 7.0
    sink xvg lulfilt_vgbias vg $bus(vg) 0.5
    sink xvg lulfilt_vgbias vss $bus(vss) 1.0
    supply xvg lulfilt_vgbias
    tap xvg lulfilt_vgbias nb nb
    tap xvg lulfilt_vgbias pb pb
    lassign [dict get $boxes lulfilt_vgbias] vx1 vy1 vx2 vy2
    set x [lindex [at xvg lulfilt_vgbias vtune] 0]
    wire m3 0.5 $x [expr {7.0 + $vy2 - $vy1}] $x $top
    set edge(vtune) [list m3 $x $top]

    # Place the average and the buffers above the input transconductor, the
    # buffers flush with the top edge so that their outputs are the macro's pins
    put lulfilt_average xavg [expr {$cx(gm1) - 58.0}] 9.5
    sink xavg lulfilt_average inp $bus(inp) 0.5
    sink xavg lulfilt_average inn $bus(inn) 0.5
    sink xavg lulfilt_average icm $bus(cmrp) 0.5
    sink xavg lulfilt_average vss $bus(vss) 1.0
    lassign [dict get $boxes lulfilt_buffer] ux1 uy1 ux2 uy2
    set bufy [expr {$top - ($uy2 - $uy1)}]
    put lulfilt_buffer xbufbp [expr {$cx(gm1) - 18.11}] $bufy
    put lulfilt_buffer xbuflp [expr {$cx(gm1) - 16.61 + $ux2 - $ux1}] $bufy
    foreach {name inp inn out outn} {xbufbp bp_p bp_n bpp bpn xbuflp lp_p lp_n lpp lpn} {
        tap $name lulfilt_buffer inp $inp
        tap $name lulfilt_buffer inn $inn
        tap $name lulfilt_buffer pbuf pbuf
        supply $name lulfilt_buffer
        sink $name lulfilt_buffer vss $bus(vss) 1.0
        foreach port {outp outn} pin [list $out $outn] {
            set x [lindex [at $name lulfilt_buffer $port] 0]
            rect m3 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] [expr {$top + 0.25}]
            set edge($pin) [list m3 $x $top]
        }
    }

    # Take the BP node up between the two transconductors to the BP buffer
    foreach {net port x} [list bp_p outp [expr {$right(gm2) + 0.9}] bp_n outn [expr {$right(gm2) + 2.1}]] {
        drop $x $bus($port) [dict get $band $net]
        dict lappend reach $net $x
    }

    # Take the LP node up beside the BP-to-LP integrator to the LP buffer
    foreach {net port x} [list lp_n inp [expr {$left(int4) - 1.0}] lp_p inn [expr {$left(int4) - 2.2}]] {
        run $bus($port) $x $left(int4)
        drop $x $bus($port) [dict get $band $net]
        dict lappend reach $net $x
    }

    # Bring the input pair up over the input transconductor's right edge
    foreach {port x} [list inp [expr {$cx(gm1) + 48.0}] inn [expr {$cx(gm1) + 49.2}]] {
        wire m3 0.5 $x $bus($port) $x $top
        via via2 $x $bus($port)
        set edge($port) [list m3 $x $top]
    }

    # Tie the input transconductor's bias to nb
    set x [expr {$cx(gm1) - 45.0}]
    drop $x [dict get $band nb] $bus(nb)
    dict lappend reach nb $x

    # Place the decade bias in the left column, its lines in the gap beside it
    put lulfilt_bias xbias 0 -142.0
    set column [expr {$biasw + 1.5}]
    foreach {net track} {nbq 0 nb 1.2 pb 2.4 pbuf 3.6} {
        set x [expr {$column + $track}]
        lassign [at xbias lulfilt_bias $net] px py
        run $py $biasw $x
        if {$net eq "nbq"} {
            drop $x $py $bus(nb)
            run $bus(nb) $x $left(gm2)
        } else {
            drop $x $py [dict get $band $net]
            dict lappend reach $net $x
        }

        # Carry nb and pbuf on up to the top edge as the loop's pins
        if {$net in {nb pbuf}} {
            wire m3 0.5 $x [dict get $band $net] $x $top
            set edge($net) [list m3 $x $top]
        }
    }

    # Take vg from the Vg bias's own feed along a free band track to a pin on
    # the top edge beside the bias column
    set x [lindex [at xvg lulfilt_vgbias vg] 0]
    set track [dict get $band lp_p]
    set column_x [expr {$left(gm2) + 0.9}]
    via via2 $x $track
    run $track $column_x $x
    via via2 $column_x $track
    wire m3 0.5 $column_x $track $column_x $top
    set edge(vg) [list m3 $column_x $top]
    # Take the supplies from the bias cell's right-hand stubs
    foreach net {vdd vss} {
        foreach stub [dict get $biasstubs $net] {
            lassign $stub u side
            if {$side eq "right"} {
                set supply($net) [expr {$u + [lindex [dict get $offsets xbias] 1]}]
            }
        }
    }
    set x [expr {$column + 5.0}]
    set py $supply(vss)
    run $py $biasw $x 1.0
    wire m3 1.0 $x [expr {$by2 - $by1 - 140.5}] $x -141.45
    via via2 $x $py
    via via2 $x -141.45
    via via1 $x -141.45
    rect m1 [expr {$x - 0.5}] -142.0 $left(gm2) -140.915
    set x [expr {$column + 6.8}]
    set py $supply(vdd)
    run $py $biasw $x 1.0
    wire m3 1.0 $x $py $x 0.355
    via via2 $x $py
    via via2 $x 0.355
    via via1 $x 0.355
    rect m1 [expr {$x - 0.5}] -0.145 $left(gm2) 0.855

    # The bias cell's tail row sits on a p-tap line of its own, which meets
    # the rest of its ground only through the substrate. Join the left ground
    # stub to the ground track over the top of the cell.
    set over [expr {$by2 - $by1 - 140.5}]
    set stub [lindex [at xbias lulfilt_bias vss] 1]
    via via2 0.2 $stub
    wire m3 0.4 0.2 $stub 0.2 $over
    via via2 0.2 $over
    run $over 0.2 [expr {$column + 5.0}]
    via via2 [expr {$column + 5.0}] $over

    # Place the LP make-up capacitors beside the LP integrator, their top plates
    # fed on metal4 from its output and sense buses, their bottom plates on vss
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 21 l 21 nx 1 ny 1]
    load lulfilt
    set capx [expr {$right(int3) + 3.2 + 11.43}]
    set feed [expr {$right(int3) + 0.8}]
    foreach {name port y} [list xclp outp $bus(outp) xcln cmsn [expr {$bus(cmsn) + 9.86}]] {
        place $unit $name $capx $y {0 0}
        set at $bus($port)
        run $at $right(int3) $feed
        via via2 $feed $at
        rect m3 [expr {$feed - 0.3}] [expr {$at - 0.3}] [expr {$feed + 0.3}] [expr {$at + 0.3}]
        via via3 $feed $at
        wire m4 0.6 $feed $at [expr {$capx - 5.0}] $at
    }
    set bottom [expr {$bus(cmsn) + 9.86 - 10.7}]
    rect m3 [expr {$capx - 1.0}] [expr {$bus(outp) - 10.7}] [expr {$capx + 1.0}] $bottom
    rect m3 [expr {$capx - 1.0}] -141.65 [expr {$capx + 1.0}] $bottom
    via via2 $capx -141.45
    via via1 $capx -141.45
    rect m1 $right(int3) -142.0 [expr {$capx + 1.0}] -140.915

    # Draw the band
    dict for {net xs} $reach {
        set y [dict get $band $net]
        run $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Name the inner nets for the benches' probes
    set x1 [expr {$right(int4) + 1.5}]
    set x2 [expr {$right(int4) + 10.0}]
    foreach {net x y} [list lp_n $x1 $bus(inp) lp_p $x1 $bus(inn) bp_p $x2 $bus(inp) bp_n $x2 $bus(inn)] {
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net center m2
    }

    # Label the macro's pins on its edges
    foreach port {iref code0 code1 code2 vdd vss} {
        set edge($port) [list m2 0.1 [lindex [at xbias lulfilt_bias $port] 1]]
    }
    set index 0
    foreach port {inp inn lpp lpn bpp bpn vtune iref code0 code1 code2 vdd vss nb vg pbuf} {
        incr index
        lassign $edge($port) layer x y
        pin lulfilt $port $layer $x $y $index
    }
}

units internal
snap internal
draw_top
unset drawonly
write_cell lulfilt

# Write the macro's abstract, its pins on their top layer and the rest hidden
lef write lulfilt.lef -hide -toplayer
quit -noprompt

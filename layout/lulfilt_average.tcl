# lulfilt input common-mode average layout

source [file join [file dirname [info script]] draw.tcl]

# Vertical metal3 stub up from the bottom edge, labelled 0.5 um above it
proc average_stub {name width x y1 y2} {
    set ports {inp inn icm vss}
    set half [expr {$width / 2.0}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    pin lulfilt_average $name m3 $x [expr {$y1 + 0.5}] [expr {[lsearch $ports $name] + 1}]
}

proc draw_average {} {
    puts "drawing lulfilt_average"
    cellname create lulfilt_average
    load lulfilt_average

    # Each resistor is one serpentine of twenty 24.82 um runs, which the
    # generator joins in poly, so that it extracts as one 500 um device with
    # no inner nodes. Its terminals are local-interconnect pads 7.885 um off
    # its centre at the bottom, inside a p-tap ring 8.625 um out and 14.315 um
    # up and down.
    set snake [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        l 24.82 nx 20 snake 1]
    load lulfilt_average
    set centre 9.3
    set terminal 7.885
    set ring 14.315
    set bottom -17.0
    puts "  two serpentines of 500 um side by side"
    place $snake xavgp -$centre 0 {0 0}
    place $snake xavgn $centre 0 {0 0}

    # Contact the terminal pads and take them below the ring
    set ends [dict create inp [expr {-$centre - $terminal}] icmp [expr {-$centre + $terminal}] \
        icmn [expr {$centre - $terminal}] inn [expr {$centre + $terminal}]]
    dict for {end x} $ends {
        rect space [expr {$x - 0.085}] -13.6 [expr {$x + 0.085}] -11.75
        sky130::mcon_draw
        set low [expr {[string match icm* $end] ? -15.3 : -15.9}]
        wire m1 0.26 $x -11.75 $x $low
    }

    # Join the two icm ends and run icm up to the capacitor's top plate on
    # metal4, clear of its bottom plate on metal3
    set plate 22
    set capy [expr {$ring + 0.3 + 0.6 + ($plate + 0.4) / 2.0}]
    set under [expr {$capy - ($plate + 0.4) / 2.0 - 1.6}]
    wire m1 0.26 [dict get $ends icmp] -15.3 [dict get $ends icmn] -15.3
    via via1 0 -15.3
    via via2 0 -15.3
    average_stub icm 0.5 0 $bottom $under
    via via3 0 $under
    wire m4 0.6 0 $under 0 $capy

    # Bring inp and inn down to their pins
    foreach name {inp inn} {
        set x [dict get $ends $name]
        via via1 $x -15.9
        via via2 $x -15.9
        average_stub $name 0.5 $x $bottom -15.9
    }

    # Place the capacitor above the resistors
    puts "  MIM capacitor, $plate um by $plate um"
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $plate l $plate nx 1 ny 1]
    load lulfilt_average
    place $cap xcicm 0 $capy {0 0}

    # Cover the bottom of each ring with metal1, clear of the terminals, and
    # join the rings, the bottom plate and the vss pin
    set vssx 20.0
    foreach x [list -$centre $centre] {
        set inner [expr {$terminal - 0.5}]
        rect space [expr {$x - $inner}] [expr {-$ring - 0.085}] [expr {$x + $inner}] [expr {-$ring + 0.085}]
        sky130::mcon_draw
        rect m1 [expr {$x - $inner}] [expr {-$ring - 0.145}] [expr {$x + $inner}] [expr {-$ring + 0.145}]
        via via1 $x -$ring
    }
    wire m2 0.4 -$centre -$ring $vssx -$ring
    via via2 $vssx -$ring
    set jog [expr {$capy - $plate / 2.0 + 2.0}]
    average_stub vss 1.0 $vssx $bottom $jog
    rect m3 [expr {$plate / 2.0}] [expr {$jog - 1.0}] [expr {$vssx + 0.5}] $jog
}

units internal
snap internal
draw_average
write_cell lulfilt_average

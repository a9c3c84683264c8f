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

# Run the port buses to the cell's sides, where the top cell reaches them
set reach 58.3

source [file join [file dirname [info script]] draw.tcl]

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
        lassign [dict get $pins lulfilt_ota $name] layer x y
        pin lulfilt_integrator $name $layer $x $y $index
    }
}

units internal
snap internal
draw_rows lulfilt_ota [dict create rows $rows plan $plan gaps $gaps straps $straps \
    supplies {psd vdd tsd vss dtsd vss} ports $ports pinzones $pinzones ringx $ringx reach $reach]
draw_integrator
write_cell lulfilt_ota
write_cell lulfilt_integrator

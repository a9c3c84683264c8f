# Pump capacitor units

set width 2.5

# Type out group i as 2^i units between its plates a$i (top) and b$i, one
# instance a unit so that each draws its own mismatch
for {set group 0} {$group < 7} {incr group} {
    set count [expr {1 << $group}]
    puts "* group $group, $count unit[expr {$count > 1 ? "s" : ""}]"
    for {set unit 1} {$unit <= $count} {incr unit} {
        if {$group == 0} {
            set reason "14 fF unit; with the bus, one unit moves the hold node about 0.2 mV"
        } else {
            set reason "as XU0_1"
        }
        puts "xu${group}_$unit a$group b$group sky130_fd_pr__cap_mim_m3_1 w=$width l=$width \$ $reason"
    }
}

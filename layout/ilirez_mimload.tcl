# Ilirez MIM load layout

# Plate side in um. It trims the tank's fixed capacitance and must match
# xschem/ilirez_mimload.sch.
proc mimload_side {} {
    return 12.25
}

# MIM load: two caps side by side, the left one with its top plate on tank_p,
# the right one mirrored with its top plate on tank_n. The inner plate edges
# stay 2 um either side of the centre line. Each plate strap rises to met5,
# where the two nets cross over the pair.
proc draw_mimload {} {
    set side [mimload_side]
    set half [expr {$side / 2.0}]
    set centre [expr {$half + 2.0}]
    set outer [expr {$side + 2.0}]
    start_cell ilirez_mimload
    device ilirez_mimload_c sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    load ilirez_mimload
    place ilirez_mimload_c xc1 [expr {-$centre}] 0
    place ilirez_mimload_c xc2 $centre 0 h

    # tank_p: left top plate and right bottom-plate strap
    rect via4 [expr {0.5 - $outer}] [expr {$half - 3.0}] -4.0 [expr {$half - 0.6}]
    rect metal4 0.95 [expr {1.0 - $half}] 2.45 [expr {$half - 1.0}]
    rect via4 1.1 [expr {$half - 3.0}] 2.3 [expr {$half - 0.6}]
    pin tank_p metal5 [expr {-0.5 - $outer}] [expr {$half - 3.6}] 2.8 $half 1
    # tank_n: right top plate and left bottom-plate strap
    rect via4 4.0 [expr {0.6 - $half}] [expr {$outer - 0.5}] [expr {3.0 - $half}]
    rect metal4 -2.45 [expr {1.0 - $half}] -0.95 [expr {$half - 1.0}]
    rect via4 -2.3 [expr {0.6 - $half}] -1.1 [expr {3.0 - $half}]
    pin tank_n metal5 -2.8 [expr {-$half}] [expr {$outer + 0.5}] [expr {3.6 - $half}] 2
    save ilirez_mimload
}

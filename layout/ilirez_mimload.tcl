# Ilirez MIM load layout

# MIM load: two caps side by side, the left one with its top plate on tank_p,
# the right one mirrored with its top plate on tank_n. Each plate strap rises
# to met5, where the two nets cross over the pair.
proc draw_mimload {} {
    start_cell ilirez_mimload
    device ilirez_mimload_c sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}
    load ilirez_mimload
    place ilirez_mimload_c xc1 -10 0
    place ilirez_mimload_c xc2 10 0 h

    # tank_p: left top plate and right bottom-plate strap
    rect via4 -17.5 5.0 -4.0 7.4
    rect metal4 0.95 -7.0 2.45 7.0
    rect via4 1.1 5.0 2.3 7.4
    pin tank_p metal5 -18.5 4.4 2.8 8.0 1
    # tank_n: right top plate and left bottom-plate strap
    rect via4 4.0 -7.4 17.5 -5.0
    rect metal4 -2.45 -7.0 -0.95 7.0
    rect via4 -2.3 -7.4 -1.1 -5.0
    pin tank_n metal5 -2.8 -8.0 18.5 -4.4 2
    save ilirez_mimload
}

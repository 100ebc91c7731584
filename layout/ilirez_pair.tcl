# Ilirez pair layout

# Cross-coupled pair. Each row holds both devices in 8-finger groups, each
# group in a guard ring of its own, and its pattern is common-centroid and
# maps onto itself with tank_p and tank_n swapped under the mirror. One proc
# therefore draws either half, with u as the distance from the centre line
# (x = side * u). In a half, "own" is the tank net whose pad is on that side
# and "other" the one across the line. A met3 trunk on a ring boundary
# collects its net's drain strips and feeds the gate straps beside it.

# rows of the pair: centre y, cells, the drain net of each group from the
# centre outwards and the boundary whose trunk feeds its gate, strip offsets
# from the row centre, and where the drain strips end
proc pair_rows {} {
    return {
        n {y 5.85 group ilirez_pair_n8 dummy ilirez_pair_nd
           drains {own other other own own other other own}
           gates {1 2 2 3 5 6 6 8}
           pad 2.66 pad_end 2.89 ring 3.26 end 51.15 source_end 49.75}
        p {y 14.2 group ilirez_pair_p8 dummy ilirez_pair_pd
           drains {own own own other own other}
           gates {1 1 3 4 5 6}
           pad 2.705 pad_end 2.935 ring 3.305 end 38.6 source_end 39.6}
    }
}

# drain and source strips over the fingers, as offsets from the row centre
proc pair_strip {net} {
    return [dict get {own {1.3 2.5} source {-0.6 0.6} other {-2.5 -1.3}} $net]
}

# via2 with its own met3 margin, where a trunk or strap meets met2
proc pair_via2 {side u1 y1 u2 y2} {
    half_rect $side metal3 [expr {$u1 - 0.05}] [expr {$y1 - 0.05}] [expr {$u2 + 0.05}] [expr {$y2 + 0.05}]
    half_rect $side via2 $u1 $y1 $u2 $y2
}

# trunk nets by ring boundary
proc pair_trunks {} {
    return {1 other 2 own 3 other 4 own 5 other 6 own 8 other}
}

proc pair_half {side} {
    set pitch 6.26
    set top 27.3
    set band_own {21.9 23.7}
    set band_other {18.6 20.4}
    set trunks [pair_trunks]
    set half [expr {$side < 0 ? "l" : "r"}]

    dict for {row spec} [pair_rows] {
        dict with spec {}
        set count [llength $drains]

        # place groups, strap both gate ends, feed each strap from a trunk
        for {set m 0} {$m < $count} {incr m} {
            set u [expr {$pitch / 2 + $pitch * $m}]
            set drain [lindex $drains $m]
            set feed [expr {$pitch * [lindex $gates $m]}]
            place $group $row$half$m [expr {$side * $u}] $y
            if {$feed > $u} {
                set patch [list [expr {$u - 2.3}] [expr {$feed + 0.65}]]
            } else {
                set patch [list [expr {$feed - 0.65}] [expr {$u + 2.3}]]
            }
            foreach sign {1 -1} {
                half_rect $side metal1 [expr {$u - 2.395}] [expr {$y + $sign * $pad}] \
                    [expr {$u + 2.395}] [expr {$y + $sign * 3.95}]
                half_rect $side metal2 [lindex $patch 0] [expr {$y + $sign * 2.95}] \
                    [lindex $patch 1] [expr {$y + $sign * 3.95}]
                half_rect $side via1 [expr {$u - 2.3}] [expr {$y + $sign * 3.0}] \
                    [expr {$u + 2.3}] [expr {$y + $sign * 3.9}]
                pair_via2 $side [expr {$feed - 0.6}] [expr {$y + $sign * 3.0}] \
                    [expr {$feed + 0.6}] [expr {$y + $sign * 3.9}]
            }

            # drain and source fingers to their strips
            for {set i 0} {$i <= 8} {incr i} {
                set finger [expr {$u - 2.56 + 0.64 * $i}]
                lassign [pair_strip [expr {$i % 2 ? $drain : "source"}]] low high
                half_rect $side via1 [expr {$finger - 0.13}] [expr {$y + $low + 0.05}] \
                    [expr {$finger + 0.13}] [expr {$y + $high - 0.05}]
            }
        }

        # short the end dummy to its ring
        set edge [expr {$pitch * $count}]
        place $dummy $row${half}d [expr {$side * ($edge + 0.89)}] $y
        half_rect $side metal1 [expr {$edge - 0.2}] [expr {$y - $pad_end}] \
            [expr {$edge + 1.98}] [expr {$y + $pad_end}]

        # strips
        foreach net {own other} {
            lassign [pair_strip $net] low high
            half_rect $side metal2 0.2 [expr {$y + $low}] $end [expr {$y + $high}]
        }
        lassign [pair_strip source] low high
        half_rect $side metal2 0 [expr {$y + $low}] $source_end [expr {$y + $high}]

        # ring sides to vss below the NMOS row and to vdd above the PMOS row,
        # where they also take the PMOS source strip
        set sides [list [expr {$edge + 1.78}]]
        for {set m 0} {$m <= $count} {incr m} {
            lappend sides [expr {$pitch * $m}]
        }
        foreach u $sides {
            if {$row eq "n"} {
                half_rect $side metal1 [expr {$u - 0.2}] 0 [expr {$u + 0.2}] [expr {$y + $ring}]
                half_rect $side via1 [expr {$u - 0.2}] 0.15 [expr {$u + 0.2}] 1.35
            } else {
                lassign [pair_strip source] low high
                half_rect $side metal1 [expr {$u - 0.2}] [expr {$y - $ring}] [expr {$u + 0.2}] $top
                half_rect $side via1 [expr {$u - 0.2}] [expr {$y + $low + 0.05}] \
                    [expr {$u + 0.2}] [expr {$y + $high - 0.05}]
                half_rect $side via1 [expr {$u - 0.2}] [expr {$top - 1.35}] \
                    [expr {$u + 0.2}] [expr {$top - 0.15}]
            }
        }

        # trunks onto the drain strips
        dict for {boundary net} $trunks {
            set u [expr {$pitch * $boundary}]
            if {$u > $end} continue
            lassign [pair_strip $net] low high
            pair_via2 $side [expr {$u - 1.0}] [expr {$y + $low + 0.05}] \
                [expr {$u + 1.0}] [expr {$y + $high - 0.05}]
        }
    }

    # trunks up to the collector bands
    dict for {boundary net} $trunks {
        set u [expr {$pitch * $boundary}]
        lassign [set band_$net] low high
        half_rect $side metal3 [expr {$u - 0.6}] 1.8 [expr {$u + 0.6}] $high
        half_rect $side metal3 [expr {$u - 1.2}] $low [expr {$u + 1.2}] $high
        half_rect $side via3 [expr {$u - 1.15}] [expr {$low + 0.05}] \
            [expr {$u + 1.15}] [expr {$high - 0.05}]
    }
    lassign $band_own low high
    half_rect $side metal4 2.0 $low 38.76 $high

    # outer tail strap; its via2 cuts sit between the source fingers' via1
    set y [dict get [pair_rows] n y]
    set u 43.82
    half_rect $side metal3 [expr {$u - 1.75}] 0.25 [expr {$u + 1.75}] [expr {$y + 0.6}]
    foreach {low high} {-0.39 0.39 0.75 1.67 -1.67 -0.75} {
        half_rect $side via2 [expr {$u + $low}] [expr {$y - 0.55}] [expr {$u + $high}] [expr {$y + 0.55}]
    }
    half_rect $side via3 [expr {$u - 1.7}] 0.3 [expr {$u + 1.7}] 1.55
}

proc draw_pair {} {
    start_cell ilirez_pair
    foreach {cell type nf} {
        ilirez_pair_n8 sky130_fd_pr__nfet_01v8_lvt 8
        ilirez_pair_nd sky130_fd_pr__nfet_01v8_lvt 1
        ilirez_pair_p8 sky130_fd_pr__pfet_01v8_lvt 8
        ilirez_pair_pd sky130_fd_pr__pfet_01v8_lvt 1
    } {
        device $cell $type [list w 5 l 0.35 nf $nf viagl 100 viagr 100]
    }
    load ilirez_pair
    pair_half -1
    pair_half 1

    # other-net bands and the crossover: tank_n reaches its pad on met4,
    # tank_p passes under it on met3 from the first trunk right of the line
    rect metal4 -50.68 18.6 4.3 20.4
    rect metal4 2.0 20.4 4.3 21.9
    rect metal4 4.75 18.6 50.68 20.4
    rect metal3 -5.0 21.9 10.0 23.7
    rect metal3 4.8 18.6 10.0 21.9
    rect via3 4.85 18.65 9.95 20.35
    rect via3 -4.95 21.95 -2.55 23.65

    # centre tail strap
    set y [dict get [pair_rows] n y]
    rect metal3 -3.2 0.25 3.2 [expr {$y + 0.6}]
    foreach {low high} {-0.39 0.39 0.75 1.67 2.03 2.95 -1.67 -0.75 -2.95 -2.03} {
        rect via2 $low [expr {$y - 0.55}] $high [expr {$y + 0.55}]
    }
    rect via3 -3.15 0.3 3.15 3.15
    rect metal4 -45.57 0 45.57 1.6

    pin tank_p metal4 -14 21.9 -2 27.3 1
    pin tank_n metal4 2 21.9 14 27.3 2
    pin tail metal4 -5 0 5 3.2 3
    pin vdd metal2 -52.2 25.8 52.2 27.3 4
    pin vss metal2 -52.2 0 52.2 1.5 5
    save ilirez_pair
}

# Ilirez buffer layout

# Output buffer. The pair is one row of 3-finger units, ABBA from left to
# right (A is xmb1), so its halves are not swapped images as in the core
# pair: both gate nets run buses the whole row long and each rises to its pad
# on a strap at its own row end. Counted from the centre line, the first and
# third stripes of every unit are drains, so the two units of a device are
# mirror images and half its fingers face each way.

proc draw_buffer {} {
    set y 9.8
    set top 17.1
    set edge 16.6
    set load 12.0

    start_cell ilirez_buffer
    device ilirez_buffer_unit sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 3 viagl 100 viagr 100}
    device ilirez_buffer_dummy sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1 viagl 100 viagr 100}
    device ilirez_buffer_load sky130_fd_pr__res_high_po_2p85 {w 2.85 l 2.9 viagl 100 viagr 100}
    load ilirez_buffer

    # gate buses: top near, top far, bottom near, bottom far
    set buses {tank_p {3.1 4.1} tank_n {4.4 5.4} tank_n {-4.1 -3.1} tank_p {-5.4 -4.4}}
    foreach {net span} $buses {
        lassign $span low high
        rect metal2 -8.85 [expr {$y + $low}] 8.85 [expr {$y + $high}]
    }

    foreach side {-1 1} {
        # units: B beside the centre line, A outside it
        foreach {u gate drain name} {1.29 tank_n out_p mb2 3.87 tank_p out_n mb1} {
            place ilirez_buffer_unit $name[expr {$side < 0 ? "l" : "r"}] [expr {$side * $u}] $y
            foreach {offset net} [list -0.72 $drain -0.24 btail 0.24 $drain 0.72 btail] {
                lassign [dict get {out_p {1.0 1.9} btail {-0.45 0.45} out_n {-1.9 -1.0}} $net] low high
                set finger [expr {$u + $offset}]
                half_rect $side via1 [expr {$finger - 0.13}] [expr {$y + $low + 0.05}] \
                    [expr {$finger + 0.13}] [expr {$y + $high - 0.05}]
            }

            # gate contacts: the middle finger's on top, the outer two's below
            foreach {net span} $buses {
                if {$net ne $gate} continue
                lassign $span low high
                if {$low > 0} {
                    half_rect $side metal1 [expr {$u - 0.3}] [expr {$y + 2.16}] [expr {$u + 0.3}] [expr {$y + $high}]
                    half_rect $side via1 [expr {$u - 0.3}] [expr {$y + $low + 0.05}] \
                        [expr {$u + 0.3}] [expr {$y + $high - 0.05}]
                } else {
                    half_rect $side metal1 [expr {$u - 0.625}] [expr {$y + $low}] [expr {$u + 0.625}] [expr {$y - 2.16}]
                    half_rect $side via1 [expr {$u - 0.55}] [expr {$y + $low + 0.05}] \
                        [expr {$u + 0.55}] [expr {$y + $high - 0.05}]
                }
            }
        }

        # end dummy shorted to its ring
        place ilirez_buffer_dummy d[expr {$side < 0 ? "l" : "r"}] [expr {$side * 5.95}] $y
        half_rect $side metal1 4.96 [expr {$y - 2.39}] 6.94 [expr {$y + 2.39}]

        # ring sides down to vss
        foreach u {0 2.58 5.16 6.74} {
            half_rect $side metal1 [expr {$u - 0.2}] 2.5 [expr {$u + 0.2}] [expr {$y + 2.76}]
            half_rect $side via1 [expr {$u - 0.2}] 2.65 [expr {$u + 0.2}] 3.85
        }

        # load resistor: vdd end outside, output end toward the row
        place ilirez_buffer_load r[expr {$side < 0 ? "l1" : "l2"}] [expr {$side * $load}] $y 90
        half_rect $side metal2 [expr {$load + 1.5}] [expr {$y - 1.3}] [expr {$load + 3.4}] $top
        half_rect $side via1 [expr {$load + 1.5}] [expr {$y - 1.3}] [expr {$load + 3.4}] [expr {$y + 1.3}]
        half_rect $side via1 [expr {$load - 3.4}] [expr {$y - 1.3}] [expr {$load - 1.5}] [expr {$y + 1.3}]
        foreach u [list [expr {$load - 3.0}] [expr {$load + 3.0}]] {
            half_rect $side metal1 [expr {$u - 0.2}] 2.5 [expr {$u + 0.2}] [expr {$y - 1.875}]
            half_rect $side via1 [expr {$u - 0.2}] 2.65 [expr {$u + 0.2}] 3.85
        }

        # output: the row's strip widens over the load, and a strap drops to
        # the pad at the bottom edge
        half_rect $side metal2 5.1 [expr {$y - 1.9}] [expr {$load + 0.8}] [expr {$y + 1.9}]
        half_rect $side metal3 [expr {$load - 0.7}] 0.05 [expr {$load + 0.7}] [expr {$y + 1.9}]
        half_rect $side via2 [expr {$load - 0.65}] [expr {$y - 1.85}] [expr {$load + 0.65}] [expr {$y + 1.85}]
        half_rect $side via2 [expr {$load - 0.65}] 0.1 [expr {$load + 0.65}] 1.9

        # gate strap from the buses to the tank pad
        set net [expr {$side < 0 ? "tank_p" : "tank_n"}]
        half_rect $side metal3 7.2 [expr {$y - 5.45}] 8.8 $top
        foreach {bus span} $buses {
            if {$bus ne $net} continue
            lassign $span low high
            half_rect $side via2 7.25 [expr {$y + $low + 0.05}] 8.75 [expr {$y + $high - 0.05}]
        }
        half_rect $side metal3 6.0 [expr {$top - 1.8}] 10.0 $top
        half_rect $side via3 6.05 [expr {$top - 1.75}] 9.95 [expr {$top - 0.05}]
    }

    # drain and source strips
    rect metal2 -4.8 [expr {$y + 1.0}] 5.2 [expr {$y + 1.9}]
    rect metal2 -4.8 [expr {$y - 0.45}] 4.8 [expr {$y + 0.45}]
    rect metal2 -5.2 [expr {$y - 1.9}] 4.8 [expr {$y - 1.0}]

    # btail strap to its pad
    rect metal3 -0.85 0.05 0.85 [expr {$y + 0.5}]
    rect via2 -0.8 [expr {$y - 0.4}] 0.8 [expr {$y + 0.4}]
    rect via2 -0.8 0.1 0.8 1.9

    # the output and btail pads hold the bottom edge on met2, so the vss rail
    # runs just above them
    pin tank_p metal4 -11 [expr {$top - 3.5}] -1 $top 1
    pin tank_n metal4 1 [expr {$top - 3.5}] 11 $top 2
    pin out_p metal2 [expr {$load - 1.5}] 0 [expr {$load + 1.5}] 2.0 3
    pin out_n metal2 [expr {-$load - 1.5}] 0 [expr {-$load + 1.5}] 2.0 4
    pin btail metal2 -2 0 2 2.0 5
    pin vdd metal2 -$edge [expr {$top - 1.5}] $edge $top 6
    pin vss metal2 -$edge 2.5 $edge 4.0 7
    save ilirez_buffer
}

# Ilirez band bank layout

# Paint on the P side and mirror onto the N side
proc bank_twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Cut an mcon with the met1 enclosure it needs
proc bank_mcon {x1 y1 x2 y2} {
    bank_twin metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    bank_twin mcon $x1 $y1 $x2 $y2
}

# One unit: the switch on the centre line, the P MIM left and the N MIM
# right with their bottom plates (x, y) on the switch, and the two bias
# resistors outside them. The unit is 9.6 um tall, and its vertical lines
# (b lines, vss and bb lines, tank buses) run its full height so that
# stacked units join them.
proc bank_unit {} {
    start_cell ilirez_bank_unit
    device ilirez_bank_ms sky130_fd_pr__nfet_01v8 {w 5.5 l 0.15 nf 4}
    device ilirez_bank_cm sky130_fd_pr__cap_mim_m3_1 {w 7.85 l 7.85}
    # A snake of five 10.73 um legs extracts as 50.01 um.
    device ilirez_bank_rs sky130_fd_pr__res_high_po_0p35 {w 0.35 l 10.73 nx 5 snake 1}
    load ilirez_bank_unit
    set half 4.8

    # place the switch, the MIMs and the resistors
    place ilirez_bank_ms xms 0 0
    place ilirez_bank_cm xcp -10.2 0
    place ilirez_bank_cm xcn 10.2 0 h
    place ilirez_bank_rs xrx -26.0 0 90
    place ilirez_bank_rs xry 26.0 0 90h

    # strap the drains (x) in the upper half and the sources (y) in the
    # lower half, with a via array on every finger
    foreach bar {-0.96 0 0.96} {
        rect metal1 [expr {$bar - 0.16}] 0.35 [expr {$bar + 0.16}] 2.5
        rect via1 [expr {$bar - 0.13}] 0.4 [expr {$bar + 0.13}] 2.45
    }
    foreach bar {-0.48 0.48} {
        rect metal1 [expr {$bar - 0.16}] -2.5 [expr {$bar + 0.16}] -0.35
        rect via1 [expr {$bar - 0.13}] -2.45 [expr {$bar + 0.13}] -0.4
    }
    rect metal2 -6.35 0.3 1.2 2.55
    rect metal2 -1.2 -2.55 6.35 -0.3
    rect via2 -6.25 0.4 -5.45 2.45
    rect via2 5.45 -2.45 6.25 -0.4

    # bring the resistor ends up to the bottom plates on met3
    bank_mcon -22.73 -1.835 -20.7 -1.485
    bank_twin via1 -22.5 -1.82 -20.9 -1.5
    bank_twin metal2 -22.6 -1.9 -20.8 -1.42
    bank_twin via2 -22.5 -1.83 -20.9 -1.49
    bank_twin metal3 -22.9 -2.05 -14.9 -1.27

    # join the gate contacts at both ends; taps for the b line at the top
    # and bottom so either orientation of the unit has one above
    rect metal1 -0.385 2.91 1.62 3.14
    rect metal1 -0.865 -3.14 1.62 -2.91
    rect metal1 1.3 -3.6 1.62 3.6
    foreach sign {1 -1} {
        rect via1 1.33 [expr {$sign * 3.25}] 1.59 [expr {$sign * 3.55}]
        rect metal2 1.25 [expr {$sign * 3.2}] 1.67 [expr {$sign * 3.6}]
    }

    # tie the switch guard ring to the vss spine
    rect metal1 -1.68 -$half -1.38 $half
    rect mcon -1.615 -0.5 -1.445 0.5

    # tie the resistor guard rings to the outer vss lines
    bank_mcon -32.015 -1.0 -31.845 -0.4
    bank_twin metal1 -36.7 -1.06 -31.785 -0.34
    bank_twin metal1 -37.3 -$half -36.7 $half

    # pad the bb ends of the resistors
    bank_mcon -31.3 1.485 -29.27 1.835

    # run the b lines, bb lines and tank buses through
    foreach x {-4.45 -3.65 3.65 4.45} {
        rect metal1 [expr {$x - 0.2}] -$half [expr {$x + 0.2}] $half
    }
    foreach x {-33.4 -34.25 -35.1 -35.95} {
        bank_twin metal3 [expr {$x - 0.25}] -$half [expr {$x + 0.25}] $half
    }
    bank_twin metal4 -19.4 -$half -14.45 $half
    save ilirez_bank_unit
}

proc draw_bank {} {
    bank_unit
    start_cell ilirez_bank
    device ilirez_bank_mpi sky130_fd_pr__pfet_01v8 {w 1 l 0.15 topc 1 botc 0}
    device ilirez_bank_mni sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 topc 1 botc 0}
    load ilirez_bank

    set pitch 9.6
    set base 10.0
    set top 162.3
    # bit of each row, split evenly about the middle row
    set bits {3 3 3 3 2 2 1 0 1 2 2 3 3 3 3}
    set b_line [dict create 3 -4.45 1 -3.65 2 3.65 0 4.45]
    set bb_line [dict create 3 -33.4 1 -34.25 2 -35.1 0 -35.95]

    # stack the units, the upper half mirrored onto the lower
    set row 0
    foreach bit $bits {
        set y [expr {$base + $row * $pitch}]
        set flip [expr {$row > 7 ? -1 : 1}]
        place ilirez_bank_unit xu$row 0 $y [expr {$flip < 0 ? "v" : "0"}]

        # tap the gate onto the bit's b line
        set x [dict get $b_line $bit]
        rect metal2 [expr {min(1.25, $x - 0.2)}] [expr {$y + 3.2}] [expr {max(1.67, $x + 0.2)}] [expr {$y + 3.6}]
        rect via1 [expr {$x - 0.13}] [expr {$y + 3.27}] [expr {$x + 0.13}] [expr {$y + 3.53}]

        # tap both resistors onto the bit's bb lines
        set x [dict get $bb_line $bit]
        set yb [expr {$y + $flip * 1.66}]
        bank_twin metal1 [expr {$x - 0.2}] [expr {$yb - 0.235}] -31.3 [expr {$yb + 0.235}]
        bank_twin via1 [expr {$x - 0.13}] [expr {$yb - 0.15}] [expr {$x + 0.13}] [expr {$yb + 0.15}]
        bank_twin metal2 [expr {$x - 0.2}] [expr {$yb - 0.235}] [expr {$x + 0.2}] [expr {$yb + 0.235}]
        bank_twin via2 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
        incr row
    }
    set bottom [expr {$base - 4.8}]
    set stack_top [expr {$base + 14 * $pitch + 4.8}]

    # run the tank buses up to the pads
    bank_twin metal4 -19.4 $stack_top -14.45 $top
    pin tank_p metal4 -24.4 [expr {$top - 3.2}] -13.4 $top 1
    pin tank_n metal4 13.4 [expr {$top - 3.2}] 24.4 $top 2

    # draw the supply rails and tie the vss spine and outer lines to them
    pin vdd metal2 -38 [expr {$top - 3.6}] 38 [expr {$top - 2.0}] 7
    pin vss metal2 -38 [expr {$top - 1.6}] 38 $top 8
    foreach {x1 x2} {-1.68 -1.38 -37.3 -36.7 36.7 37.3} {
        rect metal1 $x1 $stack_top $x2 [expr {$top - 0.2}]
        rect via1 [expr {$x1 + 0.02}] [expr {$top - 1.4}] [expr {$x2 - 0.02}] [expr {$top - 0.3}]
    }

    # place the four inverters above the stack: b3 and b1 left, b2 and b0 right
    set yi [expr {$stack_top + 5.8}]
    set track(bb3) [expr {$stack_top + 1.0}]
    set track(bb1) [expr {$stack_top + 1.7}]
    set track(bb2) [expr {$stack_top + 2.4}]
    set track(bb0) [expr {$stack_top + 3.1}]
    set track(b3) [expr {$yi + 2.4}]
    set track(b0) [expr {$yi + 2.4}]
    set track(b1) [expr {$yi + 3.1}]
    set track(b2) [expr {$yi + 3.1}]
    set rail(vdd) [expr {$top - 2.8}]
    set rail(vss) [expr {$top - 0.8}]
    foreach bit {3 1 2 0} centre {-13.5 -7.5 7.5 13.5} {
        set gates {}
        foreach {cell inst x w gate_to rail_net} [list \
                ilirez_bank_mpi xmpi$bit [expr {$centre - 1.3}] 1 0.32 vdd \
                ilirez_bank_mni xmni$bit [expr {$centre + 1.3}] 0.5 0.275 vss] {
            place $cell $inst $x $yi
            set drain [expr {$x - 0.22}]
            set source [expr {$x + 0.22}]
            set ring [expr {$x - 0.79}]
            set jog [expr {$yi - 1.7}]

            # drain down to the bit's bb track
            rect metal1 [expr {$drain - 0.115}] [expr {$track(bb$bit) - 0.25}] [expr {$drain + 0.115}] $yi
            rect via1 [expr {$drain - 0.13}] [expr {$track(bb$bit) - 0.18}] [expr {$drain + 0.13}] [expr {$track(bb$bit) + 0.18}]

            # ring and source up to the rail
            rect metal1 [expr {$ring - 0.145}] [expr {$jog - 0.25}] [expr {$ring + 0.145}] [expr {$rail($rail_net) + 0.3}]
            rect mcon [expr {$ring - 0.085}] [expr {$yi - 0.3}] [expr {$ring + 0.085}] [expr {$yi + 0.3}]
            rect metal1 [expr {$ring - 0.2}] [expr {$rail($rail_net) - 0.4}] [expr {$ring + 0.2}] [expr {$rail($rail_net) + 0.4}]
            rect via1 [expr {$ring - 0.13}] [expr {$rail($rail_net) - 0.3}] [expr {$ring + 0.13}] [expr {$rail($rail_net) + 0.3}]
            rect metal1 [expr {$source - 0.115}] [expr {$jog - 0.25}] [expr {$source + 0.115}] $yi
            rect metal2 [expr {$ring - 0.2}] [expr {$jog - 0.23}] [expr {$source + 0.2}] [expr {$jog + 0.23}]
            foreach xv [list $ring $source] {
                rect via1 [expr {$xv - 0.13}] [expr {$jog - 0.18}] [expr {$xv + 0.13}] [expr {$jog + 0.18}]
            }

            # gate up to the bit's b track
            set gate_y [expr {$yi + $w / 2.0 + $gate_to}]
            rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.115}] [expr {$x + 0.145}] [expr {$track(b$bit) + 0.25}]
            rect via1 [expr {$x - 0.13}] [expr {$track(b$bit) - 0.18}] [expr {$x + 0.13}] [expr {$track(b$bit) + 0.18}]
            lappend gates $x
        }

        # b line up to the b track
        set x [dict get $b_line $bit]
        rect metal1 [expr {$x - 0.2}] $stack_top [expr {$x + 0.2}] [expr {$track(b$bit) + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$track(b$bit) - 0.18}] [expr {$x + 0.13}] [expr {$track(b$bit) + 0.18}]
        lappend gates $x
        set gates [lsort -real $gates]
        rect metal2 [expr {[lindex $gates 0] - 0.3}] [expr {$track(b$bit) - 0.23}] \
            [expr {[lindex $gates end] + 0.3}] [expr {$track(b$bit) + 0.23}]

        # bb track across to both sets of bb lines
        set x [dict get $bb_line $bit]
        pin bb$bit metal2 [expr {$x - 0.25}] [expr {$track(bb$bit) - 0.23}] [expr {-$x + 0.25}] [expr {$track(bb$bit) + 0.23}]
        bank_twin metal3 [expr {$x - 0.25}] $stack_top [expr {$x + 0.25}] [expr {$track(bb$bit) + 0.23}]
        bank_twin via2 [expr {$x - 0.15}] [expr {$track(bb$bit) - 0.15}] [expr {$x + 0.15}] [expr {$track(bb$bit) + 0.15}]
    }

    # put the b pads at the bottom edge, outer left, with tracks to the b lines
    foreach bit {0 1 2 3} px {-36.4 -34.4 -32.4 -30.4} ty {2.1 2.8 3.5 4.2} {
        set x [dict get $b_line $bit]
        pin b$bit metal2 [expr {$px - 0.6}] 0 [expr {$px + 0.6}] 1.5 [expr {$bit + 3}]
        rect metal1 [expr {$px - 0.2}] 0.8 [expr {$px + 0.2}] [expr {$ty + 0.25}]
        rect via1 [expr {$px - 0.15}] 0.9 [expr {$px + 0.15}] 1.3
        rect via1 [expr {$px - 0.13}] [expr {$ty - 0.18}] [expr {$px + 0.13}] [expr {$ty + 0.18}]
        rect metal2 [expr {$px - 0.3}] [expr {$ty - 0.23}] [expr {$x + 0.3}] [expr {$ty + 0.23}]
        rect metal1 [expr {$x - 0.2}] [expr {$ty - 0.25}] [expr {$x + 0.2}] $bottom
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] [expr {$ty + 0.18}]
    }
    save ilirez_bank
}

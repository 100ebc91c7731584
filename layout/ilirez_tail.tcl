# Ilirez tail layout

# x of every source and drain column of a generated MOS centred on x. The
# generator spaces fingers by the gate length plus 0.29 um, and by at least
# 0.48 um where fingers alternate their poly contacts.
proc tail_columns {x nf l} {
    set pitch [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.29}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $columns
}

# Tie a horizontal ring line at y to met1 (mcon along x1..x2)
proc tail_ring_tie_h {y x1 x2} {
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.145}] [expr {$x2 + 0.1}] [expr {$y + 0.145}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# tap the source and drain columns of a switch-row device, the first column
# below the row centre (first = low) or above it (first = high), then
# alternating
proc tail_alternate_taps {columns y_switch first} {
    set low [expr {$first eq "low"}]
    foreach x $columns {
        if {$low} {
            tail_tap $x [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
        } else {
            tail_tap $x [expr {$y_switch + 1.7}] [expr {$y_switch + 3.3}]
        }
        set low [expr {!$low}]
    }
}

# Tail and bias
proc draw_tail {} {
    start_cell ilirez_tail

    # Generate the devices
    device ilirez_tail_unit sky130_fd_pr__nfet_01v8 {w 10 l 2 nf 8}
    device ilirez_tail_bunit sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 3}
    device ilirez_tail_bdiode sky130_fd_pr__nfet_01v8 {w 7.5 l 0.5 nf 1}
    device ilirez_tail_mst sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 20}
    device ilirez_tail_msb sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 10}
    device ilirez_tail_mv sky130_fd_pr__nfet_01v8 {w 10 l 2 nf 2}
    device ilirez_tail_mby sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 1}
    device ilirez_tail_mbyd sky130_fd_pr__nfet_01v8_lvt {w 5 l 0.15 nf 1}
    device ilirez_tail_mgby sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 1}
    device ilirez_tail_mgbyd sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 1}
    device ilirez_tail_mp2 sky130_fd_pr__pfet_01v8_lvt {w 5 l 1 nf 2}
    device ilirez_tail_mpv sky130_fd_pr__pfet_01v8_lvt {w 5 l 1 nf 8}
    device ilirez_tail_mpf sky130_fd_pr__pfet_01v8_lvt {w 5 l 2 nf 16}
    device ilirez_tail_cap sky130_fd_pr__nfet_01v8 {w 10 l 10 nf 1}
    device ilirez_tail_rf sky130_fd_pr__res_high_po_0p35 {l 31.25 nx 64}
    device ilirez_tail_rvg sky130_fd_pr__res_high_po_0p35 {l 31.25 nx 32}
    device ilirez_tail_rref sky130_fd_pr__res_high_po_1p41 {l 17.8}
    device ilirez_tail_rfol sky130_fd_pr__res_high_po_0p35 {l 14}
    load ilirez_tail

    set unit [tail_frame ilirez_tail_unit]
    set unit_x [expr {2 * [lindex $unit 2]}]
    set unit_y [expr {2 * [lindex $unit 3]}]
    set cap [tail_frame ilirez_tail_cap]
    set cap_x [lindex $cap 2]
    set cap_y [lindex $cap 3]
    set rf [tail_frame ilirez_tail_rf]
    set rvg [tail_frame ilirez_tail_rvg]
    set rref [tail_frame ilirez_tail_rref]
    set left -68.4
    set right 68.4

    # Place the bottom row: MOS caps, RVG, RREF, RF, MOS caps
    set y_bottom 6.0
    set widths [list [expr {4 * $cap_x}] [expr {2 * [lindex $rvg 2]}] \
        [expr {2 * [lindex $rref 2]}] [expr {2 * [lindex $rf 2]}] [expr {4 * $cap_x}]]
    set gap 1.0
    set total [expr {[tcl::mathop::+ {*}$widths] + 4 * $gap}]
    set x [expr {-$total / 2}]
    set centres {}
    foreach width $widths {
        lappend centres [expr {$x + $width / 2}]
        set x [expr {$x + $width + $gap}]
    }
    lassign $centres xcg xrvg xrref xrf xcf
    set y_res [expr {$y_bottom + [lindex $rf 3]}]
    set y_rref [expr {$y_bottom + [lindex $rref 3]}]
    place ilirez_tail_rvg xrvg $xrvg $y_res
    place ilirez_tail_rref xrref $xrref $y_rref
    place ilirez_tail_rf xrf $xrf $y_res
    foreach {block xc} [list g $xcg f $xcf] {
        foreach row {0 1} {
            foreach side {-1 1} {
                place ilirez_tail_cap xmc${block}_${row}_[expr {$side + 1}] \
                    [expr {$xc + $side * $cap_x}] [expr {$y_bottom + $cap_y + $row * 2 * $cap_y}]
            }
        }
    }

    # Place the tail array: 5 rows of 7 units, dummies at both ends, MD in the
    # centre. The mirror's units (MT in xschem/ilirez_tail.sch) fill the 24
    # other inner places row by row from the bottom; a place left over by a
    # smaller count stays empty.
    set units 24
    set y_array [expr {$y_bottom + 2 * [lindex $rf 3] + 1.5}]
    for {set row 0} {$row < 5} {incr row} {
        set cy($row) [expr {$y_array + $unit_y / 2 + $row * $unit_y}]
    }
    for {set col 0} {$col < 7} {incr col} {
        set cx($col) [expr {($col - 3) * $unit_x}]
    }
    set placed 0
    for {set row 0} {$row < 5} {incr row} {
        for {set col 0} {$col < 7} {incr col} {
            set inner [expr {$col > 0 && $col < 6 && !($row == 2 && $col == 3)}]
            set drawn($row,$col) [expr {!$inner || $placed < $units}]
            if {$inner && $drawn($row,$col)} {
                incr placed
            }
            if {$drawn($row,$col)} {
                place ilirez_tail_unit xmt_${row}_$col $cx($col) $cy($row)
            }
        }
    }
    set top [expr {$y_array + 5 * $unit_y}]

    # Place the switch row
    set y_switch [expr {$top + 2.6 + $unit_y / 2}]
    set mst [tail_frame ilirez_tail_mst]
    set msb [tail_frame ilirez_tail_msb]
    set bunit [tail_frame ilirez_tail_bunit]
    set bdiode [tail_frame ilirez_tail_bdiode]
    set mv [tail_frame ilirez_tail_mv]
    set xmst 0.0
    set xmsb [expr {-[lindex $mst 2] - [lindex $msb 2]}]
    place ilirez_tail_mst xmst $xmst $y_switch
    place ilirez_tail_msb xmsb $xmsb $y_switch
    set bunit_x [lindex $bunit 2]
    set x [expr {$xmsb - [lindex $msb 2] - $bunit_x}]
    set buffer {}
    foreach kind {d u u u u u u b u u u u u u d} {
        if {$kind eq "b"} {
            set x [expr {$x + $bunit_x - [lindex $bdiode 2]}]
            lappend buffer [list b $x]
            set x [expr {$x - [lindex $bdiode 2] - $bunit_x}]
        } else {
            lappend buffer [list $kind $x]
            set x [expr {$x - 2 * $bunit_x}]
        }
    }
    set index 0
    foreach item $buffer {
        lassign $item kind xb
        if {$kind eq "b"} {
            place ilirez_tail_bdiode xmbd $xb $y_switch
        } else {
            place ilirez_tail_bunit xmbt_$index $xb $y_switch
            incr index
        }
    }
    set xmv [expr {[lindex $mst 2] + [lindex $mv 2]}]
    place ilirez_tail_mv xmv $xmv $y_switch
    set xmbyd 13.5
    set xmby 15.08
    set xmgby 19.5
    set xmgbyd 21.08
    place ilirez_tail_mbyd xmbyd $xmbyd $y_switch
    place ilirez_tail_mby xmby $xmby $y_switch
    place ilirez_tail_mgby xmgby $xmgby $y_switch
    place ilirez_tail_mgbyd xmgbyd $xmgbyd $y_switch
    set xrfol 41.0
    place ilirez_tail_rfol xrfol $xrfol $y_switch 90
    set switch_top [expr {$y_switch + $unit_y / 2}]

    # Place the PMOS row
    set mp2 [tail_frame ilirez_tail_mp2]
    set mpv [tail_frame ilirez_tail_mpv]
    set mpf [tail_frame ilirez_tail_mpf]
    set pmos_bottom [expr {$switch_top + 3.6}]
    set y_pmos [expr {$pmos_bottom + [lindex $mp2 3]}]
    set xmpv [expr {-8.2 - [lindex $mpv 2]}]
    set xmpd [expr {$xmpv - [lindex $mpv 2] - [lindex $mp2 2]}]
    set xmpb [expr {$xmpd - 2 * [lindex $mp2 2]}]
    set xmpf [expr {9.0 + [lindex $mpf 2]}]
    place ilirez_tail_mpv xmpv $xmpv $y_pmos
    place ilirez_tail_mp2 xmpd $xmpd $y_pmos
    place ilirez_tail_mp2 xmpb $xmpb $y_pmos
    place ilirez_tail_mpf xmpf $xmpf $y_pmos
    set pmos_top [expr {$y_pmos + [lindex $mp2 3]}]

    set rail_lo [expr {$pmos_top - 0.4}]
    set rail_hi [expr {$pmos_top + 1.6}]
    set height [expr {$rail_hi + 2.5}]
    set pad_lo [expr {$height - 2.0}]
    set channel_lo [expr {$top + 0.5}]
    set channel_hi [expr {$top + 1.5}]

    # Draw the supply rails and the vss line between the array and the switch row
    pin vss metal2 $left 2.5 $right 4.5 9
    pin vdd metal2 $left $rail_lo $right $rail_hi 8
    rect metal2 $left $channel_lo $right $channel_hi

    # Strap every tail row: vss below the row centre, td above it
    set pitch [expr {2 + 0.29}]
    set bar [expr {3.5 * $pitch + 0.98}]
    for {set row 0} {$row < 5} {incr row} {
        set y $cy($row)
        rect metal2 [expr {-3.5 * $unit_x}] [expr {$y - 3.5}] [expr {3.5 * $unit_x}] [expr {$y - 1.5}]
        rect metal2 [expr {$cx(1) - 9.5}] [expr {$y + 1.5}] [expr {$cx(5) + 9.5}] [expr {$y + 3.5}]
        for {set col 1} {$col < 6} {incr col} {
            if {!$drawn($row,$col)} {
                continue
            }
            set diode [expr {$row == 2 && $col == 3}]
            set k 0
            foreach x [tail_columns $cx($col) 8 2] {
                if {$k % 2 == 0} {
                    tail_tap $x [expr {$y - 3.3}] [expr {$y - 1.7}]
                } elseif {$diode} {
                    tail_tap $x [expr {$y - 0.6}] [expr {$y + 0.6}]
                } else {
                    tail_tap $x [expr {$y + 1.7}] [expr {$y + 3.3}]
                }
                incr k
            }
        }
        # Tie the rings between active units to the vss strap
        for {set col 1} {$col < 5} {incr col} {
            set x [expr {$cx($col) + $unit_x / 2}]
            tail_ring_tie $x [expr {$y - 4.8}] [expr {$y + 4.8}]
            tail_tap $x [expr {$y - 3.3}] [expr {$y - 1.7}]
        }
    }
    pin td metal2 [expr {$cx(1) - 9.5}] [expr {$cy(0) + 1.5}] [expr {$cx(5) + 9.5}] [expr {$cy(0) + 3.5}]

    # Tie every terminal of the end dummies to vss with one plate a column
    foreach col {0 6} {
        set x $cx($col)
        set half [expr {$unit_x / 2}]
        rect metal1 [expr {$x - $half - 0.12}] [expr {$cy(0) - $unit_y / 2 - 0.15}] \
            [expr {$x + $half + 0.12}] [expr {$cy(4) + $unit_y / 2 + 0.15}]
        foreach side {-1 1} {
            set xr [expr {$x + $side * $half}]
            rect mcon [expr {$xr - 0.085}] [expr {$cy(0) - $unit_y / 2}] [expr {$xr + 0.085}] [expr {$cy(4) + $unit_y / 2}]
        }
        for {set row 0} {$row <= 5} {incr row} {
            set yline [expr {$y_array + $row * $unit_y}]
            rect mcon [expr {$x - $half}] [expr {$yline - 0.085}] [expr {$x + $half}] [expr {$yline + 0.085}]
        }
        for {set row 0} {$row < 5} {incr row} {
            tail_stack 1 2 [expr {$x - 3}] [expr {$cy($row) - 3.3}] [expr {$x + 3}] [expr {$cy($row) - 1.7}]
        }
    }

    # Join the gates: a met1 band between rows, split around the diode MD
    set x1 [expr {$cx(1) - $bar}]
    set x5 [expr {$cx(5) + $bar}]
    rect metal1 $x1 [expr {$cy(0) - 5.75}] $x5 [expr {$cy(0) - 5.16}]
    rect metal1 $x1 [expr {$cy(4) + 5.16}] $x5 [expr {$cy(4) + 5.75}]
    for {set row 1} {$row < 5} {incr row} {
        set y1 [expr {$cy([expr {$row - 1}]) + 5.16}]
        set y2 [expr {$cy($row) - 5.16}]
        if {$row == 2 || $row == 3} {
            rect metal1 $x1 $y1 [expr {$cx(2) + $bar}] $y2
            rect metal1 [expr {$cx(4) - $bar}] $y1 $x5 $y2
            if {$row == 2} {
                rect metal1 $x1 $y1 $x5 [expr {$y1 + 0.39}]
                rect metal1 [expr {$cx(3) - $bar}] [expr {$y2 - 0.39}] [expr {$cx(3) + $bar}] $y2
            } else {
                rect metal1 $x1 [expr {$y2 - 0.39}] $x5 $y2
                rect metal1 [expr {$cx(3) - $bar}] $y1 [expr {$cx(3) + $bar}] [expr {$y1 + 0.39}]
            }
        } else {
            rect metal1 $x1 $y1 $x5 $y2
        }
        tail_stack 1 3 10.6 [expr {$y1 + 0.3}] 11.4 [expr {$y2 - 0.3}]
    }
    tail_stack 1 3 10.6 [expr {$cy(0) - 5.6}] 11.4 [expr {$cy(0) - 5.3}]
    tail_stack 1 3 10.6 [expr {$cy(4) + 5.3}] 11.4 [expr {$cy(4) + 5.6}]
    pin ng metal1 $x1 [expr {$cy(0) + 5.16}] $x5 [expr {$cy(1) - 5.16}]

    # Connect MD: drain strap and both gate bars to the ibias trunk
    rect metal2 [expr {$cx(3) - 7.2}] [expr {$cy(2) - 0.8}] [expr {$cx(3) + 8.1}] [expr {$cy(2) + 0.8}]
    tail_stack 2 3 7.1 [expr {$cy(2) - 0.6}] 7.9 [expr {$cy(2) + 0.6}]
    tail_stack 1 3 7.1 [expr {$cy(2) - 5.5}] 7.9 [expr {$cy(2) - 5.2}]
    tail_stack 1 3 7.1 [expr {$cy(2) + 5.2}] 7.9 [expr {$cy(2) + 5.5}]

    # Run the vss trunks from the bottom rail through every row; the one at
    # x = 29.2 continues to the MPF drain
    foreach x {-65.5 -29.2 29.2 65.5} {
        set x1 [expr {$x - 1.0}]
        set x2 [expr {$x + 1.0}]
        if {$x == 29.2} {
            rect metal3 $x1 2.5 $x2 [expr {$y_pmos - 0.5}]
        } else {
            rect metal3 $x1 2.5 $x2 $channel_hi
        }
        tail_stack 2 3 [expr {$x1 + 0.1}] 2.7 [expr {$x2 - 0.1}] 4.3
        tail_stack 2 3 [expr {$x1 + 0.1}] [expr {$channel_lo + 0.1}] [expr {$x2 - 0.1}] [expr {$channel_hi - 0.1}]
        for {set row 0} {$row < 5} {incr row} {
            tail_stack 2 3 [expr {$x1 + 0.1}] [expr {$cy($row) - 3.3}] [expr {$x2 - 0.1}] [expr {$cy($row) - 1.7}]
        }
    }

    # Collect td from every row into the MST source
    foreach x {-3.5 3.5} {
        rect metal3 [expr {$x - 1.0}] [expr {$cy(0) + 1.5}] [expr {$x + 1.0}] [expr {$y_switch - 1.5}]
        for {set row 0} {$row < 5} {incr row} {
            tail_stack 2 3 [expr {$x - 0.9}] [expr {$cy($row) + 1.7}] [expr {$x + 0.9}] [expr {$cy($row) + 3.3}]
        }
        tail_stack 2 3 [expr {$x - 0.9}] [expr {$y_switch - 3.3}] [expr {$x + 0.9}] [expr {$y_switch - 1.7}]
    }

    # Run the signal trunks: ibias, ng, en, vrr, vrf, vref
    rect metal3 7.0 0.24 8.0 [expr {$y_switch + 4.66}]
    rect metal3 10.5 7.0 11.5 [expr {$y_switch + 0.66}]
    rect metal3 -7.5 0.24 -6.5 [expr {$y_switch + 5.66}]
    rect metal3 -15.2 7.0 -14.4 [expr {$y_pmos - 0.54}]
    rect metal3 -44.6 7.0 -43.8 [expr {$switch_top + 2.4}]
    rect metal3 60.0 [expr {$y_bottom + $cap_y + 5.3}] 61.0 [expr {$y_pmos + 1.96}]

    # Bring ibias and en in at the bottom edge
    pin ibias metal2 6.5 0 8.5 2.0 1
    tail_stack 2 3 7.1 0.3 7.9 1.7
    pin en metal2 -8.0 0 -6.0 2.0 2
    tail_stack 2 3 -7.4 0.3 -6.6 1.7

    # Wire the MOS caps: S/D and rings to vss, gates to vrf (left) and vref (right)
    foreach {xc net} [list $xcg vrf $xcf vref] {
        foreach row {0 1} {
            set y [expr {$y_bottom + $cap_y + $row * 2 * $cap_y}]
            rect metal2 [expr {$xc - 2 * $cap_x - 0.25}] [expr {$y - 1.0}] [expr {$xc + 2 * $cap_x + 0.25}] [expr {$y + 1.0}]
            foreach side {-1 1} {
                foreach x [tail_columns [expr {$xc + $side * $cap_x}] 1 10] {
                    tail_tap $x [expr {$y - 0.8}] [expr {$y + 0.8}]
                }
            }
            foreach side {-2 0 2} {
                set x [expr {$xc + $side * $cap_x}]
                tail_ring_tie $x [expr {$y - 4.8}] [expr {$y + 4.8}]
                tail_tap $x [expr {$y - 0.8}] [expr {$y + 0.8}]
            }
            set xt [expr {$xc < 0 ? -65.5 : 65.5}]
            tail_stack 2 3 [expr {$xt - 0.9}] [expr {$y - 0.8}] [expr {$xt + 0.9}] [expr {$y + 0.8}]
        }
        set y1 [expr {$y_bottom + $cap_y + 5.16}]
        set y2 [expr {$y1 + 1.25}]
        rect metal1 [expr {$xc - 2 * $cap_x + 0.735}] $y1 [expr {$xc + 2 * $cap_x - 0.735}] $y2
        if {$net eq "vrf"} {
            rect metal1 [expr {$xc + 2 * $cap_x - 1.0}] $y1 -43.7 $y2
            tail_stack 1 3 -44.5 [expr {$y1 + 0.3}] -43.9 [expr {$y2 - 0.3}]
        } else {
            tail_stack 1 3 60.1 [expr {$y1 + 0.3}] 60.9 [expr {$y2 - 0.3}]
        }
    }

    # Chain the poly segments of RF and RVG with met1 at alternate ends. The
    # generator puts the met1 of each end contact 0.595 to 2.7 um inside the frame.
    foreach {xc n frame} [list $xrf 64 $rf $xrvg 32 $rvg] {
        set fy [lindex $frame 3]
        set fx [lindex $frame 2]
        set top_lo [expr {$y_res + $fy - 2.7}]
        set top_hi [expr {$y_res + $fy - 0.595}]
        set bottom_lo [expr {$y_res - $fy + 0.595}]
        set bottom_hi [expr {$y_res - $fy + 2.7}]
        for {set i 0} {$i < $n - 1} {incr i} {
            set xa [expr {$xc + ($i - ($n - 1) / 2.0) * 0.83 - 0.125}]
            set xb [expr {$xa + 0.83 + 0.25}]
            if {$i % 2 == 0} {
                rect metal1 $xa $top_lo $xb $top_hi
            } else {
                rect metal1 $xa $bottom_lo $xb $bottom_hi
            }
        }
        set first($n) [expr {$xc - ($n - 1) / 2.0 * 0.83}]
        set last($n) [expr {$xc + ($n - 1) / 2.0 * 0.83}]
        tail_ring_tie_h $y_bottom [expr {$xc - $fx + 0.4}] [expr {$xc + $fx - 0.4}]
        for {set x [expr {$xc - $fx + 2.0}]} {$x < $xc + $fx - 1.0} {set x [expr {$x + 8.0}]} {
            rect metal1 [expr {$x - 0.3}] 3.0 [expr {$x + 0.3}] $y_bottom
            tail_stack 1 2 [expr {$x - 0.2}] 3.1 [expr {$x + 0.2}] 4.0
        }
    }

    # Connect the resistor ends: ibias and ng to RF, vrf and vrr to RVG
    foreach {x x1 x2 xt} [list $first(64) $first(64) 8.0 7.5 $last(64) 10.5 $last(64) 11.0 \
            $first(32) -44.6 $first(32) -44.2 $last(32) $last(32) -14.4 -14.8] {
        tail_tap $x 7.1 7.9
        rect metal2 [expr {min($x1, $x - 0.19)}] 7.0 [expr {max($x2, $x + 0.19)}] 8.0
        tail_stack 2 3 [expr {$xt - 0.3}] 7.1 [expr {$xt + 0.3}] 7.9
    }

    # Connect RREF: vss at the bottom, vrr at the top
    set hy [expr {[lindex $rref 3]}]
    tail_stack 1 2 [expr {$xrref - 0.5}] [expr {$y_rref - $hy + 0.75}] [expr {$xrref + 0.5}] [expr {$y_rref - $hy + 2.4}]
    rect metal2 [expr {$xrref - 0.56}] 2.5 [expr {$xrref + 0.56}] [expr {$y_rref - $hy + 2.46}]
    tail_stack 1 2 [expr {$xrref - 0.5}] [expr {$y_rref + $hy - 2.4}] [expr {$xrref + 0.5}] [expr {$y_rref + $hy - 0.75}]
    rect metal2 -15.2 [expr {$y_rref + $hy - 2.46}] [expr {$xrref + 0.56}] [expr {$y_rref + $hy - 0.69}]
    tail_stack 2 3 -15.1 [expr {$y_rref + $hy - 2.3}] -14.5 [expr {$y_rref + $hy - 0.85}]
    tail_ring_tie_h $y_bottom [expr {$xrref - 1.0}] [expr {$xrref + 1.0}]
    foreach x [list [expr {$xrref - 0.95}] [expr {$xrref + 0.95}]] {
        rect metal1 [expr {$x - 0.2}] 3.0 [expr {$x + 0.2}] $y_bottom
        tail_stack 1 2 [expr {$x - 0.13}] 3.1 [expr {$x + 0.13}] 4.0
    }

    # Strap the switches: MST between td and tail, MSB between bd and btail
    tail_alternate_taps [tail_columns $xmst 20 0.15] $y_switch low
    rect metal2 -5.2 [expr {$y_switch - 3.5}] 5.2 [expr {$y_switch - 1.5}]
    rect metal2 -4.7 [expr {$y_switch + 1.5}] 4.7 [expr {$y_switch + 3.5}]
    tail_stack 2 4 -2.2 [expr {$y_switch + 1.7}] 2.2 [expr {$y_switch + 3.3}]
    rect metal4 -3.0 [expr {$y_switch + 1.5}] 3.0 $height
    pin tail metal4 -3.0 [expr {$height - 3.0}] 3.0 $height 5
    tail_alternate_taps [tail_columns $xmsb 10 0.15] $y_switch high
    rect metal2 [expr {$xmsb - 2.45}] [expr {$y_switch - 3.5}] [expr {$xmsb + 2.45}] [expr {$y_switch - 1.5}]
    tail_stack 2 3 -10.5 [expr {$y_switch - 3.3}] -9.7 [expr {$y_switch - 1.7}]
    rect metal3 -10.6 [expr {$y_switch - 3.36}] -9.6 [expr {$height - 0.24}]
    pin btail metal2 -11.1 $pad_lo -9.1 $height 6
    tail_stack 2 3 -10.5 [expr {$pad_lo + 0.3}] -9.7 [expr {$height - 0.3}]

    # Join the switch gates (en) at both ends of the fingers
    set en1 [expr {$xmsb - 2.305}]
    rect metal1 $en1 [expr {$y_switch + 5.16}] 4.705 [expr {$y_switch + 5.75}]
    rect metal1 $en1 [expr {$y_switch - 5.75}] 4.705 [expr {$y_switch - 5.16}]
    tail_stack 1 3 -7.4 [expr {$y_switch + 5.3}] -6.6 [expr {$y_switch + 5.6}]
    tail_stack 1 3 -7.4 [expr {$y_switch - 5.6}] -6.6 [expr {$y_switch - 5.3}]

    # Wire the buffer tail array: vss and bd straps, nb gate lines, dummies
    set actives {}
    foreach item $buffer {
        lassign $item kind x
        switch $kind {
            d {
                rect metal1 [expr {$x - 1.45}] [expr {$y_switch - 5.55}] [expr {$x + 1.45}] [expr {$y_switch + 5.55}]
                tail_stack 1 2 [expr {$x - 0.8}] [expr {$y_switch - 3.3}] [expr {$x + 0.8}] [expr {$y_switch - 1.7}]
                foreach side {-1 1} {
                    set xr [expr {$x + $side * $bunit_x}]
                    tail_ring_tie $xr [expr {$y_switch - 4.8}] [expr {$y_switch + 4.8}]
                    tail_tap $xr [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
                }
            }
            u {
                lappend actives $x
                tail_alternate_taps [tail_columns $x 3 0.5] $y_switch low
            }
            b {
                set xmbd $x
                tail_tap [expr {$x - 0.395}] [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
                rect metal1 $x [expr {$y_switch + 3.7}] [expr {$x + 0.51}] [expr {$y_switch + 4.14}]
                rect metal1 [expr {$x - 0.23}] [expr {$y_switch + 3.91}] [expr {$x + 0.23}] [expr {$y_switch + 5.2}]
            }
        }
    }
    set xa [tcl::mathfunc::min {*}$actives]
    set xz [tcl::mathfunc::max {*}$actives]
    foreach x $actives {
        foreach side {-1 1} {
            set xr [expr {$x + $side * $bunit_x}]
            if {abs($xr - $xmbd) < 1.0} continue
            tail_ring_tie $xr [expr {$y_switch - 4.8}] [expr {$y_switch + 4.8}]
            tail_tap $xr [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
        }
    }
    set x_left_dummy [lindex [lindex $buffer end] 1]
    set x_right_dummy [lindex [lindex $buffer 0] 1]
    rect metal2 [expr {$x_left_dummy - $bunit_x - 0.2}] [expr {$y_switch - 3.5}] [expr {$x_right_dummy + $bunit_x + 0.2}] [expr {$y_switch - 1.5}]
    pin bd metal2 [expr {$xa - 1.45}] [expr {$y_switch + 1.5}] [expr {$xmsb + 2.62}] [expr {$y_switch + 3.5}]
    rect metal1 [expr {$xa - 1.02}] [expr {$y_switch + 5.16}] [expr {$xz + 1.02}] [expr {$y_switch + 5.75}]
    rect metal1 [expr {$xa - 1.02}] [expr {$y_switch - 5.75}] [expr {$xz + 1.02}] [expr {$y_switch - 5.16}]
    pin nb metal1 [expr {$xa - 1.02}] [expr {$y_switch + 5.16}] [expr {$xz + 1.02}] [expr {$y_switch + 5.75}]
    rect metal2 [expr {$x_left_dummy - $bunit_x - 0.2}] $channel_lo [expr {$x_left_dummy - $bunit_x + 0.8}] [expr {$y_switch - 1.5}]

    # Drop the buffer vss strap to the vss line every few units as well, so
    # that the 1.2 mA of the buffer tail does not run the length of the strap
    foreach x [lrange $actives 2 end-2] {
        if {[lsearch -exact $actives $x] % 3 != 2} continue
        set xd [expr {$x + $bunit_x}]
        rect metal2 [expr {$xd - 0.3}] $channel_lo [expr {$xd + 0.3}] [expr {$y_switch - 1.5}]
    }

    # Tie the switch rings to vss through a line across the switch row
    rect metal2 [expr {$x_right_dummy - 0.5}] [expr {$y_switch - 0.8}] 5.6 [expr {$y_switch + 0.8}]
    tail_stack 1 2 [expr {$x_right_dummy - 0.4}] [expr {$y_switch - 0.6}] [expr {$x_right_dummy + 0.4}] [expr {$y_switch + 0.6}]
    foreach x [list [expr {$xmsb - [lindex $msb 2]}] [expr {$xmsb + [lindex $msb 2]}] [lindex $mst 2]] {
        tail_ring_tie $x [expr {$y_switch - 4.8}] [expr {$y_switch + 4.8}]
        tail_tap $x [expr {$y_switch - 0.6}] [expr {$y_switch + 0.6}]
    }

    # Wire MV: pbias drain up to the PMOS mirror, ibias gate, vss source
    lassign [tail_columns $xmv 2 2] xv0 xv1 xv2
    tail_tap $xv0 [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
    tail_tap $xv2 [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
    tail_tap $xv1 [expr {$y_switch + 1.7}] [expr {$y_switch + 3.3}]
    set xe [expr {$xmv + [lindex $mv 2]}]
    rect metal2 5.75 [expr {$y_switch - 3.5}] [expr {$xe + 0.26}] [expr {$y_switch - 1.5}]
    tail_ring_tie $xe [expr {$y_switch - 4.8}] [expr {$y_switch + 4.8}]
    tail_tap $xe [expr {$y_switch - 3.3}] [expr {$y_switch - 1.7}]
    rect metal2 9.1 $channel_lo 9.7 [expr {$y_switch - 1.5}]
    rect metal2 [expr {$xv1 - 0.25}] [expr {$y_switch + 1.5}] [expr {$xv1 + 1.0}] [expr {$y_switch + 3.5}]
    tail_stack 2 3 [expr {$xv1 + 0.27}] [expr {$y_switch + 1.7}] [expr {$xv1 + 0.87}] [expr {$y_switch + 3.3}]
    rect metal3 [expr {$xv1 + 0.21}] [expr {$y_switch + 1.64}] [expr {$xv1 + 0.93}] [expr {$switch_top + 3.2}]
    rect metal1 [expr {$xmv - 2.125}] [expr {$y_switch + 5.16}] [expr {$xmv + 2.125}] [expr {$y_switch + 5.39}]
    rect metal1 [expr {$xmv - 2.125}] [expr {$y_switch - 5.75}] [expr {$xmv + 2.125}] [expr {$y_switch - 5.16}]
    tail_stack 1 3 7.1 [expr {$y_switch - 5.6}] 7.9 [expr {$y_switch - 5.3}]

    # Wire the bypass switches MBY, MGBY and their half-size dummies
    foreach x [list [expr {$xmbyd - 0.22}] [expr {$xmbyd + 0.22}] [expr {$xmby - 0.22}]] {
        tail_tap $x [expr {$y_switch - 0.6}] [expr {$y_switch + 0.6}]
    }
    rect metal2 10.5 [expr {$y_switch - 0.8}] [expr {$xmby - 0.03}] [expr {$y_switch + 0.8}]
    tail_stack 2 3 10.6 [expr {$y_switch - 0.6}] 11.4 [expr {$y_switch + 0.6}]
    tail_tap [expr {$xmby + 0.22}] [expr {$y_switch + 4.0}] [expr {$y_switch + 4.6}]
    rect metal2 7.0 [expr {$y_switch + 3.94}] [expr {$xmby + 0.41}] [expr {$y_switch + 4.66}]
    tail_stack 2 3 7.1 [expr {$y_switch + 4.0}] 7.9 [expr {$y_switch + 4.6}]
    rect metal1 [expr {$xmgby - 0.145}] [expr {$y_switch + 2.16}] [expr {$xmgby + 0.145}] [expr {$y_switch + 5.75}]
    rect metal1 [expr {$xmby - 0.145}] [expr {$y_switch + 5.16}] [expr {$xmgby + 0.145}] [expr {$y_switch + 5.75}]
    tail_stack 1 3 16.9 [expr {$y_switch + 5.3}] 17.7 [expr {$y_switch + 5.6}]
    rect metal3 16.84 [expr {$y_switch + 5.24}] 17.76 [expr {$height - 0.24}]
    pin byp metal2 16.3 $pad_lo 18.3 $height 3
    tail_stack 2 3 16.9 [expr {$pad_lo + 0.3}] 17.7 [expr {$height - 0.3}]
    rect metal1 [expr {$xmbyd - 0.145}] [expr {$y_switch + 2.66}] [expr {$xmbyd + 0.145}] [expr {$y_switch + 6.7}]
    rect metal1 [expr {$xmgbyd - 0.145}] [expr {$y_switch + 1.16}] [expr {$xmgbyd + 0.145}] [expr {$y_switch + 6.7}]
    tail_stack 1 2 [expr {$xmbyd - 0.13}] [expr {$y_switch + 6.1}] [expr {$xmbyd + 0.13}] [expr {$y_switch + 6.5}]
    tail_stack 1 2 [expr {$xmgbyd - 0.13}] [expr {$y_switch + 6.1}] [expr {$xmgbyd + 0.13}] [expr {$y_switch + 6.5}]
    rect metal2 [expr {$xmbyd - 0.25}] [expr {$y_switch + 6.0}] 22.8 [expr {$y_switch + 6.6}]
    tail_stack 2 3 21.9 [expr {$y_switch + 6.1}] 22.7 [expr {$y_switch + 6.5}]
    rect metal3 21.84 [expr {$y_switch + 6.04}] 22.76 [expr {$height - 0.24}]
    pin bypb metal2 21.3 $pad_lo 23.3 $height 4
    tail_stack 2 3 21.9 [expr {$pad_lo + 0.3}] 22.7 [expr {$height - 0.3}]
    tail_tap [expr {$xmgby - 0.22}] [expr {$y_switch - 1.8}] [expr {$y_switch - 1.1}]
    rect metal2 [expr {$xmgby - 0.41}] [expr {$y_switch - 1.86}] 24.0 [expr {$y_switch - 1.04}]
    tail_stack 2 3 23.3 [expr {$y_switch - 1.8}] 23.9 [expr {$y_switch - 1.1}]
    rect metal3 23.2 [expr {$y_switch - 1.86}] 24.0 [expr {$switch_top + 1.6}]
    foreach x [list [expr {$xmgby + 0.22}] [expr {$xmgbyd - 0.22}] [expr {$xmgbyd + 0.22}]] {
        tail_tap $x [expr {$y_switch - 0.5}] [expr {$y_switch + 0.5}]
    }
    rect metal2 [expr {$xmgby + 0.03}] [expr {$y_switch - 0.6}] 25.5 [expr {$y_switch + 0.6}]
    tail_stack 2 3 24.7 [expr {$y_switch - 0.5}] 25.3 [expr {$y_switch + 0.5}]
    rect metal3 24.6 [expr {$y_switch - 0.56}] 25.4 [expr {$switch_top + 2.4}]
    # widen the lone bottom gate contacts to the minimum met1 area
    foreach {x w} [list $xmbyd 5 $xmby 10 $xmgby 4 $xmgbyd 2] {
        set yc [expr {$y_switch - $w / 2.0 - 0.275}]
        rect metal1 [expr {$x - 0.145}] [expr {$yc - 0.3}] [expr {$x + 0.145}] [expr {$yc + 0.115}]
    }
    foreach x [list [expr {$xmbyd - 0.79}] [expr {$xmgby - 0.79}]] {
        set hy [expr {$x < 15 ? 3.2 : 2.7}]
        tail_ring_tie $x [expr {$y_switch - $hy}] [expr {$y_switch + $hy}]
        rect metal1 [expr {$x - 0.115}] [expr {$channel_lo + 0.05}] [expr {$x + 0.115}] [expr {$y_switch - $hy}]
        tail_tap $x [expr {$channel_lo + 0.2}] [expr {$channel_hi - 0.2}]
    }

    # Wire RFOL between vref and vdd; its ring goes to vss
    set head [expr {[lindex [tail_frame ilirez_tail_rfol] 3] - 0.595 - 1.05}]
    foreach {side top_y} [list -1 [expr {$y_pmos + 1.94}] 1 [expr {$rail_hi - 0.1}]] {
        set x [expr {$xrfol + $side * $head}]
        rect metal1 [expr {$x - 0.8}] [expr {$y_switch - 0.3}] [expr {$x + 0.8}] [expr {$y_switch + 0.3}]
        tail_stack 1 3 [expr {$x - 0.6}] [expr {$y_switch - 0.15}] [expr {$x + 0.6}] [expr {$y_switch + 0.15}]
        rect metal3 [expr {$x - 0.66}] [expr {$y_switch - 0.21}] [expr {$x + 0.66}] $top_y
    }
    tail_stack 2 3 [expr {$xrfol + $head - 0.6}] [expr {$rail_lo + 0.2}] [expr {$xrfol + $head + 0.6}] [expr {$rail_hi - 0.2}]
    tail_stack 2 3 [expr {$xrfol - $head - 0.6}] [expr {$y_pmos + 0.6}] [expr {$xrfol - $head + 0.6}] [expr {$y_pmos + 1.9}]
    tail_ring_tie_h [expr {$y_switch - 0.74}] [expr {$xrfol - 7.0}] [expr {$xrfol + 7.0}]
    rect metal1 [expr {$xrfol - 0.3}] [expr {$channel_lo + 0.05}] [expr {$xrfol + 0.3}] [expr {$y_switch - 0.6}]
    tail_stack 1 2 [expr {$xrfol - 0.2}] [expr {$channel_lo + 0.2}] [expr {$xrfol + 0.2}] [expr {$channel_hi - 0.2}]

    # Lay the channel lines under the PMOS row: vrr, vrf and pbias
    rect metal2 -15.2 [expr {$switch_top + 1.1}] 24.0 [expr {$switch_top + 1.6}]
    tail_stack 2 3 -15.1 [expr {$switch_top + 1.15}] -14.5 [expr {$switch_top + 1.55}]
    tail_stack 2 3 23.3 [expr {$switch_top + 1.15}] 23.9 [expr {$switch_top + 1.55}]
    pin vrr metal2 -15.2 [expr {$switch_top + 1.1}] 24.0 [expr {$switch_top + 1.6}]
    rect metal2 -44.6 [expr {$switch_top + 1.9}] 27.0 [expr {$switch_top + 2.4}]
    tail_stack 2 3 -44.5 [expr {$switch_top + 1.95}] -43.9 [expr {$switch_top + 2.35}]
    tail_stack 2 3 24.7 [expr {$switch_top + 1.95}] 25.3 [expr {$switch_top + 2.35}]
    pin vrf metal2 -44.6 [expr {$switch_top + 1.9}] 27.0 [expr {$switch_top + 2.4}]
    rect metal2 [expr {$xmpd - 0.36}] [expr {$switch_top + 2.7}] [expr {$xv1 + 0.93}] [expr {$switch_top + 3.2}]
    tail_stack 2 3 [expr {$xv1 + 0.27}] [expr {$switch_top + 2.75}] [expr {$xv1 + 0.87}] [expr {$switch_top + 3.15}]
    pin pbias metal2 [expr {$xmpd - 0.36}] [expr {$switch_top + 2.7}] [expr {$xv1 + 0.93}] [expr {$switch_top + 3.2}]

    # Wire the PMOS mirror: sources to the vdd rail, drains pbias, nb and vrr
    set xg1 [expr {$xmpb - 1.125}]
    set xg2 [expr {$xmpv + 4.995}]
    rect metal1 $xg1 [expr {$y_pmos + 2.705}] $xg2 [expr {$y_pmos + 2.935}]
    rect metal1 $xg1 [expr {$y_pmos - 2.935}] $xg2 [expr {$y_pmos - 2.705}]
    rect metal2 [expr {$xmpb - 1.6}] [expr {$y_pmos + 0.5}] [expr {$xmpv + 5.5}] $rail_hi
    foreach {x nf} [list $xmpb 2 $xmpd 2 $xmpv 8] {
        set k 0
        foreach xc [tail_columns $x $nf 1] {
            if {$k % 2 == 0} {
                tail_tap $xc [expr {$y_pmos + 0.7}] [expr {$y_pmos + 1.8}]
            } else {
                tail_tap $xc [expr {$y_pmos - 1.8}] [expr {$y_pmos - 0.7}]
            }
            incr k
        }
    }
    foreach x [list $xmpb $xmpd] {
        rect metal2 [expr {$x - 0.36}] [expr {$y_pmos - 2.0}] [expr {$x + 0.36}] [expr {$y_pmos - 0.5}]
    }
    rect metal2 [expr {$xmpv - 4.12}] [expr {$y_pmos - 2.0}] [expr {$xmpv + 4.12}] [expr {$y_pmos - 0.5}]
    tail_stack 2 3 -15.1 [expr {$y_pmos - 1.9}] -14.5 [expr {$y_pmos - 0.6}]
    rect metal2 [expr {$xmpd - 0.36}] [expr {$switch_top + 2.7}] [expr {$xmpd + 0.36}] [expr {$y_pmos - 0.5}]
    rect metal1 [expr {$xmpd - 0.4}] [expr {$y_pmos - 3.15}] [expr {$xmpd + 0.4}] [expr {$y_pmos - 2.705}]
    tail_stack 1 2 [expr {$xmpd - 0.2}] [expr {$y_pmos - 3.08}] [expr {$xmpd + 0.2}] [expr {$y_pmos - 2.78}]
    tail_stack 2 3 [expr {$xmpb - 0.3}] [expr {$y_pmos - 1.9}] [expr {$xmpb + 0.3}] [expr {$y_pmos - 0.6}]
    rect metal3 [expr {$xmpb - 0.36}] [expr {$y_switch + 5.24}] [expr {$xmpb + 0.36}] [expr {$y_pmos - 0.54}]
    tail_stack 1 3 [expr {$xmpb - 0.3}] [expr {$y_switch + 5.3}] [expr {$xmpb + 0.3}] [expr {$y_switch + 5.6}]
    tail_ring_tie_h [expr {$y_pmos + 3.33}] [expr {$xmpb - 1.6}] [expr {$xmpv + 5.5}]
    foreach x [list $xmpb $xmpd $xmpv] {
        rect metal1 [expr {$x - 0.3}] [expr {$y_pmos + 3.3}] [expr {$x + 0.3}] [expr {$y_pmos + 4.3}]
        tail_stack 1 2 [expr {$x - 0.2}] [expr {$y_pmos + 3.7}] [expr {$x + 0.2}] [expr {$y_pmos + 4.2}]
    }

    # Wire the follower MPF: vref source and well, vss drain, vrf gate
    set k 0
    foreach xc [tail_columns $xmpf 16 2] {
        if {$k % 2 == 0} {
            tail_tap $xc [expr {$y_pmos + 0.7}] [expr {$y_pmos + 1.8}]
        } else {
            tail_tap $xc [expr {$y_pmos - 1.8}] [expr {$y_pmos - 0.7}]
        }
        incr k
    }
    rect metal2 3.4 [expr {$y_pmos + 0.5}] 61.0 [expr {$y_pmos + 2.0}]
    rect metal2 [expr {$xmpf - 16.3}] [expr {$y_pmos - 2.0}] [expr {$xmpf + 16.3}] [expr {$y_pmos - 0.5}]
    tail_stack 2 3 28.3 [expr {$y_pmos - 1.9}] 30.1 [expr {$y_pmos - 0.6}]
    tail_stack 2 3 60.1 [expr {$y_pmos + 0.6}] 60.9 [expr {$y_pmos + 1.9}]
    foreach side {-1 1} {
        set x [expr {$xmpf + $side * [lindex $mpf 2]}]
        tail_ring_tie $x [expr {$y_pmos - 3.0}] [expr {$y_pmos + 3.0}]
        tail_tap $x [expr {$y_pmos + 0.7}] [expr {$y_pmos + 1.8}]
    }
    set xf1 [expr {$xmpf - 7.5 * 2.29 - 0.98}]
    set xf2 [expr {$xmpf + 7.5 * 2.29 + 0.98}]
    rect metal1 $xf1 [expr {$y_pmos + 2.705}] $xf2 [expr {$y_pmos + 2.935}]
    rect metal1 $xf1 [expr {$y_pmos - 2.935}] $xf2 [expr {$y_pmos - 2.705}]
    rect metal2 26.0 [expr {$switch_top + 1.9}] 26.8 [expr {$y_pmos - 2.72}]
    rect metal1 25.9 [expr {$y_pmos - 3.21}] 26.9 [expr {$y_pmos - 2.705}]
    tail_stack 1 2 26.1 [expr {$y_pmos - 3.1}] 26.7 [expr {$y_pmos - 2.8}]
    rect metal3 3.4 [expr {$y_pmos + 0.5}] 5.0 $height
    tail_stack 2 3 3.5 [expr {$y_pmos + 0.6}] 4.9 [expr {$y_pmos + 1.9}]
    pin vref metal3 3.4 $pad_lo 5.0 $height 7

    puts "tail: bottom band $y_bottom, array $y_array..$top, switch row $y_switch, pmos row $y_pmos, height $height"
    save ilirez_tail
}

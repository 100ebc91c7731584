# Ilirez settle layout

# Side pin of a single-finger device centred at x, y: the source or drain
# column at x + side * column is carried out past the guard ring on met1 and
# dropped to met2. Returns the x of the via. A pin on the body net (ring)
# also ties the ring there.
proc settle_pin {x y column side {ring 0}} {
    set inner [expr {$x + $side * ($column - 0.115)}]
    set outer [expr {$x + $side * ($column + 1.03)}]
    set via [expr {$x + $side * ($column + 0.9)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.21}] [expr {max($inner, $outer)}] [expr {$y + 0.21}]
    rect via1 [expr {$via - 0.13}] [expr {$y - 0.13}] [expr {$via + 0.13}] [expr {$y + 0.13}]
    if {$ring} {
        set xr [expr {$x + $side * ($column + 0.57)}]
        rect metal1 [expr {$xr - 0.2}] [expr {$y - 0.3}] [expr {$xr + 0.2}] [expr {$y + 0.3}]
        rect mcon [expr {$xr - 0.085}] [expr {$y - 0.2}] [expr {$xr + 0.085}] [expr {$y + 0.2}]
    }
    return $via
}

# Gate pin of a single-finger device of width w centred at x, y: the gate
# contact on side (1 top, -1 bottom) is carried on met1 to y_pin and dropped
# to met2 there. The contact at the other end grows to the minimum met1 area.
# The contact sits offset past the channel (0.16 um for NMOS, 0.205 um for PMOS).
proc settle_gate {x y w offset y_pin side} {
    set bar [expr {$y + $side * ($w / 2.0 + $offset)}]
    rect metal1 [expr {$x - 0.145}] [expr {min($bar, $y_pin - 0.2)}] \
        [expr {$x + 0.145}] [expr {max($bar, $y_pin + 0.2)}]
    rect via1 [expr {$x - 0.13}] [expr {$y_pin - 0.13}] [expr {$x + 0.13}] [expr {$y_pin + 0.13}]
    set inner [expr {$y - $side * ($w / 2.0 + $offset)}]
    set outer [expr {$y - $side * ($w / 2.0 + $offset + 0.44)}]
    rect metal1 [expr {$x - 0.145}] [expr {min($inner, $outer)}] [expr {$x + 0.145}] [expr {max($inner, $outer)}]
}

# Met2 wire from y1 to y2 at x, ending on a met3 track at y2 when track is set
proc settle_drop {x y1 y2 {track 0}} {
    rect metal2 [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
    if {$track} {
        tail_stack 2 3 [expr {$x - 0.14}] [expr {$y2 - 0.14}] [expr {$x + 0.14}] [expr {$y2 + 0.14}]
    }
}

# Start-up settle detector
proc draw_settle {} {
    start_cell ilirez_settle

    # Generate the devices
    device ilirez_settle_n042 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1}
    device ilirez_settle_n05 sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1}
    device ilirez_settle_n1 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1}
    device ilirez_settle_p1 sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1}
    device ilirez_settle_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1}
    device ilirez_settle_p16 sky130_fd_pr__pfet_01v8 {w 0.42 l 16 nf 1}
    device ilirez_settle_c2 sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 1}
    device ilirez_settle_c4 sky130_fd_pr__nfet_01v8 {w 4 l 4 nf 1}
    device ilirez_settle_c5 sky130_fd_pr__nfet_01v8 {w 5.25 l 5.25 nf 1}
    device ilirez_settle_mim sky130_fd_pr__cap_mim_m3_1 {w 3 l 3}
    device ilirez_settle_res sky130_fd_pr__res_high_po_0p35 {l 50 nx 89}
    load ilirez_settle

    set left -39.5
    set right 39.5
    set y_nmos 8.91
    set y_gate_n 12.77
    set y_gate_p 21.4
    set y_pmos 23.68
    set vdd_lo 26.4
    set vdd_hi 27.4
    set res [tail_frame ilirez_settle_res]
    set y_block [expr {28.4 + [lindex $res 3]}]
    set block_top [expr {$y_block + [lindex $res 3]}]
    set block_bottom [expr {$y_block - [lindex $res 3]}]
    set y_det [expr {$block_top + 4.0}]
    set y_mim [expr {$block_top + 5.5}]
    set height [expr {$block_top + 10.5}]
    set net_order {en enb enbd det dsl osc byp bypb}
    set k 0
    foreach net $net_order {
        set track($net) [expr {13.85 + $k * 0.9}]
        set span($net) {}
        incr k
    }

    # Draw the rails and the side trunks: vss up both sides, vdd down from the top
    pin vss metal2 $left 2.5 $right 4.5 7
    pin vdd metal2 $left [expr {$height - 2.0}] $right $height 6
    rect metal3 -37.3 $vdd_lo 37.3 $vdd_hi
    set vss_lo [expr {$y_det + 2.1}]
    set vss_hi [expr {$y_det + 2.6}]
    rect metal2 $left $vss_lo $right $vss_hi
    foreach side {-1 1} {
        set x [expr {$side * 38.8}]
        rect metal3 [expr {$x - 0.5}] 2.5 [expr {$x + 0.5}] $vss_hi
        tail_stack 2 3 [expr {$x - 0.4}] 2.7 [expr {$x + 0.4}] 4.3
        tail_stack 2 3 [expr {$x - 0.4}] [expr {$vss_lo + 0.06}] [expr {$x + 0.4}] [expr {$vss_hi - 0.06}]
        set x [expr {$side * 36.9}]
        rect metal3 [expr {$x - 0.4}] $vdd_lo [expr {$x + 0.4}] [expr {$height - 0.2}]
        tail_stack 2 3 [expr {$x - 0.3}] [expr {$height - 1.8}] [expr {$x + 0.3}] [expr {$height - 0.4}]
    }

    # Place and wire the NMOS row; vss pins drop to the rail and tie the rings
    set nmos {
        xmen  n05 0.5  -33.0 vss en   enb
        xmcel c4  4    -27.5 vss enbd vss
        xmdh  n1  1    -21.0 vss enbd det
        xmsh  n1  1    -16.5 vss enbd dsl
        xmcdl c5  5.25 -9.5  vss dsl  vss
        xmi1n n05 0.5  -2.0  vss det  osc
        xmct  c2  2    3.0   vss det  vss
        xmn1n n05 0.5  8.5   vss det  byp
        xmn2n n05 0.5  12.5  vss dsl  byp
        xmi2n n05 0.5  16.5  vss byp  bypb
    }
    foreach {name cell w x net_left net_gate net_right} $nmos {
        place ilirez_settle_$cell $name $x $y_nmos
        set l [expr {[string match c* $cell] ? $w : 0.15}]
        set column [expr {$l / 2 + 0.145}]
        foreach side {-1 1} net [list $net_left $net_right] {
            set via [settle_pin $x $y_nmos $column $side [expr {$net eq "vss"}]]
            if {$net eq "vss"} {
                settle_drop $via $y_nmos 4.3
            } else {
                settle_drop $via $y_nmos $track($net) 1
                lappend span($net) $via
            }
        }
        settle_gate $x $y_nmos $w 0.16 $y_gate_n 1
        settle_drop $x $y_gate_n $track($net_gate) 1
        lappend span($net_gate) $x
    }

    # Place and wire the PMOS row; vdd pins rise to the vdd line and tie the wells
    set pmos {
        xmep  p1  1    0.15 -30.0  vdd en   enb
        xmi1p p1  1    0.15 -25.0  vdd det  osc
        xmn1p p2  2    0.15 -7.5   vdd det  nor1
        xmn2p p2  2    0.15 -5.92  nor1 dsl byp
        xmi2p p16 0.42 16   5.5    vdd byp  bypb
    }
    foreach {name cell w l x net_left net_gate net_right} $pmos {
        place ilirez_settle_$cell $name $x $y_pmos
        set column [expr {$l / 2 + 0.145}]
        foreach side {-1 1} net [list $net_left $net_right] {
            if {$net eq "nor1"} continue
            set via [settle_pin $x $y_pmos $column $side [expr {$net eq "vdd"}]]
            if {$net eq "vdd"} {
                settle_drop $via $y_pmos [expr {$vdd_lo + 0.5}] 1
            } else {
                settle_drop $via $y_pmos $track($net) 1
                lappend span($net) $via
            }
        }
        settle_gate $x $y_pmos $w 0.205 $y_gate_p -1
        settle_drop $x $y_gate_p $track($net_gate) 1
        lappend span($net_gate) $x
    }

    # Join MN1P to MN2P (nor1) across their shared ring line
    rect metal1 -7.395 [expr {$y_pmos - 0.5}] -6.025 [expr {$y_pmos + 0.5}]

    # Chain the resistor segments: REL, RBA, RPR (in two halves around RPU),
    # RPU, RBB and RDL. Segment i of the block lies at x = (i - 44) * 0.83.
    set top_lo [expr {$block_top - 2.7}]
    set top_hi [expr {$block_top - 0.595}]
    set bottom_lo [expr {$block_bottom + 0.595}]
    set bottom_hi [expr {$block_bottom + 2.7}]
    foreach {first count start} {0 20 bottom 20 10 top 30 12 top 42 5 top 47 12 top 59 10 top 69 20 bottom} {
        set end $start
        for {set i $first} {$i < $first + $count - 1} {incr i} {
            set end [expr {$end eq "top" ? "bottom" : "top"}]
            set xa [expr {($i - 44) * 0.83 - 0.125}]
            set xb [expr {$xa + 1.08}]
            if {$end eq "top"} {
                rect metal1 $xa $top_lo $xb $top_hi
            } else {
                rect metal1 $xa $bottom_lo $xb $bottom_hi
            }
        }
    }
    place ilirez_settle_res xres 0 $y_block
    rect metal1 [expr {(29 - 44) * 0.83 - 0.125}] $top_lo [expr {(30 - 44) * 0.83 + 0.125}] $top_hi
    rect metal2 [expr {(41 - 44) * 0.83 - 0.19}] [expr {$top_lo + 0.04}] \
        [expr {(47 - 44) * 0.83 + 0.19}] [expr {$top_lo + 0.66}]
    foreach i {41 47} {
        tail_tap [expr {($i - 44) * 0.83}] [expr {$top_lo + 0.1}] [expr {$top_lo + 0.6}]
    }

    # Tie the block ring to the side vss trunks
    foreach side {-1 1} {
        set x [expr {$side * [lindex $res 2]}]
        tail_ring_tie $x [expr {$block_bottom + 1.0}] [expr {$block_top - 1.0}]
        foreach y [list [expr {$y_block - 15}] $y_block [expr {$y_block + 15}]] {
            rect metal1 [expr {min($x, $side * 38.8)}] [expr {$y - 0.3}] [expr {max($x, $side * 38.8)}] [expr {$y + 0.3}]
            tail_stack 1 3 [expr {$side * 38.8 - 0.3}] [expr {$y - 0.2}] [expr {$side * 38.8 + 0.3}] [expr {$y + 0.2}]
        }
    }

    # Drop the logic ends of REL, RDL and RPU to their tracks
    foreach {i net} {0 enb 19 enbd 69 dsl 88 osc} {
        set x [expr {($i - 44) * 0.83}]
        tail_tap $x [expr {$bottom_lo + 0.3}] [expr {$bottom_hi - 0.3}]
        settle_drop $x [expr {$bottom_lo + 0.3}] $track($net) 1
        lappend span($net) $x
    }
    set x_det 4.15
    set x_rpu [expr {(46 - 44) * 0.83}]
    tail_tap $x_rpu [expr {$bottom_lo + 0.3}] [expr {$bottom_lo + 0.9}]
    rect metal2 [expr {$x_rpu - 0.19}] [expr {$bottom_lo + 0.24}] [expr {$x_det + 0.4}] [expr {$bottom_lo + 0.96}]
    tail_stack 2 3 [expr {$x_det - 0.3}] [expr {$bottom_lo + 0.3}] [expr {$x_det + 0.3}] [expr {$bottom_lo + 0.9}]
    settle_drop $x_det [expr {$bottom_lo + 0.3}] $track(det) 1
    lappend span(det) $x_det

    # Bring en, byp and bypb in at the bottom edge; each hops over the vss rail on met3
    foreach {net x index} {en -35.3 3 byp 22.0 4 bypb 25.0 5} {
        pin $net metal2 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.0 $index
        tail_stack 2 3 [expr {$x - 0.4}] 0.3 [expr {$x + 0.4}] 1.7
        rect metal3 [expr {$x - 0.46}] 0.24 [expr {$x + 0.46}] 5.66
        tail_stack 2 3 [expr {$x - 0.4}] 5.0 [expr {$x + 0.4}] 5.6
        settle_drop $x 5.3 $track($net) 1
        lappend span($net) $x
    }

    # Lay the tracks between the rows
    foreach net $net_order {
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.3}]
        pin $net metal3 $x1 [expr {$track($net) - 0.25}] $x2 [expr {$track($net) + 0.25}]
    }

    # Place the detector: MDA left, MDB mirrored right, the replica MDR between
    place ilirez_settle_n042 xmda -16.0 $y_det
    place ilirez_settle_n042 xmdb 16.0 $y_det h
    place ilirez_settle_n042 xmdr 0.0 $y_det
    set y_gate_d [expr {$y_det + 1.445}]
    set vb_lo [expr {$block_top + 1.0}]
    set vb_hi [expr {$block_top + 1.5}]
    set det_lo [expr {$block_top + 2.0}]
    set det_hi [expr {$block_top + 2.5}]
    foreach side {-1 1} {
        set x [expr {$side * 16.0}]
        set via [settle_pin $x $y_det 0.22 $side]
        settle_drop $via $y_det $det_lo
        set via [settle_pin $x $y_det 0.22 [expr {-$side}] 1]
        settle_drop $via $y_det $vss_lo
        settle_gate $x $y_det 0.42 0.16 $y_gate_d 1
    }
    rect metal2 -17.31 $det_lo 17.31 $det_hi
    tail_stack 2 3 [expr {$x_det - 0.3}] [expr {$det_lo + 0.05}] [expr {$x_det + 0.3}] [expr {$det_hi - 0.05}]
    rect metal3 [expr {$x_det - 0.4}] [expr {$bottom_lo + 0.24}] [expr {$x_det + 0.4}] $det_hi
    pin det metal2 -17.31 $det_lo 17.31 $det_hi

    # Bias the detector gates: MDR diode and the vb ends of RBA, RPR and RBB
    set via [settle_pin 0 $y_det 0.22 -1 1]
    settle_drop $via $y_det $vss_lo
    set via [settle_pin 0 $y_det 0.22 1]
    settle_gate 0 $y_det 0.42 0.16 $y_gate_d 1
    rect metal2 -0.19 [expr {$y_gate_d - 0.19}] [expr {$via + 0.19}] [expr {$y_gate_d + 0.19}]
    rect metal2 [expr {$via - 0.19}] [expr {$y_det - 1.0}] [expr {$via + 0.19}] [expr {$y_gate_d + 0.19}]
    tail_stack 2 3 [expr {$via - 0.27}] [expr {$y_det - 0.9}] [expr {$via + 0.27}] [expr {$y_det - 0.4}]
    rect metal3 [expr {$via - 0.33}] $vb_lo [expr {$via + 0.33}] [expr {$y_det - 0.34}]
    tail_stack 2 3 [expr {$via - 0.27}] [expr {$vb_lo + 0.06}] [expr {$via + 0.27}] [expr {$vb_hi - 0.06}]
    pin vb metal2 -12.6 $vb_lo 12.6 $vb_hi
    foreach x [list [expr {(29 - 44) * 0.83 + 0.415}] [expr {(59 - 44) * 0.83}]] {
        tail_tap $x [expr {$top_lo + 1.2}] [expr {$top_hi - 0.3}]
        rect metal2 [expr {$x - 0.19}] [expr {$top_lo + 1.14}] [expr {$x + 0.19}] $vb_hi
    }

    # Raise the vdd ends of RPU and RPR to the top rail on met3
    foreach i {42 58} {
        set x [expr {($i - 44) * 0.83}]
        tail_stack 1 3 [expr {$x - 0.15}] [expr {$top_lo + 1.2}] [expr {$x + 0.15}] [expr {$top_hi - 0.3}]
        rect metal3 [expr {$x - 0.3}] [expr {$top_lo + 1.14}] [expr {$x + 0.3}] [expr {$height - 0.2}]
        tail_stack 2 3 [expr {$x - 0.24}] [expr {$height - 1.8}] [expr {$x + 0.24}] [expr {$height - 0.4}]
    }

    # Place the coupling MIMs, CDP left and CDN mirrored right; gdp and gdn run
    # on met3 from the RBA and RBB ends past the MIM to the detector gates
    place ilirez_settle_mim xcdp -24.5 $y_mim h
    place ilirez_settle_mim xcdn 24.5 $y_mim
    foreach side {-1 1} net {gdp gdn} index {1 2} {
        set x [expr {$side * 19.8}]
        set xh [expr {$side * (44 - 20) * 0.83}]
        tail_stack 1 3 [expr {$xh - 0.15}] [expr {$top_lo + 1.2}] [expr {$xh + 0.15}] [expr {$top_hi - 0.3}]
        rect metal3 [expr {$x - 0.4}] [expr {$top_lo + 1.14}] [expr {$x + 0.4}] [expr {$y_mim + 0.4}]
        rect metal4 [expr {min($side * 22.6, $x)}] [expr {$y_mim - 0.5}] [expr {max($side * 22.6, $x)}] [expr {$y_mim + 0.5}]
        tail_stack 3 4 [expr {$x - 0.3}] [expr {$y_mim - 0.3}] [expr {$x + 0.3}] [expr {$y_mim + 0.3}]
        rect metal2 [expr {min($x, $side * 16.0) - 0.19}] [expr {$y_gate_d - 0.19}] [expr {max($x, $side * 16.0) + 0.19}] [expr {$y_gate_d + 0.19}]
        tail_stack 2 3 [expr {$x - 0.3}] [expr {$y_gate_d - 0.15}] [expr {$x + 0.3}] [expr {$y_gate_d + 0.15}]
        set xp [expr {$side * 26.67}]
        rect metal4 [expr {$xp - 0.24}] [expr {$y_mim - 1.64}] [expr {$xp + 0.24}] $height
        pin [expr {$side < 0 ? "tank_p" : "tank_n"}] metal4 [expr {$xp - 1.75}] [expr {$height - 3.0}] \
            [expr {$xp + 1.75}] $height $index
        pin $net metal3 [expr {$x - 0.4}] [expr {$top_lo + 1.14}] [expr {$x + 0.4}] [expr {$y_mim + 0.4}]
    }

    puts "settle: block $block_bottom..$block_top, detector $y_det, height $height"
    save ilirez_settle
}

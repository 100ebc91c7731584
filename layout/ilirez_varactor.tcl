# Ilirez varactor layout

# Paint on the P side and mirror onto the N side
proc varactor_twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Cut an mcon with the met1 enclosure it needs
proc varactor_mcon {x1 y1 x2 y2} {
    varactor_twin metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
        [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    varactor_twin mcon $x1 $y1 $x2 $y2
}

# Draw a met2 track of the switch area
proc varactor_track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.23}] $x2 [expr {$y + 0.23}]
}

# Varactor arrays are drawn by the kit generator with one shared well
# (dev_sub_dist 0), which packs fingers at 0.86 um and rows at the stripe
# width plus 1.09 um.
# The wider well surround and guard ring keep the well 0.15 um beyond the
# gate contacts (varac.5), which the default geometry misses. The gate
# shield is left off because met1 over the gates adds fixed capacitance.
proc varactor_array {cell width fingers rows} {
    device $cell sky130_fd_pr__cap_var_lvt [list w $width l 0.18 nf $fingers m $rows \
        dev_sub_dist 0 sub_surround 0.32 set_x_to_guard 0.6 set_y_to_guard 0.6 gshield 0]
}

# Array sizes: vb fingers, v3 fingers, rows and the stripe width in um
# (18 x 6 and 5 x 6 stripes of 4 by 0.18 um a side). The rows form two
# sections, 0 to 2 and 3 to 5, each with its own gate net, pair of coupling
# MIMs and bias resistor.
proc varactor_size {} {
    return {18 5 6 4}
}

# The leaf keeps the height that the twelve rows of 2 um stripes had, so
# that the core above it does not move; the rows must fit under it.
proc varactor_height {} {
    lassign [varactor_size] vb_fingers v3_fingers rows width
    set need [expr {17.55 + $width + ($rows - 1) * ($width + 1.09) + 6.05}]
    if {$need > 59.59} {
        error "$rows rows of $width um stripes need a leaf $need um tall, over 59.59 um"
    }
    return 59.59
}

proc draw_varactor {} {
    start_cell ilirez_varactor
    device ilirez_varactor_cc sky130_fd_pr__cap_mim_m3_1 {w 17.5 l 17.5}
    lassign [varactor_size] vb_fingers v3_fingers rows width
    varactor_array ilirez_varactor_vb $width $vb_fingers $rows
    varactor_array ilirez_varactor_v3 $width $v3_fingers $rows
    device ilirez_varactor_rb sky130_fd_pr__res_high_po_0p35 {w 0.35 l 10}
    set gate {topc 1 botc 0}
    device ilirez_varactor_mni sky130_fd_pr__nfet_01v8 [list w 0.5 l 0.15 {*}$gate]
    device ilirez_varactor_mpi sky130_fd_pr__pfet_01v8 [list w 1 l 0.15 {*}$gate]
    device ilirez_varactor_mk sky130_fd_pr__pfet_01v8 [list w 2 l 0.15 {*}$gate]
    device ilirez_varactor_mtp sky130_fd_pr__pfet_01v8 [list w 4 l 0.15 {*}$gate]
    device ilirez_varactor_mtn sky130_fd_pr__nfet_01v8 [list w 2 l 0.15 {*}$gate]
    load ilirez_varactor

    # the arrays keep their lowest row and left edge as they grow: rows add
    # on top, and vb fingers toward the centre line
    set pitch_x 0.86
    set pitch_y [expr {$width + 1.09}]
    # gate contacts lie 0.275 um beyond each end of a stripe, 0.32 um tall
    set reach [expr {$width / 2.0 + 0.275}]
    set yc [expr {17.55 + $width / 2.0 + ($rows - 1) / 2.0 * $pitch_y}]
    set top [varactor_height]
    set vb_x [expr {-20.65 + ($vb_fingers - 1) / 2.0 * $pitch_x}]
    set v3_x -26.89
    set gp_col {-31.2 -30.2}
    set gh_col {-30.9 -30.5}
    set split [expr {$rows / 2}]
    set w3_col {-23.3 -22.5}
    set vb_end [expr {$vb_x + ($vb_fingers - 1) / 2.0 * $pitch_x}]
    set vt_col [list [expr {$vb_end + 1.45}] [expr {$vb_end + 2.25}]]

    # place the coupling MIMs 2 by 2 a side, bottom-plate straps outward
    set mim_x {-60.0 -41.5}
    set mim_y {24.05 43.95}
    foreach side {p n} sign {1 -1} {
        set index 0
        foreach x $mim_x {
            foreach y $mim_y orient {90 270} {
                place ilirez_varactor_cc xcc$side$index [expr {$sign * $x}] $y $orient
                incr index
            }
        }
    }

    # join the bottom plates on met3 and the top plates on met4
    lassign $mim_x xa xb
    lassign $mim_y y2 y1
    varactor_twin metal3 [expr {$xa + 8.9}] [expr {$y2 - 9.68}] [expr {$xb - 8.9}] [expr {$y1 + 9.68}]
    varactor_twin metal3 [expr {$xa - 8.95}] [expr {$y2 + 9.6}] [expr {$xb + 8.95}] [expr {$y1 - 9.6}]
    # (each row of MIMs keeps its top plates to its own section: the lower
    # plates end 9.285 um above their centre and the upper ones start 9.285 um
    # below theirs)
    set cut_lo [expr {$y2 + 9.285}]
    set cut_hi [expr {$y1 - 9.285}]
    varactor_twin metal4 [expr {$xa + 8.5}] [expr {$y2 - 7.825}] [expr {$xb - 8.5}] $cut_lo
    varactor_twin metal4 [expr {$xa + 8.5}] $cut_hi [expr {$xb - 8.5}] [expr {$y1 + 7.825}]

    # put the tank pads over the upper bottom-plate straps
    set pad_y [expr {$top - 3.2}]
    rect metal4 [expr {$xa - 8.89}] [expr {$y1 + 9.18}] [expr {$xb + 8.89}] $top
    rect metal4 [expr {-$xb - 8.89}] [expr {$y1 + 9.18}] [expr {-$xa + 8.89}] $top
    pin tank_p metal4 [expr {$xa - 8.89}] $pad_y [expr {$xb + 8.89}] $top 1
    pin tank_n metal4 [expr {-$xb - 8.89}] $pad_y [expr {-$xa + 8.89}] $top 2

    # place the arrays with their rows aligned
    place ilirez_varactor_vb xvbp $vb_x $yc
    place ilirez_varactor_vb xvbn [expr {-$vb_x}] $yc
    place ilirez_varactor_v3 xv3p $v3_x $yc
    place ilirez_varactor_v3 xv3n [expr {-$v3_x}] $yc

    set row_y {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [expr {$yc + ($row - ($rows - 1) / 2.0) * $pitch_y}]
    }
    set vb_last $vb_end
    set vb_first [expr {$vb_x - ($vb_fingers - 1) / 2.0 * $pitch_x}]
    set v3_first [expr {$v3_x - ($v3_fingers - 1) / 2.0 * $pitch_x}]

    # stack vias on every gate contact pair and run met3 lines to gp
    set first [lindex $row_y 0]
    set last [lindex $row_y end]
    set lines [list [list [expr {$first - $reach}] [expr {$first - $reach - 0.16}] [expr {$first - $reach + 0.16}]]]
    set index 1
    foreach lower [lrange $row_y 0 end-1] upper [lrange $row_y 1 end] {
        set mid [expr {($lower + $upper) / 2.0}]
        if {$index == $split} {
            # the rows either side of the section boundary keep their
            # contacts on met1 islands of their own, and take their gates
            # from the far ends
            set boundary $mid
        } else {
            lappend lines [list $mid [expr {$mid - 0.385}] [expr {$mid + 0.385}]]
        }
        incr index
    }
    lappend lines [list [expr {$last + $reach}] [expr {$last + $reach - 0.16}] [expr {$last + $reach + 0.16}]]
    set fingers {}
    foreach start [list $v3_first $vb_first] count [list $v3_fingers $vb_fingers] {
        for {set finger 0} {$finger < $count} {incr finger} {
            lappend fingers [expr {$start + $finger * $pitch_x}]
        }
    }
    lassign $gp_col gx1 gx2
    foreach line $lines {
        lassign $line y pad1 pad2
        foreach x $fingers {
            varactor_twin metal1 [expr {$x - 0.16}] $pad1 [expr {$x + 0.16}] $pad2
            varactor_twin metal2 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]
            varactor_twin via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            varactor_twin via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        varactor_twin metal3 $gx1 [expr {$y - 0.25}] [expr {$vb_last + 0.25}] [expr {$y + 0.25}]
        varactor_twin via3 [expr {$gx1 + 0.05}] [expr {$y - 0.2}] [expr {$gx2 - 0.05}] [expr {$y + 0.2}]
    }
    foreach x $fingers {
        varactor_twin metal1 [expr {$x - 0.2}] [expr {$boundary - 0.385}] [expr {$x + 0.2}] [expr {$boundary - 0.155}]
        varactor_twin metal1 [expr {$x - 0.2}] [expr {$boundary + 0.155}] [expr {$x + 0.2}] [expr {$boundary + 0.385}]
    }

    # strap every row of well contacts on met1
    lassign $w3_col wx1 wx2
    lassign $vt_col tx1 tx2
    foreach y $row_y {
        set low [expr {$y - 0.15}]
        set high [expr {$y + 0.15}]
        varactor_twin metal1 [expr {$v3_first - 0.545}] $low $wx2 $high
        varactor_twin metal1 [expr {$vb_first - 0.545}] $low $tx2 $high
        varactor_twin via1 [expr {$wx1 + 0.1}] [expr {$low - 0.03}] [expr {$wx2 - 0.1}] [expr {$high + 0.03}]
        varactor_twin via1 [expr {$tx1 + 0.1}] [expr {$low - 0.03}] [expr {$tx2 - 0.1}] [expr {$high + 0.03}]
        varactor_twin metal1 [expr {$wx1 + 0.05}] [expr {$low - 0.1}] [expr {$wx2 - 0.05}] [expr {$high + 0.1}]
        varactor_twin metal1 [expr {$tx1 + 0.05}] [expr {$low - 0.1}] [expr {$tx2 - 0.05}] [expr {$high + 0.1}]
    }

    # collect the wells on met2 (under the gate lines) and drop on met3
    set col_y1 [expr {$first - $reach - 0.215}]
    set col_y2 [expr {$last + $reach + 0.215}]
    foreach col [list $w3_col $vt_col] {
        lassign $col cx1 cx2
        varactor_twin metal2 $cx1 [expr {$col_y1 - 1.4}] $cx2 $col_y2
        varactor_twin metal3 $cx1 [expr {$col_y1 - 1.4}] $cx2 [expr {$col_y1 - 0.4}]
        varactor_twin via2 [expr {$cx1 + 0.1}] [expr {$col_y1 - 1.3}] [expr {$cx2 - 0.1}] [expr {$col_y1 - 0.5}]
    }

    # tie the gate lines to the MIM top plates, a plate for each section
    set lower_y [lindex $lines [expr {$split - 1}] 0]
    set upper_y [lindex $lines $split 0]
    if {$lower_y + 0.3 > $cut_lo || $upper_y - 0.3 < $cut_hi} {
        error "gate lines at $lower_y and $upper_y um do not fall on their sections' plates (ending at $cut_lo and starting at $cut_hi um)"
    }
    varactor_twin metal4 [expr {$xb + 8.5}] [expr {$y2 - 7.825}] $gx2 $cut_lo
    varactor_twin metal4 [expr {$xb + 8.5}] $cut_hi $gx2 [expr {$y1 + 7.825}]
    set y [lindex $lines 0 0]
    pin gp_lo metal3 $gx1 [expr {$y - 0.25}] $gx2 [expr {$y + 0.25}]
    pin gn_lo metal3 [expr {-$gx2}] [expr {$y - 0.25}] [expr {-$gx1}] [expr {$y + 0.25}]
    set y [lindex $lines $split 0]
    lassign $gh_col hx1 hx2
    pin gp_hi metal3 $gx1 [expr {$y - 0.25}] $gx2 [expr {$y + 0.25}]
    pin gn_hi metal3 [expr {-$gx2}] [expr {$y - 0.25}] [expr {-$gx1}] [expr {$y + 0.25}]
    pin w3 metal2 $wx1 $col_y1 $wx2 $col_y2

    # tie the array guard rings to vss
    set ring_y [expr {$yc + ($rows - 1) / 2.0 * $pitch_y + $width / 2.0 + 1.125}]
    foreach x [list $vb_x $v3_x] {
        varactor_mcon [expr {$x - 0.6}] [expr {$ring_y - 0.17}] [expr {$x + 0.6}] $ring_y
        varactor_twin metal1 [expr {$x - 0.3}] [expr {$ring_y - 0.23}] [expr {$x + 0.3}] [expr {$top - 0.1}]
        varactor_twin via1 [expr {$x - 0.3}] [expr {$top - 1.5}] [expr {$x + 0.3}] [expr {$top - 0.1}]
    }

    # draw the supply rails
    pin vss metal2 -70 [expr {$top - 1.6}] 70 $top 7
    pin vdd metal2 -70 [expr {$top - 3.6}] 70 [expr {$top - 2.0}] 6

    # lay the lower section's bias resistors under the arrays, gp end under
    # the gp strap
    set rb_x -25.0
    set rb_y 8.0
    place ilirez_varactor_rb xrbp $rb_x $rb_y 90
    place ilirez_varactor_rb xrbn [expr {-$rb_x}] $rb_y 90
    varactor_twin metal3 $gx1 [expr {$rb_y - 0.25}] $gx2 $col_y1
    varactor_twin metal1 [expr {$rb_x - 7.05}] [expr {$rb_y - 0.2}] [expr {$rb_x - 4.945}] [expr {$rb_y + 0.2}]
    varactor_twin metal1 [expr {$rb_x + 4.945}] [expr {$rb_y - 0.2}] [expr {$rb_x + 7.05}] [expr {$rb_y + 0.2}]
    varactor_twin metal2 $gx1 [expr {$rb_y - 0.25}] $gx2 [expr {$rb_y + 0.5}]
    varactor_twin via1 [expr {$gx1 + 0.1}] [expr {$rb_y - 0.17}] [expr {$gx2 - 0.1}] [expr {$rb_y + 0.17}]
    varactor_twin via2 [expr {$gx1 + 0.1}] [expr {$rb_y - 0.15}] [expr {$gx2 - 0.1}] [expr {$rb_y + 0.4}]
    varactor_mcon [expr {$rb_x - 1.0}] [expr {$rb_y - 0.825}] [expr {$rb_x + 1.0}] [expr {$rb_y - 0.655}]

    # the upper section's resistor lies above, its gp end rising on met2
    # under the gp strap to the upper section's first gate line (met3 would
    # come too near the MIMs, capm.11), and its guard ring joined to the
    # lower one on li
    set rh_y 11.5
    place ilirez_varactor_rb xrbph $rb_x $rh_y 90
    place ilirez_varactor_rb xrbnh [expr {-$rb_x}] $rh_y 90
    varactor_twin metal1 [expr {$rb_x - 7.05}] [expr {$rh_y - 0.2}] [expr {$rb_x - 4.945}] [expr {$rh_y + 0.2}]
    varactor_twin metal1 [expr {$rb_x + 4.945}] [expr {$rh_y - 0.2}] [expr {$rb_x + 7.05}] [expr {$rh_y + 0.2}]
    set hx [expr {($hx1 + $hx2) / 2.0}]
    varactor_twin metal2 $hx1 [expr {$rh_y - 0.25}] $hx2 [expr {$upper_y + 0.25}]
    varactor_twin via1 [expr {$hx - 0.13}] [expr {$rh_y - 0.13}] [expr {$hx + 0.13}] [expr {$rh_y + 0.13}]
    varactor_twin via2 [expr {$hx - 0.14}] [expr {$upper_y - 0.14}] [expr {$hx + 0.14}] [expr {$upper_y + 0.14}]
    varactor_twin locali [expr {$rb_x - 0.3}] [expr {$rb_y + 0.655}] [expr {$rb_x + 0.3}] [expr {$rh_y - 0.655}]

    # draw the bottom met2 tracks
    set track(vref) 2.1
    set track(vtune) 2.8
    set track(w3) 3.5
    set track(b3b) 4.2
    set track(vdd) 4.9
    set track(vss) 5.6
    set track(b3b_gate) 13.2
    set track(b3) 14.0
    set stub [expr {$rb_x + 6.0}]
    varactor_track $track(vref) [expr {$stub - 0.3}] [expr {-$stub + 0.3}]
    set vt_reach [expr {max(-$tx1, 6.3)}]
    varactor_track $track(vtune) [expr {-$vt_reach}] $vt_reach
    varactor_track $track(w3) $wx1 [expr {-$wx1}]
    varactor_track $track(vss) [expr {$rb_x - 1.2}] [expr {-$rb_x + 1.2}]

    # land the well collectors on their tracks
    foreach {col net} [list $w3_col w3 $vt_col vtune] {
        lassign $col cx1 cx2
        varactor_twin metal3 $cx1 [expr {$track($net) - 0.23}] $cx2 [expr {$col_y1 - 0.4}]
        varactor_twin via2 [expr {$cx1 + 0.1}] [expr {$track($net) - 0.2}] [expr {$cx2 - 0.1}] [expr {$track($net) + 0.2}]
    }

    # connect the resistor vref ends and guard rings
    varactor_twin metal1 [expr {$stub - 0.2}] [expr {$track(vref) - 0.25}] [expr {$stub + 0.2}] [expr {$rh_y + 0.2}]
    varactor_twin via1 [expr {$stub - 0.18}] [expr {$track(vref) - 0.18}] [expr {$stub + 0.18}] [expr {$track(vref) + 0.18}]
    varactor_twin metal1 [expr {$rb_x - 0.3}] [expr {$track(vss) - 0.25}] [expr {$rb_x + 0.3}] [expr {$rb_y - 0.6}]
    varactor_twin via1 [expr {$rb_x - 0.25}] [expr {$track(vss) - 0.18}] [expr {$rb_x + 0.25}] [expr {$track(vss) + 0.18}]

    # place the b3 switch and inverter, gates contacted at the top only
    set ys 9.0
    set devices {
        xmni ilirez_varactor_mni -5.0  0.5 n {b3b vss vss b3}
        xmpi ilirez_varactor_mpi -2.3  1   p {b3b vdd vdd b3}
        xmk  ilirez_varactor_mk  -0.19 2   p {w3 vdd vdd b3}
        xmtp ilirez_varactor_mtp 3.19  4   p {vtune w3 vdd b3b_gate}
        xmtn ilirez_varactor_mtn 5.9   2   n {w3 vtune vss b3}
    }
    set span [dict create]
    foreach {inst cell x w type nets} $devices {
        place $cell $inst $x $ys
        lassign $nets drain source ring gate
        set half [expr {$w / 2.0}]
        set gate_y [expr {$ys + $half + ($type eq "p" ? 0.32 : 0.275)}]
        set ring_x [expr {$x - 0.79}]
        rect metal1 [expr {$ring_x - 0.145}] [expr {$track($ring) - 0.25}] [expr {$ring_x + 0.145}] [expr {$ys + 0.4}]
        rect mcon [expr {$ring_x - 0.085}] [expr {$ys - 0.3}] [expr {$ring_x + 0.085}] [expr {$ys + 0.3}]
        foreach {net tx} [list $drain [expr {$x - 0.22}] $source [expr {$x + 0.22}] $ring $ring_x] {
            rect metal1 [expr {$tx - 0.115}] [expr {$track($net) - 0.25}] [expr {$tx + 0.115}] $ys
            rect via1 [expr {$tx - 0.13}] [expr {$track($net) - 0.18}] [expr {$tx + 0.13}] [expr {$track($net) + 0.18}]
            dict lappend span $net $tx
        }
        rect metal1 [expr {$x - 0.145}] [expr {$gate_y - 0.115}] [expr {$x + 0.145}] [expr {$track($gate) + 0.25}]
        rect via1 [expr {$x - 0.13}] [expr {$track($gate) - 0.18}] [expr {$x + 0.13}] [expr {$track($gate) + 0.18}]
        dict lappend span $gate $x
    }

    # link b3b up to the XMTP gate
    set link -3.65
    rect metal1 [expr {$link - 0.15}] [expr {$track(b3b) - 0.25}] [expr {$link + 0.15}] [expr {$track(b3b_gate) + 0.25}]
    foreach net {b3b b3b_gate} {
        rect via1 [expr {$link - 0.13}] [expr {$track($net) - 0.18}] [expr {$link + 0.13}] [expr {$track($net) + 0.18}]
        dict lappend span $net $link
    }

    # run the supply risers up the channel
    foreach {net rx rail} [list vdd 1.2 [expr {$top - 2.8}] vss 1.8 [expr {$top - 0.8}]] {
        rect metal1 [expr {$rx - 0.2}] [expr {$track($net) - 0.25}] [expr {$rx + 0.2}] [expr {$rail + 0.3}]
        rect via1 [expr {$rx - 0.15}] [expr {$track($net) - 0.18}] [expr {$rx + 0.15}] [expr {$track($net) + 0.18}]
        rect via1 [expr {$rx - 0.15}] [expr {$rail - 0.3}] [expr {$rx + 0.15}] [expr {$rail + 0.3}]
        dict lappend span $net $rx
    }

    # put the pads on the bottom edge with met1 risers
    set pads [list vtune -2.5 3 vref 1.8 4 b3 -8.5 5]
    dict lappend span b3 -8.5
    foreach {net px index} $pads {
        rect metal1 [expr {$px - 0.2}] 0.8 [expr {$px + 0.2}] [expr {$track($net) + 0.25}]
        rect via1 [expr {$px - 0.15}] 0.9 [expr {$px + 0.15}] 1.3
        rect via1 [expr {$px - 0.15}] [expr {$track($net) - 0.18}] [expr {$px + 0.15}] [expr {$track($net) + 0.18}]
        pin $net metal2 [expr {$px - 0.75}] 0 [expr {$px + 0.75}] 1.5 $index
    }

    # join the switch terminals on their tracks
    foreach net {b3b vdd b3b_gate b3} {
        set xs [lsort -real [dict get $span $net]]
        varactor_track $track($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
    pin b3b metal2 [expr {$link - 0.3}] [expr {$track(b3b_gate) - 0.23}] [expr {$link + 0.3}] [expr {$track(b3b_gate) + 0.23}]
    save ilirez_varactor
}

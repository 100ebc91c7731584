# Ilirez core layout

# Find the leaf files here, because the script changes directory below
set layout_dir [file dirname [file normalize [info script]]]

set out build/layout
file mkdir $out
cd $out
snap internal
drc off

# Coordinates are in um. A device is drawn by the kit's generator in a cell of
# its own, centred on that cell's origin.
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc at {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# paint a rectangle of one half of a mirrored cell, x = side * u
proc half_rect {side layer u1 y1 u2 y2} {
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# label a net on a rectangle; a port of the edited cell when index is given
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc start_cell {name} {
    cellname create $name
    load $name
    box 0 0 0 0
}

proc device {cell type params} {
    set parent [cellname list self]
    start_cell $cell
    set all [dict merge [sky130::${type}_defaults] $params]
    sky130::${type}_draw $all
    select top cell
    set bbox [box values]
    save $cell
    load $parent
    return [lmap value $bbox {expr {$value / 200.0}}]
}

# place a cell with its origin at x y; orient is one of Magic's (0, h, v, 180)
proc place {cell inst x y {orient 0}} {
    at $x $y $x $y
    getcell $cell $orient child 0 0
    identify $inst
}

# Tail helpers that the settle detector and the core also use

# Ring box of a generated device, in um. The generator centres the device
# on its origin; the implants reach 0.265 um past this box.
proc tail_frame {cell} {
    select clear
    set parent [cellname list self]
    load $cell
    set frame [lmap value [property FIXED_BBOX] {expr {$value / 200.0}}]
    load $parent
    return $frame
}

# Stack vias from metal low to metal high over one area. Each metal reaches
# 0.06 um past the cuts, which meets every enclosure rule up to via3.
proc tail_stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Via from a source or drain column (met1) to a strap (met2) at y1..y2.
# The met1 stays as narrow as the via, because columns of a single short
# finger are only 0.44 um apart.
proc tail_tap {x y1 y2} {
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    rect metal1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
}

# Tie a vertical ring line at x to met1 (mcon along y1..y2)
proc tail_ring_tie {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.1}] [expr {$x + 0.115}] [expr {$y2 + 0.1}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Read the leaf drawing procedures
source [file join $layout_dir ilirez_mimload.tcl]
source [file join $layout_dir ilirez_pair.tcl]
source [file join $layout_dir ilirez_buffer.tcl]
source [file join $layout_dir ilirez_varactor.tcl]
source [file join $layout_dir ilirez_bank.tcl]
source [file join $layout_dir ilirez_tail.tcl]
source [file join $layout_dir ilirez_settle.tcl]

# Core assembly

# Met2 jumper at x from a met3 track (y1..y2) to a leaf pad at y_pad, with a
# via2 field on the track
proc core_jumper {x y1 y2 y_pad} {
    rect metal2 [expr {$x - 0.4}] [expr {min($y1, $y_pad)}] [expr {$x + 0.4}] [expr {max($y2, $y_pad)}]
    tail_stack 2 3 [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
}

# Tank feed of one half at u1..u2: a met5 resistor body from y1 up to the
# plate at y2, joined by plain met5 down to y_end. The kit's generator puts a
# met5 end cap 0.285 um deep beyond each end of the body.
proc core_feed {side cell inst u1 u2 y1 y2 y_end} {
    place $cell $inst [expr {$side * ($u1 + $u2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    half_rect $side metal5 $u1 $y_end $u2 [expr {$y1 + 0.285}]
}

proc draw_core {} {
    start_cell ilirez_core

    # stack the rows from the bottom edge up (instance, cell, bottom, height).
    # Magic's full-rule DRC puts a false licon.16 marker on every varactor
    # stripe's gate (one a stripe, 276 now); at some heights of the varactor
    # row it has added more, so check that the count equals the stripe count
    # whenever the varactor moves.
    set var_h [varactor_height]
    set rows [list \
        xtail    ilirez_tail      9.9  130.42 \
        xsettle  ilirez_settle  147.4   94.19 \
        xbank    ilirez_bank    247.9  162.3 \
        xvar     ilirez_varactor 416.4  $var_h \
        xpair    ilirez_pair    [expr {416.4 + $var_h + 6.5}]   27.3]
    foreach {inst cell y height} $rows {
        set base($inst) $y
        set top($inst) [expr {$y + $height}]
    }

    # put the buffer over the pair with the btail track between them, and
    # the attach plates just above the buffer
    set base(xbuf) [expr {$top(xpair) + 4.6}]
    set top(xbuf) [expr {$base(xbuf) + 17.1}]
    set plate_lo [expr {$top(xbuf) + 2.5}]
    set plate_hi [expr {$plate_lo + 6.0}]
    set load_half [expr {[mimload_side] / 2.0}]
    set load_y [expr {$plate_hi + $load_half + 2.0}]

    # keep the edge columns in order outward: signal risers, vdd trunk, vss trunk
    set edge 102.0
    set vdd_x {80.0 90.0}
    set vss_x {92.0 102.0}

    # set the feed lanes as distances from the centre line
    set lane(buf) {0.8 2.8}
    set lane(pair) {4.4 14.4}
    set lane(bank) {16.0 26.0}
    set lane(settle) {27.6 29.6}
    set lane(var) {38.0 48.0}

    # start each resistor body 0.5 um above its pad
    foreach feed {pair var bank buf} inst {xpair xvar xbank xbuf} {
        set body($feed) [expr {$top($inst) + 0.5}]
        set length($feed) [format %.3f [expr {$plate_lo - $body($feed)}]]
    }
    set strap_x {-3.9 2.4}
    set strap_lo [expr {$top(xtail) + 0.5}]
    set strap_hi [expr {$base(xpair) - 0.5}]
    set strap_l [format %.3f [expr {$strap_hi - $strap_lo}]]

    # generate the feed and strap resistors
    foreach {feed w} {pair 10 var 10 bank 10 buf 2} {
        device ilirez_core_r$feed sky130_fd_pr__res_generic_m5 [list w $w l $length($feed)]
    }
    device ilirez_core_rtail sky130_fd_pr__res_generic_m4 [list w 6.3 l $strap_l]
    load ilirez_core

    # place the leaves
    place ilirez_mimload xload 0 $load_y
    foreach {inst cell y height} $rows {
        place $cell $inst 0 $y
    }
    place ilirez_buffer xbuf 0 $base(xbuf)

    # join the MIM load strips to the attach plates. The tank_p drop keeps
    # the met5 spacing of 1.6 um from the end of the tank_n strip. The plates
    # reach in to the buffer lanes on either side of the centre line.
    set load_edge [expr {[mimload_side] + 2.5}]
    rect metal5 [expr {-$load_edge}] $plate_hi -4.4 [expr {$load_y + $load_half - 2.0}]
    rect metal5 4.4 $plate_hi $load_edge [expr {$load_y - $load_half + 2.0}]
    pin tank_p metal5 -48.0 $plate_lo [expr {-[lindex $lane(buf) 0]}] $plate_hi 10
    pin tank_n metal5 [lindex $lane(buf) 0] $plate_lo 48.0 $plate_hi 11

    # draw the feeds of both halves
    foreach side {-1 1} suffix {p n} {
        # run the buffer, pair, varactor and bank feeds straight down onto their pads
        foreach {feed inst via pad_h} {
            buf  xbuf  {1.0 2.68} 3.5
            pair xpair {4.52 14.0} 5.4
            var  xvar  {38.12 47.88} 3.2
            bank xbank {16.12 24.4} 3.2
        } {
            set pad_lo [expr {$top($inst) - $pad_h}]
            set name rwire_[expr {$feed eq "buf" ? "o" : [string index $feed 0]}]$suffix
            core_feed $side ilirez_core_r$feed $name {*}$lane($feed) \
                $body($feed) $plate_lo [expr {$pad_lo - 0.12}]
            lassign $via u1 u2
            half_rect $side metal5 [expr {$u1 - 0.12}] [expr {$pad_lo - 0.12}] [expr {$u2 + 0.12}] [expr {$top($inst) + 0.12}]
            half_rect $side via4 $u1 $pad_lo $u2 $top($inst)
        }

        # run the settle feed past the bank in plain met5 and jog inward onto its pad
        lassign $lane(settle) u1 u2
        set pad_lo [expr {$top(xsettle) - 3.0}]
        half_rect $side metal5 $u1 [expr {$pad_lo - 0.12}] $u2 $plate_lo
        half_rect $side metal5 24.6 [expr {$pad_lo - 0.12}] $u2 [expr {$top(xsettle) + 0.12}]
        half_rect $side via4 24.92 $pad_lo 28.42 $top(xsettle)
    }

    # draw the tail strap on met4 from the pair's tail pad to the tail's
    lassign $strap_x sx1 sx2
    place ilirez_core_rtail rwire_tail [expr {($sx1 + $sx2) / 2.0}] [expr {($strap_lo + $strap_hi) / 2.0}]
    rect metal4 $sx1 [expr {$top(xtail) - 3.0}] $sx2 [expr {$strap_lo + 0.285}]
    rect metal4 $sx1 [expr {$strap_hi - 0.285}] $sx2 [expr {$base(xpair) + 3.2}]

    # run vref on met4 beside the strap, from the tail's pad to the gap under the varactor
    set vref_y [expr {$top(xbank) + 0.7}]
    tail_stack 3 4 3.5 [expr {$top(xtail) - 1.8}] 4.5 [expr {$top(xtail) - 0.2}]
    rect metal4 3.4 [expr {$top(xtail) - 2.0}] 4.6 [expr {$vref_y + 1.0}]
    rect metal3 1.4 $vref_y 4.66 [expr {$vref_y + 1.0}]
    tail_stack 3 4 3.5 [expr {$vref_y + 0.1}] 4.5 [expr {$vref_y + 0.9}]
    core_jumper 1.8 $vref_y [expr {$vref_y + 1.0}] [expr {$base(xvar) + 0.5}]

    # route b3 and vtune under the varactor, vtune above so that it clears the b3 riser
    set b3_y [expr {$top(xbank) + 0.7}]
    set vtune_y [expr {$top(xbank) + 2.1}]
    lassign {-73.0 -72.0} riser1 riser2
    rect metal3 $riser1 $b3_y -8.1 [expr {$b3_y + 0.6}]
    core_jumper -8.5 $b3_y [expr {$b3_y + 0.6}] [expr {$base(xvar) + 0.5}]
    rect metal3 -$edge $vtune_y -2.1 [expr {$vtune_y + 0.6}]
    core_jumper -2.5 $vtune_y [expr {$vtune_y + 0.6}] [expr {$base(xvar) + 0.5}]
    pin vtune metal3 -$edge $vtune_y [expr {2.0 - $edge}] [expr {$vtune_y + 0.6}] 9

    # bring the bank bits in from the left edge, b3 on top so that its riser goes straight up
    foreach bit {0 1 2 3} px {-36.4 -34.4 -32.4 -30.4} index {8 7 6 5} {
        set y [expr {$top(xsettle) + 0.6 + 1.2 * $bit}]
        rect metal3 -$edge $y [expr {$px + 0.4}] [expr {$y + 0.6}]
        core_jumper $px $y [expr {$y + 0.6}] [expr {$base(xbank) + 0.5}]
        pin b$bit metal3 -$edge $y [expr {2.0 - $edge}] [expr {$y + 0.6}] $index
    }
    rect metal3 $riser1 [expr {$top(xsettle) + 4.2}] $riser2 [expr {$b3_y + 0.6}]

    # join byp and bypb from the tail's top pads to the settle's bottom pads.
    # bypb takes the lower track because its riser lies under the drop of byp.
    set y [expr {$top(xtail) + 0.58}]
    rect metal3 21.9 $y 25.4 [expr {$y + 0.8}]
    core_jumper 22.3 $y [expr {$y + 0.8}] [expr {$top(xtail) - 0.5}]
    core_jumper 25.0 $y [expr {$y + 0.8}] [expr {$base(xsettle) + 0.5}]
    set y [expr {$top(xtail) + 2.18}]
    rect metal3 16.9 $y 22.4 [expr {$y + 0.8}]
    core_jumper 17.3 $y [expr {$y + 0.8}] [expr {$top(xtail) - 0.5}]
    core_jumper 22.0 $y [expr {$y + 0.8}] [expr {$base(xsettle) + 0.5}]

    # carry btail from the tail's top pad across the centre and up the right
    # edge on met4, where no control line runs, then back along a met3 track
    # under the buffer to the buffer's own strap. The track runs on to the
    # mirror of the riser so that it crosses the feeds of both halves alike.
    lassign {70.5 78.5} riser1 riser2
    set low [expr {$top(xtail) + 0.58}]
    set high [expr {$top(xpair) + 0.2}]
    rect metal2 -11.1 [expr {$top(xtail) - 0.5}] -9.1 [expr {$low + 4.0}]
    tail_stack 2 3 -11.0 [expr {$low + 0.1}] -9.2 [expr {$low + 3.9}]
    rect metal3 -11.1 $low 9.0 [expr {$low + 4.0}]
    rect via3 5.2 [expr {$low + 0.1}] 8.9 [expr {$low + 3.9}]
    rect metal4 5.1 $low $riser2 [expr {$low + 4.0}]
    rect metal4 $riser1 $low $riser2 [expr {$high + 4.0}]
    rect via3 [expr {$riser1 + 0.1}] [expr {$high + 0.1}] [expr {$riser2 - 0.1}] [expr {$high + 3.9}]
    rect metal3 [expr {-$riser2}] $high $riser2 [expr {$high + 4.0}]
    rect metal3 -0.85 $high 0.85 [expr {$base(xbuf) + 1.0}]

    # bring en in at the left edge and up to the settle
    lassign {-78.0 -77.0} riser1 riser2
    set low [expr {$base(xtail) - 8.0}]
    set high [expr {$top(xtail) + 5.18}]
    rect metal3 -$edge $low -6.6 [expr {$low + 0.8}]
    core_jumper -7.0 $low [expr {$low + 0.8}] [expr {$base(xtail) + 0.5}]
    rect metal3 $riser1 $low $riser2 [expr {$high + 0.8}]
    rect metal3 $riser1 $high -34.9 [expr {$high + 0.8}]
    core_jumper -35.3 $high [expr {$high + 0.8}] [expr {$base(xsettle) + 0.5}]
    pin en metal3 -$edge $low [expr {2.0 - $edge}] [expr {$low + 0.8}] 4

    # take ibias out to the right edge
    set y [expr {$base(xtail) - 6.4}]
    rect metal3 6.6 $y $edge [expr {$y + 0.8}]
    core_jumper 7.5 $y [expr {$y + 0.8}] [expr {$base(xtail) + 0.5}]
    pin ibias metal3 [expr {$edge - 2.0}] $y $edge [expr {$y + 0.8}] 3

    # take the outputs sideways from the buffer's pads on met2, under its vss rail
    set y [expr {$base(xbuf) + 0.3}]
    rect metal2 -$edge $y -10.5 [expr {$y + 1.0}]
    pin out_n metal2 -$edge $y [expr {2.0 - $edge}] [expr {$y + 1.0}] 13
    rect metal2 10.5 $y $edge [expr {$y + 1.0}]
    pin out_p metal2 [expr {$edge - 2.0}] $y $edge [expr {$y + 1.0}] 12

    # run the supply trunks on met4 along both edges, vdd widening to the
    # edge from the pair up to the buffer's vdd rail
    set vss_top [expr {$base(xpair) + 1.7}]
    foreach side {-1 1} {
        half_rect $side metal4 [lindex $vdd_x 0] 0 [lindex $vdd_x 1] $top(xpair)
        half_rect $side metal4 [lindex $vss_x 0] 0 [lindex $vss_x 1] $vss_top
        half_rect $side metal4 [lindex $vdd_x 0] [expr {$vss_top + 0.6}] $edge $top(xbuf)
    }
    pin vdd metal4 -$edge [expr {$top(xpair) - 12.0}] [expr {-$edge + 10.0}] [expr {$top(xpair) - 2.0}] 1
    pin vss metal4 -$edge [expr {$base(xtail) + 55.0}] [expr {-$edge + 10.0}] [expr {$base(xtail) + 65.0}] 2

    # extend every leaf rail to its trunks and drop vias there
    set var_rails [list vdd [list [expr {$var_h - 3.6}] [expr {$var_h - 2.0}]] 70.0 \
        xvar vss [list [expr {$var_h - 1.6}] $var_h] 70.0]
    set rails [list \
        xtail   vss {2.5 4.5} 68.4      xtail   vdd {125.92 127.92} 68.4 \
        xsettle vss {2.5 4.5} 39.5      xsettle vdd {92.19 94.19} 39.5 \
        xbank   vdd {158.7 160.3} 38.0  xbank   vss {160.7 162.3} 38.0 \
        xvar    {*}$var_rails \
        xpair   vss {0.0 1.5} 52.2      xpair   vdd {25.8 27.3} 52.2 \
        xbuf    vdd {15.6 17.1} 16.6]
    foreach {inst net span half} $rails {
        lassign $span lo hi
        set y1 [expr {$base($inst) + $lo}]
        set y2 [expr {$base($inst) + $hi}]
        lassign [set ${net}_x] inner outer
        foreach side {-1 1} {
            half_rect $side metal2 $half $y1 $outer $y2
            set x1 [expr {$side * ($inner + 0.2)}]
            set x2 [expr {$side * ($outer - 0.2)}]
            tail_stack 2 4 [expr {min($x1, $x2)}] [expr {$y1 + 0.1}] [expr {max($x1, $x2)}] [expr {$y2 - 0.1}]
        }
    }

    # the vss trunks stop under the pair, so the buffer's vss rail drops to
    # the pair's on a met4 strap beside the pair
    lassign {56.0 60.0} u1 u2
    set rail_lo [expr {$base(xbuf) + 2.5}]
    set rail_hi [expr {$base(xbuf) + 4.0}]
    foreach side {-1 1} {
        half_rect $side metal2 16.6 $rail_lo $u2 $rail_hi
        half_rect $side metal4 $u1 $base(xpair) $u2 $rail_hi
        foreach {y1 y2} [list $base(xpair) [expr {$base(xpair) + 1.5}] $rail_lo $rail_hi] {
            set x1 [expr {$side * ($u1 + 0.2)}]
            set x2 [expr {$side * ($u2 - 0.2)}]
            tail_stack 2 4 [expr {min($x1, $x2)}] [expr {$y1 + 0.1}] [expr {max($x1, $x2)}] [expr {$y2 - 0.1}]
        }
    }

    # name the core's inner nets on their leaf pads, so that an extraction
    # of the flattened core keeps the schematic's names for them
    set names {
        tp_pair  metal4 xpair  -8.5   24.6
        tn_pair  metal4 xpair   8.5   24.6
        tail_pair metal4 xpair  0.0    1.6
        tp_var   metal4 xvar  -50.75 54.9
        tn_var   metal4 xvar   50.75 54.9
        tp_bank  metal4 xbank -18.9  160.7
        tn_bank  metal4 xbank  18.9  160.7
        tp_buf   metal4 xbuf   -6.0   15.35
        tn_buf   metal4 xbuf    6.0   15.35
        tail     metal4 xtail   0.0  128.9
        vref     metal3 xtail   4.2  129.4
        btail    metal2 xtail -10.1  129.4
        byp      metal2 xtail  17.3  129.4
        bypb     metal2 xtail  22.3  129.4
    }
    foreach {name layer inst x y} $names {
        set y [expr {$base($inst) + $y}]
        pin $name $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }

    puts [format "core: feeds pair %.3f, varactor %.3f, bank %.3f, buffer %.3f; tail strap w 6.3 l %.3f; height %.3f" \
        $length(pair) $length(var) $length(bank) $length(buf) $strap_l [expr {$load_y + $load_half + 0.2}]]
    save ilirez_core
}

set leaves {mimload pair buffer varactor bank tail settle}
foreach leaf $leaves {
    draw_$leaf
}
draw_core

# Write each leaf on its own for leaf checks
foreach leaf $leaves {
    load ilirez_$leaf
    gds write ilirez_$leaf.gds
}

# Write the assembled core. Magic loses the RPM layer (86/20) of a cell that
# it has already written in this session, so every cell is read back first.
foreach cell [cellname list allcells] {
    if {[string match ilirez_* $cell]} {
        flush $cell
    }
}
load ilirez_core
gds write ilirez_core.gds
quit -noprompt

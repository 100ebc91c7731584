# Tapered-line model and SPICE writer

namespace eval taper {
    variable pi [expr {acos(-1.0)}]

    # Loss-scale search range: k is 1/Q of the conductor alone.
    variable k_min 1e-4
    variable k_max 1.0

    # Options, named as on the command line without the leading dash.
    variable defaults [dict create \
        out build/line/ilirez_line.spice \
        theta_deg 25.0 \
        sections 16 \
        freq 2.44e9 \
        q 15.0 \
        inductance 1.6e-9 \
        z0_short 25.0 \
        z0_open 100.0 \
        shunt_ratio 0.5]

    variable usage {usage: tclsh line/taper.tcl ?option value ...?
Writes the ilirez_line subcircuit, a differential RLGC ladder of a shorted
tapered line, fitted to an inductance and a Q at one frequency.
  -out PATH          SPICE file to write (build/line/ilirez_line.spice)
  -theta_deg DEG     total electrical length, above 0, at most 25 (25)
  -sections N        ladder sections, 4 to 200 (16)
  -freq HZ           fit frequency (2.44e9)
  -q Q               Im(Zin)/Re(Zin) at the fit frequency (15.0)
  -inductance H      Im(Zin)/(2*pi*f) at the fit frequency (1.6e-9)
  -z0_short OHM      Z0 at the shorted end, before the fit (25)
  -z0_open OHM       Z0 at the tank end, before the fit (100)
  -shunt_ratio R     shunt loss tangent over conductor loss, 0 or more (0.5)
  -help              print this message
The fit scales both Z0 ends by one factor to reach the inductance and
solves the loss scale to reach the Q; only the ratio of the Z0 ends
survives the fit. The figures go to stdout, one per line, as the name,
an equals sign and the value in SI units (the inductance in nH).}
}

# A refusal: a message for the user, not a program fault.
proc taper::refuse {msg} {
    return -code error -errorcode {TAPER REFUSE} $msg
}

proc taper::is_number {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

# Parse argv into an option dict on top of the defaults.
proc taper::parse_args {argv} {
    variable defaults
    set opts $defaults
    if {[llength $argv] % 2} {
        refuse "option [lindex $argv end] has no value"
    }
    set seen {}
    foreach {flag value} $argv {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $defaults $name]} {
            refuse "unknown option $flag"
        }
        if {$flag in $seen} {
            refuse "option $flag given twice"
        }
        lappend seen $flag
        if {$flag eq "-out"} {
            if {$value eq ""} {
                refuse "option -out wants a file name"
            }
        } elseif {$flag eq "-sections"} {
            if {![regexp {^[0-9]+$} $value]} {
                refuse "option -sections wants a whole number, got '$value'"
            }
            set value [scan $value %d]
        } elseif {[is_number $value]} {
            set value [expr {double($value)}]
        } else {
            refuse "option $flag wants a plain decimal number, got '$value'"
        }
        dict set opts $name $value
    }
    return $opts
}

# Refuse a profile or a target that the model cannot honour.
proc taper::check {opts} {
    dict with opts {}
    foreach end {z0_short z0_open} {
        if {[set $end] <= 0} {
            refuse "Z0 must be positive along the whole line:\
                -$end is [set $end] ohm"
        }
    }
    if {$theta_deg > 90} {
        refuse "electrical length $theta_deg degrees is over a quarter\
            wave (90 degrees): a shorted line that long is not inductive"
    }
    if {$theta_deg > 25} {
        refuse "electrical length $theta_deg degrees is over the\
            25 degree design limit of the Ilirez line"
    }
    if {$theta_deg <= 0} {
        refuse "electrical length must be above 0 degrees"
    }
    if {$sections < 4 || $sections > 200} {
        refuse "sections must be 4 to 200, got $sections"
    }
    if {$freq <= 0} {
        refuse "frequency must be above 0 Hz"
    }
    if {$inductance <= 0} {
        refuse "inductance must be above 0 H"
    }
    if {$q <= 0} {
        refuse "Q must be above 0, got $q"
    }
    if {$shunt_ratio < 0} {
        refuse "shunt ratio must be 0 or more"
    }
}

# Z0 at the midpoint of each section, tank end first. u runs from 0 at the
# short to 1 at the tank end.
proc taper::profile {z0_short z0_open n} {
    set z0 {}
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {1.0 - ($i + 0.5) / $n}]
        lappend z0 [expr {$z0_short * pow(double($z0_open) / $z0_short, $u)}]
    }
    return $z0
}

# Per-section totals {R L G C}, tank end first, from the section Z0 values,
# the phase per section dtheta (rad), the frequency and the loss model.
proc taper::sections {z0_list dtheta freq k rho} {
    variable pi
    set w [expr {2.0 * $pi * $freq}]
    set out {}
    foreach z0 $z0_list {
        lappend out [list \
            [expr {$k * $z0 * $dtheta}] \
            [expr {$z0 / $w * $dtheta}] \
            [expr {$k * $rho / $z0 * $dtheta}] \
            [expr {1.0 / ($w * $z0) * $dtheta}]]
    }
    return $out
}

# The ladder as written to SPICE: one entry per node from the tank end,
# {Gsh Csh Rser Lser}: shunt G and C across node j, then the series R and L
# (totals over both conductors) from node j to node j+1. Each section's
# shunt is split half to each of its end nodes (pi sections); the half at
# the shorted end is shorted out and dropped.
proc taper::ladder {sections} {
    set n [llength $sections]
    set out {}
    for {set j 0} {$j < $n} {incr j} {
        lassign [lindex $sections $j] r l g c
        set gsh [expr {$g / 2.0}]
        set csh [expr {$c / 2.0}]
        if {$j > 0} {
            lassign [lindex $sections [expr {$j - 1}]] - - gp cp
            set gsh [expr {$gsh + $gp / 2.0}]
            set csh [expr {$csh + $cp / 2.0}]
        }
        lappend out [list $gsh $csh $r $l]
    }
    return $out
}

# Exact input impedance {re im} of a ladder at freq: start from the short
# and walk to the tank end, adding series impedance and shunt admittance.
proc taper::zin {ladder freq} {
    variable pi
    set w [expr {2.0 * $pi * $freq}]
    set zr 0.0
    set zi 0.0
    foreach node [lreverse $ladder] {
        lassign $node g c r l
        set zr [expr {$zr + $r}]
        set zi [expr {$zi + $w * $l}]
        # y = 1/z + g + jwc, then z = 1/y
        set m [expr {$zr * $zr + $zi * $zi}]
        set yr [expr {$zr / $m + $g}]
        set yi [expr {-$zi / $m + $w * $c}]
        set m [expr {$yr * $yr + $yi * $yi}]
        set zr [expr {$yr / $m}]
        set zi [expr {-$yi / $m}]
    }
    return [list $zr $zi]
}

proc taper::q_of {z} {
    lassign $z re im
    return [expr {$im / $re}]
}

# Input impedance of a line with the given Z0 list and loss scale.
proc taper::line_zin {z0_list theta freq k rho} {
    set dtheta [expr {$theta / [llength $z0_list]}]
    return [zin [ladder [sections $z0_list $dtheta $freq $k $rho]] $freq]
}

# Loss scale k giving Q = target for the Z0 shape (Q does not depend on
# the Z0 scale in this model). Bisection on log k; Q falls as k rises.
proc taper::solve_loss {z0_list theta freq rho target} {
    variable k_min
    variable k_max
    set q_hi [q_of [line_zin $z0_list $theta $freq $k_min $rho]]
    set q_lo [q_of [line_zin $z0_list $theta $freq $k_max $rho]]
    if {$q_hi <= 0} {
        refuse "the line is not inductive at $freq Hz: the Z0 profile puts\
            too much capacitance at the tank end"
    }
    if {$target > $q_hi || $target < $q_lo} {
        refuse [format "Q %g cannot be reached: this profile and loss\
            model give Q from %.4g to %.4g" $target $q_lo $q_hi]
    }
    set a [expr {log($k_min)}]
    set b [expr {log($k_max)}]
    for {set i 0} {$i < 200 && $b - $a > 1e-15} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        if {[q_of [line_zin $z0_list $theta $freq [expr {exp($m)}] $rho]] > $target} {
            set a $m
        } else {
            set b $m
        }
    }
    return [expr {exp(0.5 * ($a + $b))}]
}

# Q of a uniform shorted line, series loss only, over the conductor Q 1/k:
# 2/(1 + 2*theta/sin(2*theta)), the ratio (Wm - We)/Wm of the stored
# magnetic and electric energies (Q from stored and dissipated energy,
# section 2.2 of the report).
proc taper::uniform_q_ratio {theta} {
    return [expr {2.0 / (1.0 + 2.0 * $theta / sin(2.0 * $theta))}]
}

# Reactance-slope factor (w/X) dX/dw of a uniform shorted lossless line,
# 2*theta/sin(2*theta). A lumped inductor gives 1.
proc taper::uniform_slope_factor {theta} {
    return [expr {2.0 * $theta / sin(2.0 * $theta)}]
}

# Reactance-slope factor (w/X) dX/dw of a ladder at freq, by a central
# difference of its exact input impedance over freq*(1 -+ step).
proc taper::slope_factor {ladder freq {step 1e-4}} {
    set x [lindex [zin $ladder $freq] 1]
    set x_low [lindex [zin $ladder [expr {$freq * (1.0 - $step)}]] 1]
    set x_high [lindex [zin $ladder [expr {$freq * (1.0 + $step)}]] 1]
    return [expr {($x_high - $x_low) / (2.0 * $step * $x)}]
}

# Fit the line. Returns a dict with the options, the fitted Z0 list, the
# ladder and the figures printed by the front end.
proc taper::design {opts} {
    variable pi
    check $opts
    dict with opts {}
    set theta [expr {$theta_deg * $pi / 180.0}]
    set w [expr {2.0 * $pi * $freq}]

    set shape [profile $z0_short $z0_open $sections]
    set k [solve_loss $shape $theta $freq $shunt_ratio $q]

    # Impedance scales with Z0 (R with Z0, G with 1/Z0): one factor fits L.
    lassign [line_zin $shape $theta $freq $k $shunt_ratio] - im
    set scale [expr {$w * $inductance / $im}]
    set z0_list {}
    foreach z $shape {
        lappend z0_list [expr {$z * $scale}]
    }
    set dtheta [expr {$theta / $sections}]
    set ladder [ladder [sections $z0_list $dtheta $freq $k $shunt_ratio]]
    set z [zin $ladder $freq]

    # Uniform line: same length, loss model and loss scale, same inductance.
    set zu [line_zin [lrepeat $sections 1.0] $theta $freq $k $shunt_ratio]

    return [dict create opts $opts ladder $ladder z0_list $z0_list \
        line_inductance_nh [expr {[lindex $z 1] / $w * 1e9}] \
        line_q [q_of $z] \
        uniform_q [q_of $zu] \
        uniform_q_ratio [uniform_q_ratio $theta] \
        slope_factor [slope_factor $ladder $freq] \
        uniform_slope_factor [uniform_slope_factor $theta] \
        theta_deg $theta_deg \
        z0_short_ohm [expr {$z0_short * $scale}] \
        z0_open_ohm [expr {$z0_open * $scale}] \
        z0_uniform_ohm [expr {$w * $inductance / [lindex $zu 1]}] \
        loss_scale $k \
        sections $sections]
}

# Figures printed by the front end, in order.
proc taper::figure_names {} {
    return {line_inductance_nh line_q uniform_q uniform_q_ratio slope_factor
        uniform_slope_factor theta_deg z0_short_ohm z0_open_ohm z0_uniform_ohm
        loss_scale sections}
}

# SPICE text of the subcircuit. Node j of conductor p is p$j (tank_p for
# j = 0), the same for n; both conductors end on node short.
proc taper::spice {result} {
    set opts [dict get $result opts]
    set params {}
    foreach key {theta_deg sections freq q inductance z0_short z0_open
            shunt_ratio} {
        lappend params "$key [dict get $opts $key]"
    }
    set lines [list \
        "* ilirez_line written by line/taper.tcl (generated file, do not edit):\
            [join $params {, }]" \
        "* Shorted tapered differential line, RLGC ladder, tank end first." \
        [format "* At %g Hz: L %.6g nH, Q %.6g (uniform line %.6g)." \
            [dict get $opts freq] [dict get $result line_inductance_nh] \
            [dict get $result line_q] [dict get $result uniform_q]] \
        [format "* Z0 %.6g ohm at the short, %.6g ohm at the tank end." \
            [dict get $result z0_short_ohm] [dict get $result z0_open_ohm]] \
        ".subckt ilirez_line tank_p tank_n"]
    set n [llength [dict get $result ladder]]
    set j 0
    foreach node [dict get $result ladder] {
        lassign $node g c r l
        set k [expr {$j + 1}]
        set p [expr {$j == 0 ? "tank_p" : "p$j"}]
        set m [expr {$j == 0 ? "tank_n" : "n$j"}]
        set p2 [expr {$k == $n ? "short" : "p$k"}]
        set m2 [expr {$k == $n ? "short" : "n$k"}]
        lappend lines [format "C%d %s %s %.9e" $j $p $m $c]
        if {$g > 0} {
            lappend lines [format "RG%d %s %s %.9e" $j $p $m [expr {1.0 / $g}]]
        }
        lappend lines \
            [format "RP%d %s pm%d %.9e" $k $p $k [expr {$r / 2.0}]] \
            [format "LP%d pm%d %s %.9e" $k $k $p2 [expr {$l / 2.0}]] \
            [format "RN%d %s nm%d %.9e" $k $m $k [expr {$r / 2.0}]] \
            [format "LN%d nm%d %s %.9e" $k $k $m2 [expr {$l / 2.0}]]
        incr j
    }
    lappend lines ".ends ilirez_line"
    return "[join $lines \n]\n"
}

# The output named on the command line, found before the full parse so a
# refused run can still remove a stale file; "" if -out is malformed.
proc taper::out_path {argv} {
    variable defaults
    set i [lsearch -all -exact $argv -out]
    if {[llength $i] == 0} {
        return [dict get $defaults out]
    }
    if {[llength $i] == 1 && $i % 2 == 0 && $i + 1 < [llength $argv]} {
        return [lindex $argv [expr {$i + 1}]]
    }
    return ""
}

# Remove a file left by this or an earlier run; never a directory.
proc taper::remove_file {path} {
    if {$path ne "" && [file isfile $path]} {
        catch {file delete $path}
    }
}

# Command-line entry point; returns the exit code.
proc taper::main {argv} {
    variable usage
    if {[lsearch -exact $argv -help] >= 0} {
        puts $usage
        return 0
    }
    set out [out_path $argv]
    set tmp "$out.tmp[pid]"
    try {
        set result [design [parse_args $argv]]
        if {[file isdirectory $out]} {
            refuse "-out $out is a directory"
        }
        file mkdir [file dirname $out]
        set f [open $tmp w]
        try {
            puts -nonewline $f [spice $result]
        } finally {
            close $f
        }
        file rename -force $tmp $out
    } trap {TAPER REFUSE} msg {
        puts stderr "taper: refused: $msg"
        puts stderr "taper: run with -help for the options"
        remove_file $tmp
        remove_file $out
        return 1
    } on error msg {
        puts stderr "taper: failed: $msg"
        remove_file $tmp
        remove_file $out
        return 1
    }
    puts "taper: wrote $out"
    foreach name [figure_names] {
        set v [dict get $result $name]
        if {$name ne "sections"} {
            set v [format %.8g $v]
        }
        puts "$name = $v"
    }
    return 0
}

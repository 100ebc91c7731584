# Tapered-line generator tests

package require tcltest 2
namespace import ::tcltest::test ::tcltest::testConstraint
if {[llength $argv]} {
    ::tcltest::configure {*}$argv
} else {
    ::tcltest::configure -verbose {start pass error}
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join line taper_lib.tcl]

set scratch [file join build test line]
file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------- support procedures

proc rel_err {got want} {
    expr {abs($got - $want) / abs($want)}
}

# Complex numbers as {re im}.
proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}
proc c_sqrt {a} {
    lassign $a ar ai
    set r [expr {hypot($ar, $ai)}]
    set re [expr {sqrt(($r + $ar) / 2.0)}]
    set im [expr {sqrt(($r - $ar) / 2.0)}]
    list $re [expr {$ai < 0 ? -$im : $im}]
}
proc c_tanh {a} {
    lassign $a x y
    set d [expr {cosh(2.0 * $x) + cos(2.0 * $y)}]
    list [expr {sinh(2.0 * $x) / $d}] [expr {sin(2.0 * $y) / $d}]
}

# Closed form of a uniform shorted line: Zc * tanh(gamma * len), with
# R, L, G, C per unit length (any unit, len in the same unit).
proc closed_form {r l g c len freq} {
    set w [expr {2.0 * acos(-1.0) * $freq}]
    set z [list $r [expr {$w * $l}]]
    set y [list $g [expr {$w * $c}]]
    set zc [c_sqrt [c_div $z $y]]
    set gl [c_sqrt [c_mul $z $y]]
    c_mul $zc [c_tanh [list [expr {[lindex $gl 0] * $len}] [expr {[lindex $gl 1] * $len}]]]
}

# Ladder of n equal sections cut from the same line.
proc uniform_ladder {r l g c len n} {
    set d [expr {double($len) / $n}]
    taper::ladder [lrepeat $n [list [expr {$r * $d}] [expr {$l * $d}] \
        [expr {$g * $d}] [expr {$c * $d}]]]
}

# Largest relative error of the real and imaginary parts.
proc z_err {got want} {
    set e 0.0
    foreach a $got b $want {
        set e [expr {max($e, [rel_err $a $b])}]
    }
    return $e
}

# Run the generator; returns a dict with rc, stdout, stderr, figures.
proc run_taper {args} {
    set errfile [file join $::scratch stderr.txt]
    set rc [catch {exec [info nameofexecutable] [file join line taper.tcl] \
        {*}$args 2> $errfile} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set f [open $errfile]
    set err [read $f]
    close $f
    set figures {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    dict create rc $rc stdout $out stderr $err figures $figures
}

# Read back the ladder from a written subcircuit.
proc read_ladder {path} {
    set f [open $path]
    set text [read $f]
    close $f
    array set v {}
    foreach line [split $text \n] {
        if {[regexp {^(C|RG|RP|LP|RN|LN)(\d+) \S+ \S+ (\S+)$} $line -> kind i value]} {
            set v($kind,$i) $value
        }
    }
    set ladder {}
    for {set j 0} {[info exists v(C,$j)]} {incr j} {
        set k [expr {$j + 1}]
        lappend ladder [list [expr {1.0 / $v(RG,$j)}] $v(C,$j) \
            [expr {$v(RP,$k) + $v(RN,$k)}] [expr {$v(LP,$k) + $v(LN,$k)}]]
    }
    return $ladder
}

set f0 2.44e9
set pi [expr {acos(-1.0)}]
set th25 [expr {25.0 * $pi / 180.0}]

# --------------------------------------- ladder against the closed form

test line-ladder-1.1 {lossless uniform ladder gives j*Z0*tan(theta)} -body {
    # Per radian of phase: L = Z0/w, C = 1/(w*Z0); 50 ohm, 25 degrees.
    set w [expr {2.0 * $pi * $f0}]
    set z [taper::zin [uniform_ladder 0 [expr {50.0 / $w}] 0 \
        [expr {1.0 / ($w * 50.0)}] $th25 20] $f0]
    set want [expr {50.0 * tan($th25)}]
    list [expr {abs([lindex $z 0]) < 1e-12}] [expr {[lindex $z 1] > 0}] \
        [expr {[rel_err [lindex $z 1] $want] < 0.005}]
} -result {1 1 1}

test line-ladder-1.2 {lossy uniform ladder matches Zc*tanh(gamma*l)} -body {
    # A 50 ohm line, conductor Q 15 and shunt Q 30 at f0, 25 degrees long.
    set w [expr {2.0 * $pi * $f0}]
    set l 400e-9
    set c 160e-12
    set r [expr {$w * $l / 15.0}]
    set g [expr {$w * $c / 30.0}]
    set len [expr {$th25 / ($w * sqrt($l * $c))}]
    set want [closed_form $r $l $g $c $len $f0]
    set got [taper::zin [uniform_ladder $r $l $g $c $len 20] $f0]
    list [expr {[z_err $got $want] < 0.005}] [expr {[lindex $got 0] > 0}]
} -result {1 1}

test line-ladder-1.3 {ladder error falls as 1/n^2 (pi sections)} -body {
    set w [expr {2.0 * $pi * $f0}]
    set args [list [expr {$w * 400e-9 / 15.0}] 400e-9 \
        [expr {$w * 160e-12 / 30.0}] 160e-12]
    set len [expr {$th25 / ($w * sqrt(400e-9 * 160e-12))}]
    set want [closed_form {*}$args $len $f0]
    set e20 [z_err [taper::zin [uniform_ladder {*}$args $len 20] $f0] $want]
    set e40 [z_err [taper::zin [uniform_ladder {*}$args $len 40] $f0] $want]
    expr {$e40 / $e20 > 0.2 && $e40 / $e20 < 0.3}
} -result 1

test line-ladder-1.4 {past a quarter wave the ladder turns capacitive, as tan does} -body {
    set w [expr {2.0 * $pi * $f0}]
    set th [expr {100.0 * $pi / 180.0}]
    set z [taper::zin [uniform_ladder 0 [expr {50.0 / $w}] 0 \
        [expr {1.0 / ($w * 50.0)}] $th 80] $f0]
    set want [expr {50.0 * tan($th)}]
    list [expr {[lindex $z 1] < 0}] [expr {[rel_err [lindex $z 1] $want] < 0.005}]
} -result {1 1}

test line-ladder-1.5 {loss model of taper::sections matches its closed form} -body {
    # R = k*Z0 and G = k*rho/Z0 per radian, with L = Z0/w and C = 1/(w*Z0).
    set w [expr {2.0 * $pi * $f0}]
    set k 0.07
    set rho 0.5
    set z0 40.0
    set got [taper::line_zin [lrepeat 20 $z0] $th25 $f0 $k $rho]
    set want [closed_form [expr {$k * $z0}] [expr {$z0 / $w}] \
        [expr {$k * $rho / $z0}] [expr {1.0 / ($w * $z0)}] $th25 $f0]
    expr {[z_err $got $want] < 0.005}
} -result 1

test line-ladder-1.6 {uniform Q ratio is the Q of a uniform line over its conductor Q} -body {
    # Series loss only and little of it: Q * k tends to the closed form.
    set k 1e-4
    set z [taper::line_zin [lrepeat 200 50.0] $th25 $f0 $k 0.0]
    set got [expr {[taper::q_of $z] * $k}]
    list [expr {abs($got - [taper::uniform_q_ratio $th25]) < 1e-3}] \
        [expr {abs([taper::uniform_q_ratio $th25] - 0.93494) < 1e-4}]
} -result {1 1}

test line-ladder-1.7 {slope factor of one L and C node, known answer} -body {
    # Z = jwL/(1 - w^2 LC), so (w/X) dX/dw = (1 + w^2 LC)/(1 - w^2 LC): 1.5 at
    # w^2 LC = 0.2, and 1 for the inductor alone.
    set w [expr {2.0 * $pi * $f0}]
    set l 1.6e-9
    set c [expr {0.2 / ($w * $w * $l)}]
    list [expr {abs([taper::slope_factor [list [list 0.0 $c 0.0 $l]] $f0] - 1.5) < 1e-6}] \
        [expr {abs([taper::slope_factor [list [list 0.0 0.0 0.0 $l]] $f0] - 1.0) < 1e-9}]
} -result {1 1}

test line-ladder-1.8 {slope factor of a uniform ladder against its closed form} -body {
    # Lossless, 50 ohm, 25 degrees: 2 theta/sin(2 theta) is 1.13918.
    set w [expr {2.0 * $pi * $f0}]
    set ladder [uniform_ladder 0 [expr {50.0 / $w}] 0 [expr {1.0 / ($w * 50.0)}] $th25 16]
    set got [taper::slope_factor $ladder $f0]
    list [expr {abs($got - [taper::uniform_slope_factor $th25]) < 1e-3}] \
        [expr {abs([taper::uniform_slope_factor $th25] - 1.13918) < 1e-4}]
} -result {1 1}

test line-ladder-1.9 {wrong slope formulas miss the uniform ladder} -body {
    # The Q ratio, the apparent over static inductance tan(theta)/theta and a
    # lumped inductor are each more than 1e-2 away from the ladder's slope.
    set w [expr {2.0 * $pi * $f0}]
    set ladder [uniform_ladder 0 [expr {50.0 / $w}] 0 [expr {1.0 / ($w * 50.0)}] $th25 16]
    set got [taper::slope_factor $ladder $f0]
    lmap wrong [list [taper::uniform_q_ratio $th25] [expr {tan($th25) / $th25}] 1.0] {
        expr {abs($got - $wrong) > 1e-2}
    }
} -result {1 1 1}

test line-ladder-1.10 {uniform Q ratio is 2/(1 + slope factor) for series loss} -body {
    # Both come from (Wm - We)/Wm and (Wm + We)/(Wm - We) of the same line.
    set k 1e-4
    set ladder [taper::ladder [taper::sections [lrepeat 200 50.0] [expr {$th25 / 200}] $f0 $k 0.0]]
    set q_ratio [expr {[taper::q_of [taper::zin $ladder $f0]] * $k}]
    expr {abs($q_ratio - 2.0 / (1.0 + [taper::slope_factor $ladder $f0])) < 1e-3}
} -result 1

# ------------------------------------------------- the generated default line

set default_out [file join $scratch ilirez_line.spice]
set default_run [run_taper -out $default_out]
set fig [dict get $default_run figures]

test line-default-2.1 {default run exits 0 and prints every figure} -body {
    set missing {}
    foreach name {line_inductance_nh line_q uniform_q uniform_q_ratio slope_factor
            uniform_slope_factor theta_deg z0_short_ohm z0_open_ohm sections} {
        if {![dict exists $fig $name] || ![string is double -strict [dict get $fig $name]]} {
            lappend missing $name
        }
    }
    list [dict get $default_run rc] $missing [file exists $default_out]
} -result {0 {} 1}

test line-default-2.2 {only name = value lines carry an equals sign} -body {
    set bad {}
    foreach line [split [dict get $default_run stdout] \n] {
        if {[string match *=* $line] && ![regexp {^\w+ = \S+$} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

test line-default-2.3 {inductance 1.6 nH within 0.5%} -body {
    expr {[rel_err [dict get $fig line_inductance_nh] 1.6] < 0.005}
} -result 1

test line-default-2.4 {Q 15.0 within 0.1%} -body {
    expr {[rel_err [dict get $fig line_q] 15.0] < 0.001}
} -result 1

test line-default-2.5 {length 25 degrees or less, 12 to 20 sections} -body {
    set n [dict get $fig sections]
    list [expr {[dict get $fig theta_deg] <= 25.0}] [expr {$n >= 12 && $n <= 20}]
} -result {1 1}

test line-default-2.6 {uniform Q ratio and slope factor of 25 degrees, closed form} -body {
    set th [expr {[dict get $fig theta_deg] * $pi / 180.0}]
    list [expr {abs([dict get $fig uniform_q_ratio] - 2.0 / (1.0 + 2.0 * $th / sin(2.0 * $th))) < 1e-3}] \
        [expr {abs([dict get $fig uniform_slope_factor] - 2.0 * $th / sin(2.0 * $th)) < 1e-3}] \
        [dict exists $fig dispersion_factor]
} -result {1 1 0}

test line-default-2.14 {slope factor of the taper from the ladder it writes} -body {
    # The taper keeps its electric energy low, so it sits between a lumped
    # inductor and the uniform line.
    set from_file [taper::slope_factor [read_ladder $default_out] $f0]
    list [expr {abs([dict get $fig slope_factor] - 1.0688) < 1e-3}] \
        [expr {[rel_err $from_file [dict get $fig slope_factor]] < 1e-6}] \
        [expr {[dict get $fig slope_factor] > 1.0}] \
        [expr {[dict get $fig slope_factor] < [dict get $fig uniform_slope_factor]}]
} -result {1 1 1 1}

test line-default-2.7 {the taper beats a uniform line of the same length, L and loss} -body {
    expr {[dict get $fig line_q] > [dict get $fig uniform_q]}
} -result 1

test line-default-2.8 {Z0 positive, low at the short and high at the tank end} -body {
    set zs [dict get $fig z0_short_ohm]
    set zo [dict get $fig z0_open_ohm]
    list [expr {$zs > 0}] [expr {$zo > $zs}]
} -result {1 1}

test line-default-2.9 {written file: title line, one subcircuit, shorted far end} -body {
    set f [open $default_out]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [regexp {^\* .*written by line/taper\.tcl \(generated file} [lindex $lines 0]] \
        [lsearch -all -inline $lines {.subckt*}] [lindex $lines end] \
        [llength [lsearch -all $lines {L[PN]* short *}]]
} -result {1 {{.subckt ilirez_line tank_p tank_n}} {.ends ilirez_line} 2}

test line-default-2.10 {figures agree with the ladder read back from the file} -body {
    set z [taper::zin [read_ladder $default_out] $f0]
    set l_nh [expr {[lindex $z 1] / (2.0 * $pi * $f0) * 1e9}]
    list [expr {[rel_err $l_nh [dict get $fig line_inductance_nh]] < 1e-5}] \
        [expr {[rel_err [taper::q_of $z] [dict get $fig line_q]] < 1e-5}]
} -result {1 1}

test line-default-2.11 {other lengths and section counts still fit L and Q} -body {
    set r [run_taper -out [file join $scratch short.spice] -theta_deg 12 -sections 20 -q 12]
    set fg [dict get $r figures]
    list [dict get $r rc] \
        [expr {[rel_err [dict get $fg line_inductance_nh] 1.6] < 0.005}] \
        [expr {[rel_err [dict get $fg line_q] 12.0] < 0.001}] \
        [expr {[dict get $fg line_q] > [dict get $fg uniform_q]}]
} -result {0 1 1 1}

test line-default-2.12 {the reverse taper, Z0 falling toward the tank, loses Q} -body {
    set r [run_taper -out [file join $scratch reverse.spice] -z0_short 100 -z0_open 25]
    set fg [dict get $r figures]
    list [dict get $r rc] [expr {[dict get $fg line_q] < [dict get $fg uniform_q]}]
} -result {0 1}

test line-default-2.13 {no profile beats the conductor Q 1/k} -body {
    expr {[dict get $fig line_q] < 1.0 / [dict get $fig loss_scale]}
} -result 1

# Resonance of a ladder with a capacitor across its input, by bisection on
# the total susceptance between 1 and 6 GHz.
proc resonance {ladder cap} {
    set low 1e9
    set high 6e9
    for {set i 0} {$i < 100} {incr i} {
        set f [expr {0.5 * ($low + $high)}]
        lassign [taper::zin $ladder $f] zr zi
        set b [expr {-$zi / ($zr * $zr + $zi * $zi) + 2.0 * acos(-1.0) * $f * $cap}]
        if {$b < 0} {
            set low $f
        } else {
            set high $f
        }
    }
    return $low
}

# Fractional frequency step of a ladder tuned by a capacitor across its
# input, over that of a lumped LC, for a capacitance step of 1e-4
proc tuning_scale {ladder freq} {
    lassign [taper::zin $ladder $freq] zr zi
    set cap [expr {$zi / ($zr * $zr + $zi * $zi) / (2.0 * acos(-1.0) * $freq)}]
    set f1 [resonance $ladder $cap]
    set f2 [resonance $ladder [expr {$cap * 1.0001}]]
    return [expr {-2.0 * ($f2 - $f1) / $f1 / 1e-4}]
}

test line-default-2.15 {tuning against a lumped inductor scales by 2/(1 + slope factor)} -body {
    # Exact for the lossless taper. The written line's loss moves it by about
    # 1/Q^2, and a uniform line's factor is well away.
    set design [taper::design $taper::defaults]
    set lossless [taper::ladder [taper::sections [dict get $design z0_list] \
        [expr {$th25 / [llength [dict get $design z0_list]]}] $f0 0.0 0.0]]
    set exact [expr {2.0 / (1.0 + [taper::slope_factor $lossless $f0])}]
    set written [tuning_scale [read_ladder $default_out] $f0]
    list [expr {abs([tuning_scale $lossless $f0] - $exact) < 1e-4}] \
        [expr {abs($written - 2.0 / (1.0 + [dict get $fig slope_factor])) < 5e-3}] \
        [expr {abs($written - [dict get $fig uniform_q_ratio]) > 1e-2}]
} -result {1 1 1}

# ------------------------------------------------------------------ refusals

set f [open [file join tests cases line_refusals.txt]]
set refusal_cases [read $f]
close $f
set refused_out [file join $scratch refused.spice]
set messages {}
foreach line [split $refusal_cases \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
        continue
    }
    lassign $line name arguments pattern
    test line-refuse-$name "refused: $arguments" -body {
        # A stale file from an earlier run must not survive a refusal.
        set f [open $refused_out w]
        puts $f stale
        close $f
        set r [run_taper -out $refused_out {*}$arguments]
        dict set messages $name [dict get $r stderr]
        list [dict get $r rc] [regexp -- $pattern [dict get $r stderr]] \
            [file exists $refused_out] [glob -nocomplain -dir $scratch *.tmp*] \
            [dict get $r figures]
    } -result {1 1 0 {} {}}
}

test line-refuse-distinct {the 90 and 25 degree refusals say different things} -body {
    list [regexp {design limit} [dict get $messages over_quarter_wave]] \
        [regexp {quarter wave} [dict get $messages over_design_limit]]
} -result {0 0}

test line-refuse-directory {an -out that is a directory is refused and kept} -body {
    set dir [file join $scratch keep]
    file mkdir $dir
    set r [run_taper -out $dir]
    list [dict get $r rc] [regexp {is a directory} [dict get $r stderr]] \
        [file isdirectory $dir] [glob -nocomplain -dir $scratch *.tmp*]
} -result {1 1 1 {}}

test line-help {-help prints the usage, exits 0 and writes nothing} -body {
    set out [file join $scratch help.spice]
    set r [run_taper -help -out $out]
    list [dict get $r rc] [string match "usage: *" [dict get $r stdout]] \
        [file exists $out]
} -result {0 1 0}

# ------------------------------------------------------------ ngspice check

test line-ngspice-4.1 {ngspice AC run of the subcircuit gives the same L and Q} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH: this check cannot run"
    }
    set f [open [file join tests cases line_ac.cir]]
    set deck [string map [list @LINE@ [file normalize $default_out] @FREQ@ $f0] [read $f]]
    close $f
    set path [file join $scratch line_ac.cir]
    set f [open $path w]
    puts -nonewline $f $deck
    close $f
    set log [exec ngspice -b $path << "" 2>@1]
    if {![regexp {zin_re (\S+)} $log -> re] || ![regexp {zin_im (\S+)} $log -> im]} {
        error "no impedance in the ngspice log:\n$log"
    }
    list [expr {[rel_err [expr {$im / (2.0 * $pi * $f0) * 1e9}] \
            [dict get $fig line_inductance_nh]] < 0.01}] \
        [expr {[rel_err [expr {$im / $re}] [dict get $fig line_q]] < 0.01}]
} -result {1 1}

::tcltest::cleanupTests

# Ilirez model fitting procedures

source [file join [file dirname [file normalize [info script]]] .. meas meas.tcl]

namespace eval model {
    variable pi [expr {acos(-1.0)}]
}

# Drive records

# Fourier coefficients of a record at one frequency, over the whole periods
# that end at the record's last sample. The record must have a fixed step.
# Returns {a b} for values = a sin(2 pi f t) + b cos(2 pi f t) + ...
proc model::fundamental {time values freq periods} {
    variable pi
    meas::check_pair $time $values
    set freq [meas::number freq $freq]
    if {$freq <= 0 || $periods < 1 || $periods != int($periods)} {
        error "fundamental needs a positive frequency and a whole number of periods, got $freq and $periods"
    }
    set step [meas::fixed_step $time]
    set span [expr {$periods / $freq}]
    set count [expr {round($span / $step)}]
    if {abs($count * $step - $span) > 0.01 * $step} {
        error [format "%d periods of %.6g Hz are not a whole number of %.4g ps steps" \
            $periods $freq [expr {$step * 1e12}]]
    }
    if {$count >= [llength $time]} {
        error "the record holds [llength $time] samples, $periods periods need [expr {$count + 1}]"
    }

    # Integrate by the trapezoidal rule, which is exact for a sampled sine
    # over whole periods
    set first [expr {[llength $time] - 1 - $count}]
    set sum_sin 0.0
    set sum_cos 0.0
    for {set index $first} {$index < [llength $time]} {incr index} {
        set weight [expr {($index == $first || $index == [llength $time] - 1) ? 0.5 : 1.0}]
        set angle [expr {2.0 * $pi * $freq * [lindex $time $index]}]
        set value [lindex $values $index]
        set sum_sin [expr {$sum_sin + $weight * $value * sin($angle)}]
        set sum_cos [expr {$sum_cos + $weight * $value * cos($angle)}]
    }
    return [list [expr {2.0 * $sum_sin / $count}] [expr {2.0 * $sum_cos / $count}]]
}

# Admittance that a driven block shows at the drive frequency: its current's
# fundamental over its voltage's. The trapezoidal rule at a fixed step h
# turns a capacitor C into a susceptance of C (2/h) tan(w h/2), so C is read
# back through that factor. Returns {conductance capacitance}.
proc model::drive_admittance {time voltage current freq periods} {
    variable pi
    lassign [fundamental $time $voltage $freq $periods] v_sin v_cos
    lassign [fundamental $time $current $freq $periods] i_sin i_cos
    set magnitude [expr {$v_sin * $v_sin + $v_cos * $v_cos}]
    if {$magnitude <= 0} {
        error "the drive voltage has no component at $freq Hz"
    }

    # Phasors as sin + j cos, so that a sine voltage is 1 and its derivative j w
    set conductance [expr {($i_sin * $v_sin + $i_cos * $v_cos) / $magnitude}]
    set susceptance [expr {($i_cos * $v_sin - $i_sin * $v_cos) / $magnitude}]
    set step [meas::fixed_step $time]
    set half_angle [expr {$pi * $freq * $step}]
    if {$half_angle >= $pi / 4.0} {
        error [format "a %.4g ps step is too coarse for %.6g Hz" [expr {$step * 1e12}] $freq]
    }
    set capacitance [expr {$susceptance * $step / (2.0 * tan($half_angle))}]
    return [list $conductance $capacitance]
}

# Drive reading that has settled: the admittance over each of the last two
# spans of `periods` periods must agree within tolerance (relative in
# capacitance, absolute in conductance against the susceptance).
proc model::settled_admittance {wave freq periods {tolerance 1e-3}} {
    variable pi
    set time [meas::column $wave time]
    set voltage [meas::column $wave vdrive]
    set current [meas::column $wave idrive]

    # The run's last step is cut short where it stops, so that sample goes
    set last [expr {[lindex $time end] - [lindex $time end-1]}]
    set before [expr {[lindex $time end-1] - [lindex $time end-2]}]
    if {$last < 0.99 * $before} {
        set time [lrange $time 0 end-1]
        set voltage [lrange $voltage 0 end-1]
        set current [lrange $current 0 end-1]
    }

    # Read the late span, then the one before it
    lassign [drive_admittance $time $voltage $current $freq $periods] g_late c_late
    set step [meas::fixed_step $time]
    set cut [expr {round($periods / $freq / $step)}]
    set early_end [expr {[llength $time] - 1 - $cut}]
    lassign [drive_admittance [lrange $time 0 $early_end] [lrange $voltage 0 $early_end] \
        [lrange $current 0 $early_end] $freq $periods] g_early c_early
    set b_late [expr {2.0 * $pi * $freq * $c_late}]
    if {abs($c_late - $c_early) > $tolerance * abs($c_late) ||
        abs($g_late - $g_early) > $tolerance * abs($b_late)} {
        error [format "unsettled: %.5g F, %.5g S then %.5g F, %.5g S over the last two spans of %d periods" \
            $c_early $g_early $c_late $g_late $periods]
    }
    return [list $g_late $c_late]
}

# Fits

# Least squares of a few unknowns: the normal equations of rows {x1 .. xn}
# against targets
proc model::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] points cannot fix $size unknowns"
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend right $sum
    }
    return [meas::solve $normal $right]
}

# C(v) = mid + span tanh((v - v0)/vs) + slope (v - v0). For each v0 and vs
# of a grid the other three follow by least squares; the grid is refined
# twice about its best point. Returns a dict with the five and the largest
# residual.
proc model::fit_tanh {volts caps} {
    if {[llength $volts] != [llength $caps] || [llength $volts] < 6} {
        error "a tanh fit needs at least 6 voltage and capacitance pairs, got [llength $volts] and [llength $caps]"
    }
    foreach v $volts c $caps {
        meas::number voltage $v
        meas::number capacitance $c
    }
    set low [tcl::mathfunc::min {*}$volts]
    set high [tcl::mathfunc::max {*}$volts]
    set width [expr {$high - $low}]
    if {$width <= 0} {
        error "a tanh fit needs more than one voltage"
    }
    set scale [expr {[tcl::mathfunc::max {*}[lmap c $caps {expr {abs($c)}}]]}]
    if {$scale <= 0} {
        error "a tanh fit needs a nonzero capacitance"
    }

    set best {}
    set v0_from [expr {$low - 0.5 * $width}]
    set v0_to [expr {$high + 0.5 * $width}]
    set vs_from [expr {0.02 * $width}]
    set vs_to [expr {2.0 * $width}]
    foreach pass {1 2 3} {
        set v0_step [expr {($v0_to - $v0_from) / 40.0}]
        set vs_step [expr {($vs_to - $vs_from) / 40.0}]
        for {set i 0} {$i <= 40} {incr i} {
            set v0 [expr {$v0_from + $i * $v0_step}]
            for {set j 0} {$j <= 40} {incr j} {
                set vs [expr {$vs_from + $j * $vs_step}]
                if {$vs <= 0} {
                    continue
                }
                set rows [lmap v $volts {list 1.0 [expr {tanh(($v - $v0) / $vs)}] [expr {$v - $v0}]}]
                set targets [lmap c $caps {expr {$c / $scale}}]
                if {[catch {least_squares $rows $targets} solution]} {
                    continue
                }
                set error 0.0
                foreach row $rows target $targets {
                    set fitted [expr {[lindex $solution 0] + [lindex $solution 1] * [lindex $row 1] + [lindex $solution 2] * [lindex $row 2]}]
                    set error [expr {max($error, abs($fitted - $target))}]
                }
                if {![llength $best] || $error < [lindex $best 0]} {
                    set best [list $error $v0 $vs {*}$solution]
                }
            }
        }
        lassign $best error v0 vs
        set v0_from [expr {$v0 - 2.0 * $v0_step}]
        set v0_to [expr {$v0 + 2.0 * $v0_step}]
        set vs_from [expr {max(0.2 * $vs, $vs - 2.0 * $vs_step)}]
        set vs_to [expr {$vs + 2.0 * $vs_step}]
    }
    lassign $best error v0 vs mid span slope
    if {$span < 0} {
        set span [expr {-$span}]
        set vs [expr {-$vs}]
    }
    return [dict create mid [expr {$mid * $scale}] span [expr {$span * $scale}] v0 $v0 vs $vs \
        slope [expr {$slope * $scale}] residual [expr {$error * $scale}]]
}

proc model::tanh_value {fit v} {
    dict with fit {
        return [expr {$mid + $span * tanh(($v - $v0) / $vs) + $slope * ($v - $v0)}]
    }
}

# A shorted line near its first resonance: B(w) = w C - 1/(w L), by least
# squares over the susceptance across the band. Returns {L C}.
proc model::line_fit {freqs susceptances} {
    variable pi
    if {[llength $freqs] != [llength $susceptances] || [llength $freqs] < 2} {
        error "a line fit needs at least two frequency and susceptance pairs"
    }
    set rows {}
    foreach freq $freqs b $susceptances {
        set freq [meas::number frequency $freq]
        meas::number susceptance $b
        if {$freq <= 0} {
            error "a line fit needs positive frequencies, got $freq"
        }
        set w [expr {2.0 * $pi * $freq}]
        lappend rows [list [expr {$w * 1e-12}] [expr {-1e9 / $w}]]
    }
    lassign [least_squares $rows $susceptances] capacitance inverse
    if {$inverse <= 0} {
        error "the line's susceptance gives no positive inductance"
    }
    return [list [expr {1e-9 / $inverse}] [expr {$capacitance * 1e-12}]]
}

# Line conductance g(f) = g_ref (f_ref/f)^e, by least squares in logarithms.
# Returns {g_ref e}.
proc model::power_fit {freqs conductances freq_ref} {
    set freq_ref [meas::number freq_ref $freq_ref]
    if {[llength $freqs] != [llength $conductances] || [llength $freqs] < 2} {
        error "a power fit needs at least two frequency and conductance pairs"
    }
    set rows {}
    set targets {}
    foreach freq $freqs g $conductances {
        set freq [meas::number frequency $freq]
        set g [meas::number conductance $g]
        if {$freq <= 0 || $g <= 0 || $freq_ref <= 0} {
            error "a power fit needs positive frequencies and conductances, got $freq Hz and $g S"
        }
        lappend rows [list 1.0 [expr {log($freq_ref / $freq)}]]
        lappend targets [expr {log($g)}]
    }
    lassign [least_squares $rows $targets] log_g exponent
    return [list [expr {exp($log_g)}] $exponent]
}

# Comparison

# Largest relative error of model against reference, with the point where it
# occurs. Each entry is {label model reference}.
proc model::worst_error {entries} {
    if {![llength $entries]} {
        error "no points to compare"
    }
    set worst {}
    foreach entry $entries {
        if {[llength $entry] != 3} {
            error "a comparison entry needs a label, a model value and a reference, got '$entry'"
        }
        lassign $entry label value reference
        set value [meas::number "model value at $label" $value]
        set reference [meas::number "reference at $label" $reference]
        if {$reference == 0} {
            error "the reference at $label is zero"
        }
        set error [expr {100.0 * abs($value - $reference) / abs($reference)}]
        if {![llength $worst] || $error > [lindex $worst 0]} {
            set worst [list $error $label]
        }
    }
    return $worst
}

# Parameter card for the Verilog-A model
proc model::card {name parameters} {
    set lines [list "* Ilirez VCO model parameters, written by model/fit.tcl (generated file)" \
        ".model $name ilirez_vco"]
    foreach key [lsort [dict keys $parameters]] {
        lappend lines [format "+ %s=%.9g" $key [meas::number $key [dict get $parameters $key]]]
    }
    return "[join $lines \n]\n"
}

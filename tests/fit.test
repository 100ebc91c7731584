# Model fitting procedure tests

package require tcltest 2
namespace import ::tcltest::test
if {[llength $argv]} {
    ::tcltest::configure {*}$argv
} else {
    ::tcltest::configure -verbose {start pass error}
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
set pi [expr {acos(-1.0)}]

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance * abs($want)}
}

# A driven record at a fixed step: v = amp sin(w t), and a current of a
# conductance and of a capacitor as the trapezoidal rule at that step sees it
proc drive_record {freq step stop amp conductance capacitance {drift 0.0}} {
    set pi [expr {acos(-1.0)}]
    set trap [expr {tan($pi * $freq * $step) / ($pi * $freq * $step)}]
    set time {}
    set voltage {}
    set current {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        set angle [expr {2.0 * $pi * $freq * $t}]
        set c [expr {$capacitance * (1.0 + $drift * $t / $stop)}]
        lappend time $t
        lappend voltage [expr {$amp * sin($angle)}]
        lappend current [expr {$conductance * $amp * sin($angle) + $c * $trap * 2.0 * $pi * $freq * $amp * cos($angle)}]
    }
    return [dict create time $time vdrive $voltage idrive $current]
}

# ------------------------------------------------------------ fundamental

test fit-1.1 {fundamental of a known sine and cosine} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 1.0 0.0 0.0]
    set time [dict get $wave time]
    set values [lmap t $time {expr {0.3 * sin(2.0 * $pi * 2.5e9 * $t) - 0.7 * cos(2.0 * $pi * 2.5e9 * $t) + 0.2}}]
    lassign [model::fundamental $time $values 2.5e9 25] a b
    list [expr {abs($a - 0.3) < 1e-9}] [expr {abs($b + 0.7) < 1e-9}]
} -result {1 1}

test fit-1.2 {fundamental refuses periods that are not whole steps} -body {
    set wave [drive_record 2.44e9 20e-12 20e-9 1.0 0.0 0.0]
    model::fundamental [dict get $wave time] [dict get $wave vdrive] 2.44e9 24
} -returnCodes error -match glob -result {*not a whole number*}

test fit-1.3 {fundamental refuses a record too short for its periods} -body {
    set wave [drive_record 2.5e9 20e-12 4e-9 1.0 0.0 0.0]
    model::fundamental [dict get $wave time] [dict get $wave vdrive] 2.5e9 25
} -returnCodes error -match glob -result {*periods need*}

# ------------------------------------------------------------- admittance

test fit-2.1 {admittance of a driven RC, with the step's warping undone} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 0.9 -2.5e-3 2.2e-12]
    lassign [model::settled_admittance $wave 2.5e9 25] g c
    list [near $g -2.5e-3 1e-6] [near $c 2.2e-12 1e-6]
} -result {1 1}

test fit-2.2 {a current of the other sign reads as a negative capacitance} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 0.9 0.0 -1e-12]
    lassign [model::settled_admittance $wave 2.5e9 25] g c
    near $c -1e-12 1e-6
} -result 1

test fit-2.3 {a drifting capacitance is refused as unsettled} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 0.9 0.0 1e-12 0.05]
    model::settled_admittance $wave 2.5e9 25
} -returnCodes error -match glob -result {unsettled:*}

test fit-2.4 {a record without the drive column is refused} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 0.9 0.0 1e-12]
    dict unset wave vdrive
    model::settled_admittance $wave 2.5e9 25
} -returnCodes error -match glob -result {*no column vdrive*}

test fit-2.5 {a record with no drive voltage is refused} -body {
    set wave [drive_record 2.5e9 20e-12 20e-9 0.0 0.0 1e-12]
    model::settled_admittance $wave 2.5e9 25
} -returnCodes error -match glob -result {*no component*}

# -------------------------------------------------------------- tanh fit

test fit-3.1 {a tanh curve is recovered} -body {
    set truth [dict create mid 240e-15 span 80e-15 v0 0.75 vs -0.22 slope -10e-15]
    set volts {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    set caps [lmap v $volts {model::tanh_value $truth $v}]
    set fit [model::fit_tanh $volts $caps]
    set worst 0.0
    foreach v {0.3 0.55 0.8 1.05 1.3} {
        set worst [expr {max($worst, abs([model::tanh_value $fit $v] - [model::tanh_value $truth $v]))}]
    }
    list [expr {$worst < 0.5e-15}] [expr {[dict get $fit residual] < 0.5e-15}]
} -result {1 1}

test fit-3.2 {a falling curve keeps its sign: C at 0.3 V above C at 1.3 V} -body {
    set volts {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3}
    set caps [lmap v $volts {expr {200e-15 - 100e-15 * tanh(($v - 0.8) / 0.2)}}]
    set fit [model::fit_tanh $volts $caps]
    expr {[model::tanh_value $fit 0.3] > [model::tanh_value $fit 1.3] + 150e-15}
} -result 1

test fit-3.3 {a tanh fit needs six points} -body {
    model::fit_tanh {0.3 0.5 0.7} {1e-13 2e-13 3e-13}
} -returnCodes error -match glob -result {*at least 6*}

test fit-3.4 {a garbled capacitance is refused} -body {
    model::fit_tanh {0.3 0.4 0.5 0.6 0.7 0.8} {1e-13 2e-13 x 3e-13 3e-13 3e-13}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------ line

test fit-4.1 {line inductance and shunt capacitance are recovered} -body {
    set freqs {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9 2.7e9}
    set b [lmap f $freqs {expr {2.0 * $pi * $f * 80e-15 - 1.0 / (2.0 * $pi * $f * 1.56e-9)}}]
    lassign [model::line_fit $freqs $b] inductance capacitance
    list [near $inductance 1.56e-9 1e-9] [near $capacitance 80e-15 1e-6]
} -result {1 1}

test fit-4.2 {a capacitive susceptance gives no inductance} -body {
    set freqs {2.2e9 2.7e9}
    model::line_fit $freqs [lmap f $freqs {expr {2.0 * $pi * $f * 1e-12}}]
} -returnCodes error -match glob -result {*no positive inductance*}

test fit-4.3 {line loss as a power of frequency} -body {
    set freqs {2.2e9 2.44e9 2.7e9}
    set g [lmap f $freqs {expr {2.7e-3 * pow(2.44e9 / $f, 1.96)}}]
    lassign [model::power_fit $freqs $g 2.44e9] g_ref exponent
    list [near $g_ref 2.7e-3 1e-9] [near $exponent 1.96 1e-9]
} -result {1 1}

test fit-4.4 {line loss refuses a negative conductance} -body {
    model::power_fit {2.2e9 2.7e9} {1e-3 -1e-3} 2.44e9
} -returnCodes error -match glob -result {*positive*}

# ------------------------------------------------------------- comparison

test fit-5.1 {worst error is the largest in either order} -body {
    set entries {{a 101 100} {b 97 100} {c 100.5 100}}
    list [model::worst_error $entries] [model::worst_error [lreverse $entries]]
} -result {{3.0 b} {3.0 b}}

test fit-5.2 {worst error of a factor of two} -body {
    lindex [model::worst_error {{a 2 1} {b 1 1}}] 0
} -result 100.0

test fit-5.3 {worst error refuses no points} -body {
    model::worst_error {}
} -returnCodes error -match glob -result {no points*}

test fit-5.4 {worst error refuses a garbled value} -body {
    model::worst_error {{a 1.0 1.0} {b nan 1.0}}
} -returnCodes error -match glob -result {*not a number*}

test fit-5.5 {worst error refuses a zero reference} -body {
    model::worst_error {{a 1.0 0}}
} -returnCodes error -match glob -result {*zero*}

# ------------------------------------------------------------ parameters

test fit-6.1 {the card lists every parameter as key=value} -body {
    set text [model::card ilirez_vco_fit [dict create lline 1.56e-9 amp1 0.8]]
    list [string match "*.model ilirez_vco_fit ilirez_vco*" $text] \
        [regexp {\+ amp1=0.8\n\+ lline=1.56e-09} $text]
} -result {1 1}

test fit-6.2 {the card refuses a value that is no number} -body {
    model::card ilirez_vco_fit [dict create lline abc]
} -returnCodes error -match glob -result {*not a number*}

test fit-6.3 {the fixture names inner nets as the flat core does} -body {
    set text [fit::fixture_text]
    list [regexp {xdut\.xvar_gp_lo} $text] [regexp {xdut\.xvar\.} $text] \
        [regexp -line {^\.include .*ilirez_core} $text]
} -result {1 0 0}

test fit-6.4 {a template that sets the fit's bias again is refused} -body {
    fit::check_overrides {{.param tank_cm=1.2 vref_value=1.27}} \
        ".param drive_amp=0.8\n.param tank_cm=0.9 vref_value=1.1"
} -returnCodes error -result {the template sets tank_cm again after the fit's value}

test fit-6.5 {the model's templates leave the fit's parameters alone} -body {
    set params [list ".param drive_amp1=0.8 drive_amp2=1.1 drive_freq=2.5e9" \
        ".param tank_cm=1.2 vref_value=1.27"]
    foreach template {blocks.sp bank.sp core_drive.sp vco_check.sp} {
        fit::check_overrides $params [meas::read_text [file join $root model $template]]
    }
    set done 1
} -result 1

# ------------------------------------------------------- whole-VCO reading

# A 20 ns record at a 20 ps trapezoidal step of an oscillation at 2.4 GHz,
# with the settle pulse's drive byp falling from byp_start and the bits
# holding code 5 on a 1.8 V supply
proc vco_record {byp_start} {
    set pi [expr {acos(-1.0)}]
    set step 20e-12
    set warped [expr {atan($pi * 2.4e9 * $step) / ($pi * $step)}]
    set wave [dict create time {} vtank {} vout {} byp {} b0 {} b1 {} b2 {} b3 {}]
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * $step}]
        dict lappend wave time $t
        dict lappend wave vtank [expr {0.8 * sin(2.0 * $pi * $warped * $t)}]
        dict lappend wave vout [expr {0.3 * sin(2.0 * $pi * $warped * $t - 0.4)}]
        dict lappend wave byp [expr {$byp_start * (1.0 - $t / 40e-9)}]
        foreach bit {0 1 2 3} level {1.79 0.01 1.8 0.0} {
            dict lappend wave b$bit $level
        }
    }
    return $wave
}

test fit-7.1 {a settled record with the pulse ended reads its frequency} -body {
    set reading [fit::vco_reading [vco_record 0.05] 5 1.8]
    list [near [dict get $reading freq] 2.4e9 1e-5] [near [dict get $reading swing_pp] 0.6 0.01]
} -result {1 1}

test fit-7.2 {a record with the settle pulse on is refused} -body {
    fit::vco_reading [vco_record 0.5] 5 1.8
} -returnCodes error -result {settle pulse still on: byp reaches 0.500 V in the record, above 0.3 V}

test fit-7.3 {a record without byp is refused} -body {
    fit::vco_reading [dict remove [vco_record 0.05] byp] 5 1.8
} -returnCodes error -match glob -result {no column byp*}

test fit-7.4 {a record whose bits hold another code is refused} -body {
    fit::vco_reading [vco_record 0.05] 4 1.8
} -returnCodes error -result {the bits hold code 5}

test fit-7.5 {a record in which a bit switches is refused} -body {
    set wave [vco_record 0.05]
    dict set wave b2 [lreplace [dict get $wave b2] end end 0.2]
    fit::vco_reading $wave 5 1.8
} -returnCodes error -result {b2 moves from 0.200 V to 1.800 V in the record, across half the 1.8 V supply}

::tcltest::cleanupTests

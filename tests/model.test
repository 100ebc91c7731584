# Verilog-A model tests

package require tcltest 2
namespace import ::tcltest::test
if {[llength $argv]} {
    ::tcltest::configure {*}$argv
} else {
    ::tcltest::configure -verbose {start pass error}
}

set root [file dirname [file dirname [file normalize [info script]]]]
set model_source [file join $root model ilirez_vco.va]
set card_path [file join $root tests cases model_card.model]

# Make a scratch folder outside the tree
close [file tempfile scratch ilirez_model]
file delete $scratch
file mkdir $scratch
set osdi [file join $scratch ilirez_vco.osdi]
puts "scratch folder $scratch"

set pi [expr {acos(-1.0)}]
set tolerance 1e-6

# ------------------------------------------------------- support procedures

# Relative error, or the absolute one against a zero
proc rel_err {got want} {
    if {$want == 0.0} {
        return [expr {abs($got)}]
    }
    expr {abs($got - $want) / abs($want)}
}

# Parameters of the card's .model line as a dict
proc read_card {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set joined ""
    foreach line [split $text \n] {
        if {[string match {\**} $line]} {
            continue
        }
        append joined " " [string trimleft $line "+"]
    }
    set params {}
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([^\s)]+)} $joined] {
        dict set params [string tolower $name] [expr {double($value)}]
    }
    return $params
}

proc varactor {p state corner vt mutation} {
    set suffix _b${state}_a$corner
    set x [expr {$vt - [dict get $p cv_v0$suffix]}]
    if {$mutation eq "tune_sign"} {
        set x [expr {-$x}]
    }
    expr {[dict get $p cv_mid$suffix] + [dict get $p cv_span$suffix] * tanh($x / [dict get $p cv_vs$suffix])
        + [dict get $p cv_slope$suffix] * $x}
}

# The model's equations, with a mutation to show that the known answers
# catch it: bit_order, weight_x2, on_off_swapped, tune_sign, amp_half.
proc reference {p code vt {enabled 1} {mutation none}} {
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < 4} {incr k} {
        set bit [expr {$mutation eq "bit_order" ? 3 - $k : $k}]
        set on($k) [expr {($code >> $bit) & 1}]
    }
    set state $on(3)

    # Sum the tank capacitance at both amplitudes
    foreach corner {1 2} {
        set c [expr {[dict get $p cfix_a$corner] + [varactor $p $state $corner $vt $mutation]}]
        for {set k 0} {$k < 4} {incr k} {
            set c_on [dict get $p cbon${k}_a$corner]
            set c_off [dict get $p cboff${k}_a$corner]
            switch -- $mutation {
                weight_x2 {set c_on [expr {$c_off + 2.0 * ($c_on - $c_off)}]}
                on_off_swapped {lassign [list $c_off $c_on] c_on c_off}
            }
            set c [expr {$c + ($on($k) ? $c_on : $c_off)}]
        }
        set ctank($corner) $c
    }

    # Sum the loss other than the line
    set gfixed [expr {[dict get $p gcore] + [dict get $p gv0_b$state] + [dict get $p gv1_b$state] * $vt}]
    for {set k 0} {$k < 4} {incr k} {
        set gfixed [expr {$gfixed + [dict get $p [expr {$on($k) ? "gbon$k" : "gboff$k"}]]}]
    }

    # Run the same four fixed-point passes
    set amp1 [dict get $p amp1]
    set amp2 [dict get $p amp2]
    set scale [expr {$mutation eq "amp_half" ? 0.5 : 1.0}]
    set i1 [expr {$scale * [dict get $p ipair_a1]}]
    set slope [expr {$scale * ([dict get $p ipair_a2] - [dict get $p ipair_a1]) / ($amp2 - $amp1)}]
    set amp [expr {0.5 * ($amp1 + $amp2)}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set c [expr {$ctank(1) + ($ctank(2) - $ctank(1)) * ($amp - $amp1) / ($amp2 - $amp1)}]
        set freq [expr {1.0 / (2.0 * $pi * sqrt([dict get $p lline] * ([dict get $p cline] + $c)))}]
        set gline [expr {[dict get $p gline_ref] * pow([dict get $p fline_ref] / $freq, [dict get $p gline_exp])}]
        set rp [expr {1.0 / ($gline + $gfixed)}]

        # A = (i1 + slope (A - amp1)) R_p, solved for A
        set amp [expr {$rp * ($i1 - $slope * $amp1) / (1.0 - $slope * $rp)}]
    }
    dict create freq $freq amp [expr {$enabled ? $amp : 0.0}]
}

# Operating points of the deck: name, bit voltages b3 b2 b1 b0, tune, en
# voltage, and the code and enable they stand for. The supply is 1.8 V
# above vss, which sits at 0.1 V so that a model tied to ground shows.
set cases {
    c0_low   {0 0 0 0}         0.3 1.8  0 1
    c0_high  {0 0 0 0}         1.1 1.8  0 1
    c15_low  {1.8 1.8 1.8 1.8} 0.3 1.8 15 1
    c15_high {1.8 1.8 1.8 1.8} 1.1 1.8 15 1
    c0_mid   {0 0 0 0}         0.7 1.8  0 1
    c1_mid   {0 0 0 1.8}       0.7 1.8  1 1
    c2_mid   {0 0 1.8 0}       0.7 1.8  2 1
    c4_mid   {0 1.8 0 0}       0.7 1.8  4 1
    c8_mid   {1.8 0 0 0}       0.7 1.8  8 1
    c15_off  {1.8 1.8 1.8 1.8} 0.7 0   15 0
    below    {0 0 0 0.85}      0.7 0.95 0 1
    above    {0 0 0 0.95}      0.7 0.85 1 0
}
set tran_code 5
set tran_tune 0.9
set tran_stop 20e-9
set rload 100.0

# Write the known-answer deck into the scratch folder
proc write_deck {path card osdi tran_data} {
    global cases tran_code tran_tune tran_stop rload
    set lines [list "Known-answer deck of the VCO model" \
        ".include \"$card\"" \
        "vss vss 0 0.1" \
        "vdd vdd vss 1.8" \
        "vtune vtune vss 0.3" \
        "vb3 b3 vss 0" "vb2 b2 vss 0" "vb1 b1 vss 0" "vb0 b0 vss 0" \
        "ven en vss 1.8" \
        "nvco out_p out_n vtune b3 b2 b1 b0 en vdd vss fmon amon ilirez_vco_fit" \
        "rload out_p out_n $rload" \
        ".control" "pre_osdi $osdi" "set num_threads=1" "set numdgt=12" \
        "save v(out_p) v(out_n) v(fmon) v(amon) v(vss)"]
    foreach {name bits vt ven code enabled} $cases {
        foreach source {vb3 vb2 vb1 vb0} value $bits {
            lappend lines "alter $source dc = $value"
        }
        lappend lines "alter vtune dc = $vt" "alter ven dc = $ven" "op" \
            "let f_$name = v(fmon) - v(vss)" "let a_$name = v(amon) - v(vss)" \
            "let p_$name = v(out_p) - v(vss)" "let n_$name = v(out_n) - v(vss)" \
            "print f_$name a_$name p_$name n_$name"
    }
    foreach source {vb3 vb2 vb1 vb0} k {3 2 1 0} {
        lappend lines "alter $source dc = [expr {($tran_code >> $k) & 1 ? 1.8 : 0}]"
    }
    lappend lines "alter vtune dc = $tran_tune" "alter ven dc = 1.8" \
        "tran 10p $tran_stop" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $tran_data v(out_p) v(out_n) v(fmon) v(vss)" \
        "quit" ".endc" ".end"
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
}

# Run ngspice on a deck; a non-zero exit or a reported error raises one.
proc run_ngspice {deck} {
    set out [exec ngspice -b $deck 2>@1]
    foreach pattern {{simulation\(s\) aborted} {^Error} {failed}} {
        if {[regexp -line -- $pattern $out line]} {
            error "ngspice reported \"$line\" for $deck"
        }
    }
    return $out
}

# Name = value figures that the deck printed
proc figures {out} {
    set values {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc figure {name} {
    if {![dict exists $::printed $name]} {
        error "the deck printed no $name"
    }
    dict get $::printed $name
}

# Columns of a wrdata file with a header row
proc read_columns {path} {
    set f [open $path]
    set rows [split [string trim [read $f]] \n]
    close $f
    set names [lindex $rows 0]
    set columns [dict create]
    foreach row [lrange $rows 1 end] {
        foreach name $names value $row {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Times of the rising zero crossings, by linear interpolation
proc rising_crossings {times values} {
    set crossings {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$v0 < 0.0 && $v >= 0.0} {
            lappend crossings [expr {$t0 + ($t - $t0) * -$v0 / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $crossings
}

set card [read_card $card_path]
set printed {}

# ------------------------------------------------------------ reference

test model-ref-1.1 {card holds every parameter the equations use} -body {
    reference $card 15 0.7
    list [dict get $card amp1] [dict get $card amp2] [dict get $card rout]
} -result {0.5 1.5 50.0}

test model-ref-1.2 {each mutation moves a known answer far beyond the tolerance} -body {
    set caught {}
    foreach mutation {bit_order weight_x2 on_off_swapped tune_sign amp_half} {
        set worst 0.0
        foreach {name bits vt ven code enabled} $cases {
            set good [reference $card $code $vt 1]
            set bad [reference $card $code $vt 1 $mutation]
            foreach key {freq amp} {
                set worst [expr {max($worst, [rel_err [dict get $bad $key] [dict get $good $key]])}]
            }
        }
        lappend caught [expr {$worst > 100 * $tolerance}]
    }
    set caught
} -result {1 1 1 1 1}

# ----------------------------------------------------------- compile and run

test model-1.1 {openvaf compiles the model} -body {
    # OpenVAF exits 0 even when it fails, for one when it finds no linker.
    puts "compiling $model_source"
    set out [exec openvaf $model_source -o $osdi 2>@1]
    if {[regexp -nocase {error} $out] || ![file exists $osdi]} {
        error "openvaf wrote no model: $out"
    }
    file size $osdi
} -match regexp -result {^[1-9][0-9]*$}

set deck [file join $scratch known_answer.sp]
set tran_data [file join $scratch tran.txt]

test model-1.2 {ngspice runs the known-answer deck} -body {
    write_deck $deck $card_path $osdi $tran_data
    puts "running ngspice on $deck"
    set printed [figures [run_ngspice $deck]]
    set missing {}
    foreach {name bits vt ven code enabled} $cases {
        foreach prefix {f a p n} {
            if {![dict exists $printed ${prefix}_$name]} {
                lappend missing ${prefix}_$name
            }
        }
    }
    list $missing [file exists $tran_data]
} -result {{} 1}

# ------------------------------------------------------------- known answers

proc check_cases {names key prefix scale} {
    set bad {}
    foreach {name bits vt ven code enabled} $::cases {
        if {$name ni $names} {
            continue
        }
        set want [expr {[dict get [reference $::card $code $vt $enabled] $key] * $scale}]
        set got [figure ${prefix}_$name]
        if {[rel_err $got $want] > $::tolerance} {
            lappend bad [format "%s %s %.9g, want %.9g" $name $key $got $want]
        }
    }
    return $bad
}

test model-2.1 {frequency at codes 0 and 15, tune 0.3 and 1.1 V} -body {
    check_cases {c0_low c0_high c15_low c15_high} freq f 1e-9
} -result {}

test model-2.2 {amplitude at codes 0 and 15, tune 0.3 and 1.1 V} -body {
    check_cases {c0_low c0_high c15_low c15_high} amp a 1.0
} -result {}

test model-2.3 {each bit alone moves the frequency by its own weight} -body {
    check_cases {c0_mid c1_mid c2_mid c4_mid c8_mid} freq f 1e-9
} -result {}

test model-2.4 {each bit alone sets the amplitude through its own loss} -body {
    check_cases {c1_mid c2_mid c4_mid c8_mid} amp a 1.0
} -result {}

test model-2.5 {tuning moves the frequency up and the bank moves it down} -body {
    list [expr {[figure f_c0_high] > [figure f_c0_low]}] \
        [expr {[figure f_c15_low] < [figure f_c0_low]}] \
        [expr {[figure f_c8_mid] < [figure f_c4_mid]}] \
        [expr {[figure f_c4_mid] < [figure f_c2_mid]}] \
        [expr {[figure f_c2_mid] < [figure f_c1_mid]}] \
        [expr {[figure f_c1_mid] < [figure f_c0_mid]}]
} -result {1 1 1 1 1 1}

test model-2.6 {en low gives zero amplitude and keeps the frequency} -body {
    set want [dict get [reference $card 15 0.7 1] freq]
    list [expr {[figure a_c15_off] == 0.0}] [expr {[rel_err [figure f_c15_off] [expr {$want * 1e-9}]] < $tolerance}]
} -result {1 1}

test model-2.7 {outputs rest at half the supply at zero phase} -body {
    set bad {}
    foreach {name bits vt ven code enabled} $cases {
        foreach side {p n} {
            if {abs([figure ${side}_$name] - 0.9) > 1e-9} {
                lappend bad ${side}_$name
            }
        }
    }
    set bad
} -result {}

test model-2.8 {bits and en switch at half the supply} -body {
    list [check_cases {below above} freq f 1e-9] [check_cases {below above} amp a 1.0] \
        [expr {[figure a_below] > 0.1}] [expr {[figure a_above] == 0.0}]
} -result {{} {} 1 1}

# ---------------------------------------------------------------- transient

set columns {}

test model-3.1 {transient record covers the run} -body {
    set columns [read_columns $tran_data]
    set times [dict get $columns time]
    list [expr {[llength $times] > 1000}] [expr {abs([lindex $times end] - $tran_stop) < 1e-15}]
} -result {1 1}

test model-3.2 {zero crossings give the monitored frequency within 0.1%} -body {
    set times [dict get $columns time]
    set diff [lmap p [dict get $columns v(out_p)] n [dict get $columns v(out_n)] {expr {$p - $n}}]
    set crossings [rising_crossings $times $diff]
    set count [llength $crossings]
    set measured [expr {($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
    set monitored [expr {[lindex [dict get $columns v(fmon)] end] - [lindex [dict get $columns v(vss)] end]}]
    puts [format "%d rising crossings, %.6f GHz, monitor %.6f GHz" $count [expr {$measured * 1e-9}] $monitored]
    list [expr {$count > 40}] [expr {[rel_err $measured [expr {$monitored * 1e9}]] < 1e-3}]
} -result {1 1}

test model-3.3 {monitored frequency in the transient is the known answer} -body {
    set want [dict get [reference $card $tran_code $tran_tune] freq]
    set bad {}
    foreach f [dict get $columns v(fmon)] s [dict get $columns v(vss)] {
        if {[rel_err [expr {($f - $s) * 1e9}] $want] > $tolerance} {
            lappend bad $f
        }
    }
    llength $bad
} -result 0

test model-3.4 {swing into the load through rout, centred on half the supply} -body {
    # The load and the two output resistances divide the swing.
    set amp [dict get [reference $card $tran_code $tran_tune] amp]
    set want [expr {$amp * $rload / ($rload + 2.0 * [dict get $card rout])}]
    set high 0.0
    set low 0.0
    set centre 0.0
    foreach p [dict get $columns v(out_p)] n [dict get $columns v(out_n)] s [dict get $columns v(vss)] {
        set high [expr {max($high, $p - $n)}]
        set low [expr {min($low, $p - $n)}]
        set centre [expr {max($centre, abs(0.5 * ($p + $n) - $s - 0.9))}]
    }
    puts [format "differential swing %.5f to %.5f V, want +-%.5f V" $low $high $want]
    list [expr {[rel_err $high $want] < 0.01}] [expr {[rel_err [expr {-$low}] $want] < 0.01}] \
        [expr {$centre < 1e-9}]
} -result {1 1 1}

file delete -force $scratch
::tcltest::cleanupTests

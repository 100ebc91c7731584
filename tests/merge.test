# Finger merge tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass body error skip}
::tcltest::configure {*}$argv

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
source [file join $root layout merge.tcl]

proc case_text {} {
    set channel [open [file join $::test_dir cases merge_fingers.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc merged {} {
    return [merge::netlist [case_text] core "vss tail xpair_tank_p"]
}

# Return the MOS lines of a netlist as dicts of nets and parameters
proc mos_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $line -> d g s b model rest]} {
            set entry [dict create d $d g $g s $s b $b model $model]
            foreach word $rest {
                lassign [split $word =] key value
                dict set entry $key $value
            }
            lappend result $entry
        }
    }
    return $result
}

# Sum the capacitance on each net of the C lines
proc net_capacitance {text} {
    set sums [dict create]
    foreach line [split $text \n] {
        if {[regexp {^C\S+ (\S+) (\S+) ([0-9.eE+-]+)f} $line -> a b value]} {
            foreach net [list $a $b] {
                set sum [expr {[dict exists $sums $net] ? [dict get $sums $net] : 0.0}]
                dict set sums $net [expr {$sum + $value}]
            }
        }
    }
    return $sums
}

# Parallel fingers

test merge-1.1 {four fingers of one device become one with w and nf summed} -body {
    set devices [mos_lines [merged]]
    set main [lindex $devices 0]
    list [dict get $main w] [dict get $main nf] [dict get $main l] [dict get $main g]
} -result {20 4 0.35 gn}

test merge-1.2 {areas and perimeters follow each finger's drain and source} -body {
    set main [lindex [mos_lines [merged]] 0]
    # tail is the drain of the merged device: lsort puts tail before xpair_tank_p
    list [dict get $main d] [dict get $main ad] [dict get $main as] [dict get $main pd] [dict get $main ps]
} -result {tail 4.35 2.9 31.74 21.16}

test merge-1.3 {a finger with another gate or another length stays apart} -body {
    set devices [mos_lines [merged]]
    list [llength $devices] [lmap device $devices {dict get $device nf}] [lmap device $devices {dict get $device l}]
} -result {3 {4 1 1} {0.35 0.35 0.5}}

test merge-1.4 {a device with every terminal on one net is dropped} -body {
    string match "*vss vss vss vss*" [merged]
} -result 0

test merge-1.5 {the total width of each class, length and terminal set is kept} -body {
    set total 0.0
    foreach device [mos_lines [merged]] {
        set total [expr {$total + [dict get $device w]}]
    }
    set total
} -result 30.0

# Other lines and names

test merge-2.1 {every net keeps its capacitance} -body {
    set before [net_capacitance [string map {/ _} [case_text]]]
    set after [net_capacitance [merged]]
    expr {[lsort -stride 2 $before] eq [lsort -stride 2 $after] && [dict size $after] == 4}
} -result 1

test merge-2.2 {hierarchical names lose their slash and the ports take the given order} -body {
    set text [merged]
    set body [join [lrange [split $text \n] 1 end] \n]
    list [regexp -line {^\.subckt core vss tail xpair_tank_p$} $text] [string first / $body]
} -result {1 -1}

test merge-2.3 {a MIM line is kept as it is} -body {
    regexp -line {^X7 xpair_tank_p tail sky130_fd_pr__cap_mim_m3_1 l=16 w=16$} [merged]
} -result 1

test merge-2.4 {an inline comment is removed} -body {
    string first {$} [merged]
} -result -1

# Resistor bodies

proc case_file {name} {
    set channel [open [file join $::test_dir cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc merged_bodies {} {
    set bodies [merge::resistor_bodies [case_file merge_bodies_records.txt]]
    return [merge::netlist [case_file merge_bodies.spice] core "tank_p tp_var vss" $bodies]
}

test merge-4.1 {a resistor record gives its body and both ends} -body {
    merge::resistor_bodies [case_file merge_bodies_records.txt]
} -result {m5_n9600_94680# {tank_p tp_var}}

test merge-4.2 {a body's capacitance is split in halves onto the resistor's ends} -body {
    set caps [net_capacitance [merged_bodies]]
    list [dict get $caps vss] [dict get $caps xvar_gp] [dict get $caps tp_var] [dict exists $caps m5_n9600_94680#]
} -result {32.0 3.2 7.6 0}

test merge-4.3 {a half that lands on the net at its other end is dropped} -body {
    regexp -line {^C2\S* tank_p tank_p} [merged_bodies]
} -result 0

test merge-4.4 {an unparsed resistor record is refused} -body {
    merge::resistor_bodies {device devres sky130_fd_pr__res_generic_m4 0 0 1 1 "a" "b"}
} -returnCodes error -match glob -result {unparsed resistor record*}

# Varactor stripes

proc merged_varactors {} {
    return [merge::netlist [case_file merge_varactors.spice] core "vss vtune xvar_gp xvar_gn"]
}

# Return each varactor line's nets and sizes
proc varactor_lines {text} {
    return [regexp -all -inline -line {^XV\S+ \S+ \S+ \S+ sky130_fd_pr__cap_var_lvt .*$} $text]
}

test merge-5.1 {parallel stripes become one instance with m the stripe count} -body {
    varactor_lines [merged_varactors]
} -result {{XV0 xvar_gn vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=4} {XV1 xvar_gp vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=2} {XV2 vtune xvar_gn vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=1} {XV3 xvar_gn vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=1}}

test merge-5.2 {the stripe count of every instance adds up to the stripes drawn} -body {
    set total 0
    foreach line [varactor_lines [merged_varactors]] {
        regexp {m=([0-9]+)$} $line -> count
        incr total $count
    }
    list $total [regexp -all -line {^X[0-7] } [merged_varactors]]
} -result {8 0}

test merge-5.3 {a varactor without a length is refused} -body {
    merge::netlist "X0 a b c sky130_fd_pr__cap_var_lvt w=2\n" core "a b c"
} -returnCodes error -match glob -result {*varactor X0 has no l*}

test merge-5.4 {a varactor that already has a multiplier is refused} -body {
    merge::netlist "X0 a b c sky130_fd_pr__cap_var_lvt w=2 l=0.18 m=3\n" core "a b c"
} -returnCodes error -match glob -result {*parameters other than w and l*}

test merge-5.5 {a garbled varactor parameter is refused} -body {
    merge::netlist "X0 a b c sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm\n" core "a b c"
} -returnCodes error -match glob -result {*unparsed parameter 'vm'*}

# Refusals

test merge-3.1 {a multiplier other than 1 is refused} -body {
    merge::netlist "X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15 M=4\n" core "a b c d"
} -returnCodes error -match glob -result {*m=4*}

test merge-3.2 {an unparsed parameter is refused} -body {
    merge::netlist "X0 a b c d sky130_fd_pr__nfet_01v8 w=5 l=0.15 junk\n" core "a b c d"
} -returnCodes error -match glob -result {*unparsed parameter 'junk'*}

test merge-3.3 {a MOS without a width is refused} -body {
    merge::netlist "X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n" core "a b c d"
} -returnCodes error -match glob -result {*has no w*}

cleanupTests

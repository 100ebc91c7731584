# Finger and stripe merge of the extracted core
#
# tclsh layout/merge.tcl IN.spice OUT.spice CELL "PORTS" [IN.ext]
#
# Magic writes one MOS a finger. Fingers in parallel (same model, length,
# gate and bulk, and the same pair of source and drain nets) become one
# instance with w summed, nf the finger count and ad, as, pd, ps summed, the
# form of the schematic, so the kit's mismatch draws the same spread. MOS
# whose every terminal is one net (shorted dummies) are dropped. Varactor
# stripes in parallel (same model, size and three nets) become one instance
# with m the stripe count, which ngspice simulates exactly as the stripes and
# LVS reads as their number; the kit's varactor with W or VM summed is not
# the same model. Magic gives a
# metal resistor's body a node of its own; with the .ext file of the
# flattened cell, each capacitor on such a body is split in halves onto the
# resistor's two ends. Every other line is kept. Hierarchical
# net names (xvar.gp or xvar/gp) become xvar_gp, and the subcircuit takes the
# port order given.

namespace eval merge {}

proc merge::parse_params {words} {
    set params [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word'"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

proc merge::net {name} {
    return [string map {/ _ . _} $name]
}

# Return a dict from each metal resistor's body node to its two end nodes,
# read from the device records of a Magic .ext file
proc merge::resistor_bodies {ext_text} {
    set bodies [dict create]
    foreach line [split $ext_text \n] {
        if {![string match "device *sky130_fd_pr__res_generic_m*" $line]} {
            continue
        }
        set names [regexp -all -inline {"[^"]*"} $line]
        if {[llength $names] != 3} {
            error "unparsed resistor record: $line"
        }
        lassign [lmap name $names {merge::net [string trim $name \"]}] body first second
        dict set bodies $body [list $first $second]
    }
    return $bodies
}

proc merge::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

proc merge::is_varactor {model} {
    return [regexp {^sky130_fd_pr__cap_var} $model]
}

# Return the merged netlist text of a flat ext2spice netlist.
proc merge::netlist {text cell ports {bodies {}}} {
    set groups [dict create]
    set order {}
    set stripe_groups [dict create]
    set stripe_order {}
    set stripes 0
    set others {}
    set fingers 0
    set dropped 0
    set moved 0
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        regsub {\s\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        set first_letter [string index $first 0]
        if {[string match .subckt* $first] || [string match .ends* $first]} {
            continue
        }
        set words [lmap word $words {
            if {[string first = $word] >= 0 || [regexp {^[0-9.eE+-]+[a-zA-Z]*$} $word]} {
                set word
            } else {
                merge::net $word
            }
        }]
        if {[string index $first 0] eq "x" && [llength $words] >= 6 \
                && [merge::is_mos [lindex $words 5]]} {
            lassign $words name drain gate source bulk model
            set params [merge::parse_params [lrange $words 6 end]]
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "MOS $name has no $key"
                }
            }
            if {[dict exists $params m] && [dict get $params m] != 1} {
                error "MOS $name has m=[dict get $params m]; extract without merging"
            }
            incr fingers
            if {$drain eq $source && $source eq $gate} {
                incr dropped
                continue
            }
            set pair [lsort [list $drain $source]]
            set key [list $model [dict get $params l] $gate $bulk {*}$pair]
            set swapped [expr {$drain ne [lindex $pair 0]}]
            if {![dict exists $groups $key]} {
                lappend order $key
                dict set groups $key [dict create w 0 nf 0 ad 0 as 0 pd 0 ps 0]
            }
            set group [dict get $groups $key]
            dict set group w [expr {[dict get $group w] + [dict get $params w]}]
            dict set group nf [expr {[dict get $group nf] + 1}]
            foreach {near far} {ad as pd ps} {
                set a [expr {[dict exists $params $near] ? [dict get $params $near] : 0}]
                set b [expr {[dict exists $params $far] ? [dict get $params $far] : 0}]
                if {$swapped} {
                    lassign [list $b $a] a b
                }
                dict set group $near [expr {[dict get $group $near] + $a}]
                dict set group $far [expr {[dict get $group $far] + $b}]
            }
            dict set groups $key $group
        } elseif {$first_letter eq "x" && [llength $words] >= 5 \
                && [merge::is_varactor [lindex $words 4]]} {
            lassign $words name gate well bulk model
            set params [merge::parse_params [lrange $words 5 end]]
            foreach key {w l} {
                if {![dict exists $params $key]} {
                    error "varactor $name has no $key"
                }
            }
            if {[llength [dict keys $params]] != 2} {
                error "varactor $name has parameters other than w and l: [lrange $words 5 end]"
            }
            incr stripes
            set key [list $model [dict get $params w] [dict get $params l] $gate $well $bulk]
            if {![dict exists $stripe_groups $key]} {
                lappend stripe_order $key
                dict set stripe_groups $key 0
            }
            dict incr stripe_groups $key
        } elseif {$first_letter eq "c" && [llength $words] == 4 \
                && ([dict exists $bodies [lindex $words 1]] || [dict exists $bodies [lindex $words 2]])} {
            lassign $words name a b value
            if {[regexp {^([0-9.eE+-]+)f$} $value -> femto]} {
            } elseif {[string is double -strict $value]} {
                set femto [expr {$value * 1e15}]
            } else {
                error "unparsed capacitor value in '$line'"
            }
            set ends_a [expr {[dict exists $bodies $a] ? [dict get $bodies $a] : [list $a $a]}]
            set ends_b [expr {[dict exists $bodies $b] ? [dict get $bodies $b] : [list $b $b]}]
            foreach x $ends_a y $ends_b half {a b} {
                if {$x ne $y} {
                    lappend others "${name}$half $x $y [format %.6g [expr {$femto / 2.0}]]f"
                }
            }
            incr moved
        } else {
            lappend others [join $words " "]
        }
    }

    set lines [list "* $cell, extracted by Magic with parallel fingers merged (layout/merge.tcl)" \
        ".subckt $cell $ports"]
    set index 0
    foreach key $order {
        lassign $key model length gate bulk drain source
        set group [dict get $groups $key]
        set sizes {}
        foreach param {w nf ad as pd ps} {
            lappend sizes "$param=[format %.6g [dict get $group $param]]"
        }
        lappend lines "XM$index $drain $gate $source $bulk $model l=$length [join $sizes { }]"
        incr index
    }
    set varactor_index 0
    foreach key $stripe_order {
        lassign $key model width length gate well bulk
        lappend lines "XV$varactor_index $gate $well $bulk $model w=$width l=$length m=[dict get $stripe_groups $key]"
        incr varactor_index
    }
    lappend lines {*}$others ".ends $cell"
    puts stderr "merge: $fingers fingers into $index MOS, $dropped shorted dummies dropped, $stripes varactor stripes into $varactor_index instances, $moved resistor-body capacitors split onto their ends, [llength $others] other lines kept"
    return "[join $lines \n]\n"
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] ni {4 5}} {
        puts stderr "usage: tclsh layout/merge.tcl IN.spice OUT.spice CELL PORTS \[IN.ext\]"
        exit 2
    }
    lassign $argv in out cell ports ext
    set channel [open $in]
    set text [read $channel]
    close $channel
    set bodies {}
    if {$ext ne ""} {
        set channel [open $ext]
        set bodies [merge::resistor_bodies [read $channel]]
        close $channel
    }
    set channel [open $out w]
    puts -nonewline $channel [merge::netlist $text $cell $ports $bodies]
    close $channel
}

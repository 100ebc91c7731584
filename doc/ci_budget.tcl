# Time budget of a make check run
#
# tclsh doc/ci_budget.tcl FOLDER CONFIG... reads what make check wrote in
# FOLDER: build.seconds (the build and tests before the sign-off), wall.seconds
# (the whole check), and for each configuration NAME.times (the CPU time of its
# signoff run and everything it started, from the shell's times) and its
# report, build/signoff/NAME/report.json. The minutes in series are the build
# and, of the configurations that run side by side, the longest time spent
# outside the spec check (signoff's own extraction, LVS, DRC and the faults).
# CI is refused after 120 minutes and may run on 2 cores, so the CPU time must
# stay below 2 x (120 - minutes in series).

package require json

proc read_file {path} {
    if {![file exists $path]} {
        puts "error: $path is missing"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc number {path} {
    set text [string trim [read_file $path]]
    if {![string is double -strict $text]} {
        puts "error: $path holds '$text', not a number"
        exit 1
    }
    return $text
}

# "1m2.500s" in seconds
proc shell_seconds {text} {
    if {![regexp {^(\d+)m([\d.]+)s$} $text -> minutes seconds]} {
        error "not a shell time: '$text'"
    }
    return [expr {$minutes * 60 + $seconds}]
}

set folder [lindex $argv 0]
set configs [lrange $argv 1 end]
set build [number [file join $folder build.seconds]]
set wall [number [file join $folder wall.seconds]]

# the build and tests run one tool at a time; their wall time stands in for
# their CPU time
set cpu $build
set outside 0.0
foreach config $configs {
    # the second line of times is the children's user and system time
    set lines [split [string trim [read_file [file join $folder $config.times]]] \n]
    if {[llength $lines] != 2 || [llength [lindex $lines 1]] != 2} {
        puts "error: [file join $folder $config.times] is not the output of times"
        exit 1
    }
    lassign [lindex $lines 1] user system
    set seconds [expr {[shell_seconds $user] + [shell_seconds $system]}]
    set cpu [expr {$cpu + $seconds}]

    set report [::json::json2dict [read_file [file join build signoff $config report.json]]]
    set side 0.0
    dict for {check body} [dict get $report checks] {
        if {$check ne "spec" && [dict exists $body seconds]} {
            set side [expr {$side + [dict get $body seconds]}]
        }
    }
    set outside [expr {max($outside, $side)}]
    puts [format "%-12s CPU %6.1f min, outside the spec check %5.1f min" $config \
        [expr {$seconds / 60.0}] [expr {$side / 60.0}]]
}

set serial [expr {($build + $outside) / 60.0}]
set budget [expr {2 * (120 - $serial)}]
set cpu_min [expr {($cpu + 0.0) / 60.0}]
puts [format "wall time %.1f min (aim 30 min on 8 cores)" [expr {$wall / 60.0}]]
puts [format "minutes in series %.1f (build and tests %.1f, longest time outside a spec check %.1f)" \
    $serial [expr {$build / 60.0}] [expr {$outside / 60.0}]]
puts [format "CPU time %.1f min (the sign-off runs and the build), budget 2 x (120 - %.1f) = %.1f min: %s" $cpu_min $serial $budget \
    [expr {$cpu_min < $budget ? "inside" : "OVER"}]]
if {$cpu_min >= $budget} {
    exit 1
}

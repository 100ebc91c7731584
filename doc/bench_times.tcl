# Bench run times of a sign-off run
#
# tclsh doc/bench_times.tcl RUN [CPU_TABLE] prints, for each bench of the
# sign-off run in folder RUN, its runs, their mean and longest wall time, and,
# given the table that doc/cpu_watch.tcl wrote, the CPU time of its ngspice
# runs in all.

set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/ilirez"}]
set table [lindex $argv 1]
set benches [file join $run spec]
if {![file isdirectory $benches]} {
    puts "no sign-off run in $run"
    exit 1
}

# CPU seconds of each deck
array set cpu {}
if {$table ne ""} {
    if {![file exists $table]} {
        puts "no CPU table $table"
        exit 1
    }
    set channel [open $table r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            lassign $line deck seconds
            set deck [file normalize $deck]
            set cpu($deck) [expr {[info exists cpu($deck)] ? $cpu($deck) + $seconds : $seconds}]
        }
    }
    close $channel
}

# time each run from its deck to its last output
puts [format "%-8s %5s %10s %10s %10s" bench runs "mean s" "longest s" "CPU s"]
foreach bench [lsort [glob -nocomplain -type d -directory $benches *]] {
    set times {}
    set used 0.0
    set timed 0
    foreach point [glob -nocomplain -type d -directory $bench *] {
        set deck [file join $point run.sp]
        if {![file exists $deck]} {
            continue
        }
        set last 0
        foreach path [glob -nocomplain -directory $point *] {
            set last [expr {max($last, [file mtime $path])}]
        }
        lappend times [expr {$last - [file mtime $deck]}]
        set key [file normalize $deck]
        if {[info exists cpu($key)]} {
            set used [expr {$used + $cpu($key)}]
            incr timed
        }
    }
    if {![llength $times]} {
        continue
    }
    set mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
    if {$table eq ""} {
        set cpu_text -
    } elseif {$timed < [llength $times]} {
        set cpu_text "[format %.0f $used] ([expr {[llength $times] - $timed}] runs not seen)"
    } else {
        set cpu_text [format %.0f $used]
    }
    puts [format "%-8s %5d %10.0f %10d %10s" [file tail $bench] [llength $times] $mean \
        [tcl::mathfunc::max {*}$times] $cpu_text]
}

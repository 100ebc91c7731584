# Bench run times of a sign-off run

set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/ilirez"}]
set benches [file join $run spec]
if {![file isdirectory $benches]} {
    puts "no sign-off run in $run"
    exit 1
}

# time each run from its deck to its last output
puts [format "%-8s %5s %10s %10s" bench runs "mean s" "longest s"]
foreach bench [lsort [glob -nocomplain -type d -directory $benches *]] {
    set times {}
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
    }
    if {![llength $times]} {
        continue
    }
    set mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
    puts [format "%-8s %5d %10.0f %10d" [file tail $bench] [llength $times] $mean [tcl::mathfunc::max {*}$times]]
}

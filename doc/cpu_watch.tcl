# CPU time of every ngspice run while a sign-off runs
#
# tclsh doc/cpu_watch.tcl OUT STOP reads /proc once a second and keeps, for
# each ngspice process, its deck and the user and system time it has used so
# far. It writes "deck seconds" lines to OUT and ends once the file STOP
# exists. A run that ends between two readings loses what it used after the
# last one, at most a second.

lassign $argv out stop
if {$out eq "" || $stop eq ""} {
    puts stderr "usage: tclsh doc/cpu_watch.tcl OUT STOP"
    exit 2
}
set tick 100.0
catch {set tick [exec getconf CLK_TCK]}

proc write_table {out} {
    global used deck
    set channel [open $out.tmp w]
    foreach key [array names used] {
        puts $channel "$deck($key) [format %.2f $used($key)]"
    }
    close $channel
    file rename -force $out.tmp $out
}

while {1} {
    foreach dir [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $dir]
        if {[catch {
            set channel [open $dir/cmdline r]
            fconfigure $channel -translation binary
            set words [split [string trimright [read $channel] \0] \0]
            close $channel
            set channel [open $dir/stat r]
            set stat [read $channel]
            close $channel
        }]} {
            continue
        }
        if {[file tail [lindex $words 0]] ne "ngspice"} {
            continue
        }
        # fields after the command name in parentheses: utime is the 12th, stime the 13th
        set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
        set seconds [expr {([lindex $fields 11] + [lindex $fields 12]) / $tick}]
        # a process is its id and start time, as ids come round again
        set key $pid:[lindex $fields 19]
        set used($key) $seconds
        set deck($key) [lindex $words end]
    }
    write_table $out
    if {[file exists $stop]} {
        break
    }
    after 1000
}

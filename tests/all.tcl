# Ilirez test suite

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# run each test file in its own interpreter
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    puts "running $name"
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    if {$total == 0} {
        lappend broken $name
    }
}

# A file that ran no test or printed no summary counts as a failure.
foreach name $broken {
    puts "$name ran no test or printed no summary"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

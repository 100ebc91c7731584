# Datasheet plots from a sign-off run

set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/ilirez"}]
set out doc
set corners {tt ss_cold ff_hot}

proc figures {path name} {
    set values {}
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    close $stream
    if {![llength $values]} {
        error "$path holds no $name figure"
    }
    return $values
}

# collect the tuning curves of each corner
set data [file join build plots]
file mkdir $data
set plotted {}
foreach corner $corners {
    set log [file join $run spec tuning $corner post.log]
    if {![file exists $log]} {
        puts "no $log, so $corner is left out of the tuning plot"
        continue
    }
    lappend plotted $corner
    puts "reading $log"
    set low [figures $log freq_lo_mhz]
    set high [figures $log freq_hi_mhz]
    set stream [open [file join $data tuning_$corner.txt] w]
    for {set code 0} {$code < [llength $low]} {incr code} {
        puts $stream "$code [lindex $low $code] [lindex $high $code]"
    }
    close $stream
}

# write the tuning plot
set script [open [file join $data tuning.gp] w]
puts $script "set terminal pngcairo size 640,420 font ',10' noenhanced"
puts $script "set output '[file join $out tuning.png]'"
puts $script "set xlabel 'band code'"
puts $script "set ylabel 'frequency (MHz)'"
puts $script "set title 'Ilirez tuning reach at vtune 0.3 V and 1.3 V, schematic'"
puts $script "set grid"
puts $script "set key top right"
puts $script "set arrow from graph 0, first 2380 to graph 1, first 2380 nohead dt 2"
puts $script "set arrow from graph 0, first 2500 to graph 1, first 2500 nohead dt 2"
set curves {}
set colour 1
if {![llength $plotted]} {
    error "no tuning post log under [file join $run spec tuning]"
}
foreach corner $plotted {
    set file [file join $data tuning_$corner.txt]
    lappend curves "'$file' using 1:2:3 with filledcurves lc $colour fs transparent solid 0.3 title '$corner'"
    incr colour
}
puts $script "plot [join $curves {, }]"
close $script
exec gnuplot [file join $data tuning.gp]
puts "wrote [file join $out tuning.png]"

# write the start-up plot at the typical corner
set record [file join $run spec main tt main.dat]
puts "reading $record"
set script [open [file join $data startup.gp] w]
puts $script "set terminal pngcairo size 640,360 font ',10' noenhanced"
puts $script "set output '[file join $out startup.png]'"
puts $script "set xlabel 'time (ns)'"
puts $script "set ylabel 'tank voltage, differential (V)'"
puts $script "set title 'Ilirez start-up from enable, code 8, vtune 0.8 V, tt, schematic'"
puts $script "set xrange \[0:120\]"
puts $script "set grid"
puts $script "plot '$record' every 2::1 using (\$1*1e9):2 with lines lw 0.5 notitle, '$record' every 2::1 using (\$1*1e9):(\$4) with lines lw 1.5 title 'en'"
close $script
exec gnuplot [file join $data startup.gp]
puts "wrote [file join $out startup.png]"

# write the settling plot from the post logs of settling runs, when given
set settling_logs [lrange $argv 1 end]
if {[llength $settling_logs]} {
    set curves {}
    foreach log $settling_logs {
        puts "reading $log"
        set corner [file tail [file dirname $log]]
        set file [file join $data settling_$corner.txt]
        set stream [open $log]
        set rows {}
        foreach line [split [read $stream] \n] {
            if {[regexp {^\s*(\S+) ns after enable\s+\S+ MHz\s+(\S+) MHz$} $line -> t offset]} {
                lappend rows "$t $offset"
            }
        }
        close $stream
        if {![llength $rows]} {
            error "$log holds no settling rows"
        }
        set out_stream [open $file w]
        puts $out_stream [join $rows \n]
        close $out_stream
        lappend curves "'$file' using 1:2 with lines lw 1.5 title '$corner'"
    }
    set script [open [file join $data settling.gp] w]
    puts $script "set terminal pngcairo size 640,360 font ',10' noenhanced"
    puts $script "set output '[file join $out settling.png]'"
    puts $script "set xlabel 'time after enable (ns)'"
    puts $script "set ylabel 'frequency less the reference (MHz)'"
    puts $script "set title 'Ilirez settling after enable, code 8, vtune 0.8 V, schematic'"
    puts $script "set grid"
    puts $script "set yrange \[-6:6\]"
    puts $script "set arrow from graph 0, first 1 to graph 1, first 1 nohead dt 2"
    puts $script "set arrow from graph 0, first -1 to graph 1, first -1 nohead dt 2"
    puts $script "plot [join $curves {, }]"
    close $script
    exec gnuplot [file join $data settling.gp]
    puts "wrote [file join $out settling.png]"
}

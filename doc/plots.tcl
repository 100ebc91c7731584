# Datasheet plots from the model, noise and extracted runs

source [file join [file dirname [info script]] .. meas meas.tcl]

if {[llength $argv] != 4} {
    error "usage: tclsh doc/plots.tcl MODEL_RUN NOISE_RUN MAIN_RECORD SETTLING_LOG"
}
lassign $argv model_run noise_run main_record settling_log
set out doc
set data [file join build plots]
file mkdir $data

proc figures {path name} {
    set values {}
    foreach line [split [meas::read_text $path] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values [meas::number "$name in $path" $value]
        }
    }
    if {![llength $values]} {
        error "$path holds no $name figure"
    }
    return $values
}

proc fields {line} {
    return [regexp -all -inline {\S+} $line]
}

# Read a table with a header line of names and rows of numbers
proc read_table {path names} {
    puts "reading $path"
    set lines [split [meas::read_text $path] \n]
    set header [fields [lindex $lines 0]]
    if {$header ne $names} {
        error "$path: header is '$header', expected '$names'"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set row [fields $line]
        if {![llength $row]} {
            continue
        }
        if {[llength $row] != [llength $names]} {
            error "$path line $line_number: [llength $row] fields, expected [llength $names]: '$line'"
        }
        set numbers {}
        foreach name $names text $row {
            lappend numbers [meas::number "$path line $line_number, $name" $text]
        }
        lappend rows $numbers
    }
    if {![llength $rows]} {
        error "$path: no rows under the header"
    }
    return $rows
}

proc write_data {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    puts "wrote $path"
}

# Write a gnuplot script with the common settings and run it
proc draw {name title xlabel ylabel settings plot} {
    global data out
    set lines [list \
        "set terminal pngcairo size 640,400 font ',10' noenhanced" \
        "set output '[file join $out $name.png]'" \
        "set title '$title'" \
        "set xlabel '$xlabel'" \
        "set ylabel '$ylabel'" \
        "set grid"]
    lappend lines {*}$settings "plot [join $plot {, }]"
    set script [file join $data $name.gp]
    write_data $script "[join $lines \n]\n"
    exec gnuplot $script
    puts "wrote [file join $out $name.png]"
}

proc dashed_level {axis level} {
    return "set arrow from graph 0, $axis $level to graph 1, $axis $level nohead dt 2 lc rgb 'gray30'"
}

# Interpolate a spectrum on log axes
proc spectrum_at {rows frequency} {
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low f1 s1
        lassign $high f2 s2
        if {$f2 <= $f1} {
            error "spectrum frequency does not increase at $f1 Hz"
        }
        if {$frequency >= $f1 * (1 - 1e-9) && $frequency <= $f2 * (1 + 1e-9)} {
            if {$s1 <= 0 || $s2 <= 0} {
                error "spectrum is not positive near $frequency Hz"
            }
            set x [expr {log($frequency / $f1) / log($f2 / $f1)}]
            return [expr {exp(log($s1) + $x * log($s2 / $s1))}]
        }
    }
    error "$frequency Hz lies outside the spectrum"
}

proc terms {offset svn_value svt_value} {
    global si rp q f0 v0 kv kt
    return [dict create \
        tank [expr {$si * $rp**2 * ($f0 / (2.0 * $q * $offset))**2 / $v0**2}] \
        varactor [expr {$svn_value * $kv**2 / (2.0 * $offset**2)}] \
        tail [expr {$svt_value * $kt**2 / (2.0 * $offset**2)}]]
}

# Read the model table
set table_path [file join $model_run model_table.txt]
set model [dict create]
foreach row [read_table $table_path {code tune freq amp}] {
    lassign $row code tune freq amp
    if {$code != int($code) || $code < 0 || $code > 15} {
        error "$table_path: code $code is not a band code"
    }
    set code [expr {int($code)}]
    set key [format %.2f $tune]
    if {[dict exists $model $code $key]} {
        error "$table_path: code $code at $key V is given twice"
    }
    dict set model $code $key $freq
}
for {set code 0} {$code < 16} {incr code} {
    if {![dict exists $model $code]} {
        error "$table_path has no code $code"
    }
    set tunes [lsort -real [dict keys [dict get $model $code]]]
    if {$code == 0} {
        set model_tunes $tunes
    } elseif {$tunes ne $model_tunes} {
        error "$table_path: code $code is tuned at $tunes V, code 0 at $model_tunes V"
    }
}
if {[llength $model_tunes] < 2} {
    error "$table_path: one tune point per code gives no gain"
}
puts "model table: 16 codes at vtune [join $model_tunes {, }] V"

# Read the comparison table of the model run
set log [file join $model_run command.log]
puts "reading $log"
set points {}
set inside 0
set finished 0
set line_number 0
foreach line [split [meas::read_text $log] \n] {
    incr line_number
    if {!$inside} {
        set inside [regexp {^code\s+tune\s} $line]
        continue
    }
    if {[string trim $line] eq ""} {
        break
    }
    if {[regexp {^worst frequency error} $line]} {
        set finished 1
        break
    }
    set row [fields $line]
    if {[llength $row] != 7} {
        error "$log line $line_number: expected 7 fields of the comparison table, found '$line'"
    }
    set numbers {}
    foreach name {code tune model_mhz vco_mhz error model_v vco_v} text $row {
        lappend numbers [meas::number "$log line $line_number, $name" $text]
    }
    lassign $numbers code tune model_mhz vco_mhz
    if {$code != int($code)} {
        error "$log line $line_number: code $code is not a whole number"
    }
    set code [expr {int($code)}]
    set key [format %.2f $tune]
    if {![dict exists $model $code $key]} {
        error "$log line $line_number: the model table has no code $code at $key V"
    }
    set table_mhz [expr {[dict get $model $code $key] / 1e6}]
    if {abs($model_mhz - $table_mhz) > 0.002} {
        error "$log line $line_number: model $model_mhz MHz at code $code, $key V, but $table_mhz MHz in $table_path"
    }
    lappend points "$tune $vco_mhz $code"
}
if {!$inside} {
    error "$log holds no comparison table (no line beginning 'code   tune')"
}
if {!$finished} {
    error "$log: the comparison table ends before its 'worst frequency error' line"
}
if {![llength $points]} {
    error "$log: the comparison table has no rows"
}
puts "comparison table: [llength $points] extracted VCO points"

# Write the frequency and gain of each code
set curves {}
set gains {}
for {set code 0} {$code < 16} {incr code} {
    set rows {}
    foreach tune $model_tunes {
        lappend rows "$tune [expr {[dict get $model $code $tune] / 1e6}] $code"
    }
    lappend curves [join $rows \n]
    set rows {}
    foreach low [lrange $model_tunes 0 end-1] high [lrange $model_tunes 1 end] {
        set step [expr {([dict get $model $code $high] - [dict get $model $code $low]) / ($high - $low) / 1e6}]
        lappend rows "[expr {($low + $high) / 2.0}] $step $code"
    }
    lappend gains [join $rows \n]
}
set curves_file [file join $data tuning_model.txt]
set points_file [file join $data tuning_vco.txt]
set gains_file [file join $data kvco_model.txt]
write_data $curves_file "[join $curves \n\n]\n"
write_data $points_file "[join $points \n]\n"
write_data $gains_file "[join $gains \n\n]\n"

# Draw the tuning plot
set codes {
    "set palette rgbformulae 33,13,10"
    "set cbrange \[0:15\]"
    "set cbtics 0, 3, 15"
    "set cblabel 'band code'"
}
draw tuning "Ilirez frequency against tune voltage, tt: model (lines), extracted VCO (points)" \
    "vtune (V)" "frequency (MHz)" \
    [list {*}$codes "set key bottom right box opaque" "set xrange \[0.25:1.35\]" \
        [dashed_level first 2380] [dashed_level first 2500]] \
    [list "'$curves_file' using 1:2:3 with lines lw 1.5 lc palette notitle" \
        "NaN with lines lw 1.5 lc rgb 'gray40' title 'model, one line per code'" \
        "'$points_file' using 1:2 with points pt 6 ps 1.2 lc rgb 'black' title 'extracted VCO'"]

# Draw the gain plot
# The limits of 30 and 90 MHz/V hold the gain averaged over the tune range,
# so no limit lines are drawn against the local gain.
draw kvco "Ilirez local fine-tune gain, 0.25 V steps, tt, model" \
    "vtune (V)" "fine-tune gain (MHz/V)" \
    [list {*}$codes "set key bottom center box opaque" "set xrange \[0.25:1.35\]"] \
    [list "'$gains_file' using 1:2:3 with linespoints lw 1.5 pt 7 ps 0.5 lc palette notitle" \
        "NaN with linespoints lw 1.5 pt 7 ps 0.5 lc rgb 'gray40' title 'model, one line per code'"]

# Read the start-up record
puts "reading $main_record"
set wave [meas::read_wave $main_record]
set time [meas::column $wave time]
set vtank [meas::column $wave vtank]
set enable [meas::column $wave en]
if {[lindex $time end] < 120e-9} {
    error "$main_record ends at [lindex $time end] s, before 120 ns"
}
set half [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
set rows {}
set rise {}
foreach t $time v $vtank e $enable {
    if {$t > 120e-9} {
        break
    }
    if {$rise eq "" && $e > $half} {
        set rise $t
    }
    lappend rows [format "%.4f %.6g %.6g" [expr {$t * 1e9}] $v $e]
}
if {$rise eq ""} {
    error "$main_record: en does not rise within 120 ns"
}
puts [format "start-up record: %d rows to 120 ns, en rises at %.2f ns" [llength $rows] [expr {$rise * 1e9}]]
set startup_file [file join $data startup.txt]
write_data $startup_file "[join $rows \n]\n"

# Draw the start-up plot
draw startup "Ilirez start-up from enable, code 8, vtune 0.8 V, tt, extracted" \
    "time (ns)" "voltage (V)" \
    [list "set xrange \[0:120\]" "set yrange \[-2:2\]" "set key bottom right box opaque"] \
    [list "'$startup_file' using 1:2 with lines lw 0.5 lc rgb '#1f5fbf' title 'tank, differential'" \
        "'$startup_file' using 1:3 with lines lw 1.5 lc rgb '#c03020' title 'en'"]

# Read the settling log, whose rows alone are indented
puts "reading $settling_log"
set rows {}
set line_number 0
foreach line [split [meas::read_text $settling_log] \n] {
    incr line_number
    if {![regexp {^\s+\S} $line]} {
        continue
    }
    if {![regexp {^\s*(\S+) ns after enable\s+(\S+) MHz\s+(\S+) MHz$} $line -> t freq offset]} {
        error "$settling_log line $line_number: garbled settling row '$line'"
    }
    set t [meas::number "$settling_log line $line_number, time" $t]
    meas::number "$settling_log line $line_number, frequency" $freq
    set offset [meas::number "$settling_log line $line_number, offset" $offset]
    lappend rows "$t $offset"
}
if {![llength $rows]} {
    error "$settling_log holds no settling rows"
}
set settled [format %g [lindex [figures $settling_log settle_time_ns] end]]
puts "settling log: [llength $rows] rows, within 1 MHz from $settled ns on"
set settling_file [file join $data settling.txt]
write_data $settling_file "[join $rows \n]\n"

# Draw the settling plot
draw settling "Ilirez settling after enable, code 8, vtune 0.8 V, tt, extracted" \
    "time after enable (ns)" "frequency less the reference (MHz)" \
    [list "set yrange \[-6:6\]" "set key bottom right box opaque" \
        [dashed_level first 1] [dashed_level first -1] \
        "set arrow from first $settled, graph 0 to first $settled, graph 1 nohead dt 3 lc rgb 'gray30'" \
        "set label 'within 1 MHz from $settled ns' at first $settled, first 4.5 offset 0.5, 0"] \
    [list "'$settling_file' using 1:2 with linespoints lw 1.5 pt 7 ps 0.4 title 'tt'"]

# Read the noise inputs of code 0
set values_path [file join $noise_run noise_c0.txt]
puts "reading $values_path"
set values [meas::read_values $values_path]
foreach name {si rp q f0 v0 df kv kt} {
    set $name [meas::require $values $name $values_path]
}
set gate [read_table [file join $noise_run noise_gate_c0.txt] {frequency svn_spectrum}]
set tail [read_table [file join $noise_run noise_tail_c0.txt] {frequency svt_spectrum}]
if {[llength $gate] != [llength $tail]} {
    error "the gate spectrum has [llength $gate] points, the tail spectrum [llength $tail]"
}
foreach row $gate other $tail {
    if {abs([lindex $row 0] / [lindex $other 0] - 1.0) > 1e-9} {
        error "the gate and tail spectra differ in frequency ([lindex $row 0] and [lindex $other 0] Hz)"
    }
}

# Check the terms against the measurement at df
set here [terms $df [spectrum_at $gate $df] [spectrum_at $tail $df]]
dict set here total [tcl::mathop::+ {*}[dict values $here]]
set there [meas::phase_noise_terms $values]
dict set there total [expr {10 ** ([dict get $there total] / 10.0)}]
foreach term {tank varactor tail total} {
    set level [meas::dbc_hz "$term term from the spectra" [dict get $here $term]]
    set reference [meas::dbc_hz "$term term of meas::phase_noise_terms" [dict get $there $term]]
    set difference [expr {$level - $reference}]
    puts [format "check at %.3g MHz, %s: spectra %.2f dBc/Hz, meas::phase_noise_terms %.2f dBc/Hz, difference %+.3f dB" \
        [expr {$df / 1e6}] $term $level $reference $difference]
    if {abs($difference) > 0.1} {
        error "the $term term from the spectra differs from meas::phase_noise_terms by [format %.3f $difference] dB at $df Hz"
    }
}
set marker [meas::dbc_hz "total at $df Hz" [dict get $here total]]

# Write the terms against offset
set rows {}
foreach row $gate other $tail {
    set offset [lindex $row 0]
    set levels [terms $offset [lindex $row 1] [lindex $other 1]]
    dict set levels total [tcl::mathop::+ {*}[dict values $levels]]
    set line [format %.6g $offset]
    dict for {term ratio} $levels {
        append line [format " %.4f" [meas::dbc_hz "$term term at $offset Hz" $ratio]]
    }
    lappend rows $line
}
set noise_file [file join $data noise_c0.txt]
write_data $noise_file "[join $rows \n]\n"
write_data [file join $data noise_marker.txt] [format "%.6g %.4f\n" $df $marker]

# Draw the noise plot
draw noise "Ilirez phase-noise estimate by term, tt, code 0, extracted (an estimate from .noise)" \
    "offset (Hz)" "phase noise (dBc/Hz)" \
    [list "set logscale x" "set xrange \[1e4:1e7\]" "set format x '%.0s%c'" \
        "set key top right box opaque" [dashed_level first -108] \
        [format "set label '%.1f dBc/Hz at %.3g MHz' at first %.6g, first %.4f offset -14, -2" \
            $marker [expr {$df / 1e6}] $df $marker]] \
    [list "'$noise_file' using 1:2 with lines lw 1.5 title 'tank'" \
        "'$noise_file' using 1:3 with lines lw 1.5 title 'varactor bias'" \
        "'$noise_file' using 1:4 with lines lw 1.5 title 'tail and bias low frequency'" \
        "'$noise_file' using 1:5 with lines lw 2.5 lc rgb 'black' title 'total'" \
        "'[file join $data noise_marker.txt]' using 1:2 with points pt 7 ps 1.2 lc rgb 'black' notitle"]

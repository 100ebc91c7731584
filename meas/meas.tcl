# Ilirez measurement procedures

namespace eval meas {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Numbers

# Accept plain decimal numbers only. Tcl itself would also take hex, NaN and
# Inf, and would read a leading zero as octal.
proc meas::is_number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        return 0
    }
    set value [scan $text %g]
    return [expr {abs($value) <= 1.7976931348623157e308}]
}

proc meas::number {what text} {
    if {![is_number $text]} {
        error "$what is not a number: '$text'"
    }
    return [scan $text %g]
}

proc meas::mean {values} {
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Files

proc meas::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc meas::read_wave {path} {
    set lines [split [read_text $path] \n]

    # Find the header line
    set header {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set header [regexp -all -inline {\S+} $line]
        if {[llength $header]} {
            break
        }
    }
    if {![llength $header]} {
        error "$path: empty file"
    }
    foreach name $header {
        if {[is_number $name]} {
            error "$path: no header line, line $line_number holds numbers"
        }
    }
    if {[lindex $header 0] ne "time"} {
        error "$path: first column is '[lindex $header 0]', expected time"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: duplicate column names in header '$header'"
    }
    set width [llength $header]

    # Read the rows
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set rows 0
    foreach line [lrange $lines $line_number end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != $width} {
            error "$path line $line_number: ragged row with [llength $fields] fields, header has $width"
        }
        set index 0
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $line_number: column [lindex $header $index] is not a number: '$field'"
            }
            lappend column($index) [scan $field %g]
            incr index
        }
        incr rows
    }
    if {$rows < 10} {
        error "$path: only $rows data rows, at least 10 are needed"
    }

    # Check the time axis
    set previous {}
    set row 0
    foreach t $column(0) {
        incr row
        if {$previous ne "" && $t <= $previous} {
            error "$path: time does not increase at data row $row ($previous then $t)"
        }
        set previous $t
    }

    set wave [dict create]
    for {set index 0} {$index < $width} {incr index} {
        dict set wave [lindex $header $index] $column($index)
    }
    return $wave
}

proc meas::read_values {path} {
    set values [dict create]
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} [lindex $fields 0]]} {
            error "$path line $line_number: expected 'name value', found '$line'"
        }
        lassign $fields name text
        if {![is_number $text]} {
            error "$path line $line_number: value of $name is not a number: '$text'"
        }
        if {[dict exists $values $name]} {
            error "$path line $line_number: $name is given twice"
        }
        dict set values $name [scan $text %g]
    }
    if {![dict size $values]} {
        error "$path: no values"
    }
    return $values
}

proc meas::require {values name source} {
    if {![dict exists $values $name]} {
        error "$source has no $name"
    }
    return [dict get $values $name]
}

proc meas::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column $name in the wave (columns: [dict keys $wave])"
    }
    return [dict get $wave $name]
}

# Record slices

proc meas::check_pair {time values} {
    if {[llength $time] != [llength $values]} {
        error "time has [llength $time] samples, values have [llength $values]"
    }
}

# Return the samples with from <= t <= to as {time values}
proc meas::window {time values from to} {
    check_pair $time $values
    set first [lsearch -sorted -real -bisect $time $from]
    if {$first < 0 || [lindex $time $first] < $from} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $time $to]
    return [list [lrange $time $first $last] [lrange $values $first $last]]
}

# Return the last span seconds of the record. A record short by up to 1% is
# accepted because decks may drop the first sample of the saved interval.
proc meas::last_window {time values span} {
    set start [lindex $time 0]
    set stop [lindex $time end]
    if {$stop - $start < 0.99 * $span} {
        error [format "record of %.3f ns is shorter than the %.3f ns needed" \
            [expr {($stop - $start) * 1e9}] [expr {$span * 1e9}]]
    }
    return [window $time $values [expr {$stop - $span}] $stop]
}

# Return the wave with every column cut to its last span seconds
proc meas::last_part {wave span} {
    set span [number span $span]
    set time [column $wave time]
    lassign [last_window $time $time $span] times
    set first [expr {[llength $time] - [llength $times]}]
    set part [dict create]
    dict for {name values} $wave {
        check_pair $time $values
        dict set part $name [lrange $values $first end]
    }
    return $part
}

# Return the wave with every column cut to from <= t <= to. The record must
# reach over the whole span.
proc meas::part {wave from to} {
    set from [number from $from]
    set to [number to $to]
    set time [column $wave time]
    if {![llength $time] || [lindex $time 0] > $from + 1e-15 || [lindex $time end] < $to - 1e-15} {
        error [format "the record does not reach over %.3f to %.3f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    lassign [window $time $time [expr {$from - 1e-15}] [expr {$to + 1e-15}]] times
    if {[llength $times] < 2} {
        error [format "the record holds %d samples from %.3f to %.3f ns" \
            [llength $times] [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set first [lsearch -exact -real $time [lindex $times 0]]
    set last [expr {$first + [llength $times] - 1}]
    set part [dict create]
    dict for {name values} $wave {
        check_pair $time $values
        dict set part $name [lrange $values $first $last]
    }
    return $part
}

# The band code that the b0 to b3 columns hold over a whole record, where a
# bit is set above half the supply; a bit that crosses half the supply fails
proc meas::code_of {wave supply} {
    set supply [number supply $supply]
    if {$supply <= 0} {
        error "supply must be positive, got $supply"
    }
    set code 0
    foreach bit {3 2 1 0} {
        set values [column $wave b$bit]
        if {![llength $values]} {
            error "column b$bit is empty"
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$low > 0.5 * $supply} {
            set code [expr {2 * $code + 1}]
        } elseif {$high < 0.5 * $supply} {
            set code [expr {2 * $code}]
        } else {
            error [format "b%d moves from %.3f V to %.3f V in the record, across half the %.3g V supply" \
                $bit $low $high $supply]
        }
    }
    return $code
}

# Crossings and cycles

# Return the index of the sample that starts each rising crossing. A sample
# lying exactly on the level keeps the previous side, so touching the level
# and turning back is not a crossing.
proc meas::crossing_segments {values level} {
    set segments {}
    set side unknown
    set last_below -1
    set index 0
    foreach value $values {
        if {$value < $level} {
            set side below
            set last_below $index
        } elseif {$value > $level} {
            if {$side eq "below"} {
                lappend segments $last_below
            }
            set side above
        }
        incr index
    }
    return $segments
}

proc meas::rising_crossings {time values {level 0.0}} {
    check_pair $time $values
    set level [number level $level]
    set crossings {}
    foreach index [crossing_segments $values $level] {
        set t0 [lindex $time $index]
        set t1 [lindex $time $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend crossings [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    }
    return $crossings
}

# Return the extreme value of the parabola through sample index and its two
# neighbours, or the sample itself where the parabola does not bend toward it.
# With 20 samples a cycle the highest sample alone can lie 1.2% below the peak.
proc meas::vertex {time values index} {
    set y1 [lindex $values $index]
    if {$index < 1 || $index >= [llength $values] - 1} {
        return $y1
    }
    set t1 [lindex $time $index]
    set x0 [expr {[lindex $time $index-1] - $t1}]
    set x2 [expr {[lindex $time $index+1] - $t1}]
    set d0 [expr {[lindex $values $index-1] - $y1}]
    set d2 [expr {[lindex $values $index+1] - $y1}]
    set det [expr {$x0 * $x2 * ($x0 - $x2)}]
    if {$det == 0} {
        return $y1
    }
    set a [expr {($d0 * $x2 - $d2 * $x0) / $det}]
    set b [expr {($d2 * $x0 * $x0 - $d0 * $x2 * $x2) / $det}]
    if {$a == 0} {
        return $y1
    }
    set apex [expr {-$b / (2.0 * $a)}]
    if {$apex < $x0 || $apex > $x2} {
        return $y1
    }
    return [expr {$y1 - $b * $b / (4.0 * $a)}]
}

# Peak-to-peak of every complete cycle between successive rising crossings,
# each extreme refined by meas::vertex
proc meas::cycle_spans {time values} {
    check_pair $time $values
    set segments [crossing_segments $values 0.0]
    set spans {}
    foreach start [lrange $segments 0 end-1] stop [lrange $segments 1 end] {
        set cycle [lrange $values $start+1 $stop]
        set top [expr {$start + 1 + [lsearch -exact -real $cycle [tcl::mathfunc::max {*}$cycle]]}]
        set bottom [expr {$start + 1 + [lsearch -exact -real $cycle [tcl::mathfunc::min {*}$cycle]]}]
        lappend spans [expr {[vertex $time $values $top] - [vertex $time $values $bottom]}]
    }
    return $spans
}

proc meas::complete_cycles {time values} {
    set spans [cycle_spans $time $values]
    if {[llength $spans] < 2} {
        error "[llength $spans] complete cycles found, at least 2 are needed"
    }
    return $spans
}

# Waveform figures

proc meas::frequency {time values} {
    set crossings [rising_crossings $time $values]
    set count [llength $crossings]
    if {$count < 3} {
        error "$count rising crossings found, at least 3 are needed for a frequency"
    }
    return [expr {($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Return the time step of a record taken at a fixed step, or fail
proc meas::fixed_step {time} {
    set count [llength $time]
    if {$count < 3} {
        error "$count samples are too few to find a fixed time step"
    }
    set steps {}
    foreach earlier [lrange $time 0 end-1] later [lrange $time 1 end] {
        lappend steps [expr {$later - $earlier}]
    }
    set typical [lindex [lsort -real $steps] [expr {$count / 2}]]
    foreach step $steps later [lrange $time 1 end] {
        if {abs($step - $typical) > 0.01 * $typical} {
            error [format "time step %.4g ps ending at %.4f ns differs from the record's step of %.4g ps" \
                [expr {$step * 1e12}] [expr {$later * 1e9}] [expr {$typical * 1e12}]]
        }
    }
    return [expr {([lindex $time end] - [lindex $time 0]) / ($count - 1)}]
}

# The trapezoidal rule at a fixed step h turns an oscillation at f into one at
# fd, with tan(pi fd h) = pi f h. Return f from the fd that a record shows.
proc meas::unwarp {freq step} {
    set freq [number freq $freq]
    set step [number step $step]
    set angle [expr {acos(-1.0) * $freq * $step}]
    if {$freq <= 0 || $step <= 0 || $angle >= acos(-1.0) / 4.0} {
        error [format "a frequency of %g Hz at a step of %g s is outside the range of the correction" $freq $step]
    }
    return [expr {tan($angle) / (acos(-1.0) * $step)}]
}

proc meas::amplitude {time values} {
    return [expr {[mean [complete_cycles $time $values]] / 2.0}]
}

proc meas::swing_pp {time values} {
    return [tcl::mathfunc::min {*}[complete_cycles $time $values]]
}

# The settle pulse must have ended before a reading: the largest value of the
# bypass drive column over the record, which fails above limit volts
proc meas::pulse_ended {wave name limit} {
    set limit [number limit $limit]
    set values [column $wave $name]
    if {![llength $values]} {
        error "column $name is empty"
    }
    set peak [tcl::mathfunc::max {*}$values]
    if {$peak > $limit} {
        error [format "settle pulse still on: %s reaches %.3f V in the record, above %.3g V" \
            $name $peak $limit]
    }
    return $peak
}

# Amplitude and frequency of vtank in each of the last two windows must agree
# before the reading is taken.
proc meas::settled_reading {wave args} {
    set options [dict create -window 10e-9 -amp_tol 0.01 -freq_tol 0.5e6 -fixed_step 0]
    if {[llength $args] % 2} {
        error "settled_reading options must come in pairs: '$args'"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "settled_reading has no option $key (options: [dict keys $options])"
        }
        dict set options $key [number $key $value]
    }
    set span [dict get $options -window]
    if {$span <= 0} {
        error "settled_reading window must be positive, got $span"
    }

    set time [column $wave time]
    set vtank [column $wave vtank]
    set vout [column $wave vout]

    # A record at a fixed step has its frequencies unwarped. Its last step is
    # cut short where the run stops, so that sample is left out.
    set step 0
    if {[dict get $options -fixed_step]} {
        set last [expr {[lindex $time end] - [lindex $time end-1]}]
        set before [expr {[lindex $time end-1] - [lindex $time end-2]}]
        if {$last < 0.99 * $before} {
            foreach name {time vtank vout} {
                set $name [lrange [set $name] 0 end-1]
            }
        }
        set step [fixed_step $time]
    }

    # Measure both windows
    lassign [last_window $time $vtank [expr {2.0 * $span}]] times values
    set middle [expr {[lindex $time end] - $span}]
    foreach part {early late} from [list [lindex $times 0] $middle] to [list $middle [lindex $times end]] {
        lassign [window $times $values $from $to] part_time part_values
        if {[catch {
            set freq [frequency $part_time $part_values]
            if {$step > 0} {
                set freq [unwarp $freq $step]
            }
            dict set reading $part freq $freq
            dict set reading $part amp [amplitude $part_time $part_values]
        } message]} {
            error [format "vtank in the window from %.3f to %.3f ns: %s" \
                [expr {$from * 1e9}] [expr {$to * 1e9}] $message]
        }
    }

    # Compare them
    set amp_early [dict get $reading early amp]
    set amp_late [dict get $reading late amp]
    set amp_change [expr {abs($amp_late - $amp_early) / $amp_late}]
    if {$amp_change > [dict get $options -amp_tol]} {
        error [format "unsettled: vtank amplitude moved by %.3f%% (%.4f V to %.4f V) between the last two %.3g ns windows" \
            [expr {$amp_change * 100.0}] $amp_early $amp_late [expr {$span * 1e9}]]
    }
    set freq_early [dict get $reading early freq]
    set freq_late [dict get $reading late freq]
    if {abs($freq_late - $freq_early) > [dict get $options -freq_tol]} {
        error [format "unsettled: frequency moved by %.3f MHz (%.3f MHz to %.3f MHz) between the last two %.3g ns windows" \
            [expr {($freq_late - $freq_early) / 1e6}] [expr {$freq_early / 1e6}] \
            [expr {$freq_late / 1e6}] [expr {$span * 1e9}]]
    }

    # Read the whole record
    set result [dict create]
    foreach {key command signal} [list freq frequency vtank amp amplitude vtank swing_pp swing_pp vout] {
        if {[catch {dict set result $key [$command $time [set $signal]]} message]} {
            error "$signal over the record: $message"
        }
    }
    if {$step > 0} {
        dict set result freq [unwarp [dict get $result freq] $step]
    }
    return $result
}

proc meas::enable_time {wave} {
    set time [column $wave time]
    set enable [column $wave en]
    set final [lindex $enable end]
    if {$final <= 0} {
        error "en ends at $final V, so the oscillator is never enabled"
    }
    set crossings [rising_crossings $time $enable [expr {$final / 2.0}]]
    if {![llength $crossings]} {
        error "en never rises through half its final value of $final V"
    }
    return [lindex $crossings 0]
}

# Amplitude error at a point after enable, in per cent of a final amplitude
# that the caller reads elsewhere
proc meas::settle_error {wave t_enable final_amp {after 100e-9}} {
    set time [column $wave time]
    set vtank [column $wave vtank]
    set t_enable [number t_enable $t_enable]
    set final_amp [number final_amp $final_amp]
    set after [number after $after]
    if {$final_amp <= 0} {
        error "final amplitude must be positive, got $final_amp"
    }
    set moment [expr {$t_enable + $after}]
    if {$moment < [lindex $time 0] || $moment > [lindex $time end]} {
        error [format "settling point at %.3f ns is outside the record (%.3f to %.3f ns)" \
            [expr {$moment * 1e9}] [expr {[lindex $time 0] * 1e9}] [expr {[lindex $time end] * 1e9}]]
    }

    # Amplitude near the settling point
    lassign [window $time $vtank [expr {$moment - 2e-9}] [expr {$moment + 2e-9}]] times values
    set spans [cycle_spans $times $values]
    if {![llength $spans]} {
        error [format "no complete vtank cycle within 2 ns of %.3f ns" [expr {$moment * 1e9}]]
    }
    set early [expr {[mean $spans] / 2.0}]
    return [expr {abs($early - $final_amp) / $final_amp * 100.0}]
}

# Settled reading over the last 20 ns of the record at path, for the run
# named what
proc meas::reference_reading {path what} {
    puts "reading $path"
    set wave [read_wave $path]
    if {[catch {settled_reading [last_part $wave 20e-9]} reading]} {
        error "$what, last 20 ns of $path: $reading"
    }
    return $reading
}

# Frequency of each window of span seconds, stepped by half a span, from
# start to the end of the record, as {times freqs} at the window centres
proc meas::window_frequencies {time values start span} {
    set start [number start $start]
    set span [number span $span]
    if {$span <= 0} {
        error "window span must be positive, got $span"
    }
    set stop [lindex $time end]
    set times {}
    set freqs {}
    for {set from $start} {$from + $span <= $stop * (1 + 1e-12)} {set from [expr {$from + $span / 2.0}]} {
        lassign [window $time $values $from [expr {$from + $span}]] part_time part_values
        if {[catch {frequency $part_time $part_values} freq]} {
            error [format "window from %.3f ns: %s" [expr {$from * 1e9}] $freq]
        }
        lappend times [expr {$from + $span / 2.0}]
        lappend freqs $freq
    }
    if {![llength $times]} {
        error [format "no window of %.3f ns fits between %.3f ns and the record's end" \
            [expr {$span * 1e9}] [expr {$start * 1e9}]]
    }
    return [list $times $freqs]
}

# Time of the first frequency from which on every one stays within tolerance
# of final. It
# fails when the last one is still outside, because the record then does
# not show the settling.
proc meas::settling_time {times freqs final tolerance} {
    check_pair $times $freqs
    set final [number final $final]
    set tolerance [number tolerance $tolerance]
    if {$tolerance <= 0} {
        error "settling tolerance must be positive, got $tolerance"
    }
    if {![llength $times]} {
        error "no frequencies to judge"
    }
    if {abs([lindex $freqs end] - $final) > $tolerance} {
        error [format "the last frequency %.3f MHz is %.3f MHz from the final %.3f MHz, more than %.3f MHz" \
            [expr {[lindex $freqs end] / 1e6}] [expr {([lindex $freqs end] - $final) / 1e6}] \
            [expr {$final / 1e6}] [expr {$tolerance / 1e6}]]
    }
    set first 0
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {abs([lindex $freqs $index] - $final) > $tolerance} {
            set first [expr {$index + 1}]
        }
    }
    return [lindex $times $first]
}

# Return f_first - f_second, or fail when they differ by more than tolerance
proc meas::frequency_agreement {f_first f_second {tolerance 1e6}} {
    set f_first [number f_first $f_first]
    set f_second [number f_second $f_second]
    set tolerance [number tolerance $tolerance]
    if {$tolerance <= 0} {
        error "frequency tolerance must be positive, got $tolerance"
    }
    set difference [expr {$f_first - $f_second}]
    if {abs($difference) > $tolerance} {
        error [format "frequencies %.3f MHz and %.3f MHz differ by %.3f MHz, more than %.3f MHz" \
            [expr {$f_first / 1e6}] [expr {$f_second / 1e6}] [expr {$difference / 1e6}] \
            [expr {$tolerance / 1e6}]]
    }
    return $difference
}

# Tuning figures

proc meas::kvco {f_low f_high v_low v_high} {
    foreach name {f_low f_high v_low v_high} {
        set $name [number $name [set $name]]
    }
    if {$v_high == $v_low} {
        error "kvco needs two different tuning voltages, both are $v_low V"
    }
    return [expr {($f_high - $f_low) / ($v_high - $v_low)}]
}

proc meas::range_bounds {pair code} {
    if {[llength $pair] != 2} {
        error "range of code $code is not a pair of frequencies: '$pair'"
    }
    lassign $pair a b
    set a [number "range of code $code" $a]
    set b [number "range of code $code" $b]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# The depth is piecewise linear in f and only bends where a range peaks or
# two ranges meet, so its minimum lies on one of the candidates below.
proc meas::coverage_margin {ranges {fmin 2380e6} {fmax 2500e6}} {
    set fmin [number fmin $fmin]
    set fmax [number fmax $fmax]
    if {$fmin >= $fmax} {
        error "coverage band is empty ($fmin to $fmax Hz)"
    }
    if {![llength $ranges]} {
        error "coverage needs at least one range"
    }
    set lows {}
    set highs {}
    set code 0
    foreach pair $ranges {
        lassign [range_bounds $pair $code] low high
        lappend lows $low
        lappend highs $high
        incr code
    }

    # Collect the candidates
    set candidates [list $fmin $fmax {*}$lows {*}$highs]
    foreach low $lows {
        foreach high $highs {
            lappend candidates [expr {($low + $high) / 2.0}]
        }
    }

    # Find the shallowest
    set margin {}
    foreach f $candidates {
        if {$f < $fmin || $f > $fmax} {
            continue
        }
        set depth {}
        foreach low $lows high $highs {
            set reach [expr {min($f - $low, $high - $f)}]
            if {$depth eq "" || $reach > $depth} {
                set depth $reach
            }
        }
        if {$margin eq "" || $depth < $margin} {
            set margin $depth
        }
    }
    return $margin
}

proc meas::step_ratios {ranges} {
    if {[llength $ranges] < 2} {
        error "step ratios need at least two ranges, got [llength $ranges]"
    }
    set centers {}
    set widths {}
    set code 0
    foreach pair $ranges {
        lassign [range_bounds $pair $code] low high
        if {$high == $low} {
            error "range of code $code has zero width"
        }
        lappend centers [expr {($low + $high) / 2.0}]
        lappend widths [expr {$high - $low}]
        incr code
    }
    set ratios {}
    for {set code 0} {$code < [llength $ranges] - 1} {incr code} {
        set step [expr {[lindex $centers $code] - [lindex $centers $code+1]}]
        set width [expr {min([lindex $widths $code], [lindex $widths $code+1])}]
        lappend ratios [expr {$step / $width}]
    }
    return $ratios
}

# Phase noise

# Check the inputs of the estimate, given as a dict, and return them as
# numbers. The pushing kt may take either sign. Every other input has a
# physical sign, and a wrong one means that its reading failed.
proc meas::phase_noise_inputs {inputs} {
    if {[catch {dict size $inputs}]} {
        error "phase noise inputs are not a dict of names and values: '$inputs'"
    }
    set checked [dict create]
    foreach name {si rp q f0 v0 df svn kv svt kt} {
        if {![dict exists $inputs $name]} {
            error "phase noise input $name is missing"
        }
        dict set checked $name [number $name [dict get $inputs $name]]
    }
    foreach name {si rp q f0 v0 df kv} {
        if {[dict get $checked $name] <= 0} {
            error "phase noise needs a positive $name, got [dict get $checked $name]"
        }
    }
    foreach name {svn svt} {
        if {[dict get $checked $name] < 0} {
            error "phase noise needs a non-negative $name, got [dict get $checked $name]"
        }
    }
    return $checked
}

# Return the tank, varactor and tail terms of L(df) as plain ratios, and
# their sum in dBc/Hz as total
proc meas::phase_noise_terms {inputs} {
    set checked [phase_noise_inputs $inputs]
    dict with checked {}
    set tank [expr {$si * $rp**2 * ($f0 / (2.0 * $q * $df))**2 / $v0**2}]
    set varactor [expr {$svn * $kv**2 / (2.0 * $df**2)}]
    set tail [expr {$svt * $kt**2 / (2.0 * $df**2)}]
    set total [expr {10.0 * log10($tank + $varactor + $tail)}]
    return [dict create tank $tank varactor $varactor tail $tail total $total]
}

proc meas::phase_noise {inputs} {
    return [dict get [phase_noise_terms $inputs] total]
}

proc meas::dbc_hz {what ratio} {
    set ratio [number $what $ratio]
    if {$ratio <= 0} {
        error "$what is $ratio, so it has no level in dBc/Hz"
    }
    return [expr {10.0 * log10($ratio)}]
}

# Return the code with the highest total from a list of {code total} pairs.
# The first of equal totals is kept.
proc meas::worst_code {results} {
    if {![llength $results]} {
        error "worst code needs at least one result"
    }
    set worst {}
    foreach result $results {
        if {[llength $result] != 2} {
            error "result '$result' is not a pair of code and total"
        }
        lassign $result code total
        set total [number "total of code $code" $total]
        if {$worst eq "" || $total > $highest} {
            set worst $code
            set highest $total
        }
    }
    return $worst
}

# Frequency modulation

# Return the instantaneous frequency as {times frequencies}, one point for
# each period between successive rising crossings, placed at its middle
proc meas::instantaneous_frequency {time values} {
    set crossings [rising_crossings $time $values]
    if {[llength $crossings] < 3} {
        error "[llength $crossings] rising crossings found, at least 3 are needed for a frequency"
    }
    set times {}
    set frequencies {}
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        lappend times [expr {($start + $stop) / 2.0}]
        lappend frequencies [expr {1.0 / ($stop - $start)}]
    }
    return [list $times $frequencies]
}

# Solve the normal equations of a small least-squares fit in place
proc meas::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "the fit is singular, the record is too short or too sparse"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Fit offset + slope t + a sin(2 pi fm t) + b cos(2 pi fm t) and return the
# dict {offset slope sine cosine}. The slope takes up a slow drift.
proc meas::sine_fit {times values fm} {
    check_pair $times $values
    set fm [number fm $fm]
    if {$fm <= 0} {
        error "sine fit needs a positive modulation frequency, got $fm"
    }
    if {[llength $times] < 8} {
        error "sine fit needs at least 8 points, got [llength $times]"
    }
    set omega [expr {2.0 * acos(-1.0) * $fm}]
    set origin [lindex $times 0]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach t $times value $values {
        set basis [list 1.0 [expr {$t - $origin}] [expr {sin($omega * $t)}] [expr {cos($omega * $t)}]]
        for {set row 0} {$row < 4} {incr row} {
            set left [lindex $basis $row]
            lset vector $row [expr {[lindex $vector $row] + $left * $value}]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $left * [lindex $basis $column]}]
            }
        }
    }
    lassign [solve $matrix $vector] offset slope sine cosine
    return [dict create offset $offset slope $slope sine $sine cosine $cosine]
}

# Dynamic pushing of the tank frequency by the column source (the tail net
# by default) at the modulation frequency fm, from the record's samples with
# from <= t <= to. The pushing is the frequency deviation over the source's
# modulation, signed by the part of the deviation in phase with it. A
# modulation under 1e-6 (1 uV or 1 uA) is taken as none, because the pushing
# would then be noise over noise.
proc meas::dynamic_pushing {wave fm from to {source vtail}} {
    set time [column $wave time]
    set from [number from $from]
    set to [number to $to]
    set fm [number fm $fm]
    if {$fm <= 0} {
        error "dynamic pushing needs a positive modulation frequency, got $fm"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {
        error [format "fit window %.4g to %.4g s is not inside the record (%.4g to %.4g s)" \
            $from $to [lindex $time 0] [lindex $time end]]
    }
    if {($to - $from) * $fm < 2.0 - 1e-9} {
        error [format "fit window of %.3g modulation periods, at least 2 are needed" [expr {($to - $from) * $fm}]]
    }

    lassign [window $time [column $wave vtank] $from $to] times values
    lassign [instantaneous_frequency $times $values] frequency_times frequencies
    set frequency_fit [sine_fit $frequency_times $frequencies $fm]
    lassign [window $time [column $wave $source] $from $to] times values
    set source_fit [sine_fit $times $values $fm]

    set frequency_sine [dict get $frequency_fit sine]
    set frequency_cosine [dict get $frequency_fit cosine]
    set source_sine [dict get $source_fit sine]
    set source_cosine [dict get $source_fit cosine]
    set source_power [expr {$source_sine**2 + $source_cosine**2}]
    if {$source_power < 1e-12} {
        error "$source shows no modulation at [format %.4g $fm] Hz"
    }
    set deviation [expr {hypot($frequency_sine, $frequency_cosine)}]
    set modulation [expr {sqrt($source_power)}]
    set in_phase [expr {($frequency_sine * $source_sine + $frequency_cosine * $source_cosine) / $source_power}]
    set quadrature [expr {($frequency_cosine * $source_sine - $frequency_sine * $source_cosine) / $source_power}]
    set phase [expr {atan2($quadrature, $in_phase) * 180.0 / acos(-1.0)}]
    return [dict create deviation $deviation modulation $modulation pushing $in_phase \
        phase_deg $phase carrier [dict get $frequency_fit offset]]
}

# Post scripts

proc meas::run_folder {arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        error "no run folder, set SIGNOFF_DIR or give the folder as argument"
    }
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    return $folder
}

proc meas::figure {name value} {
    puts "$name = [format %.9g $value]"
}

# Run a post script body. Any failure becomes a single error line and exit
# status 1, so the sign-off rejects the run instead of missing a figure.
proc meas::run_post {command args} {
    if {[catch {uplevel #0 [list $command {*}$args]} message]} {
        puts "error: [string trim [regsub -all {\s+} $message " "]]"
        flush stdout
        exit 1
    }
    flush stdout
    exit 0
}

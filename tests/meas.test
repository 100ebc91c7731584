# Measurement procedure tests

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose {pass body error skip}
::tcltest::configure {*}$argv

set test_dir [file dirname [file normalize [info script]]]
set root [file dirname $test_dir]
set cases [file join $test_dir cases]
set scratch [file join $root build test meas]
source [file join $root meas meas.tcl]

file delete -force $scratch
file mkdir $scratch

set two_pi [expr {2.0 * acos(-1.0)}]

# Tolerance matching

# The expected result is a relative tolerance followed by the expected values
proc within_match {expected actual} {
    set tolerance [lindex $expected 0]
    set values [lrange $expected 1 end]
    if {[llength $values] != [llength $actual]} {
        return 0
    }
    foreach value $values got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $value) > $tolerance * abs($value)} {
            return 0
        }
    }
    return 1
}
::tcltest::customMatch within within_match

# Wave generation

# Sample every column formula (an expr of t) from 0 to stop
proc make_wave {stop step columns} {
    set count [expr {int(round($stop / $step))}]
    set wave [dict create time {}]
    set lambdas {}
    foreach {name formula} $columns {
        dict set wave $name {}
        lappend lambdas $name [list t [list expr $formula]]
    }
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        dict lappend wave time $t
        foreach {name lambda} $lambdas {
            dict lappend wave $name [apply $lambda $t]
        }
    }
    return $wave
}

# Write a wave as ngspice wrdata does
proc write_wave {path wave} {
    set channel [open $path w]
    puts $channel [join [dict keys $wave] "                 "]
    set columns [dict values $wave]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set line ""
        foreach column $columns {
            append line [format "  %.9e" [lindex $column $index]]
        }
        puts $channel $line
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fresh_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc sine {amp freq {delay 0.0}} {
    return "$amp * sin($::two_pi * $freq * (\$t - $delay))"
}

# Post script runs

# Run a post script from the repository root and return its exit status and output
proc run_post {script args} {
    set here [pwd]
    cd $::root
    set status [catch {
        exec [info nameofexecutable] [file join meas $script] {*}$args 2>@1
    } output options]
    cd $here
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        set code [lindex $errorcode 2]
    }
    return [list $code $output]
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

proc figure_names {output} {
    return [lmap {name value} [figures $output] {set name}]
}

proc figure_values {output wanted} {
    set values {}
    foreach {name value} [figures $output] {
        if {$name eq $wanted} {
            lappend values $value
        }
    }
    return $values
}

# Lines that the sign-off would misread as a figure or as a failure
proc stray_lines {output} {
    set stray {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line]} {
            continue
        }
        if {[string match "* = *" $line] || [regexp {Error|ERROR|error:|Fatal} $line]} {
            lappend stray $line
        }
    }
    return $stray
}

proc error_lines {output} {
    return [lsearch -all -inline -glob [split $output \n] "error:*"]
}

# Reading waves

test read_wave-1.1 {ngspice file gives its columns} -body {
    set wave [meas::read_wave [file join $cases meas_sine.dat]]
    list [dict keys $wave] [llength [dict get $wave time]] [lindex [dict get $wave time] 1]
} -result {{time vtank} 500 5e-12}

test read_wave-1.2 {missing file fails} -body {
    meas::read_wave [file join $cases meas_absent.dat]
} -returnCodes error -match glob -result {*meas_absent.dat: no such file}

test read_wave-1.3 {empty file fails} -body {
    meas::read_wave [file join $cases meas_empty.dat]
} -returnCodes error -match glob -result {*meas_empty.dat: empty file}

test read_wave-1.4 {garbled number fails} -body {
    meas::read_wave [file join $cases meas_garbled.dat]
} -returnCodes error -match glob -result {*meas_garbled.dat line 6: column vout is not a number: '-4.0000x0000e-01'}

test read_wave-1.5 {ragged row fails} -body {
    meas::read_wave [file join $cases meas_ragged.dat]
} -returnCodes error -match glob -result {*meas_ragged.dat line 8: ragged row with 2 fields, header has 3}

test read_wave-1.6 {file without header fails} -body {
    meas::read_wave [file join $cases meas_noheader.dat]
} -returnCodes error -match glob -result {*no header line*}

test read_wave-1.7 {short file fails} -body {
    meas::read_wave [file join $cases meas_short.dat]
} -returnCodes error -match glob -result {*only 5 data rows*}

test read_wave-1.8 {time going back fails} -body {
    meas::read_wave [file join $cases meas_backtime.dat]
} -returnCodes error -match glob -result {*time does not increase at data row 8*}

test read_wave-1.9 {duplicate column names fail} -body {
    meas::read_wave [file join $cases meas_dupname.dat]
} -returnCodes error -match glob -result {*duplicate column names*}

test read_wave-1.10 {hex and NaN are not numbers} -body {
    list [meas::is_number 0x10] [meas::is_number nan] [meas::is_number 1e400] \
        [meas::is_number -2.5e-3] [meas::number value 0010]
} -result {0 0 0 1 10.0}

# Crossings

test crossings-1.1 {only rising edges of a falling then rising signal} -body {
    set wave [meas::read_wave [file join $cases meas_updown.dat]]
    meas::rising_crossings [dict get $wave time] [dict get $wave vtank]
} -match within -result {1e-9 3e-9 7e-9}

test crossings-1.2 {crossings through a level} -body {
    set wave [meas::read_wave [file join $cases meas_updown.dat]]
    meas::rising_crossings [dict get $wave time] [dict get $wave vtank] 0.5
} -match within -result {1e-9 3.5e-9 7.5e-9}

test crossings-1.3 {touching the level is not a crossing} -body {
    meas::rising_crossings {0 1 2 3 4 5 6} {1 0 1 0 -1 0 1}
} -match within -result {1e-12 5.0}

test crossings-1.4 {uneven steps are interpolated} -body {
    meas::rising_crossings {0 1 4 5} {-1 -1 2 3}
} -match within -result {1e-12 2.0}

# Frequency and amplitude

test sine-1.1 {frequency of a known sine} -body {
    set wave [meas::read_wave [file join $cases meas_sine.dat]]
    meas::frequency [dict get $wave time] [dict get $wave vtank]
} -match within -result {1e-4 2.437e9}

test sine-1.2 {amplitude of a known sine} -body {
    set wave [meas::read_wave [file join $cases meas_sine.dat]]
    meas::amplitude [dict get $wave time] [dict get $wave vtank]
} -match within -result {1e-3 0.412}

test sine-1.3 {peak-to-peak of a known sine} -body {
    set wave [meas::read_wave [file join $cases meas_sine.dat]]
    meas::swing_pp [dict get $wave time] [dict get $wave vtank]
} -match within -result {1e-3 0.824}

test sine-1.4 {amplitude averages cycles, swing takes the smallest} -body {
    set wave [make_wave 4.3e-9 5e-12 [list vtank "(\$t < 1.5e-9 ? 1.0 : 0.5) * sin($two_pi * 1e9 * (\$t - 0.5e-9))"]]
    set time [dict get $wave time]
    set vtank [dict get $wave vtank]
    list [meas::amplitude $time $vtank] [meas::swing_pp $time $vtank]
} -match within -result {1e-6 0.666666667 1.0}

test sine-1.5 {frequency needs three crossings} -body {
    set wave [make_wave 1.2e-9 5e-12 [list vtank [sine 1.0 2e9]]]
    meas::frequency [dict get $wave time] [dict get $wave vtank]
} -returnCodes error -match glob -result {2 rising crossings found, at least 3*}

test sine-1.6 {amplitude needs two complete cycles} -body {
    set wave [make_wave 1.2e-9 5e-12 [list vtank [sine 1.0 2e9]]]
    meas::amplitude [dict get $wave time] [dict get $wave vtank]
} -returnCodes error -match glob -result {1 complete cycles found, at least 2*}

# Coverage

test coverage-1.1 {covered band with a known margin} -body {
    meas::coverage_margin {{2360e6 2450e6} {2420e6 2520e6}}
} -match within -result {1e-9 15e6}

test coverage-1.2 {gap gives a negative margin} -body {
    meas::coverage_margin {{2380e6 2440e6} {2450e6 2500e6}}
} -match within -result {1e-9 -5e6}

test coverage-1.3 {band edge not reached} -body {
    meas::coverage_margin {{2390e6 2460e6} {2440e6 2510e6}}
} -match within -result {1e-9 -10e6}

test coverage-1.4 {unequal ranges in both orders} -body {
    set ranges {{2370e6 2470e6} {2465e6 2490e6} {2480e6 2510e6}}
    list [meas::coverage_margin $ranges] [meas::coverage_margin [lreverse $ranges]]
} -match within -result {1e-9 2.5e6 2.5e6}

test coverage-1.5 {narrow range inside a wide one} -body {
    list [meas::coverage_margin {{2400e6 2410e6} {2370e6 2510e6}}] \
        [meas::coverage_margin {{2370e6 2510e6} {2400e6 2410e6}}]
} -match within -result {1e-9 10e6 10e6}

test coverage-1.6 {pairs given reversed} -body {
    list [meas::coverage_margin {{2460e6 2370e6} {2510e6 2450e6}}] \
        [meas::coverage_margin {{2370e6 2460e6} {2450e6 2510e6}}]
} -match within -result {1e-9 5e6 5e6}

test coverage-1.7 {band given explicitly} -body {
    meas::coverage_margin {{2370e6 2460e6}} 2400e6 2450e6
} -match within -result {1e-9 10e6}

test coverage-1.8 {no ranges fail} -body {
    meas::coverage_margin {}
} -returnCodes error -match glob -result {*at least one range*}

# Tuning gain and steps

test kvco-1.1 {known gain} -body {
    meas::kvco 2400e6 2470e6 0.2 1.6
} -match within -result {1e-12 50e6}

test kvco-1.2 {falling curve gives a negative gain} -body {
    meas::kvco 2470e6 2400e6 0.2 1.6
} -match within -result {1e-12 -50e6}

test kvco-1.3 {equal voltages fail} -body {
    meas::kvco 2400e6 2470e6 0.9 0.9
} -returnCodes error -match glob -result {*two different tuning voltages*}

test steps-1.1 {step ratios with a known answer} -body {
    meas::step_ratios {{2500e6 2440e6} {2450e6 2410e6} {2430e6 2370e6}}
} -match within -result {1e-12 1.0 0.75}

test steps-1.2 {rising centers give a negative ratio} -body {
    meas::step_ratios {{2400e6 2440e6} {2490e6 2450e6}}
} -match within -result {1e-12 -1.25}

test steps-1.3 {zero width fails} -body {
    meas::step_ratios {{2500e6 2440e6} {2450e6 2450e6}}
} -returnCodes error -match glob -result {range of code 1 has zero width}

# Phase noise

# Inputs of a reference case, with some replaced
proc noise_inputs {args} {
    return [dict merge {si 1e-22 rp 500 q 10 f0 2.4e9 v0 0.6 df 1e6 svn 1e-16 kv 1e8 svt 1e-18 kt 1e9} $args]
}

# Tank term with si 1e-22 A^2/Hz, rp 500 ohm, q 10, f0 2.4 GHz, v0 0.6 V, df 1 MHz:
# f0 / (2 q df) is 120, so 1e-22 * 500^2 * 120^2 / 0.6^2 is 2.5e-17 * 14400 / 0.36,
# which is 1e-12, and L is -120 dBc/Hz.
test noise-1.1 {hand-computed tank term} -body {
    set terms [meas::phase_noise_terms [noise_inputs svn 0 svt 0]]
    list [dict get $terms tank] [dict get $terms total]
} -match within -result {1e-9 1e-12 -120.0}

# Varactor term alone with svn 1e-16 V^2/Hz and kv 100 MHz/V: sfm is
# 1e-16 * 1e16, which is 1 Hz^2/Hz, over 2 * (1e6)^2 gives 5e-13, so L is
# 10 log10(5e-13), which is -123.0103 dBc/Hz. The tank term is 1e-30 here.
test noise-1.2 {varactor term alone} -body {
    set terms [meas::phase_noise_terms [noise_inputs si 1e-40 svt 0]]
    list [dict get $terms varactor] [dict get $terms total]
} -match within -result {1e-6 5e-13 -123.0103}

# Tail term alone with svt 1e-18 V^2/Hz and kt 1 GHz/V: sfm is 1 Hz^2/Hz,
# which gives 5e-13 and -123.0103 dBc/Hz again. A falling pushing gives the
# same term.
test noise-1.3 {tail term alone, either sign of the pushing} -body {
    set rising [meas::phase_noise_terms [noise_inputs si 1e-40 svn 0]]
    set falling [meas::phase_noise_terms [noise_inputs si 1e-40 svn 0 kt -1e9]]
    list [dict get $rising tail] [dict get $rising total] [dict get $falling tail] [dict get $falling total]
} -match within -result {1e-6 5e-13 -123.0103 5e-13 -123.0103}

# Twice the pushing is four times the term, 2e-12 or -116.9897 dBc/Hz, and
# ten times the noise ten times the term
test noise-1.4 {tail term scales with kt squared and svt} -body {
    list [dict get [meas::phase_noise_terms [noise_inputs kt 2e9]] tail] \
        [dict get [meas::phase_noise_terms [noise_inputs svt 1e-17]] tail]
} -match within -result {1e-9 2e-12 5e-12}

# The three terms add to 2e-12, which is -116.9897 dBc/Hz
test noise-1.5 {three terms add} -body {
    set terms [meas::phase_noise_terms [noise_inputs]]
    list {*}[dict values $terms] [meas::phase_noise [noise_inputs]]
} -match within -result {1e-6 1e-12 5e-13 5e-13 -116.9897 -116.9897}

test noise-1.6 {inputs of the wrong sign fail} -body {
    set codes {}
    foreach name {si rp q f0 v0 df kv} {
        foreach bad {0 -1} {
            lappend codes [catch {meas::phase_noise [noise_inputs $name $bad]}]
        }
    }
    foreach name {svn svt} {
        lappend codes [catch {meas::phase_noise [noise_inputs $name -1e-18]}]
    }
    lappend codes [catch {meas::phase_noise [noise_inputs kt -1e9]}]
    lappend codes [catch {meas::phase_noise [noise_inputs]}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0}

test noise-1.7 {message names the input} -body {
    list [catch {meas::phase_noise [noise_inputs q 0]} message] $message \
        [catch {meas::phase_noise [noise_inputs svt -1e-18]} message] $message
} -result {1 {phase noise needs a positive q, got 0.0} 1 {phase noise needs a non-negative svt, got -1e-18}}

test noise-1.8 {missing input fails} -body {
    set messages {}
    foreach name {svt kt si} {
        catch {meas::phase_noise [dict remove [noise_inputs] $name]} message
        lappend messages $message
    }
    set messages
} -result {{phase noise input svt is missing} {phase noise input kt is missing} {phase noise input si is missing}}

test noise-1.9 {garbled input fails} -body {
    list [catch {meas::phase_noise [noise_inputs kt 1e9x]} message] $message \
        [catch {meas::phase_noise [noise_inputs svt 0x10]} message] $message
} -result {1 {kt is not a number: '1e9x'} 1 {svt is not a number: '0x10'}}

test noise-1.10 {inputs that are not a dict fail} -body {
    meas::phase_noise {si 1e-22 rp}
} -returnCodes error -match glob -result {phase noise inputs are not a dict*}

test noise-1.11 {level of a term} -body {
    list [meas::dbc_hz tail 5e-13] [catch {meas::dbc_hz tail 0} message] $message
} -match glob -result {-123.0102999566* 1 {tail is 0.0, so it has no level in dBc/Hz}}

# Worst code

test worst-1.1 {highest total wins in either order} -body {
    list [meas::worst_code {{0 -118.0} {8 -117.2}}] [meas::worst_code {{8 -117.2} {0 -118.0}}] \
        [meas::worst_code {{0 -118.1} {8 -116.9} {15 -117.7}}]
} -result {8 8 8}

test worst-1.2 {first of equal totals} -body {
    list [meas::worst_code {{15 -117.0} {0 -117.0}}] [meas::worst_code {{3 -120.0}}]
} -result {15 3}

test worst-1.3 {empty or garbled results fail} -body {
    list [catch {meas::worst_code {}} message] $message \
        [catch {meas::worst_code {{0 -118.0} {8 high}}} message] $message \
        [catch {meas::worst_code {{0 -118.0} {8}}} message] $message
} -result {1 {worst code needs at least one result} 1 {total of code 8 is not a number: 'high'} 1 {result '8' is not a pair of code and total}}

# Frequency modulation

# A 1 GHz carrier modulated by dev sin(2 pi fm t), with the tail net at
# 0.7 V + amp sin(2 pi fm t + lag) and an optional frequency drift
proc fm_wave {dev amp fm {lag 0.0} {drift 0.0} {stop 250e-9}} {
    set phase "$::two_pi * (1e9 * \$t + 0.5 * $drift * \$t * \$t) - $dev / $fm * cos($::two_pi * $fm * \$t)"
    return [make_wave $stop 5e-12 [list \
        vtank "sin($phase)" \
        vtail "0.7 + $amp * sin($::two_pi * $fm * \$t + $lag)"]]
}

test fm-1.1 {sine fit with a known answer} -body {
    set times {}
    set values {}
    for {set index 0} {$index < 200} {incr index} {
        set t [expr {$index * 1e-8}]
        lappend times $t
        lappend values [expr {0.5 + 2e5 * $t + 0.03 * sin($two_pi * 1e6 * $t) - 0.04 * cos($two_pi * 1e6 * $t)}]
    }
    dict values [meas::sine_fit $times $values 1e6]
} -match within -result {1e-9 0.5 2e5 0.03 -0.04}

test fm-1.2 {instantaneous frequency of a steady sine} -body {
    set wave [make_wave 20e-9 5e-12 [list vtank [sine 0.5 2.4e9]]]
    lassign [meas::instantaneous_frequency [dict get $wave time] [dict get $wave vtank]] times frequencies
    list [llength $frequencies] [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]
} -match within -result {1e-5 46 2.4e9 2.4e9}

# A deviation of 2 MHz against 5 mV is 400 MHz/V. Averaging the frequency
# over one carrier period lowers it by sinc(pi fm / f0), 1.6e-4 at 10 MHz.
test fm-1.3 {dynamic pushing with a known answer} -body {
    set reading [meas::dynamic_pushing [fm_wave 2e6 5e-3 10e6] 10e6 50e-9 250e-9]
    list [dict get $reading deviation] [dict get $reading modulation] [dict get $reading pushing] \
        [dict get $reading carrier]
} -match within -result {1e-3 2e6 5e-3 4e8 1e9}

test fm-1.4 {falling frequency gives a negative pushing} -body {
    set reading [meas::dynamic_pushing [fm_wave -2e6 5e-3 10e6] 10e6 50e-9 250e-9]
    list [dict get $reading pushing] [expr {abs([dict get $reading phase_deg])}]
} -match within -result {1e-3 -4e8 180.0}

# With the tail net leading by 30 degrees, only cos(30) of the deviation is
# in phase, and the frequency lags by 30 degrees
test fm-1.5 {phase lag} -body {
    set reading [meas::dynamic_pushing [fm_wave 2e6 5e-3 10e6 [expr {$two_pi / 12.0}]] 10e6 50e-9 250e-9]
    list [dict get $reading pushing] [dict get $reading phase_deg]
} -match within -result {1e-3 3.4641e8 -30.0}

# A drift of 10 MHz/us on the carrier is taken up by the fit's slope
test fm-1.6 {drift does not bias the pushing} -body {
    dict get [meas::dynamic_pushing [fm_wave 2e6 5e-3 10e6 0.0 1e13] 10e6 50e-9 250e-9] pushing
} -match within -result {2e-3 4e8}

test fm-1.7 {fewer than two modulation periods fail} -body {
    meas::dynamic_pushing [fm_wave 2e6 5e-3 10e6] 10e6 100e-9 250e-9
} -returnCodes error -result {fit window of 1.5 modulation periods, at least 2 are needed}

test fm-1.8 {window outside the record fails} -body {
    meas::dynamic_pushing [fm_wave 2e6 5e-3 10e6] 10e6 50e-9 300e-9
} -returnCodes error -match glob -result {fit window * is not inside the record*}

test fm-1.9 {unmodulated tail fails} -body {
    meas::dynamic_pushing [fm_wave 2e6 0.0 10e6] 10e6 50e-9 250e-9
} -returnCodes error -result {vtail shows no modulation at 1e+07 Hz}

# Against a current column of -0.1 mA sin(2 pi fm t), the same deviation is
# -20 GHz/A
test fm-1.10 {pushing against another column} -body {
    set wave [fm_wave 2e6 5e-3 10e6]
    dict set wave ipair [lmap t [dict get $wave time] {expr {-1e-4 * sin($two_pi * 10e6 * $t)}}]
    dict get [meas::dynamic_pushing $wave 10e6 50e-9 250e-9 ipair] pushing
} -match within -result {1e-3 -2e10}

# Settled readings

test settle-1.1 {settled sine passes} -body {
    set wave [make_wave 20e-9 5e-12 [list vtank [sine 0.5 2.4e9] vout [sine 0.8 2.4e9 0.1e-9]]]
    set path [file join $scratch settled.dat]
    write_wave $path $wave
    set reading [meas::settled_reading [meas::read_wave $path]]
    list [dict get $reading freq] [dict get $reading amp] [dict get $reading swing_pp]
} -match within -result {1e-3 2.4e9 0.5 1.6}

test settle-1.2 {settled frequency is exact} -body {
    set wave [make_wave 20e-9 5e-12 [list vtank [sine 0.5 2.4e9] vout [sine 0.8 2.4e9]]]
    dict get [meas::settled_reading $wave] freq
} -match within -result {1e-6 2.4e9}

test settle-1.3 {growing amplitude is unsettled} -body {
    set wave [make_wave 20e-9 5e-12 [list \
        vtank "0.5 * (1.0 + 0.03 * \$t / 20e-9) * sin($two_pi * 2.4e9 * \$t)" \
        vout [sine 0.8 2.4e9]]]
    meas::settled_reading $wave
} -returnCodes error -match glob -result {unsettled: vtank amplitude moved by 1.4*}

test settle-1.4 {looser tolerance accepts the growing amplitude} -body {
    set wave [make_wave 20e-9 5e-12 [list \
        vtank "0.5 * (1.0 + 0.03 * \$t / 20e-9) * sin($two_pi * 2.4e9 * \$t)" \
        vout [sine 0.8 2.4e9]]]
    dict get [meas::settled_reading $wave -amp_tol 0.02] amp
} -match within -result {2e-3 0.5075}

test settle-1.5 {drifting frequency is unsettled} -body {
    set wave [make_wave 20e-9 5e-12 [list \
        vtank "0.5 * sin($two_pi * (2.4e9 * \$t + 0.5 * 2e6 / 20e-9 * \$t * \$t))" \
        vout [sine 0.8 2.4e9]]]
    meas::settled_reading $wave
} -returnCodes error -match glob -result {unsettled: frequency moved by*}

test settle-1.6 {short record fails} -body {
    set wave [make_wave 12e-9 5e-12 [list vtank [sine 0.5 2.4e9] vout [sine 0.8 2.4e9]]]
    meas::settled_reading $wave
} -returnCodes error -match glob -result {record of 12.000 ns is shorter*}

test settle-1.7 {missing column fails} -body {
    set wave [make_wave 20e-9 5e-12 [list vtank [sine 0.5 2.4e9]]]
    meas::settled_reading $wave
} -returnCodes error -match glob -result {no column vout*}

test settle-1.8 {unknown option fails} -body {
    meas::settled_reading {} -span 10e-9
} -returnCodes error -match glob -result {settled_reading has no option -span*}

# Start-up

# The overshoot 2 exp(-100/25) is 3.663% of the final amplitude at 100 ns. The
# cycles are centred on the settling point, so averaging over them adds only
# about 0.05%.
test startup-1.1 {settle error of an exponential envelope} -body {
    set envelope "(\$t < 10e-9 ? 3.0 : 1.0 + 2.0 * exp(-(\$t - 10e-9) / 25e-9))"
    set wave [make_wave 400e-9 10e-12 [list \
        vtank "$envelope * sin($two_pi * 1e9 * (\$t - 0.5e-9))"]]
    meas::settle_error $wave 10e-9 1.0
} -match within -result {2e-3 3.6631}

test startup-1.2 {settling point outside the record fails} -body {
    set wave [make_wave 200e-9 10e-12 [list vtank [sine 1.0 1e9]]]
    meas::settle_error $wave 150e-9 1.0
} -returnCodes error -match glob -result {settling point at 250.000 ns is outside the record*}

test startup-1.3 {no cycles at the settling point fails} -body {
    set wave [make_wave 200e-9 10e-12 [list vtank "(\$t < 150e-9 ? 0.0 : 1.0) * sin($two_pi * 1e9 * \$t)"]]
    meas::settle_error $wave 10e-9 1.0
} -returnCodes error -match glob -result {no complete vtank cycle within 2 ns of 110.000 ns}

# A flat 0.5 V sine read against a final amplitude of 0.4 V is 25% high, and
# against 0.625 V it is 20% low. An error taken against the early amplitude
# would give 20% and 25%.
test startup-1.6 {settle error is taken against the given final amplitude, both ways} -body {
    set wave [make_wave 200e-9 10e-12 [list vtank [sine 0.5 1e9]]]
    list [meas::settle_error $wave 10e-9 0.4] [meas::settle_error $wave 10e-9 0.625]
} -match within -result {1e-6 25.0 20.0}

test startup-1.7 {settle error reads the amplitude at its own point} -body {
    set wave [make_wave 200e-9 10e-12 [list vtank "(\$t < 110e-9 ? 0.5 : 0.2) * sin($two_pi * 1e9 * \$t)"]]
    list [meas::settle_error $wave 0.0 0.4] [meas::settle_error $wave 40e-9 0.4]
} -match within -result {1e-6 25.0 50.0}

test startup-1.8 {missing or garbled final amplitude fails} -body {
    set wave [make_wave 200e-9 10e-12 [list vtank [sine 0.5 1e9]]]
    set messages {}
    foreach final {0.4x 0 -0.4 {}} {
        catch {meas::settle_error $wave 10e-9 $final} message
        lappend messages $message
    }
    set messages
} -result {{final_amp is not a number: '0.4x'} {final amplitude must be positive, got 0.0} {final amplitude must be positive, got -0.4} {final_amp is not a number: ''}}

test startup-1.4 {enable time at half the final level} -body {
    set wave [make_wave 20e-9 10e-12 [list en "min(1.8, max(0.0, (\$t - 9.9e-9) * 1.8 / 0.2e-9))"]]
    meas::enable_time $wave
} -match within -result {1e-6 10e-9}

test startup-1.5 {enable that never rises fails} -body {
    set wave [make_wave 20e-9 10e-12 [list en 1.8]]
    meas::enable_time $wave
} -returnCodes error -match glob -result {en never rises*}

# Frequency agreement

test agree-1.1 {difference keeps its sign in both orders} -body {
    list [meas::frequency_agreement 2500.4e6 2500.0e6] [meas::frequency_agreement 2500.0e6 2500.4e6]
} -match within -result {1e-6 0.4e6 -0.4e6}

test agree-1.2 {difference of exactly the tolerance passes} -body {
    meas::frequency_agreement 2402.0e6 2401.0e6 1e6
} -match within -result {1e-6 1e6}

test agree-1.3 {first frequency too high fails and names both} -body {
    meas::frequency_agreement 2502.5e6 2500.0e6
} -returnCodes error -result {frequencies 2502.500 MHz and 2500.000 MHz differ by 2.500 MHz, more than 1.000 MHz}

test agree-1.4 {first frequency too low fails and names both} -body {
    meas::frequency_agreement 2500.0e6 2502.5e6
} -returnCodes error -result {frequencies 2500.000 MHz and 2502.500 MHz differ by -2.500 MHz, more than 1.000 MHz}

test agree-1.5 {a tighter tolerance rejects what the default accepts} -body {
    list [catch {meas::frequency_agreement 2500.4e6 2500.0e6}] \
        [catch {meas::frequency_agreement 2500.4e6 2500.0e6 0.2e6}]
} -result {0 1}

test agree-1.6 {garbled input or a bad tolerance fails} -body {
    set messages {}
    foreach arguments {{2500e6x 2500e6} {2500e6 {}} {2500e6 2500e6 0} {2500e6 2500e6 -1e6}} {
        catch {meas::frequency_agreement {*}$arguments} message
        lappend messages $message
    }
    set messages
} -result {{f_first is not a number: '2500e6x'} {f_second is not a number: ''} {frequency tolerance must be positive, got 0.0} {frequency tolerance must be positive, got -1000000.0}}

# Settling after enable

test window_freq-1.1 {windows of a steady sine read its frequency} -body {
    set wave [make_wave 40e-9 5e-12 [list vtank [sine 0.5 2.4e9]]]
    lassign [meas::window_frequencies [dict get $wave time] [dict get $wave vtank] 0 10e-9] times freqs
    list [llength $times] [lindex $times 0] [lindex $times end] [lindex $freqs 0] [lindex $freqs end]
} -match within -result {1e-3 7 5e-9 35e-9 2.4e9 2.4e9}

test window_freq-1.2 {a frequency step shows in the windows on either side} -body {
    # phase-continuous step from 2.4 GHz to 2.5 GHz at 20 ns
    set formula "sin($two_pi * (\$t < 20e-9 ? 2.4e9 * \$t : 2.4e9 * 20e-9 + 2.5e9 * (\$t - 20e-9)))"
    set wave [make_wave 40e-9 5e-12 [list vtank $formula]]
    lassign [meas::window_frequencies [dict get $wave time] [dict get $wave vtank] 0 10e-9] times freqs
    list [lindex $freqs 0] [lindex $freqs 1] [lindex $freqs end-1] [lindex $freqs end]
} -match within -result {2e-3 2.4e9 2.4e9 2.5e9 2.5e9}

test window_freq-1.3 {a window too long for the record or a bad span fails} -body {
    set wave [make_wave 8e-9 5e-12 [list vtank [sine 0.5 2.4e9]]]
    set messages {}
    foreach span {10e-9 0 abc} {
        catch {meas::window_frequencies [dict get $wave time] [dict get $wave vtank] 0 $span} message
        lappend messages $message
    }
    set messages
} -result {{no window of 10.000 ns fits between 0.000 ns and the record's end} {window span must be positive, got 0.0} {span is not a number: 'abc'}}

test reference-1.1 {reference reading of a written record} -body {
    set folder [fresh_folder reference]
    set path [file join $folder ref.dat]
    write_wave $path [make_wave 40e-9 5e-12 [list vtank [sine 0.5 2.4e9] vout [sine 0.8 2.4e9]]]
    set reading [meas::reference_reading $path "reference run"]
    list [expr {abs([dict get $reading freq] - 2.4e9) < 2.4e6}] [expr {abs([dict get $reading amp] - 0.5) < 5e-4}]
} -match glob -result {1 1} -output {reading *ref.dat*}

test reference-1.2 {a missing record fails in the reader, a short one fails naming the run} -body {
    set folder [fresh_folder reference_short]
    set short [file join $folder short.dat]
    write_wave $short [make_wave 10e-9 5e-12 [list vtank [sine 0.5 2.4e9] vout [sine 0.8 2.4e9]]]
    set messages {}
    foreach path [list [file join $folder none.dat] $short] {
        catch {meas::reference_reading $path "reference run"} message
        lappend messages [string match "*reference run*" $message]
    }
    set messages
} -match glob -result {0 1} -output {reading *none.dat*reading *short.dat*}

test settling-1.1 {known answer: the window after the last one outside the tolerance} -body {
    meas::settling_time {10e-9 20e-9 30e-9 40e-9 50e-9} {2405e6 2398.5e6 2400.9e6 2399.6e6 2400.2e6} 2400e6 1e6
} -match within -result {1e-9 30e-9}

test settling-1.2 {a miss above or below counts alike, in either order} -body {
    list [meas::settling_time {10 20 30 40} {2402e6 2400e6 2398e6 2400.5e6} 2400e6 1e6] \
        [meas::settling_time {10 20 30 40} {2398e6 2400e6 2402e6 2400.5e6} 2400e6 1e6]
} -result {40 40}

test settling-1.3 {a record already settled gives its first time} -body {
    meas::settling_time {5 10 15} {2400.1e6 2399.9e6 2400.0e6} 2400e6 1e6
} -result 5

test settling-1.4 {a record that ends outside the tolerance fails} -body {
    meas::settling_time {10 20 30} {2400e6 2400e6 2401.5e6} 2400e6 1e6
} -returnCodes error -result {the last frequency 2401.500 MHz is 1.500 MHz from the final 2400.000 MHz, more than 1.000 MHz}

test settling-1.5 {garbled, empty or unequal input fails} -body {
    set messages {}
    foreach arguments {{{10 20} {1 2} 2400e6x 1e6} {{} {} 2400e6 1e6} {{10 20} {1} 2400e6 1e6} {{10} {2400e6} 2400e6 0}} {
        catch {meas::settling_time {*}$arguments} message
        lappend messages $message
    }
    set messages
} -result {{final is not a number: '2400e6x'} {no frequencies to judge} {time has 2 samples, values have 1} {settling tolerance must be positive, got 0.0}}

# Record tails

test last_part-1.1 {every column is cut to the last span} -body {
    set wave [dict create time {0 1 2 3 4 5 6 7 8 9 10} vtank {0 10 20 30 40 50 60 70 80 90 100} vout {5 4 3 2 1 0 -1 -2 -3 -4 -5}]
    set part [meas::last_part $wave 3]
    list [dict keys $part] [dict get $part time] [dict get $part vtank] [dict get $part vout]
} -result {{time vtank vout} {7 8 9 10} {70 80 90 100} {-2 -3 -4 -5}}

test last_part-1.2 {settled reading of the cut wave ignores the start-up} -body {
    set wave [make_wave 80e-9 5e-12 [list \
        vtank "0.5 * min(1.0, \$t / 50e-9) * sin($two_pi * 2.4e9 * \$t)" vout [sine 0.8 2.4e9]]]
    set reading [meas::settled_reading [meas::last_part $wave 20e-9]]
    set whole [meas::settled_reading $wave]
    list [dict get $reading freq] [dict get $reading amp] [expr {[dict get $whole amp] < 0.4}]
} -match within -result {1e-3 2.4e9 0.5 1}

test last_part-1.3 {record shorter than the span fails} -body {
    meas::last_part [dict create time {0 1e-9 2e-9 3e-9} vtank {0 1 2 3}] 5e-9
} -returnCodes error -result {record of 3.000 ns is shorter than the 5.000 ns needed}

test last_part-1.4 {column of another length or a garbled span fails} -body {
    set wave [dict create time {0 1 2 3 4 5} vtank {0 1 2 3 4}]
    list [catch {meas::last_part $wave 2} message] $message \
        [catch {meas::last_part [dict create time {0 1 2}] 1ns} message] $message
} -result {1 {time has 6 samples, values have 5} 1 {span is not a number: '1ns'}}

# Value files

test values-1.1 {names and values} -body {
    set values [meas::read_values [file join $cases meas_values.txt]]
    list [dict keys $values] [dict values $values]
} -result {{vtune_lo vtune_hi codes} {0.2 1.6 16.0}}

test values-1.2 {missing file fails} -body {
    meas::read_values [file join $cases meas_absent.txt]
} -returnCodes error -match glob -result {*meas_absent.txt: no such file}

test values-1.3 {garbled line fails} -body {
    meas::read_values [file join $cases meas_values_garbled.txt]
} -returnCodes error -match glob -result {*line 2: expected 'name value', found 'vtune_hi 1.6 V'}

test values-1.4 {non-numeric value fails} -body {
    meas::read_values [file join $cases meas_values_nonnumeric.txt]
} -returnCodes error -match glob -result {*line 2: value of codes is not a number: 'sixteen'}

# Main post script

# The enable run reaches 0.45 V at 2500 MHz. The settled run holds 0.46 V at
# 2500.4 MHz over its last 20 ns, so the two records can be told apart. Its
# 2 ps step keeps the sampled peaks and crossings within 1e-4 of the sine.
set main_record [file join $scratch main_enable.dat]
write_wave $main_record [make_wave 300e-9 10e-12 [list \
    vtank "(\$t < 10e-9 ? 0.0 : 0.45 * (1.0 - exp(-(\$t - 10e-9) / 20e-9))) * sin($two_pi * 2.5e9 * (\$t - 0.2e-9))" \
    vout [sine 0.8 2.5e9] \
    en "min(1.8, max(0.0, (\$t - 9.9e-9) * 1.8 / 0.2e-9))"]]

proc write_main {folder {settled_freq 2500.4e6} {growth 0.0} {window 2e-08}} {
    file copy -force $::main_record [file join $folder main.dat]
    write_text [file join $folder main_timing.txt] "window $window\n"
    set envelope "0.46 * min(1.0, \$t / 10e-9) * (1.0 + $growth * max(0.0, \$t - 10e-9) / 20e-9)"
    write_wave [file join $folder main_settled.dat] [make_wave 30e-9 2e-12 [list \
        vtank "$envelope * sin($::two_pi * $settled_freq * \$t)" vout [sine 0.8 $settled_freq]]]
}

set main_folder [fresh_folder main]
write_main $main_folder

test main_post-1.1 {figures in order} -body {
    lassign [run_post main_post.tcl $main_folder] code output
    list $code [figure_names $output] [stray_lines $output]
} -result {0 {freq_mhz amp_v freq_settled_mhz amp_settled_v freq_difference_mhz settle_error_pct} {}}

# At 100 ns the enable envelope is 0.45 (1 - exp(-100/20)), raised about 0.1%
# of that shortfall by averaging over the cycles around the settling point,
# 0.446965 V. Against the settled 0.46 V that is about 2.83% low. Against the
# enable run's own end it would be 0.674%.
test main_post-1.2 {figure values} -body {
    lassign [run_post main_post.tcl $main_folder] code output
    set figures [figures $output]
    lmap name {freq_mhz amp_v freq_settled_mhz amp_settled_v freq_difference_mhz settle_error_pct} {
        dict get $figures $name
    }
} -match within -result {2e-3 2500.0 0.45 2500.4 0.46 -0.4 2.831}

test main_post-1.3 {run folder from SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) $main_folder
} -body {
    lassign [run_post main_post.tcl] code output
    figure_values $output freq_mhz
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match within -result {1e-4 2500.0}

test main_post-1.4 {missing data files fail} -body {
    lassign [run_post main_post.tcl [fresh_folder main_empty]] code output
    list $code [llength [error_lines $output]] [figures $output]
} -result {1 1 {}}

test main_post-1.5 {no run folder fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    lassign [run_post main_post.tcl] code output
    list $code [error_lines $output]
} -cleanup {
    array set ::env $saved
} -result {1 {{error: no run folder, set SIGNOFF_DIR or give the folder as argument}}}

test main_post-1.6 {settled frequency more than 1 MHz away fails, both ways} -body {
    set results {}
    foreach settled {2501.5e6 2498.5e6} {
        set folder [fresh_folder main_apart]
        write_main $folder $settled
        lassign [run_post main_post.tcl $folder] code output
        lappend results $code [error_lines $output] [figures $output]
    }
    set results
} -result {1 {{error: enable run against settled run: frequencies 2500.000 MHz and 2501.500 MHz differ by -1.500 MHz, more than 1.000 MHz}} {} 1 {{error: enable run against settled run: frequencies 2500.000 MHz and 2498.500 MHz differ by 1.500 MHz, more than 1.000 MHz}} {}}

test main_post-1.7 {unsettled settled run fails} -body {
    set folder [fresh_folder main_growing]
    write_main $folder 2500.4e6 0.03
    lassign [run_post main_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: settled run, last 20 ns of *main_settled.dat: unsettled: vtank amplitude moved by*}} {}}

test main_post-1.8 {missing settled record fails} -body {
    set folder [fresh_folder main_no_settled]
    write_main $folder
    file delete [file join $folder main_settled.dat]
    lassign [run_post main_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: *main_settled.dat: no such file}} {}}

test main_post-1.9 {window comes from main_timing.txt} -body {
    set folder [fresh_folder main_window]
    write_main $folder 2500.4e6 0.0 400e-9
    lassign [run_post main_post.tcl $folder] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: vtank over the last 400 ns of *main.dat: record of 300.000 ns is shorter than the 400.000 ns needed}}}

test main_post-1.10 {garbled or missing window fails} -body {
    set folder [fresh_folder main_timing]
    write_main $folder
    set results {}
    foreach text {"window 20ns\n" "stop 3.1e-07\n" "window -2e-08\n"} {
        write_text [file join $folder main_timing.txt] $text
        lassign [run_post main_post.tcl $folder] code output
        lappend results $code [error_lines $output]
    }
    set results
} -match glob -result {1 {{error: *main_timing.txt line 1: value of window is not a number: '20ns'}} 1 {{error: *main_timing.txt has no window}} 1 {{error: *main_timing.txt: window must be positive, got -2e-8}}}

# Tuning post script

# Code c reaches 2460 - 50c MHz at vtune_lo and 2530 - 50c MHz at vtune_hi
proc write_tuning {folder {growing {}}} {
    write_text [file join $folder tuning_levels.txt] "vtune_lo 0.2\nvtune_hi 1.6\ncodes 3\n"
    for {set code 0} {$code < 3} {incr code} {
        foreach end {lo hi} offset {0 70} extra {0.0 0.01} {
            set freq [expr {(2460.0 - 50.0 * $code + $offset) * 1e6}]
            set vtank [sine 0.5 $freq]
            if {"$code $end" eq $growing} {
                set vtank "(1.0 + 0.03 * \$t / 20e-9) * $vtank"
            }
            set vout [sine [expr {0.3 + 0.02 * $code + $extra}] $freq 0.05e-9]
            write_wave [file join $folder tuning_c${code}_${end}.dat] \
                [make_wave 20e-9 5e-12 [list vtank $vtank vout $vout vref 0.9]]
        }
    }
}

set tuning_folder [fresh_folder tuning]
write_tuning $tuning_folder

test tuning_post-1.1 {figures in order} -body {
    lassign [run_post tuning_post.tcl $tuning_folder] code output
    list $code [figure_names $output] [stray_lines $output]
} -result {0 {freq_lo_mhz freq_hi_mhz freq_lo_mhz freq_hi_mhz freq_lo_mhz freq_hi_mhz kvco_mhz_per_v kvco_mhz_per_v kvco_mhz_per_v swing_mvpp swing_mvpp swing_mvpp swing_mvpp swing_mvpp swing_mvpp step_range_ratio step_range_ratio coverage_margin_mhz} {}}

test tuning_post-1.2 {frequencies} -body {
    lassign [run_post tuning_post.tcl $tuning_folder] code output
    lmap {name value} [figures $output] {
        if {![string match freq_* $name]} continue
        set value
    }
} -match within -result {1e-5 2460 2530 2410 2480 2360 2430}

test tuning_post-1.3 {gains, swings, steps and coverage} -body {
    lassign [run_post tuning_post.tcl $tuning_folder] code output
    concat [figure_values $output kvco_mhz_per_v] [figure_values $output swing_mvpp] \
        [figure_values $output step_range_ratio] [figure_values $output coverage_margin_mhz]
} -match within -result {2e-3 50 50 50 600 620 640 660 680 700 0.714286 0.714286 10}

test tuning_post-1.4 {unsettled code fails the run} -body {
    set folder [fresh_folder tuning_unsettled]
    write_tuning $folder {1 hi}
    lassign [run_post tuning_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: unsettled at code 1, hi end: vtank amplitude moved by*}} {}}

test tuning_post-1.5 {missing data file fails} -body {
    set folder [fresh_folder tuning_missing]
    write_text [file join $folder tuning_levels.txt] "vtune_lo 0.2\nvtune_hi 1.6\ncodes 3\n"
    lassign [run_post tuning_post.tcl $folder] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: *tuning_c0_lo.dat: no such file}}}

test tuning_post-1.6 {missing levels file fails} -body {
    lassign [run_post tuning_post.tcl [fresh_folder tuning_empty]] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: *tuning_levels.txt: no such file}}}

# Noise post script

# Code 2 has the reference inputs, 2e-12 or -116.9897 dBc/Hz in all. Code 10
# has twice the pushing, so its tail term is 2e-12 (-116.9897 dBc/Hz) and its
# total 3.5e-12 (-114.5593 dBc/Hz).
proc noise_text {args} {
    set text ""
    dict for {name value} [noise_inputs {*}$args] {
        append text "$name $value\n"
    }
    return $text
}

set noise_folder [fresh_folder noise]
write_text [file join $noise_folder noise_c2.txt] "# code 2\n[noise_text]"
write_text [file join $noise_folder noise_c10.txt] [noise_text kt 2e9]

test noise_post-1.1 {figures per code in code order} -body {
    lassign [run_post noise_post.tcl $noise_folder] code output
    list $code [figure_names $output] [stray_lines $output]
} -result {0 {pn_dbc_hz pn_dbc_hz pn_tank_dbc_hz pn_tank_dbc_hz pn_varactor_dbc_hz pn_varactor_dbc_hz pn_tail_dbc_hz pn_tail_dbc_hz} {}}

test noise_post-1.2 {terms and totals} -body {
    lassign [run_post noise_post.tcl $noise_folder] code output
    concat [figure_values $output pn_dbc_hz] [figure_values $output pn_tank_dbc_hz] \
        [figure_values $output pn_varactor_dbc_hz] [figure_values $output pn_tail_dbc_hz]
} -match within -result {1e-6 -116.9897 -114.5593 -120 -120 -123.0103 -123.0103 -123.0103 -116.9897}

test noise_post-1.3 {worst code in either order} -body {
    set folder [fresh_folder noise_swapped]
    write_text [file join $folder noise_c2.txt] [noise_text kt 2e9]
    write_text [file join $folder noise_c10.txt] [noise_text]
    lassign [run_post noise_post.tcl $noise_folder] code first
    lassign [run_post noise_post.tcl $folder] code second
    list [lsearch -inline -glob [split $first \n] "worst code*"] [lsearch -inline -glob [split $second \n] "worst code*"]
} -result {{worst code 10 at -114.56 dBc/Hz} {worst code 2 at -114.56 dBc/Hz}}

test noise_post-1.4 {each term is printed per code} -body {
    lassign [run_post noise_post.tcl $noise_folder] code output
    lsearch -inline -glob [split $output \n] "code 10 at*"
} -result {code 10 at 1 MHz offset: tank -120.00 dBc/Hz, varactor bias -123.01 dBc/Hz, tail and bias low-frequency -116.99 dBc/Hz, total -114.56 dBc/Hz}

test noise_post-1.5 {no noise file fails} -body {
    lassign [run_post noise_post.tcl [fresh_folder noise_empty]] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: no noise_c<code>.txt file in *}}}

test noise_post-1.6 {missing key fails} -body {
    set folder [fresh_folder noise_short]
    write_text [file join $folder noise_c0.txt] [noise_text]
    write_text [file join $folder noise_c8.txt] [string map [list "svt 1e-18\n" ""] [noise_text]]
    lassign [run_post noise_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: *noise_c8.txt: phase noise input svt is missing}} {}}

test noise_post-1.7 {garbled pushing fails} -body {
    set folder [fresh_folder noise_garbled]
    write_text [file join $folder noise_c0.txt] [noise_text kt 7.0e8.5]
    lassign [run_post noise_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: *noise_c0.txt line 10: value of kt is not a number: '7.0e8.5'}} {}}

test noise_post-1.8 {zero readings fail} -body {
    set messages {}
    foreach name {svn svt kt} {
        set folder [fresh_folder noise_zero_$name]
        write_text [file join $folder noise_c0.txt] [noise_text $name 0]
        lassign [run_post noise_post.tcl $folder] code output
        lappend messages $code [error_lines $output]
    }
    set messages
} -match glob -result {1 {{error: *noise_c0.txt: svn is zero, so its reading failed}} 1 {{error: *noise_c0.txt: svt is zero, so its reading failed}} 1 {{error: *noise_c0.txt: kt is zero, so its reading failed}}}

test noise_post-1.9 {negative noise fails} -body {
    set folder [fresh_folder noise_negative]
    write_text [file join $folder noise_c0.txt] [noise_text svt -1e-18]
    lassign [run_post noise_post.tcl $folder] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: *noise_c0.txt: phase noise needs a non-negative svt, got -1e-18}}}

# Pushing post script

# A 10 MHz modulation keeps the record short. The deviation of 2 MHz is
# 400 MHz/V against 5 mV of tail net and -20 MHz/mA against -0.1 mA of pair
# current. The static pushing is given as 500 MHz/V and -25 MHz/mA.
proc write_pushing {folder {static "kt 5e8\nki -2.5e10\nkv 1e8\nfm 1e7\nsettle 50e-9\n"}} {
    write_text [file join $folder pushing_static.txt] $static
    set wave [fm_wave 2e6 5e-3 10e6 0.0 0.0 260e-9]
    dict set wave ipair [lmap t [dict get $wave time] {expr {-1e-4 * sin($::two_pi * 10e6 * $t)}}]
    set record [dict create]
    foreach {name values} $wave {
        dict set record $name [lrange $values 10000 end]
    }
    write_wave [file join $folder pushing_fm.dat] $record
}

set pushing_folder [fresh_folder pushing]
write_pushing $pushing_folder

test pushing_post-1.1 {figures with a known answer} -body {
    lassign [run_post pushing_post.tcl $pushing_folder] code output
    list $code [figure_names $output] [stray_lines $output]
} -result {0 {pushing_dynamic_mhz_per_v pushing_static_mhz_per_v pushing_phase_deg pushing_ratio pushing_dynamic_mhz_per_ma pushing_static_mhz_per_ma pushing_current_ratio} {}}

test pushing_post-1.2 {figure values} -body {
    lassign [run_post pushing_post.tcl $pushing_folder] code output
    set figures [figures $output]
    lmap name {pushing_dynamic_mhz_per_v pushing_static_mhz_per_v pushing_ratio pushing_dynamic_mhz_per_ma
        pushing_static_mhz_per_ma pushing_current_ratio} {dict get $figures $name}
} -match within -result {1e-3 400 500 0.8 -20 -25 0.8}

test pushing_post-1.3 {tail net impedances} -body {
    lassign [run_post pushing_post.tcl $pushing_folder] code output
    lsearch -inline -glob [split $output \n] "dynamic pushing * MHz/mA*"
} -result {dynamic pushing -20 MHz/mA against the static -25 MHz/mA, tail net -50 ohm running against -50 ohm at the balanced point}

test pushing_post-1.4 {record before the end of settling fails} -body {
    set folder [fresh_folder pushing_early]
    write_pushing $folder "kt 5e8\nki -2.5e10\nkv 1e8\nfm 1e7\nsettle 80e-9\n"
    lassign [run_post pushing_post.tcl $folder] code output
    list $code [error_lines $output] [figures $output]
} -match glob -result {1 {{error: record starts at 5e-08 s, before the end of settling at 8e-08 s}} {}}

test pushing_post-1.5 {missing static pushing fails} -body {
    set folder [fresh_folder pushing_short]
    write_pushing $folder "kt 5e8\nkv 1e8\nfm 1e7\nsettle 50e-9\n"
    lassign [run_post pushing_post.tcl $folder] code output
    list $code [error_lines $output]
} -match glob -result {1 {{error: *pushing_static.txt has no ki}}}

::tcltest::cleanupTests

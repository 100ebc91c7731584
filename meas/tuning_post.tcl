# Tuning bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc tuning_post {arguments} {
    set folder [meas::run_folder $arguments]
    set levels_path [file join $folder tuning_levels.txt]
    set levels [meas::read_values $levels_path]
    set vtune_lo [meas::require $levels vtune_lo $levels_path]
    set vtune_hi [meas::require $levels vtune_hi $levels_path]
    set codes [meas::require $levels codes $levels_path]
    if {$codes != int($codes) || $codes < 1} {
        error "$levels_path: codes must be a positive whole number, got $codes"
    }
    set codes [expr {int($codes)}]
    puts "$codes codes, vtune from $vtune_lo V to $vtune_hi V"

    # Read every code at both tune ends
    set ranges {}
    set gains {}
    set swings {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach end {lo hi} {
            set path [file join $folder tuning_c${code}_${end}.dat]
            puts "reading $path"
            set wave [meas::read_wave $path]
            # The settle pulse must have ended. Below 0.3 V of byp both bypass
            # switches see a gate-source voltage of -0.14 V or less: their
            # sources (vrr, the gate line) sit at 0.446 V and 0.648 V or more
            # at the operating points of tt, ss_cold and ff_hot (code 8, 0.8 V)
            if {[catch {meas::pulse_ended $wave byp 0.3} message]} {
                error "code $code, $end end ($path): $message"
            }
            if {[catch {meas::settled_reading $wave -fixed_step 1} reading]} {
                if {[string match "unsettled:*" $reading]} {
                    error "unsettled at code $code, $end end:[string range $reading 10 end]"
                }
                error "code $code, $end end ($path): $reading"
            }
            set freq($end) [dict get $reading freq]
            lappend swings [dict get $reading swing_pp]
        }
        lappend ranges [list $freq(lo) $freq(hi)]
        lappend gains [meas::kvco $freq(lo) $freq(hi) $vtune_lo $vtune_hi]
    }
    set ratios [meas::step_ratios $ranges]
    set margin [meas::coverage_margin $ranges]

    # Print the table
    puts [format "%4s %10s %10s %11s %10s %10s" code "f_lo MHz" "f_hi MHz" "gain MHz/V" "lo mVpp" "hi mVpp"]
    for {set code 0} {$code < $codes} {incr code} {
        lassign [lindex $ranges $code] f_lo f_hi
        puts [format "%4d %10.3f %10.3f %11.2f %10.1f %10.1f" $code \
            [expr {$f_lo / 1e6}] [expr {$f_hi / 1e6}] [expr {[lindex $gains $code] / 1e6}] \
            [expr {[lindex $swings [expr {2 * $code}]] * 1e3}] \
            [expr {[lindex $swings [expr {2 * $code + 1}]] * 1e3}]]
    }
    puts [format "coverage margin %.3f MHz over 2380 to 2500 MHz" [expr {$margin / 1e6}]]

    # Print the figures
    foreach pair $ranges {
        lassign $pair f_lo f_hi
        meas::figure freq_lo_mhz [expr {$f_lo / 1e6}]
        meas::figure freq_hi_mhz [expr {$f_hi / 1e6}]
    }
    foreach gain $gains {
        meas::figure kvco_mhz_per_v [expr {$gain / 1e6}]
    }
    foreach swing $swings {
        meas::figure swing_mvpp [expr {$swing * 1e3}]
    }
    foreach ratio $ratios {
        meas::figure step_range_ratio $ratio
    }
    meas::figure coverage_margin_mhz [expr {$margin / 1e6}]
}

meas::run_post tuning_post $argv

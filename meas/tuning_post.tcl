# Tuning bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc tuning_post {arguments} {
    set folder [meas::run_folder $arguments]
    set levels_path [file join $folder tuning_levels.txt]
    set levels [meas::read_values $levels_path]
    set vtune_lo [meas::require $levels vtune_lo $levels_path]
    set vtune_hi [meas::require $levels vtune_hi $levels_path]
    set codes [meas::require $levels codes $levels_path]
    set first_end [meas::require $levels first_end $levels_path]
    set plateau [meas::require $levels plateau $levels_path]
    set supply [meas::require $levels vdd $levels_path]
    if {$codes != int($codes) || $codes < 1} {
        error "$levels_path: codes must be a positive whole number, got $codes"
    }
    set codes [expr {int($codes)}]
    if {$first_end <= 20e-9 || $plateau <= 20e-9} {
        error "$levels_path: the first plateau end and the plateau must exceed the 20 ns reading"
    }

    # The order of the codes in each run, as offsets within its part of the
    # band: order_0 is read first, from enable
    set order {}
    while {[dict exists $levels order_[llength $order]]} {
        set offset [dict get $levels order_[llength $order]]
        if {$offset != int($offset)} {
            error "$levels_path: order_[llength $order] must be a whole number, got $offset"
        }
        lappend order [expr {int($offset)}]
    }
    set per_run [llength $order]
    if {!$per_run || [lsort -integer $order] ne [lsearch -all [lrepeat $per_run x] x]} {
        error "$levels_path: order_0 to order_[expr {$per_run - 1}] are not the offsets 0 to [expr {$per_run - 1}] once each, got '$order'"
    }
    if {$codes % $per_run} {
        error "$levels_path: $codes codes do not split into runs of $per_run"
    }
    puts "$codes codes, vtune from $vtune_lo V to $vtune_hi V, runs of $per_run codes in the order $order"

    # Read every code at both tune ends, each over the last 20 ns of its
    # plateau
    set ranges {}
    set gains {}
    set swings {}
    for {set code 0} {$code < $codes} {incr code} {
        set base [expr {$code - $code % $per_run}]
        set first [expr {$base + [lindex $order 0]}]
        set t_end [expr {$first_end + $plateau * [lsearch -exact $order [expr {$code % $per_run}]]}]
        foreach end {lo hi} {
            set path [file join $folder tuning_${end}_c${first}.dat]
            if {![info exists waves($path)]} {
                puts "reading $path"
                set waves($path) [meas::read_wave $path]
            }
            set where [format "code %d, %s end, %.0f to %.0f ns of %s" $code $end \
                [expr {($t_end - 20e-9) * 1e9}] [expr {$t_end * 1e9}] $path]
            if {[catch {meas::part $waves($path) [expr {$t_end - 20e-9}] $t_end} wave]} {
                error "$where: $wave"
            }
            # The bits must hold this code over the reading
            if {[catch {meas::code_of $wave $supply} held]} {
                error "$where: $held"
            }
            if {$held != $code} {
                error "$where: the bits hold code $held"
            }
            # The settle pulse must have ended. Below 0.3 V of byp both bypass
            # switches see a gate-source voltage of -0.14 V or less: their
            # sources (vrr, the gate line) sit at 0.446 V and 0.648 V or more
            # at the operating points of tt, ss_cold and ff_hot (code 8, 0.8 V)
            if {[catch {meas::pulse_ended $wave byp 0.3} message]} {
                error "$where: $message"
            }
            if {[catch {meas::settled_reading $wave -fixed_step 1} reading]} {
                if {[string match "unsettled:*" $reading]} {
                    error "unsettled at code $code, $end end:[string range $reading 10 end]"
                }
                error "$where: $reading"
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

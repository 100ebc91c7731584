# Ilirez model bench: block runs, fit, model and the extracted VCO

source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Drive levels, peak differential volts, about the tank's swing
    variable amp1 0.8
    variable amp2 1.1
    variable drive_freq 2.5e9

    # Whole periods of the drive, 20 ns and 10 ns, each a whole number of
    # 20 ps steps
    variable periods_core 50
    variable periods_block 25

    # Comparison points: every bit alone, and the ends of the band, as
    # vco_check.sp runs them: at each tune, runs from enable of codes in
    # this order, the first read at 200 ns and each later one at the end of
    # a 50 ns plateau; codes 11 and 9 are only passed through
    variable check_codes {0 1 2 4 8 15}
    variable check_tunes {0.3 0.8 1.3}
    variable check_runs {{4 0 2} {1} {15 11 9 8}}
    variable check_first_end 200e-9
    variable check_plateau 50e-9
    variable tune_ref 0.8
}

proc fit::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the sign-off runs this bench"
    }
    return $::env($name)
}

# Fixture of the benches around the library's core: its includes go, the line
# and divider come by full path, and inner nets are named as in the flat core.
proc fit::fixture_text {} {
    variable root
    set lines {}
    foreach line [split [meas::read_text [file join $root benches fixture.spice]] \n] {
        if {[regexp -nocase {^\s*\.include} $line]} {
            continue
        }
        lappend lines [regsub -all {xdut\.(x[a-z0-9]+)\.} $line {xdut.\1_}]
    }
    return [join [list ".include [file join $root spice divider_load.spice]" {*}$lines] \n]
}

# Refuse a template that sets a parameter again after the fit's .param
# lines: ngspice keeps the last definition, so the fit's value would be lost.
proc fit::check_overrides {extra body} {
    set names {}
    foreach line $extra {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            lappend names {*}[regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?=\s*=)} $assignments]
        }
    }
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*(?=\s*=)} $assignments] {
            if {[string tolower $name] in [string tolower $names]} {
                error "the template sets $name again after the fit's value"
            }
        }
    }
}

# Write a deck from a template of this folder: title, the run's header and
# netlist, the drive levels, then the template with its fixture and line.
proc fit::write_deck {template folder extra} {
    variable root
    variable amp1
    variable amp2
    variable drive_freq
    set text [meas::read_text [file join $root model $template]]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set line_path [file join $root build line ilirez_line.spice]
    if {![file isfile $line_path]} {
        error "$line_path is missing; make builds it"
    }
    set params [list ".param drive_amp1=$amp1 drive_amp2=$amp2 drive_freq=$drive_freq" {*}$extra]
    check_overrides $params $body
    set body [string map [list ".include fixture.spice" [fixture_text] \
        ".include line.spice" ".include $line_path"] $body]
    set deck [join [list $title \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        {*}$params $body] \n]
    set path [file join $folder [file rootname $template]_run.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# Run ngspice in the run folder. It exits 0 after many failures, so its log
# is read too.
proc fit::ngspice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    puts "running [file tail $deck]"
    flush stdout
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set text [meas::read_text $log]
    if {$status} {
        error "ngspice failed on $deck ($message), see $log"
    }
    foreach pattern {{(?n)^Error.*$} {(?n)^.*[Ee]rror:.*$} {(?n)^.*[Tt]imestep too small.*$} {(?n)^.*aborted.*$}} {
        if {[regexp $pattern $text found]} {
            error "ngspice on [file tail $deck]: $found (see $log)"
        }
    }
}

proc fit::drive_reading {path periods} {
    variable drive_freq
    if {[catch {model::settled_admittance [meas::read_wave $path] $drive_freq $periods} reading]} {
        error "[file tail $path]: $reading"
    }
    return $reading
}

# Block runs

proc fit::core_runs {folder} {
    variable periods_core
    ngspice [write_deck core_drive.sp $folder {}]
    set op [meas::read_values [file join $folder core_op.txt]]
    foreach level {1 2} {
        lassign [drive_reading [file join $folder core_drive_$level.dat] $periods_core] g c
        dict set op core_g_$level $g
        dict set op core_c_$level $c
    }
    return $op
}

proc fit::block_runs {folder op} {
    variable periods_block
    set bias [format ".param tank_cm=%.6g vref_value=%.6g" \
        [dict get $op tank_cm] [dict get $op vref]]
    ngspice [write_deck blocks.sp $folder [list $bias]]
    ngspice [write_deck bank.sp $folder [list [format ".param tank_cm=%.6g" [dict get $op tank_cm]]]]
    set blocks [dict create]

    # line
    set rows {}
    foreach line [lrange [split [meas::read_text [file join $folder line_ac.txt]] \n] 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend rows $fields
        }
    }
    if {[llength $rows] < 3} {
        error "line_ac.txt: [llength $rows] rows, the band needs at least 3"
    }
    set freqs {}
    set susceptances {}
    set conductances {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "line_ac.txt: expected frequency, susceptance and conductance, found '$row'"
        }
        lassign $row freq b g
        lappend freqs $freq
        lappend susceptances $b
        lappend conductances $g
    }
    dict set blocks line [model::line_fit $freqs $susceptances]
    dict set blocks line_loss [model::power_fit $freqs $conductances 2.44e9]

    # varactor
    foreach b3 {0 1} {
        foreach level {1 2} {
            set volts {}
            set caps {}
            set loss {}
            foreach tune {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3} {
                lassign [drive_reading [file join $folder varactor_b${b3}_t${tune}_$level.dat] $periods_block] g c
                lappend volts $tune
                lappend caps $c
                lappend loss $g
            }
            dict set blocks varactor $b3 $level [dict create volts $volts caps $caps loss $loss]
        }
    }

    # bank
    foreach bits {0 1} {
        foreach level {1 2} {
            dict set blocks bank $bits $level [drive_reading [file join $folder bank_${bits}_$level.dat] $periods_block]
        }
    }
    return $blocks
}

# Fit

proc fit::parameters {op blocks} {
    variable amp1
    variable amp2
    variable tune_ref
    set card [dict create amp1 $amp1 amp2 $amp2]

    # line
    lassign [dict get $blocks line] inductance capacitance
    lassign [dict get $blocks line_loss] g_ref exponent
    dict set card lline $inductance
    dict set card cline $capacitance
    dict set card gline_ref $g_ref
    dict set card fline_ref 2.44e9
    dict set card gline_exp $exponent

    # varactor C(V), and its loss as a line in vtune
    foreach b3 {0 1} {
        foreach level {1 2} {
            set data [dict get $blocks varactor $b3 $level]
            set curve [model::fit_tanh [dict get $data volts] [dict get $data caps]]
            foreach key {mid span v0 vs slope} {
                dict set card cv_${key}_b${b3}_a$level [dict get $curve $key]
            }
            dict set fits $b3 $level $curve
            puts [format "varactor b3=%d level %d: largest residual %.3f fF" $b3 $level \
                [expr {[dict get $curve residual] * 1e15}]]
        }
        set rows [lmap v [dict get $blocks varactor $b3 1 volts] {list 1.0 $v}]
        lassign [model::least_squares $rows [dict get $blocks varactor $b3 1 loss]] g0 g1
        dict set card gv0_b$b3 $g0
        dict set card gv1_b$b3 $g1
    }

    # Bank: a binary bank of fifteen units, so every bit is its weight in
    # units. A unit's off capacitance and its loss come from the bank alone,
    # the step that a unit adds when on from the drawn core at codes 0 and 7.
    set step [expr {([dict get $op core_cap_7] - [dict get $op core_cap_0]) / 7.0}]
    if {$step <= 0} {
        error "the drawn core gains no capacitance from code 0 to code 7"
    }
    foreach level {1 2} {
        lassign [dict get $blocks bank 0 $level] g_off c_off
        lassign [dict get $blocks bank 1 $level] g_on c_on
        foreach bit {0 1 2 3} {
            set weight [expr {1 << $bit}]
            dict set card cboff${bit}_a$level [expr {$weight * $c_off / 15.0}]
            dict set card cbon${bit}_a$level [expr {$weight * ($c_off / 15.0 + $step)}]
            if {$level == 1} {
                dict set card gboff$bit [expr {$weight * $g_off / 15.0}]
                dict set card gbon$bit [expr {$weight * $g_on / 15.0}]
            }
        }
    }

    # Fixed core capacitance: the core at code 0 and the reference tune
    # voltage less the bank's off units and the varactor there
    foreach level {1 2} {
        set varactor [model::tanh_value [dict get $fits 0 $level] $tune_ref]
        set bank [lindex [dict get $blocks bank 0 $level] 1]
        dict set card cfix_a$level [expr {[dict get $op core_c_$level] - $bank - $varactor}]
    }

    # Core loss with the bank's off units and the varactor's taken out
    set g_var [expr {[dict get $card gv0_b0] + [dict get $card gv1_b0] * $tune_ref}]
    set g_bank [lindex [dict get $blocks bank 0 1] 0]
    dict set card gcore [expr {[dict get $op core_loss] - $g_bank - $g_var}]

    # The pair's fundamental current at each drive level: the part of the
    # driven core's in-phase current that its loss does not take
    foreach level {1 2} {
        set amp [set amp$level]
        dict set card ipair_a$level [expr {([dict get $op core_loss] - [dict get $op core_g_$level]) * $amp}]
    }
    return $card
}

# Model and extracted VCO

proc fit::compile {folder} {
    variable root
    set osdi [file join $folder ilirez_vco.osdi]
    puts "compiling model/ilirez_vco.va"
    flush stdout
    if {[catch {exec openvaf [file join $root model ilirez_vco.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file isfile $osdi]} {
        error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc fit::model_runs {folder osdi card_path} {
    variable root
    set text [meas::read_text [file join $root model model_run.sp]]
    set lines [split $text \n]
    set deck [join [list [lindex $lines 0] \
        ".control" "pre_osdi $osdi" ".endc" \
        ".include $card_path" \
        [format ".param vdd_value=%s" [env SIGNOFF_VDD]] \
        {*}[lrange $lines 1 end]] \n]
    # The template's own supply would override the corner's, since ngspice
    # keeps the last .param
    if {[regsub -line {^\.param code=0 tune=0\.8 vdd_value=1\.8$} $deck {.param code=0 tune=0.8} deck] != 1} {
        error "model_run.sp has no line '.param code=0 tune=0.8 vdd_value=1.8' to take its supply from"
    }
    set path [file join $folder model_run.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    ngspice $path

    # code tune freq amp
    set table [dict create]
    set lines [lrange [split [meas::read_text [file join $folder model_table.txt]] \n] 1 end]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "model_table.txt: expected code, tune, frequency and amplitude, found '$line'"
        }
        lassign $fields code tune freq amp
        dict set table $code [format %.2f $tune] [list [meas::number freq $freq] [meas::number amp $amp]]
    }
    if {[dict size $table] != 16} {
        error "model_table.txt holds [dict size $table] codes, 16 expected"
    }
    return $table
}

# The same rules as the tuning bench's: the bits hold the code, the settle
# pulse has ended (byp below 0.3 V), and the last two 10 ns windows agree
proc fit::vco_reading {wave code supply} {
    set held [meas::code_of $wave $supply]
    if {$held != $code} {
        error "the bits hold code $held"
    }
    meas::pulse_ended $wave byp 0.3
    return [meas::settled_reading $wave -fixed_step 1]
}

proc fit::vco_runs {folder} {
    variable check_codes
    variable check_tunes
    variable check_runs
    variable check_first_end
    variable check_plateau
    foreach code $check_codes {
        if {[llength [lsearch -all -exact [concat {*}$check_runs] $code]] != 1} {
            error "the check runs ($check_runs) do not hold code $code once"
        }
    }
    ngspice [write_deck vco_check.sp $folder {}]
    set supply [env SIGNOFF_VDD]
    set readings [dict create]
    foreach tune $check_tunes {
        foreach run $check_runs {
            set path [file join $folder vco_t${tune}_c[lindex $run 0].dat]
            set wave [meas::read_wave $path]
            set t_end $check_first_end
            foreach code $run {
                if {$code ni $check_codes} {
                    set t_end [expr {$t_end + $check_plateau}]
                    continue
                }
                if {[catch {
                    vco_reading [meas::part $wave [expr {$t_end - 20e-9}] $t_end] $code $supply
                } reading]} {
                    error [format "code %d, tune %s V, %.0f to %.0f ns of %s: %s" $code $tune \
                        [expr {($t_end - 20e-9) * 1e9}] [expr {$t_end * 1e9}] $path $reading]
                }
                dict set readings $code [format %.2f $tune] $reading
                set t_end [expr {$t_end + $check_plateau}]
            }
        }
    }
    return $readings
}

proc fit::run {arguments} {
    variable check_codes
    variable check_tunes
    set folder [meas::run_folder $arguments]
    puts "model bench at [env SIGNOFF_CORNER], [env SIGNOFF_VDD] V"

    set osdi [compile $folder]
    set op [core_runs $folder]
    set blocks [block_runs $folder $op]
    set card [parameters $op $blocks]
    set card_path [file join $folder ilirez_vco_fit.model]
    set channel [open $card_path w]
    puts -nonewline $channel [model::card ilirez_vco_fit $card]
    close $channel
    puts "wrote [file tail $card_path]"

    set table [model_runs $folder $osdi $card_path]
    set readings [vco_runs $folder]

    # Compare
    set freq_entries {}
    set amp_entries {}
    puts [format "%4s %6s %12s %12s %8s %10s %10s" code tune "model MHz" "VCO MHz" "error %" "model V" "VCO V"]
    foreach code $check_codes {
        foreach tune $check_tunes {
            set key [format %.2f $tune]
            if {![dict exists $table $code $key]} {
                error "the model table has no code $code at $tune V"
            }
            lassign [dict get $table $code $key] model_freq model_amp
            set reading [dict get $readings $code $key]
            set vco_freq [dict get $reading freq]
            set vco_amp [dict get $reading amp]
            lappend freq_entries [list "code $code, $tune V" $model_freq $vco_freq]
            lappend amp_entries [list "code $code, $tune V" $model_amp $vco_amp]
            puts [format "%4d %6.2f %12.3f %12.3f %8.3f %10.4f %10.4f" $code $tune \
                [expr {$model_freq / 1e6}] [expr {$vco_freq / 1e6}] \
                [expr {100.0 * ($model_freq - $vco_freq) / $vco_freq}] $model_amp $vco_amp]
        }
    }
    lassign [model::worst_error $freq_entries] freq_error freq_where
    lassign [model::worst_error $amp_entries] amp_error amp_where
    puts [format "worst frequency error %.3f%% at %s, worst amplitude error %.1f%% at %s" \
        $freq_error $freq_where $amp_error $amp_where]

    # Print the figures
    meas::figure freq_error_pct $freq_error
    meas::figure amp_error_pct $amp_error
    meas::figure line_inductance_nh [expr {[dict get $card lline] * 1e9}]
    meas::figure pair_current_ma [expr {[dict get $op pair_current] * 1e3}]
}

# Run as the bench; tests source the procedures alone
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    meas::run_post fit::run $argv
}

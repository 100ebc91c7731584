# Main bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc main_post {arguments} {
    set folder [meas::run_folder $arguments]

    # Read the window length of the enable run and each run's effective step
    set timing_path [file join $folder main_timing.txt]
    set timing [meas::read_values $timing_path]
    set span [meas::require $timing window $timing_path]
    if {$span <= 0} {
        error "$timing_path: window must be positive, got $span"
    }
    set span_ns [format %.3g [expr {$span * 1e9}]]
    set step_enable [meas::require $timing step_enable $timing_path]
    set step_settled [meas::require $timing step_settled $timing_path]

    # Measure the end of the enable run
    set path [file join $folder main.dat]
    puts "reading $path"
    set wave [meas::read_wave $path]
    set time [meas::column $wave time]
    set vtank [meas::column $wave vtank]
    if {[catch {
        lassign [meas::last_window $time $vtank $span] times values
        set freq [meas::unwarp [meas::frequency $times $values] $step_enable]
        set amp [meas::amplitude $times $values]
    } message]} {
        error "vtank over the last $span_ns ns of $path: $message"
    }
    puts [format "enable run, last %s ns: %.3f MHz, %.4f V peak" $span_ns [expr {$freq / 1e6}] $amp]

    # Measure the run from the enabled balanced point
    set reading [meas::reference_reading [file join $folder main_settled.dat] "settled run"]
    if {[catch {meas::unwarp [dict get $reading freq] $step_settled} freq_settled]} {
        error "settled run: $freq_settled"
    }
    set amp_settled [dict get $reading amp]
    puts [format "settled run, last 20 ns: %.3f MHz, %.4f V peak" [expr {$freq_settled / 1e6}] $amp_settled]

    # Compare the two frequencies
    if {[catch {meas::frequency_agreement $freq $freq_settled 1e6} difference]} {
        error "enable run against settled run: $difference"
    }

    # Measure the start-up against the settled amplitude
    set t_enable [meas::enable_time $wave]
    set settle [meas::settle_error $wave $t_enable $amp_settled]
    puts [format "enable at %.3f ns, within %.3f%% of the settled amplitude 100 ns later" \
        [expr {$t_enable * 1e9}] $settle]

    meas::figure freq_mhz [expr {$freq / 1e6}]
    meas::figure amp_v $amp
    meas::figure freq_settled_mhz [expr {$freq_settled / 1e6}]
    meas::figure amp_settled_v $amp_settled
    meas::figure freq_difference_mhz [expr {$difference / 1e6}]
    meas::figure settle_error_pct $settle
}

meas::run_post main_post $argv

# Main bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc main_post {arguments} {
    set folder [meas::run_folder $arguments]
    set path [file join $folder main.dat]
    puts "reading $path"
    set wave [meas::read_wave $path]
    set time [meas::column $wave time]
    set vtank [meas::column $wave vtank]

    # Measure the last 20 ns
    lassign [meas::last_window $time $vtank 20e-9] times values
    if {[catch {
        set freq [meas::frequency $times $values]
        set amp [meas::amplitude $times $values]
    } message]} {
        error "vtank over the last 20 ns of $path: $message"
    }

    # Measure the start-up
    set t_enable [meas::enable_time $wave]
    set settle [meas::settle_error $wave $t_enable]

    puts [format "enable at %.3f ns, settled within %.3f%% of the final amplitude 100 ns later" \
        [expr {$t_enable * 1e9}] $settle]
    puts [format "last 20 ns: %.3f MHz, %.4f V peak" [expr {$freq / 1e6}] $amp]
    meas::figure freq_mhz [expr {$freq / 1e6}]
    meas::figure amp_v $amp
    meas::figure settle_error_pct $settle
}

meas::run_post main_post $argv

# Settling bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc settling_post {arguments} {
    set folder [meas::run_folder $arguments]

    # Read the reference from the enabled balanced point
    set reading [meas::reference_reading [file join $folder settling_reference.dat] "reference run"]
    set final [dict get $reading freq]
    puts [format "reference run, last 20 ns: %.3f MHz" [expr {$final / 1e6}]]

    # Read the enable run in 10 ns windows
    set path [file join $folder settling.dat]
    puts "reading $path"
    set wave [meas::read_wave $path]
    set t_enable [meas::enable_time $wave]
    lassign [meas::window_frequencies [meas::column $wave time] [meas::column $wave vtank] \
        [expr {$t_enable + 20e-9}] 10e-9] times freqs
    foreach t $times f $freqs {
        puts [format "%8.1f ns after enable %10.3f MHz %+8.3f MHz" \
            [expr {($t - $t_enable) * 1e9}] [expr {$f / 1e6}] [expr {($f - $final) / 1e6}]]
    }

    # Time until the frequency stays within 1 MHz of the reference
    set settled [meas::settling_time $times $freqs $final 1e6]
    set settle_ns [expr {($settled - $t_enable) * 1e9}]
    puts [format "within 1 MHz of %.3f MHz from %.1f ns after enable on" [expr {$final / 1e6}] $settle_ns]

    meas::figure freq_final_mhz [expr {$final / 1e6}]
    meas::figure freq_end_mhz [expr {[lindex $freqs end] / 1e6}]
    meas::figure settle_time_ns $settle_ns
}

meas::run_post settling_post $argv

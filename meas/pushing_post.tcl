# Dynamic pushing post-processing

source [file join [file dirname [info script]] meas.tcl]

proc pushing_post {arguments} {
    set folder [meas::run_folder $arguments]

    # Read the static pushing and the modulated record
    set static_path [file join $folder pushing_static.txt]
    set static [meas::read_values $static_path]
    foreach name {kt ki fm settle} {
        set $name [meas::require $static $name $static_path]
    }
    set record_path [file join $folder pushing_fm.dat]
    puts "reading $record_path"
    set wave [meas::read_wave $record_path]
    set time [meas::column $wave time]
    if {[lindex $time 0] < $settle * 0.999} {
        error [format "record starts at %.4g s, before the end of settling at %.4g s" [lindex $time 0] $settle]
    }

    # Fit over every whole modulation period of the record
    set periods [expr {int(floor(([lindex $time end] - [lindex $time 0]) * $fm + 1e-6))}]
    set from [lindex $time 0]
    set to [expr {$from + $periods / $fm}]
    set reading [meas::dynamic_pushing $wave $fm $from $to vtail]
    dict with reading {}
    puts [format "fit over %d periods of %.4g MHz from %.4g us: carrier %.4f MHz, deviation %.4g kHz, tail net modulation %.4g mV, phase %.1f degrees" \
        $periods [expr {$fm / 1e6}] [expr {$from * 1e6}] [expr {$carrier / 1e6}] [expr {$deviation / 1e3}] \
        [expr {$modulation * 1e3}] $phase_deg]
    puts [format "dynamic pushing %.4g MHz/V against the static %.4g MHz/V" [expr {$pushing / 1e6}] [expr {$kt / 1e6}]]

    # The static pushing is taken against the tail net at the balanced point,
    # and the tail net of the running VCO answers the same current
    # differently, so the pushing per tail current is compared as well.
    set current [meas::dynamic_pushing $wave $fm $from $to ipair]
    set per_current [dict get $current pushing]
    puts [format "dynamic pushing %.4g MHz/mA against the static %.4g MHz/mA, tail net %.4g ohm running against %.4g ohm at the balanced point" \
        [expr {$per_current / 1e9}] [expr {$ki / 1e9}] [expr {$per_current / $pushing}] [expr {$ki / $kt}]]

    meas::figure pushing_dynamic_mhz_per_v [expr {$pushing / 1e6}]
    meas::figure pushing_static_mhz_per_v [expr {$kt / 1e6}]
    meas::figure pushing_phase_deg $phase_deg
    meas::figure pushing_ratio [expr {$pushing / $kt}]
    meas::figure pushing_dynamic_mhz_per_ma [expr {$per_current / 1e9}]
    meas::figure pushing_static_mhz_per_ma [expr {$ki / 1e9}]
    meas::figure pushing_current_ratio [expr {$per_current / $ki}]
}

meas::run_post pushing_post $argv

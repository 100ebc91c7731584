# Noise bench post-processing

source [file join [file dirname [info script]] meas.tcl]

proc noise_post {arguments} {
    set folder [meas::run_folder $arguments]

    # Collect the codes
    set paths [dict create]
    foreach path [glob -nocomplain -directory $folder noise_c*.txt] {
        if {![regexp {^noise_c([0-9]+)\.txt$} [file tail $path] -> digits]} {
            error "$path does not name a code (expected noise_c<code>.txt)"
        }
        set code [scan $digits %d]
        if {[dict exists $paths $code]} {
            error "code $code has two noise files in $folder"
        }
        dict set paths $code $path
    }
    if {![dict size $paths]} {
        error "no noise_c<code>.txt file in $folder"
    }

    # Compute every code
    set results {}
    foreach code [lsort -integer [dict keys $paths]] {
        set path [dict get $paths $code]
        set values [meas::read_values $path]
        set inputs {}
        foreach name {si rp q f0 v0 df svn kv} {
            lappend inputs [meas::require $values $name $path]
        }
        set terms [meas::phase_noise_terms {*}$inputs]
        set noise [meas::phase_noise {*}$inputs]
        set fm [dict get $terms fm]
        set fm_text [expr {$fm > 0 ? [format "%.2f dBc/Hz" [expr {10.0 * log10($fm)}]] : "none"}]
        puts [format "code %d at %.3g MHz offset: tank %.2f dBc/Hz, frequency noise %s, phase-noise estimate %.2f dBc/Hz" \
            $code [expr {[lindex $inputs 5] / 1e6}] [expr {10.0 * log10([dict get $terms tank])}] $fm_text $noise]
        lappend results $noise
    }

    foreach noise $results {
        meas::figure pn_dbc_hz $noise
    }
}

meas::run_post noise_post $argv

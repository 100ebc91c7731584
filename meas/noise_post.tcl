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
    set levels [dict create]
    set totals {}
    foreach code [lsort -integer [dict keys $paths]] {
        set path [dict get $paths $code]
        puts "reading $path"
        set values [meas::read_values $path]

        # A noise or pushing reading of exactly zero means that the deck
        # read nothing, so it fails here instead of dropping its term.
        foreach name {svn svt kt} {
            if {[dict exists $values $name] && [dict get $values $name] == 0} {
                error "$path: $name is zero, so its reading failed"
            }
        }
        if {[catch {meas::phase_noise_terms $values} terms]} {
            error "$path: $terms"
        }
        foreach term {tank varactor tail} {
            dict set levels $code $term [meas::dbc_hz "$term term of code $code" [dict get $terms $term]]
        }
        dict set levels $code total [dict get $terms total]
        lappend totals [list $code [dict get $terms total]]
        puts [format "code %d at %.3g MHz offset: tank %.2f dBc/Hz, varactor bias %.2f dBc/Hz, tail and bias low-frequency %.2f dBc/Hz, total %.2f dBc/Hz" \
            $code [expr {[dict get $values df] / 1e6}] {*}[dict values [dict get $levels $code]]]
    }
    set worst [meas::worst_code $totals]
    puts [format "worst code %d at %.2f dBc/Hz" $worst [dict get $levels $worst total]]

    # Print the figures, one of each per code in code order
    foreach {figure term} {pn_dbc_hz total pn_tank_dbc_hz tank pn_varactor_dbc_hz varactor pn_tail_dbc_hz tail} {
        dict for {code level} $levels {
            meas::figure $figure [dict get $level $term]
        }
    }
}

meas::run_post noise_post $argv

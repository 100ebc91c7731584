# Power-up check post-processing: every node voltage at the end of the
# power-up transient against the operating point that negres reads

source [file join [file dirname [info script]] meas.tcl]

# A wrdata table: the header and its rows. The first column is the scale
# (time, or for an operating point a repeat of the first vector); a name that
# wrdata writes twice keeps its first column.
proc powerup_table {path min_rows} {
    set rows {}
    foreach line [split [meas::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend rows $fields
        }
    }
    set header [lindex $rows 0]
    set rows [lrange $rows 1 end]
    if {[llength $rows] < $min_rows} {
        error "$path: [llength $rows] data rows, at least $min_rows needed"
    }
    set columns [dict create]
    set index 0
    foreach name $header {
        if {$index > 0 && ![dict exists $columns $name]} {
            dict set columns $name $index
        }
        incr index
    }
    set row_number 1
    foreach row $rows {
        incr row_number
        if {[llength $row] != [llength $header]} {
            error "$path line $row_number: [llength $row] fields, header has [llength $header]"
        }
        foreach text $row {
            if {![meas::is_number $text]} {
                error "$path line $row_number: not a number: '$text'"
            }
        }
    }
    return [list $columns $rows]
}

proc powerup_is_node {name} {
    return [expr {[string first # $name] < 0 && ![string match i(* $name]}]
}

proc powerup_post {arguments} {
    set folder [meas::run_folder $arguments]
    set worst_diff 0.0
    set worst_drift 0.0
    foreach code {0 15} {
        lassign [powerup_table [file join $folder powerup_op_${code}.dat] 1] op_columns op_rows
        set tran_path [file join $folder powerup_tran_${code}.dat]
        lassign [powerup_table $tran_path 10] tran_columns tran_rows
        set op_row [lindex $op_rows 0]
        set first_time [lindex $tran_rows 0 0]
        set last_time [lindex $tran_rows end 0]
        set compared 0
        set diff 0.0
        set diff_node ""
        set drift 0.0
        set drift_node ""
        dict for {name index} $op_columns {
            if {![powerup_is_node $name]} {
                continue
            }
            if {![dict exists $tran_columns $name]} {
                error "$tran_path has no column $name"
            }
            set column [dict get $tran_columns $name]
            set trace {}
            foreach row $tran_rows {
                lappend trace [lindex $row $column]
            }
            set delta [expr {abs([lindex $trace end] - [lindex $op_row $index])}]
            if {$delta >= $diff} {
                set diff $delta
                set diff_node $name
            }
            set sorted [lsort -real $trace]
            set span [expr {[lindex $sorted end] - [lindex $sorted 0]}]
            if {$span >= $drift} {
                set drift $span
                set drift_node $name
            }
            incr compared
        }
        if {$compared < 10} {
            error "code $code: only $compared node voltages to compare"
        }
        puts [format "code %2d: %d nodes, largest difference %.4f mV at %s; largest change from %.2f to %.2f us %.4f mV at %s" \
            $code $compared [expr {$diff * 1e3}] $diff_node \
            [expr {$first_time * 1e6}] [expr {$last_time * 1e6}] \
            [expr {$drift * 1e3}] $drift_node]
        set worst_diff [expr {max($worst_diff, $diff)}]
        set worst_drift [expr {max($worst_drift, $drift)}]
    }
    meas::figure powerup_diff_mv [expr {$worst_diff * 1e3}]
    meas::figure powerup_drift_mv [expr {$worst_drift * 1e3}]
}

meas::run_post powerup_post $argv

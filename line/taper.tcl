# Generates the Ilirez tapered line subcircuit; run with -help for usage.
#   tclsh line/taper.tcl -out build/line/ilirez_line.spice
source [file join [file dirname [file normalize [info script]]] taper_lib.tcl]
exit [taper::main $argv]

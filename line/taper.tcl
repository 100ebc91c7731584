# Tapered-line generator

source [file join [file dirname [file normalize [info script]]] taper_lib.tcl]
exit [taper::main $argv]

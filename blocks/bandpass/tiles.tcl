# Bandpass amplifier tiles from the sizing parameters

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root hoya]
package require hoya
source [file join $root blocks bandpass amp.tcl]
drc off

set parameters [file join build bandpass params.tcl]
if {![file exists $parameters]} {
    error "tiles: no $parameters; run make bandpass first"
}
source $parameters

# build every tile afresh, so that no tile of an earlier sizing is left
set hoya::outdir [file join build bandpass tiles]
file delete -force $hoya::outdir
hoya::block::tiles [bandpass::tiles $params]

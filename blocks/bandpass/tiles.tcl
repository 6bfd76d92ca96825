# Bandpass amplifier tiles from the sizing parameters

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set parameters [file join build bandpass params.tcl]
if {![file exists $parameters]} {
    error "tiles: no $parameters; run make bandpass first"
}
source $parameters

# build every tile afresh, so that no tile of an earlier sizing is left
set hoya::outdir [file join build bandpass tiles]
file delete -force $hoya::outdir
hoya::block::tiles [bandpass::tiles $params]

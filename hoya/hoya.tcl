# hoya tile library

namespace eval hoya {
    variable home [file dirname [file normalize [info script]]]
    variable leafdir [file join [file dirname $home] leaf]
    variable outdir [file join build tiles]
    variable grid 0.005
}

# Magic writes the folder of each subcell into the layout, so keep the leaf
# folder relative to the project root when the tools run from there.
if {[string first [file normalize [pwd]]/ $hoya::leafdir] == 0} {
    set hoya::leafdir [string range $hoya::leafdir [string length [file normalize [pwd]]/] end]
}

# Only the drawing steps need Magic, so the checks and the netlist writer
# also load in a plain tclsh.
foreach part {check netlist draw ring device groups pair mirror resistor mim filler ringcheck block} {
    source [file join $hoya::home $part.tcl]
}

package provide hoya 0.1

# Schematic netlist writer

namespace eval hoya::netlist {
    variable models {
        nlvt sky130_fd_pr__nfet_01v8_lvt
        plvt sky130_fd_pr__pfet_01v8_lvt
        nnvt sky130_fd_pr__nfet_03v3_nvt
    }
    variable mim sky130_fd_pr__cap_mim_m3_1
}

proc hoya::netlist::model {type} {
    variable models
    if {![dict exists $models $type]} {
        hoya::check::fail hoya::netlist type "must be one of [join [dict keys $models] {, }], got \"$type\""
    }
    return [dict get $models $type]
}

proc hoya::netlist::number {value} {
    return [format %.6g $value]
}

# One transistor line. Sizes are in um, as the kit's models take them;
# a diffusion strip, where given, sets its drain and source areas and
# perimeters as the layout draws them.
proc hoya::netlist::mos {instance drain gate source body type length width {strip {}}} {
    set line "X$instance $drain $gate $source $body [model $type] L=[number $length] W=[number $width]"
    if {$strip ne ""} {
        set area [number [expr {$strip * $width}]]
        set perimeter [number [expr {2 * $strip + $width}]]
        append line " AD=$area AS=$area PD=$perimeter PS=$perimeter"
    }
    return $line
}

# One resistor line of a kit subcircuit that takes its width from its
# name, so only the length in um.
proc hoya::netlist::resistor {instance first second substrate model length} {
    return "X$instance $first $second $substrate $model L=[number $length]"
}

# One MIM capacitor line, top plate first as LVS expects. Sizes in um.
proc hoya::netlist::mim {instance top bottom width length} {
    variable mim
    return "X$instance $top $bottom $mim W=[number $width] L=[number $length]"
}

# A whole subcircuit; the header says which procedure wrote it.
proc hoya::netlist::subckt {name ports lines writer} {
    set text "* $name, written by $writer from its parameters\n"
    append text ".subckt $name [join $ports]\n"
    foreach line $lines {
        append text $line\n
    }
    append text ".ends $name\n"
    return $text
}

# Ports of a subcircuit in a netlist text, or an error if it is not there.
proc hoya::netlist::ports {text name} {
    set joined [regsub -all {\n\+} $text { }]
    foreach line [split $joined \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> found rest] && $found eq $name} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    return -code error -errorcode {HOYA NETLIST} "hoya::netlist: no subcircuit $name in the netlist"
}

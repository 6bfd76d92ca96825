# Bandpass amplifier with its tiles extracted

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root hoya hoya.tcl]
source [file join $root blocks bandpass amp.tcl]

namespace eval view {
    variable config signoff/bandpass_tiles.toml
    variable extracted build/extracted
    variable out build/bandpass
    variable name bandpass_amp_tiles.spice

    # A resistor tile with -substrate port has no VSUBS label of its own,
    # so signoff extract refuses it, and the view keeps its drawn netlist.
    variable drawn {resistor}

    # allowance for the wiring between tiles: in series with the whole
    # tank and on the tiles' side of it
    variable wire_r 1
    variable wire_c 100f
}

proc view::fail {message} {
    return -code error -errorcode VIEW "view: $message"
}

proc view::say {message} {
    puts "view: $message"
    flush stdout
}

# Names of the tiles that the view takes extracted
proc view::wanted {params} {
    variable drawn
    set names {}
    foreach tile [bandpass::tiles $params] {
        lassign $tile name writer
        if {$writer ni $drawn} {
            lappend names $name
        }
    }
    return $names
}

# The one subcircuit NAME of an extracted netlist, from its .subckt line
# to its .ends line
proc view::subckt {text name} {
    set found {}
    set inside 0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            if {$inside} {
                fail "the netlist of $name opens a subcircuit inside another"
            }
            set inside [expr {$cell eq $name}]
            if {$inside} {
                incr count
            }
        }
        if {$inside} {
            append found $line\n
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            set inside 0
        }
    }
    if {$count != 1} {
        fail "the netlist of $name holds $count subcircuits of that name"
    }
    if {$inside} {
        fail "the netlist of $name has no .ends"
    }
    return $found
}

# The view: each tile's subcircuit, extracted where the dict of extracted
# texts has it and drawn for the kept writers, then the block itself. An
# extracted tile must have the drawn tile's ports in their order.
proc view::assemble {params texts} {
    variable drawn
    set text "* bandpass_amp with its tiles extracted, written by blocks/bandpass/view.tcl\n"
    foreach tile [bandpass::tiles $params] {
        lassign $tile name writer
        set schematic [bandpass::drawn $tile]
        if {$writer in $drawn} {
            append text $schematic
            continue
        }
        if {![dict exists $texts $name]} {
            fail "no extracted netlist of the tile $name"
        }
        set cell [subckt [dict get $texts $name] $name]
        set want [hoya::netlist::ports $schematic $name]
        set have [hoya::netlist::ports $cell $name]
        if {$have ne $want} {
            fail "the extracted tile $name has the ports $have, where its schematic has $want"
        }
        append text "* $name, extracted by Magic through signoff extract\n$cell"
    }
    append text [top $params]
    return $text
}

# The block's own subcircuit with the wiring allowance between the TANK
# pin and the tiles, as parameters that a run can set
proc view::top {params} {
    variable wire_r
    variable wire_c
    set text ".subckt bandpass_amp IN OUT TANK TANKR VTUNE IQ IBIAS VDD VSS wire_r=$wire_r wire_c=$wire_c\n"
    append text "Rwire TANK TANK_TILES {wire_r}\nCwire TANK_TILES VSS {wire_c}\n"
    foreach line [bandpass::instances $params] {
        lassign $line instance nets tile
        set nets [lmap net $nets {expr {$net eq "TANK" ? "TANK_TILES" : $net}}]
        append text "$instance [join $nets] $tile\n"
    }
    append text ".ends bandpass_amp\n"
    return $text
}

# Extract the tiles through the configuration, after deleting any
# netlist of an earlier run, and return their texts
proc view::extract {names} {
    variable config
    variable extracted
    foreach name $names {
        file delete -force [file join $extracted $name.spice]
    }
    say "signoff extract $config [join $names]"
    if {[catch {exec signoff extract $config {*}$names 2>@1} output]} {
        set refused [regexp -all -inline -line {^FAIL\s+.*$} $output]
        if {$refused eq ""} {
            set refused [list [string range $output end-300 end]]
        }
        fail "signoff extract failed: [join $refused {; }]"
    }
    set texts {}
    foreach name $names {
        set path [file join $extracted $name.spice]
        if {![file exists $path]} {
            fail "signoff extract wrote no netlist of the tile $name"
        }
        set channel [open $path]
        dict set texts $name [read $channel]
        close $channel
    }
    return $texts
}

# Write the view under a temporary name and rename it, after deleting the
# view of an earlier run, so a failed run leaves no view at all
proc view::main {} {
    variable out
    variable name
    set path [file join $out $name]
    file delete -force $path $path.part
    set parameters [file join $out params.tcl]
    if {![file exists $parameters]} {
        fail "no $parameters; run make bandpass first"
    }
    source $parameters
    set text [assemble $params [extract [wanted $params]]]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    say "wrote $path"
}

# run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {view::main} message]} {
        file delete -force [file join $view::out $view::name.part]
        puts stderr $message
        exit 1
    }
}

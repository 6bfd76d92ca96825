# Tests of the amplifier's view with extracted tiles

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root blocks bandpass view.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

# small tiles of every kind that the amplifier uses
set small {
    in_fingers 2 in_copies 2 cas_fingers 2 bias_ratio 2 buf_ratio 2 gate_units 2
    block_rows 1 block_columns 1 tcap_fingers 2 tcap_copies 2
    q_fingers 2 qref_fingers 2 qtail_fingers 2 qfilt_units 1
    tune_fingers 2 couple_units 1 tbias_units 2 load_units 2
    tsf_fingers 2 ttail_copies 2 cf_units 1 buf1_fingers 2 buf2_fingers 2 fill_columns 1
}

# a stand-in extracted netlist of a tile, with its drawn ports
proc stand_in {name params {ports {}}} {
    foreach tile [bandpass::tiles $params] {
        if {[lindex $tile 0] eq $name} {
            set drawn [bandpass::drawn $tile]
        }
    }
    if {$ports eq ""} {
        set ports [hoya::netlist::ports $drawn $name]
    }
    return "* $name, a stand-in\n.subckt $name [join $ports]\nRstand [lindex $ports 0] [lindex $ports 1] 1k\n.ends $name\n"
}

proc stand_ins {params} {
    set texts {}
    foreach name [view::wanted $params] {
        dict set texts $name [stand_in $name $params]
    }
    return $texts
}

# a configuration in a scratch folder that lists some tiles built there
proc scratch_config {folder names} {
    set text "include = \"signoff/bandpass.limits.toml\"\n\[library\]\n"
    append text "cells = \[[join [lmap name $names {string cat \" $name \"}] {, }]\]\n"
    append text "layout = \"$folder/{cell}.mag\"\nmag_path = \[\"leaf\", \"$folder\"\]\n"
    append text "schematic = \"$folder/{cell}.spice\"\nparasitics = \"c\"\n"
    set path [file join $folder tiles.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [string range $path [string length $testlib::root/] end]
}

test view-1 {the view takes each extracted tile, keeps the resistor tiles as drawn and ends with the block and its wiring allowance} -body {
    set text [view::assemble $small [stand_ins $small]]
    set names [lmap {line name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}]
    set drawn {}
    foreach name [lrange $names 0 end-1] {
        if {![string match *Rstand* [view::subckt $text $name]]} {
            lappend drawn $name
        }
    }
    set top [view::subckt $text bandpass_amp]
    list [llength $names] [lindex $names end] [lsort $drawn] [regexp -all -line {^xtcap\d VSS TANK_TILES VSS VSS bp_tcap$} $top] \
        [regexp -all -line {^x\S+ .*\mTANK\M} $top] [regexp -line {^Rwire TANK TANK_TILES \{wire_r\}$} $top] \
        [regexp -line {^Cwire TANK_TILES VSS \{wire_c\}$} $top] [regexp -line {wire_r=1 wire_c=100f$} $top]
} -result {21 bandpass_amp {bp_gate bp_qfilt bp_tbias bp_tload} 2 0 1 1 1}

test view-2 {a tile with no extracted netlist stops the view with its name} -body {
    list [catch {view::assemble $small [dict remove [stand_ins $small] bp_qf]} message] $message
} -result {1 {view: no extracted netlist of the tile bp_qf}}

test view-3 {an extracted tile whose ports differ from the schematic's, in either order, stops the view} -body {
    set swapped [dict replace [stand_ins $small] bp_tcf [stand_in bp_tcf $small {BOT TOP}]]
    set short [dict replace [stand_ins $small] bp_in [stand_in bp_in $small {D G S}]]
    list [catch {view::assemble $small $swapped} one] $one [catch {view::assemble $small $short} two] $two
} -result {1 {view: the extracted tile bp_tcf has the ports BOT TOP, where its schematic has TOP BOT} 1 {view: the extracted tile bp_in has the ports D G S, where its schematic has D G S VSS}}

test view-4 {an extracted netlist without its subcircuit, with two, with one left open or with one inside another fails} -body {
    set good [stand_in bp_block $small]
    set result {}
    foreach text [list "* nothing\n" "$good$good" [string map {".ends bp_block" ""} $good] \
            ".subckt bp_block TOP BOT\n.subckt inner A\n.ends inner\n.ends bp_block\n"] {
        lappend result [catch {view::subckt $text bp_block} message] $message
    }
    set result
} -result {1 {view: the netlist of bp_block holds 0 subcircuits of that name} 1 {view: the netlist of bp_block holds 2 subcircuits of that name} 1 {view: the netlist of bp_block has no .ends} 1 {view: the netlist of bp_block opens a subcircuit inside another}}

test view-5 {a tile that the configuration lacks, or that signoff refuses, stops the extraction with its name} -setup {
    set folder [testlib::scratch view-extract]
    set kept [list $hoya::outdir $view::config]
    set hoya::outdir $folder
    hoya::mim bp_block -rows 1 -columns 1
    hoya::resistor bp_gate -units 1 -substrate port
    set view::config [scratch_config $folder {bp_block bp_gate}]
} -body {
    puts "view: extract from [file tail $view::config], expecting refusals"
    list [catch {view::extract {bp_block bp_nothing}} lacks] $lacks [catch {view::extract {bp_gate}} refused] $refused
} -cleanup {
    lassign $kept hoya::outdir view::config
} -match glob -result {1 {view: signoff extract failed: FAIL  bp_nothing: bp_nothing is not in library.cells*} 1 {view: signoff extract failed: FAIL  bp_gate: *VSUBS*}}

test view-6 {without signoff on the path the extraction fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $testlib::root build tests nowhere]
} -body {
    list [catch {view::extract {bp_block}} message] [string match "view: signoff extract failed: *" $message]
} -cleanup {
    set ::env(PATH) $path
} -result {1 1}

test view-7 {a failed run leaves neither the view nor a partial one, and a missing parameter file fails} -setup {
    set folder [testlib::scratch view-main]
    set kept [list $view::out $view::config]
    set view::out $folder
    set channel [open [file join $folder params.tcl] w]
    puts $channel [list set params $small]
    close $channel
    foreach name [list $view::name $view::name.part] {
        set channel [open [file join $folder $name] w]
        puts $channel "* an earlier view"
        close $channel
    }
    set view::config [scratch_config $folder {}]
} -body {
    set status [catch {view::main} message]
    set left [testlib::files $folder]
    file delete [file join $folder params.tcl]
    list $status [string match "view: signoff extract failed: *bp_in*" $message] $left \
        [catch {view::main} missing] [string match "view: no */params.tcl; run make bandpass first" $missing]
} -cleanup {
    lassign $kept view::out view::config
} -result {1 1 {params.tcl tiles.toml} 1 1}

cleanupTests

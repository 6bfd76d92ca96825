# Tests of hoya::mim and hoya::filler: parameter checks, outputs, netlists and ring

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set outdir [testlib::scratch capacitors]
set hoya::outdir $outdir

# Call a primitive with bad options: the status, the message, and whether
# the output folder is as it was.
proc refused {command arguments} {
    set before [testlib::files $::outdir]
    set status [catch {$command bad_tile {*}$arguments} message]
    return [list $status $message [expr {[testlib::files $::outdir] eq $before}]]
}

proc message {command arguments} {
    return [lindex [refused $command $arguments] 1]
}

proc accepted {command arguments} {
    ${command}::plan plan_only $arguments
    return ok
}

proc port_names {cell} {
    return [lmap port [hoya::draw::ports_of $cell] {lindex $port 0}]
}

# Placements of each child cell in a saved layout.
proc uses {cell} {
    set found {}
    foreach line [split [testlib::read [file join $::outdir $cell.mag]] \n] {
        if {[regexp {^use (\S+)} $line -> child]} {
            dict incr found $child
        }
    }
    return $found
}

test mim-1 {rows just outside the range on both sides} -body {
    list [refused hoya::mim {-rows 0}] [refused hoya::mim {-rows 17}]
} -result {{1 {hoya::mim: -rows must be an integer from 1 to 16, got "0"} 1} {1 {hoya::mim: -rows must be an integer from 1 to 16, got "17"} 1}}

test mim-2 {columns just outside the range on both sides} -body {
    list [refused hoya::mim {-columns 0}] [refused hoya::mim {-columns 17}]
} -result {{1 {hoya::mim: -columns must be an integer from 1 to 16, got "0"} 1} {1 {hoya::mim: -columns must be an integer from 1 to 16, got "17"} 1}}

test mim-3 {dummies just outside the range on both sides} -body {
    list [refused hoya::mim {-dummies -1}] [refused hoya::mim {-dummies 3}]
} -result {{1 {hoya::mim: -dummies must be an integer from 0 to 2, got "-1"} 1} {1 {hoya::mim: -dummies must be an integer from 0 to 2, got "3"} 1}}

test mim-4 {rows, columns and dummies at both ends of their ranges} -body {
    list [accepted hoya::mim {-rows 1}] [accepted hoya::mim {-rows 16}] \
        [accepted hoya::mim {-columns 1}] [accepted hoya::mim {-columns 16}] \
        [accepted hoya::mim {-dummies 0}] [accepted hoya::mim {-dummies 2}]
} -result {ok ok ok ok ok ok}

test mim-5 {an option with its value missing, and an unknown option} -body {
    list [refused hoya::mim {-rows 2 -columns}] [message hoya::mim {-row 2}]
} -result {{1 {hoya::mim: -columns has no value; options are -rows, -columns, -dummies} 1} {hoya::mim: -row is not an option; options are -rows, -columns, -dummies}}

test mim-6 {garbled values} -body {
    list [message hoya::mim {-rows abc}] [message hoya::mim {-columns 2.5}] \
        [message hoya::mim {-dummies {}}] [lindex [refused hoya::mim {-rows 1e1}] 0]
} -result {{hoya::mim: -rows must be an integer from 1 to 16, got "abc"} {hoya::mim: -columns must be an integer from 1 to 16, got "2.5"} {hoya::mim: -dummies must be an integer from 0 to 2, got ""} 1}

test mim-7 {garbled and reserved names} -body {
    list [catch {hoya::mim 9tile} one] $one [catch {hoya::mim mim_unit} two] $two [testlib::files $outdir]
} -result {1 {hoya::mim: name must be a letter followed by up to 63 letters, digits or underscores, got "9tile"} 1 {hoya::mim: name must not be the name of a leaf cell, got "mim_unit"} {}}

test mim-8 {the defaults are one unit with one dummy unit around it} -body {
    dict remove [hoya::mim::plan plan_only {}] name
} -result {rows 1 columns 1 dummies 1}

test mim-9 {a good call writes the layout, GDS and netlist, and nothing else} -body {
    hoya::mim small_mim -rows 2 -columns 1 -dummies 0
    testlib::files $outdir
} -result {small_mim.gds small_mim.mag small_mim.spice}

test mim-10 {the netlist has one line per active unit, top plate first, with no m factor} -body {
    testlib::read [file join $outdir small_mim.spice]
} -result {* small_mim, written by hoya::mim from its parameters
.subckt small_mim TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends small_mim
}

test mim-11 {the layout ports follow the netlist order, the top plate on metal4 and the bottom on metal3} -body {
    lmap port [hoya::draw::ports_of small_mim] {lrange $port 0 1}
} -result {{TOP metal4} {BOT metal3}}

test mim-12 {a dummy border two units wide places every unit but writes only the active ones} -body {
    hoya::mim border_mim -rows 1 -columns 2 -dummies 2
    set lines [regexp -all -inline -line {^XC.*$} [testlib::read [file join $outdir border_mim.spice]]]
    list [uses border_mim] [llength $lines] [port_names border_mim]
} -result {{mim_unit 30} 2 {TOP BOT}}

# The top plates of the active units span a box from the margin inside the
# first active unit to the margin inside the last; every dummy plate lies
# outside it, 1 um from it at least.
test mim-13 {the TOP port covers the active units and stops 1 um short of the dummies} -body {
    lassign [lsearch -inline -index 0 [hoya::draw::ports_of border_mim] TOP] - - x0 y0 x1 y1
    list $x0 $y0 $x1 $y1
} -result {20.5 20.5 39.5 29.5}

test mim-14 {a refused call leaves an earlier good output as it was} -body {
    set before [testlib::read [file join $outdir small_mim.spice]]
    catch {hoya::mim small_mim -rows 0}
    expr {[testlib::read [file join $outdir small_mim.spice]] eq $before}
} -result 1

test filler-1 {columns just outside the range on both sides} -body {
    list [refused hoya::filler {-columns 0}] [refused hoya::filler {-columns 33}]
} -result {{1 {hoya::filler: -columns must be an integer from 1 to 32, got "0"} 1} {1 {hoya::filler: -columns must be an integer from 1 to 32, got "33"} 1}}

test filler-2 {rows just outside the range on both sides} -body {
    list [refused hoya::filler {-rows 0}] [refused hoya::filler {-rows 33}]
} -result {{1 {hoya::filler: -rows must be an integer from 1 to 32, got "0"} 1} {1 {hoya::filler: -rows must be an integer from 1 to 32, got "33"} 1}}

test filler-3 {columns and rows at both ends of their ranges, and the defaults} -body {
    list [accepted hoya::filler {-columns 1}] [accepted hoya::filler {-columns 32}] \
        [accepted hoya::filler {-rows 1}] [accepted hoya::filler {-rows 32}] \
        [dict remove [hoya::filler::plan plan_only {}] name]
} -result {ok ok ok ok {columns 1 rows 1}}

test filler-4 {an option with its value missing, an unknown option and garbled values} -body {
    list [refused hoya::filler {-columns}] [message hoya::filler {-dummies 1}] \
        [message hoya::filler {-rows x}] [message hoya::filler {-columns 1.5}] [message hoya::filler {-rows {}}]
} -result {{1 {hoya::filler: -columns has no value; options are -columns, -rows} 1} {hoya::filler: -dummies is not an option; options are -columns, -rows} {hoya::filler: -rows must be an integer from 1 to 32, got "x"} {hoya::filler: -columns must be an integer from 1 to 32, got "1.5"} {hoya::filler: -rows must be an integer from 1 to 32, got ""}}

test filler-5 {garbled and reserved names leave no file} -body {
    set before [testlib::files $outdir]
    list [catch {hoya::filler {a filler}} one] $one [catch {hoya::filler filler_unit} two] $two \
        [expr {[testlib::files $outdir] eq $before}]
} -result {1 {hoya::filler: name must be a letter followed by up to 63 letters, digits or underscores, got "a filler"} 1 {hoya::filler: name must not be the name of a leaf cell, got "filler_unit"} 1}

test filler-6 {the netlist of one unit: four gates on VP with the rest on VN, and the MIM's top plate on VN} -body {
    hoya::filler small_filler
    testlib::read [file join $outdir small_filler.spice]
} -result {* small_filler, written by hoya::filler from its parameters
.subckt small_filler VP VN
XM0 VN VP VN VN sky130_fd_pr__nfet_01v8_lvt L=2 W=8.5
XM1 VN VP VN VN sky130_fd_pr__nfet_01v8_lvt L=2 W=8.5
XM2 VN VP VN VN sky130_fd_pr__nfet_01v8_lvt L=2 W=8.5
XM3 VN VP VN VN sky130_fd_pr__nfet_01v8_lvt L=2 W=8.5
XC0 VN VP sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends small_filler
}

test filler-7 {the layout ports follow the netlist order, VP on the bottom plate and VN on the ring} -body {
    lmap port [hoya::draw::ports_of small_filler] {lrange $port 0 1}
} -result {{VP metal3} {VN metal1}}

test filler-8 {a filler of 3 by 2 places six units and writes their lines} -body {
    hoya::filler wide_filler -columns 3 -rows 2
    set text [testlib::read [file join $outdir wide_filler.spice]]
    list [dict get [uses wide_filler] filler_unit] [llength [regexp -all -inline -line {^XM.*$} $text]] \
        [llength [regexp -all -inline -line {^XC.*$} $text]] [hoya::netlist::ports $text wide_filler]
} -result {6 24 6 {VP VN}}

test filler-9 {the ring check passes a filler with VN as its ground, and fails it with VSS alone} -body {
    set path [file join $outdir wide_filler.mag]
    list [hoya::ringcheck::check [list $path] -path $hoya::leafdir -ground {VSS VN} -say list] \
        [llength [hoya::ringcheck::check [list $path] -path $hoya::leafdir -ground VSS -say list]]
} -result {{} 1}

cleanupTests

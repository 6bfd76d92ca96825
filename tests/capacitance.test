# Tests of the capacitance cross-check, and the cross-check of one MIM and one filler case

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join [file dirname [file normalize [info script]]] capacitance.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya

set folder [testlib::scratch capacitance]

proc output {value} {
    return "Circuit: * capacitance\ncapacitance_f = $value\nNote: Simulation executed from .control section\n"
}

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test capacitance-1 {a figure just inside 10 % above the hand figure} -body {
    format %.4f [capacitance::compare [output 1.0999e-12] 1e-12]
} -result 0.0999

test capacitance-2 {a figure just past 10 % above the hand figure} -body {
    capacitance::compare [output 1.1001e-12] 1e-12
} -returnCodes error -result {capacitance: extracted 1.1e-12 F is +10.0 % from the hand figure 1e-12 F, past 10 %}

test capacitance-3 {a figure just inside 10 % below the hand figure} -body {
    format %.4f [capacitance::compare [output 0.9001e-12] 1e-12]
} -result -0.0999

test capacitance-4 {a figure just past 10 % below the hand figure} -body {
    capacitance::compare [output 0.8999e-12] 1e-12
} -returnCodes error -result {capacitance: extracted 8.999e-13 F is -10.0 % from the hand figure 1e-12 F, past 10 %}

test capacitance-5 {output with no figure, or with two} -body {
    list [catch {capacitance::compare "ERROR: fatal error in ngspice" 1e-12} one] $one \
        [catch {capacitance::compare "[output 1e-12][output 1e-12]" 1e-12} two] $two
} -result {1 {capacitance: ngspice printed 0 capacitance figures, not one} 1 {capacitance: ngspice printed 2 capacitance figures, not one}}

test capacitance-6 {garbled figures} -body {
    lmap value {nan 1.2.3 -1e-12 {} 1e-12x inf} {
        list [catch {capacitance::compare [output $value] 1e-12} message] $message
    }
} -result {{1 {capacitance: ngspice printed a garbled capacitance "nan"}} {1 {capacitance: ngspice printed a garbled capacitance "1.2.3"}} {1 {capacitance: ngspice printed a garbled capacitance "-1e-12"}} {1 {capacitance: ngspice printed a garbled capacitance ""}} {1 {capacitance: ngspice printed a garbled capacitance "1e-12x"}} {1 {capacitance: ngspice printed a garbled capacitance "inf"}}}

test capacitance-7 {a missing extracted netlist} -body {
    capacitance::measure [file join $folder missing.spice] missing 0 [file join $folder missing]
} -returnCodes error -match glob -result {capacitance: no extracted netlist */missing.spice}

test capacitance-8 {an extracted netlist without the cell, or with three ports} -body {
    set path [write garbled.spice "not a netlist\n.subckt other A B\n.ends\n"]
    set three [write three.spice ".subckt three A B C\nC0 A B 1p\n.ends\n"]
    list [catch {capacitance::measure $path garbled 0 [file join $folder garbled]} one] $one \
        [catch {capacitance::measure $three three 0 [file join $folder three]} two] $two
} -result {1 {hoya::netlist: no subcircuit garbled in the netlist} 1 {capacitance: three has ports A B C, not two}}

test capacitance-9 {an extracted netlist that ngspice refuses} -body {
    set path [write refused.spice ".subckt refused TOP BOT\nX0 TOP BOT no_such_model w=9 l=9\n.ends\n"]
    capacitance::measure $path refused 0 [file join $folder refused]
} -returnCodes error -match glob -result {ngspice failed on *}

# An ideal 1 pF between the ports, with 10 fF from each port to ground
# that the measurement must leave out.
test capacitance-10 {an ideal capacitor is read within 0.1 %} -body {
    set path [write ideal.spice ".subckt ideal TOP BOT\nC0 TOP BOT 1p\nC1 TOP 0 10f\nC2 BOT 0 10f\n.ends\n"]
    set output [capacitance::measure $path ideal 1.8 [file join $folder ideal]]
    expr {abs([capacitance::compare $output 1e-12]) < 1e-3}
} -result 1

test capacitance-11 {the kit's values that the hand figures use} -body {
    lassign [capacitance::mim_values] ca dw
    list [format %.3g $ca] [format %.3g $dw] [format %.4g [capacitance::oxide 2 8.5]]
} -result {2e-15 0.15 8.325e-15}

test capacitance-12 {an nfet_01v8_lvt size with no bin} -body {
    capacitance::oxide 0.1 8.5
} -returnCodes error -result {capacitance: nfet_01v8_lvt has no bin at L = 0.1 um, W = 8.5 um}

# Extract both cases as signoff does, with the schematic's port order.
proc extract {cells} {
    set here [pwd]
    cd $testlib::root
    try {
        puts "capacitance: signoff extract signoff/tiles.toml $cells"
        exec signoff extract signoff/tiles.toml {*}$cells 2>@1
    } finally {
        cd $here
    }
}

# The hand figure of a MIM array is its active units, each the kit's area
# capacitance (2 fF/um2) times the drawn 9 x 9 um plus 0.15 fF per um of
# perimeter (half the kit's edge growth dw of 0.15 um times the area
# capacitance) plus ca dw squared, which is the model's ca (W + dw) (L + dw).
# The extracted figure also holds the wiring capacitance from the top plate's
# edges and joins to the metal3 around them, about 5 % more.
test capacitance-13 {the extracted mim_r3_c3 is within 10 % of the hand figure} -setup {
    extract {mim_r3_c3 filler_c2_r2}
} -body {
    lassign [capacitance::mim_values] ca dw
    lassign [capacitance::drawn mim_unit] width length
    set units [capacitance::count [file join $testlib::root build tiles mim_r3_c3.spice] sky130_fd_pr__cap_mim_m3_1]
    set hand [expr {$units * $ca * ($width + $dw) * ($length + $dw)}]
    set output [capacitance::measure [file join $testlib::root build extracted mim_r3_c3.spice] mim_r3_c3 0 \
        [file join $folder mim_r3_c3]]
    set deviation [capacitance::compare $output $hand]
    puts [format "capacitance: mim_r3_c3 hand %.1f fF (%d units of %g x %g um), extracted %+.1f %%" \
        [expr {$hand * 1e15}] $units $width $length [expr {100 * $deviation}]]
    list $units [format %g $width] [format %g $length]
} -result {9 9 9}

# The hand figure of a filler unit is its MIM, as above, plus the gate oxide
# capacitance per area of nfet_01v8_lvt (epsrox e0 / toxe, 8.32 fF/um2) times
# the drawn gate area (four gates of 2 x 8.5 um). VP sits 1.8 V above VN, so
# the channel is in strong inversion and the gate sees the whole oxide. The
# kit's model puts the inversion charge a little below the oxide, which
# leaves each gate about 5 % under the oxide figure, overlaps included, and
# the wiring between the plates adds about as much back.
test capacitance-14 {the extracted filler_c2_r2 at 1.8 V is within 10 % of the hand figure} -body {
    lassign [capacitance::mim_values] ca dw
    lassign [capacitance::drawn filler_unit] width length gate
    set schematic [file join $testlib::root build tiles filler_c2_r2.spice]
    set units [capacitance::count $schematic sky130_fd_pr__cap_mim_m3_1]
    set fingers [capacitance::count $schematic sky130_fd_pr__nfet_01v8_lvt]
    set oxide [capacitance::oxide $hoya::filler::length $hoya::filler::width]
    set hand [expr {$units * ($ca * ($width + $dw) * ($length + $dw) + $oxide * $gate)}]
    set output [capacitance::measure [file join $testlib::root build extracted filler_c2_r2.spice] filler_c2_r2 1.8 \
        [file join $folder filler_c2_r2]]
    set deviation [capacitance::compare $output $hand]
    puts [format "capacitance: filler_c2_r2 hand %.1f fF (%d units of %g um2 of gate and %g x %g um of MIM), extracted %+.1f %%" \
        [expr {$hand * 1e15}] $units $gate $width $length [expr {100 * $deviation}]]
    list $units $fingers [format %g $gate]
} -result {4 16 68}

cleanupTests

# Tests of the script that shorts nets in a copy of an extracted netlist

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $testlib::root reports short_nets.tcl]
set folder [testlib::scratch short_nets]

proc write_netlist {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the script on a netlist and its nets; its exit status, output and
# the copy's text
proc shorten {netlist nets {options {}}} {
    set copy [file join $::folder copy.spice]
    file delete -force $copy
    set status [catch {exec tclsh $::script {*}$options $netlist $copy {*}$nets 2>@1} output]
    set text ""
    if {[file exists $copy]} {
        set text [testlib::read $copy]
    }
    return [list $status $output $text]
}

# A stand-in in signoff's form: TANK in three pieces through 1 and 2 ohm,
# a 10 ohm load from its far piece to VSS, which has a resistor of its own,
# and a capacitor between two pieces of TANK
set extracted {* stand-in, extracted
.subckt amp TANK VDD VSS
Rw0 TANK TANK__a 1
Rw1 TANK__a TANK__b 2
Rw2 VSS VSS__x 0.5
Rload TANK__b VSS__x 10
Cw0 TANK__a TANK__b 1e-15
Cw1 TANK__b VSS__x 2e-15
X0 VDD TANK__b VSS__x VSS__x sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
.ends amp
}
set source [write_netlist extracted.spice $extracted]

test short_nets-1 {a shorted net loses its resistors, its pieces merge, and a capacitor within it goes} -body {
    puts "short_nets: TANK shorted"
    lassign [shorten $source TANK] status output text
    list $status [regexp {TANK: 2 resistors removed} $output] \
        [regexp -line {^Rw0 } $text] [regexp -line {^Rw1 } $text] [regexp -line {^Rw2 VSS VSS__x 0.5$} $text] \
        [regexp -line {^Rload TANK VSS__x 10$} $text] [regexp -line {^Cw0 } $text] [regexp -line {^Cw1 TANK VSS__x 2e-15$} $text] \
        [regexp -line {^X0 VDD TANK VSS__x VSS__x sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35$} $text]
} -result {0 1 0 0 1 1 0 1 1}

test short_nets-2 {with -scale the resistors of the net stay and are multiplied, and no node is merged} -body {
    puts "short_nets: TANK scaled by 0.5"
    lassign [shorten $source TANK {-scale 0.5}] status output text
    list $status [regexp {TANK: 2 resistors scaled by 0.5} $output] \
        [regexp -line {^Rw0 TANK TANK__a 0.5$} $text] [regexp -line {^Rw1 TANK__a TANK__b 1.0$} $text] \
        [regexp -line {^Rload TANK__b VSS__x 10$} $text] [regexp -line {^Cw0 TANK__a TANK__b 1e-15$} $text]
} -result {0 1 1 1 1 1}

test short_nets-3 {the shorted copy gives the current that a hand calculation gives, the original its own} -body {
    # 1 V on TANK into 10 ohm plus the 3 ohm of TANK and 0.5 ohm of VSS
    # gives 74.07 mA; with TANK and VSS shorted, 100 mA
    puts "short_nets: a DC run of both netlists"
    lassign [shorten $source {TANK VSS}] status output text
    set currents {}
    foreach {name netlist} [list original $extracted shorted $text] {
        regsub -line {^X0 .*$} $netlist "" netlist
        set deck "* stand-in\n$netlist\nV1 t 0 1\nX1 t vdd 0 amp\nVdd vdd 0 0\n.control\nop\nprint -i(v1)\n.endc\n.end\n"
        set run [testlib::ngspice [file join $::folder $name] $deck]
        regexp {i\(v1\)\s*=\s*(\S+)} $run -> current
        lappend currents [format %.4f [expr {$current * 1e3}]]
    }
    list $status $currents
} -result {0 {74.0741 100.0000}}

test short_nets-4 {a net that the netlist does not hold fails and writes no copy} -body {
    puts "short_nets: unknown net"
    lassign [shorten $source {TANK NOPE}] status output text
    list $status [regexp {holds no net NOPE} $output] $text
} -result {1 1 {}}

test short_nets-5 {a named net with no resistor fails and writes no copy} -body {
    puts "short_nets: net without resistors"
    lassign [shorten $source VDD] status output text
    list $status [regexp {net VDD has no resistor} $output] $text
} -result {1 1 {}}

test short_nets-6 {a missing netlist, a netlist without its subcircuit, a garbled resistor and a continuation line each fail} -body {
    puts "short_nets: missing and garbled netlists"
    lassign [shorten [file join $folder none.spice] TANK] first out1
    set bare [write_netlist bare.spice "Rw0 TANK TANK__a 1\n"]
    lassign [shorten $bare TANK] second out2
    set garbled [write_netlist garbled.spice [string map {"Rw1 TANK__a TANK__b 2" "Rw1 TANK__a TANK__b two"} $extracted]]
    lassign [shorten $garbled TANK] third out3
    set folded [write_netlist folded.spice [string map {"VSS__x sky130_fd_pr" "VSS__x\n+ sky130_fd_pr"} $extracted]]
    lassign [shorten $folded TANK] fourth out4
    list $first [regexp {no netlist} $out1] $second [regexp {no .subckt} $out2] \
        $third [regexp {cannot read} $out3] $fourth [regexp {continuation line} $out4]
} -result {1 1 1 1 1 1 1 1}

test short_nets-7 {a bad scale or too few arguments fail} -body {
    puts "short_nets: bad arguments"
    set first [catch {exec tclsh $script -scale -1 $source [file join $folder copy.spice] TANK 2>@1} out1]
    set second [catch {exec tclsh $script $source [file join $folder copy.spice] 2>@1} out2]
    list $first [regexp {factor of zero or more} $out1] $second [regexp {usage} $out2]
} -result {1 1 1 1}

cleanupTests

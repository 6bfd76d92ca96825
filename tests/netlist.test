# Tests of the netlist writer

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya

test netlist-1 {one transistor line in um} -body {
    hoya::netlist::mos M3 D G S VSS nlvt 0.35 4
} -result {XM3 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4}

test netlist-8 {the pfet and native models} -body {
    list [hoya::netlist::mos M0 D G S B plvt 0.35 5] [hoya::netlist::mos M1 D G S VSS nnvt 0.5 4]
} -result {{XM0 D G S B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5} {XM1 D G S VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4}}

test netlist-10 {one resistor line, with the substrate third and the length only} -body {
    hoya::netlist::resistor R2 n2 n1 VSUBS sky130_fd_pr__res_xhigh_po_1p41 4.16
} -result {XR2 n2 n1 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16}

test netlist-11 {one MIM line, top plate first, in um} -body {
    hoya::netlist::mim C4 TOP BOT 9 9.0
} -result {XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=9 L=9}

test netlist-2 {an unknown type is refused} -body {
    hoya::netlist::mos M0 D G S VSS nokit 0.35 1
} -returnCodes error -result {hoya::netlist: type must be one of nlvt, plvt, nnvt, got "nokit"}

test netlist-3 {the plan's netlist has one line per finger} -body {
    set text [hoya::device::netlist [hoya::device::plan five {-width 4 -fingers 5}]]
    llength [regexp -all -inline -line {^XM\d+ D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 AD=0.62 AS=0.62 PD=4.31 PS=4.31$} $text]
} -result 5

test netlist-9 {the plan's netlist of a pfet and of a native device, one line per finger} -body {
    set pfet [hoya::device::netlist [hoya::device::plan five {-type plvt -width 5 -fingers 5}]]
    set native [hoya::device::netlist [hoya::device::plan four {-type nnvt -width 4 -fingers 4}]]
    list [hoya::netlist::ports $pfet five] \
        [llength [regexp -all -inline -line {^XM\d+ D G S B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 AD=0.775 AS=0.775 PD=5.31 PS=5.31$} $pfet]] \
        [hoya::netlist::ports $native four] \
        [llength [regexp -all -inline -line {^XM\d+ D G S VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 AD=0.6 AS=0.6 PD=4.3 PS=4.3$} $native]]
} -result {{D G S B VSS} 5 {D G S VSS} 4}

test netlist-4 {ports of a subcircuit, across a continuation line and before parameters} -body {
    hoya::netlist::ports "* x\n.subckt other A B\n.ends\n.SUBCKT amp IN OUT\n+ VDD VSS gain=2\n.ends\n" amp
} -result {IN OUT VDD VSS}

test netlist-5 {a netlist without the subcircuit is refused} -body {
    hoya::netlist::ports "* x\n.subckt other A B\n.ends\n" amp
} -returnCodes error -result {hoya::netlist: no subcircuit amp in the netlist}

test netlist-6 {an empty or garbled netlist is refused} -body {
    list [catch {hoya::netlist::ports "" amp}] [catch {hoya::netlist::ports "\x00\x01 .subckt" amp}]
} -result {1 1}

test netlist-7 {numbers are written without trailing noise} -body {
    list [hoya::netlist::number 0.35] [hoya::netlist::number 4.0] [hoya::netlist::number 0.1234567]
} -result {0.35 4 0.123457}

cleanupTests

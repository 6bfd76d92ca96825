# Tests of the noise split report script

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root reports noise_split.tcl]

# A stand-in block whose only noise is a resistor shunting IN, inside an
# instance named as the input device is, with OUT ten times IN
set standin {
.subckt shunt A B r=100
R1 A B {r}
.ends shunt
.subckt bandpass_amp IN OUT TANK TANKR VTUNE IQ IBIAS VDD VSS
xin1 IN VSS shunt r=100
Eout OUT VSS IN VSS 10
Rtank TANK VSS 1k noisy=0
Riq IQ VSS 1k noisy=0
Rbias IBIAS VSS 1k noisy=0
Rtune VTUNE VSS 1k noisy=0
.ends bandpass_amp
}

proc with_standin {name text body} {
    set folder [testlib::scratch noise-$name]
    set netlist [file join $folder standin.spice]
    set channel [open $netlist w]
    puts $channel $text
    close $channel
    set hand [file join $folder hand.spice]
    set channel [open $hand w]
    puts $channel ".param bp_l=12e-9\n.param bp_ibias=100e-6"
    close $channel
    set kept [list $noise_split::hand $noise_split::scratch]
    set noise_split::hand $hand
    set noise_split::scratch $folder
    set status [catch {uplevel 1 [list set netlist $netlist]; uplevel 1 $body} result]
    lassign $kept noise_split::hand noise_split::scratch
    if {$status} {
        return -code error $result
    }
    return $result
}

test noise-1 {a 100 ohm noisy shunt at IN reads its share by hand, all of it the input's} -body {
    # at 27 C the shunt's excess is 300.15 / 290 x 50 / 100 = 0.5175, and
    # the gain from the source is 10 x 100 / 150 = 6.667
    with_standin shunt $standin {
        set result [noise_split::run $netlist tt 1.2 27 0.6 100e-6]
    }
    list [expr {abs([dict get $result excess] / 0.51750 - 1) < 0.005}] \
        [expr {abs([dict get $result gain] / 6.6667 - 1) < 0.001}] \
        [expr {abs([dict get $result shares input] / [dict get $result excess] - 1) < 0.001}] \
        [dict get $result other]
} -result {1 1 1 0.0}

test noise-2 {a noise that no group holds is counted apart, and still adds up} -body {
    with_standin other [string map {"xin1 IN" "xother IN"} $standin] {
        set result [noise_split::run $netlist tt 1.2 27 0.6 100e-6]
    }
    list [dict get $result shares input] [expr {abs([dict get $result other] / 0.51750 - 1) < 0.005}]
} -result {0.0 1}

test noise-3 {a garbled argument, a missing netlist or hand file, and a failed run stop the split} -body {
    set results {}
    with_standin refused $standin {
        lappend results [catch {noise_split::run $netlist tt 1.2 hot 0.6 100e-6} message] $message
        lappend results [catch {noise_split::run $netlist.absent tt 1.2 27 0.6 100e-6} message] [string match "noise_split: no *absent" $message]
        file delete $noise_split::hand
        lappend results [catch {noise_split::run $netlist tt 1.2 27 0.6 100e-6} message] [string match "noise_split: no *hand.spice" $message]
    }
    with_standin broken [string map {"Eout OUT VSS IN VSS 10" "Eout OUT VSS IN"} $standin] {
        lappend results [catch {noise_split::run $netlist tt 1.2 27 0.6 100e-6} message] \
            [string match "noise_split: the run *" $message]
    }
    lappend results [catch {noise_split::main {a b}} message] $message
} -result {1 {noise_split: "hot" is not a number} 1 1 1 1 1 1 1 {noise_split: usage: tclsh reports/noise_split.tcl NETLIST PROCESS VDD TEMP VTUNE IQ ?L?}}

test noise-4 {parts that do not add up to the whole output noise stop the split} -body {
    # one line of 1 nV/rtHz against a total of 2 nV/rtHz
    set output "onoise_r.xdut.xin1.r1 = 1e-9\nonoise_r.xdut.xin1.r1_thermal = 1e-9"
    list [catch {noise_split::parts $output 1.0 2e-9} message] [string match "noise_split: the devices' parts add up to *" $message] \
        [catch {noise_split::parts "onoise_r.xdut.xin1.r1 = garbled" 1.0 2e-9} garbled] $garbled
} -result {1 1 1 {noise_split: the run printed "onoise_r.xdut.xin1.r1 = garbled"}}

cleanupTests

# Tests of the script that reads the view's parasitics on TANK

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root blocks bandpass parasitics.tcl]

# A stand-in schematic with 2 pF and 10 kOhm on TANK, and a view that adds
# 100 fF and 0.1 mS and takes the view's allowance parameters
set drawn {
.subckt bandpass_amp IN OUT TANK TANKR VTUNE IQ IBIAS VDD VSS
Ctank TANK VSS 2p
Rtank TANK VSS 10k
Rout OUT VSS 1k
Riq IQ VSS 1k
Rbias IBIAS VSS 1k
Rtune VTUNE VSS 1k
.ends bandpass_amp
}
set extracted [string map [list "IBIAS VDD VSS\n" "IBIAS VDD VSS wire_r=1 wire_c=100f\nCadded TANK VSS 100f\nRadded TANK VSS 10k\n"] $drawn]
set hand ".param bp_l=12e-9\n.param bp_ibias=100e-6\n.param bp_iq_start=50e-6\n.param bp_vtune_cmin=0.4\n.param bp_vtune_mid=0.6\n.param bp_vtune_cmax=0.8"

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc stand_in {name schematic view hand} {
    set folder [testlib::scratch parasitics-$name]
    write_file [file join $folder schematic.spice] $schematic
    write_file [file join $folder view.spice] $view
    write_file [file join $folder hand.spice] $hand
    set parasitics::schematic [file join $folder schematic.spice]
    set parasitics::view [file join $folder view.spice]
    set parasitics::hand [file join $folder hand.spice]
    set parasitics::scratch [file join $folder runs]
    set parasitics::out [file join $folder tank_parasitics.tcl]
    return $folder
}

set kept [list $parasitics::schematic $parasitics::view $parasitics::hand $parasitics::scratch $parasitics::out]
proc restore {} {
    lassign $::kept parasitics::schematic parasitics::view parasitics::hand parasitics::scratch parasitics::out
}

test parasitics-1 {the added capacitance and conductance on TANK read the stand-in's 100 fF and 0.1 mS at each setting, and the file sets them} -body {
    set folder [stand_in known $drawn $extracted $hand]
    parasitics::main
    set reader [interp create -safe]
    $reader eval [testlib::read $parasitics::out]
    set extra [$reader eval {set tank_parasitics}]
    interp delete $reader
    set results {}
    foreach {vtune c} [dict get $extra capacitance] {vtune_g g} [dict get $extra conductance] {
        lappend results $vtune [expr {abs($c / 100e-15 - 1) < 0.005}] [expr {abs($g / 1e-4 - 1) < 0.005}]
    }
    lappend results [string match "2026-*, ss at 85 C and 1.14 V, the view of commit * at IQ 50e-6 A" [dict get $extra run]]
} -cleanup {
    restore
} -result {0.4 1 1 0.6 1 1 0.8 1 1 1}

test parasitics-2 {a hand file without a setting, a missing netlist and a failed run stop the script and write no file} -body {
    set results {}
    stand_in nosetting $drawn $extracted [string map {".param bp_vtune_mid=0.6" ""} $hand]
    lappend results [catch {parasitics::main} message] $message [file exists $parasitics::out]
    stand_in noview $drawn $extracted $hand
    file delete $parasitics::view
    lappend results [catch {parasitics::main} message] [string match "parasitics: no *view.spice; run make bandpass-tiles first" $message]
    stand_in broken $drawn [string map {"Cadded TANK VSS 100f" "Cadded TANK"} $extracted] $hand
    lappend results [catch {parasitics::main} message] [string match "parasitics: the run of *view.spice *" $message] [file exists $parasitics::out]
} -cleanup {
    restore
} -result {1 {parasitics: the hand figures give no bp_vtune_mid} 0 1 1 1 1 0}

test parasitics-3 {two runs taken at different settings are refused} -body {
    list [catch {parasitics::added {0.4 {1 2}} {0.5 {1 2}}} message] $message
} -result {1 {parasitics: the two runs were taken at different settings}}

cleanupTests

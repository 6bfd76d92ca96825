# Tests of the script that reads the layout's load on TANK from the RC netlist

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root blocks bandpass parasitics.tcl]

# A stand-in schematic with 2 pF and 10 kOhm on TANK, and an RC netlist
# that adds 100 fF and 0.1 mS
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
set extracted [string map [list "IBIAS VDD VSS\n" "IBIAS VDD VSS\nCadded TANK VSS 100f\nRadded TANK VSS 10k\n"] $drawn]
set hand ".param bp_l=12e-9\n.param bp_ibias=100e-6\n.param bp_iq_start=50e-6\n.param bp_vtune_cmin=0.4\n.param bp_vtune_mid=0.6\n.param bp_vtune_cmax=0.8
.param bp_pred_rc_low=840e6\n.param bp_pred_rc_high=910e6\n.param bp_pred_iq_low=200e-6\n.param bp_pred_iq_high=70e-6"

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The layout is written first and the RC netlist a second later, as
# signoff extracts it from the built layout.
proc stand_in {name schematic extracted hand} {
    set folder [testlib::scratch parasitics-$name]
    write_file [file join $folder schematic.spice] $schematic
    write_file [file join $folder layout.mag] "magic"
    write_file [file join $folder extracted.spice] $extracted
    file mtime [file join $folder layout.mag] [expr {[file mtime [file join $folder extracted.spice]] - 1}]
    write_file [file join $folder hand.spice] $hand
    set parasitics::schematic [file join $folder schematic.spice]
    set parasitics::layout [file join $folder layout.mag]
    set parasitics::extracted [file join $folder extracted.spice]
    set parasitics::hand [file join $folder hand.spice]
    set parasitics::scratch [file join $folder runs]
    set parasitics::out [file join $folder tank_load.tcl]
    return $folder
}

set kept [list $parasitics::schematic $parasitics::layout $parasitics::extracted $parasitics::hand $parasitics::scratch $parasitics::out]
proc restore {} {
    lassign $::kept parasitics::schematic parasitics::layout parasitics::extracted parasitics::hand parasitics::scratch parasitics::out
}

test parasitics-1 {the added capacitance and conductance on TANK read the stand-in's 100 fF and 0.1 mS at each setting, and the file sets them} -body {
    set folder [stand_in known $drawn $extracted $hand]
    parasitics::main
    set reader [interp create -safe]
    $reader eval [testlib::read $parasitics::out]
    set extra [$reader eval {set tank_load}]
    interp delete $reader
    set results {}
    foreach {vtune c} [dict get $extra capacitance] {vtune_g g} [dict get $extra conductance] {
        lappend results $vtune [expr {abs($c / 100e-15 - 1) < 0.005}] [expr {abs($g / 1e-4 - 1) < 0.005}]
    }
    lappend results [string match "2026-*, ss at 85 C and 1.14 V, signoff's RC netlist of the layout of commit *;\
        VTUNE 0.4 V at 70.0 uA and 910.0 MHz, VTUNE 0.6 V at 50.0 uA and 900.0 MHz, VTUNE 0.8 V at 200.0 uA and 840.0 MHz" [dict get $extra run]]
} -cleanup {
    restore
} -result {0.4 1 1 0.6 1 1 0.8 1 1 1}

test parasitics-2 {a hand file without a setting or a predicted end, a missing or stale netlist and a failed run stop the script and write no file} -body {
    set results {}
    stand_in nosetting $drawn $extracted [string map {".param bp_vtune_mid=0.6" ""} $hand]
    lappend results [catch {parasitics::main} message] $message [file exists $parasitics::out]
    stand_in noend $drawn $extracted [string map {".param bp_pred_iq_low=200e-6" ""} $hand]
    lappend results [catch {parasitics::main} message] $message
    stand_in noextracted $drawn $extracted $hand
    file delete $parasitics::extracted
    lappend results [catch {parasitics::main} message] [string match "parasitics: no *extracted.spice; run signoff run signoff/bandpass_rc.toml --only pex first" $message]
    stand_in stale $drawn $extracted $hand
    file mtime $parasitics::layout [expr {[file mtime $parasitics::extracted] + 1}]
    lappend results [catch {parasitics::main} message] [string match "parasitics: *extracted.spice is older than *layout.mag; *" $message]
    stand_in broken $drawn [string map {"Cadded TANK VSS 100f" "Cadded TANK"} $extracted] $hand
    lappend results [catch {parasitics::main} message] [string match "parasitics: the run of *extracted.spice *" $message] [file exists $parasitics::out]
} -cleanup {
    restore
} -result {1 {parasitics: the hand figures give no bp_vtune_mid} 0 1 {parasitics: the hand figures give no bp_pred_iq_low} 1 1 1 1 1 1 0}

test parasitics-3 {two runs taken at different settings are refused} -body {
    list [catch {parasitics::added {0.4 {1 2}} {0.5 {1 2}}} message] $message
} -result {1 {parasitics: the two runs were taken at different settings}}

cleanupTests

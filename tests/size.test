# Tests of the bandpass sizing script

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root blocks bandpass size.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# A whole sizing into a scratch folder, with some of its settings and plan
# entries changed; returns the error, or "" when it wrote its files.
proc sizing {name changes {entries {}}} {
    set folder [testlib::scratch size-$name]
    set kept [list plan $size::plan]
    foreach {entry value} $entries {
        dict set size::plan $entry $value
    }
    foreach {variable value} [concat [list out [file join $folder out] scratch [file join $folder runs]] $changes] {
        lappend kept $variable [set size::$variable]
        set size::$variable $value
    }
    puts "size.test: sizing $name"
    set status [catch {size::main} message]
    foreach {variable value} $kept {
        set size::$variable $value
    }
    return [list [expr {$status ? $message : ""}] [testlib::files [file join $folder out]]]
}

test size-1 {the spiral's figures at 12 nH match the hand values} -body {
    # R = 2 pi 900 MHz 12 nH / 2.9 = 23.40 ohm, Lp = L (1 + 1 / 2.9^2) and
    # G = 1 / (R (1 + 2.9^2)) = 4.541 mS, the 4.54 mS of the budget
    set coil [size::coil 12e-9]
    list [near [dict get $coil series] 23.400 0.001] [near [dict get $coil parallel] 13.4269e-9 0.001] \
        [near [dict get $coil conductance] 4.5413e-3 0.001]
} -result {1 1 1}

test size-2 {complex arithmetic and a follower's gain into a capacitance} -body {
    # (1 + 2j)(3 - 1j) = 5 + 5j, and (5 + 5j) / (3 - 1j) = 1 + 2j; a follower
    # of gm 10 mS, gmb + gds 2 mS into 1 pF at 900 MHz: 10 / |12 + 5.655j| = 0.754
    set product [size::mul {1 2} {3 -1}]
    set quotient [size::div $product {3 -1}]
    set gain [size::mag [size::follower {gm 1e-3 gmb 1.5e-4 gds 5e-5} 10 1e-12]]
    list $product [expr {abs([lindex $quotient 0] - 1) < 1e-12 && abs([lindex $quotient 1] - 2) < 1e-12}] \
        [near $gain 0.7538 0.001]
} -result {{5 5} 1 1}

test size-3 {a one-unit string is R in series with half its capacitance, the other half on B} -body {
    # with A grounded: Y = 1 / (R + 1 / (jwC/2 + big)) + jwC/2, so about
    # 1 / R + jwC/2 when the far end is a short
    set unit {r 6000.0 c 4e-15}
    set admittance [size::ladder $unit 1 0]
    set omega [expr {2 * acos(-1) * 900e6}]
    list [near [lindex $admittance 0] [expr {1 / 6000.0}] 0.001] [near [lindex $admittance 1] [expr {$omega * 2e-15}] 0.01]
} -result {1 1}

test size-3-start {the searches' starting VTUNE from the tuner's capacitance at three points} -body {
    # 350, 474 and 773 fF at 0.4, 0.6 and 0.8 V: 562 fF lies on the upper
    # line at 0.6 + 0.2 (562 - 474) / (773 - 474) = 0.6589 V, and 400 fF on
    # the lower one at 0.4 + 0.2 (50 / 124) = 0.4806 V; the points may come
    # in any order, and past either end the nearer end is taken
    set points {0.4 350e-15 0.6 474e-15 0.8 773e-15}
    set shuffled {0.8 773e-15 0.4 350e-15 0.6 474e-15}
    list [near [size::start_vtune $points 562e-15] 0.6589 0.001] \
        [near [size::start_vtune $shuffled 562e-15] 0.6589 0.001] \
        [near [size::start_vtune $points 400e-15] 0.4806 0.001] \
        [size::start_vtune $points 300e-15] [size::start_vtune $shuffled 900e-15]
} -result {1 1 1 0.4 0.8}

test size-4 {a device run that fails, reports an error, prints no figure or prints a garbled one stops the sizing} -setup {
    set kept $size::scratch
    set size::scratch [testlib::scratch size-runs]
} -body {
    set results {}
    foreach {name netlist control} {
        crash "X1 a 0 no_such_model" "op"
        error "V1 a 0 1\nR1 a 0 1" "op\nlet gm = @m.nothing\[gm\]"
        silent "V1 a 0 1\nR1 a 0 1" "op\nquit"
        garbled "V1 a 0 1\nR1 a 0 1" "op\nlet gm = ln(0)"
    } {
        catch {size::run $name [subst -nocommands -novariables $netlist] [subst -nocommands -novariables $control] gm} message
        lappend results [lindex [split $message \n] 0]
    }
    set results
} -cleanup {
    set size::scratch $kept
} -match glob -result {{size: the device run crash failed: *} {size: the device run error reported "Error: no such device*"} {size: the device run silent printed no gm} {size: the device run garbled printed gm = -INF}}

test size-4a {a device run prints its figures} -setup {
    set kept $size::scratch
    set size::scratch [testlib::scratch size-runs-good]
} -body {
    # 1 V across 4 ohm draws 0.25 A
    dict get [size::run good "V1 a 0 1\nR1 a 0 4" "op\nlet current = -i(v1)" current] current
} -cleanup {
    set size::scratch $kept
} -result 0.25

test size-5 {a missing model folder stops the sizing and names it} -setup {
    set kept $size::pdk
    set size::pdk /nonexistent
} -body {
    catch {size::header} message
    set message
} -cleanup {
    set size::pdk $kept
} -match glob -result {size: no model file /nonexistent/sky130A/libs.tech/combined/*; set PDK_ROOT}

test size-6 {an inductance range that the tank cannot use stops the sizing and writes nothing} -body {
    sizing coil {coil_range {12.5e-9 13e-9}}
} -match glob -result {{size: the tank needs * nH, outside 12.5 to 13.0 nH} {}}

test size-7 {hand figures just inside and just past each target} -body {
    # 14 dB is a gain of 5.0119, 8 dB a noise factor of 6.3096
    set results {}
    foreach {gain factor current} {
        5.02 6.30 5.99e-3
        5.00 6.30 5.99e-3
        5.02 6.32 5.99e-3
        5.02 6.30 6.01e-3
    } {
        lappend results [expr {[catch {size::targets $gain $factor $current} message] ? $message : "met"}]
    }
    set results
} -result {met {size: hand gain 13.98 dB is below 14.0 dB} {size: hand noise figure 8.01 dB is above 8.0 dB} {size: hand current 6.01 mA is above 6.0 mA}}

test size-8 {a target that the sizing cannot meet stops it and writes nothing} -body {
    sizing gain {gain_floor 40.0}
} -match glob -result {{size: hand gain * dB is below 40.0 dB} {}}

test size-10 {a crossing shift just past what the largest feedback MIM reaches stops the sizing} -body {
    # two units reach 4.5 % either way in the hand model, so 4.6 % with at most two fails
    sizing crossing {crossing_shift 0.046} {cf_most 2}
} -match glob -result {{size: no feedback MIM of up to 2 units moves f0 by 4.6 % either way} {}}

test size-11 {a Q cell that cannot cover the tuner's loss at ss_hot stops the sizing} -body {
    # a MIM 600 % low leaves no tank capacitance, so Q 15 needs the whole loss
    sizing slow {mim_low 6.0}
} -match glob -result {{size: the Q cell at ss_hot leaves the tuner's loss at its high-capacitance end uncovered with the MIM low} {}}

test size-9 {the plan's sizing writes the schematic, the parameters and the hand figures with the searches' start} -body {
    lassign [sizing plan {}] message files
    set folder [file join $testlib::root build tests size-plan out]
    set hand [testlib::read [file join $folder hand.spice]]
    regexp {\.param bp_l=(\S+)} $hand -> inductance
    regexp {\.param bp_vtune_start=(\S+)} $hand -> vtune_start
    regexp {\.param bp_iq_start=(\S+)} $hand -> iq_start
    regexp {\.param bp_hand_iq=(\S+)} $hand -> hand_iq
    list $message $files [expr {$inductance >= 11e-9 && $inductance <= 13e-9}] \
        [llength [regexp -all -inline -line {^xin\d+ CASN GIN VSS VSS bp_in$} [testlib::read [file join $folder bandpass_amp.spice]]]] \
        [expr {$vtune_start > 0.4 && $vtune_start < 0.8}] [expr {$iq_start == $hand_iq}]
} -result {{} {bandpass_amp.spice hand.spice params.tcl} 1 2 1 1}

cleanupTests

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

test size-3 {the straight-line readings of the tuner's points and the Q cell's two runs} -body {
    # between 0.4 V (1) and 0.6 V (3): 2 at 0.5 V, in either order of the
    # points, and held at the end values past both ends; a Q cell of -2 mS
    # and 300 fF at one IQ and -6 mS and 400 fF at another reaches -4 mS
    # halfway, at 350 fF
    set omega [expr {2 * acos(-1) * 900e6}]
    set line [list [dict create admittance [list -2e-3 [expr {$omega * 300e-15}]]] \
        [dict create admittance [list -6e-3 [expr {$omega * 400e-15}]]]]
    list [size::between {0.4 1 0.6 3 0.8 4} 0.5] [size::between {0.8 4 0.6 3 0.4 1} 0.5] \
        [size::between {0.4 1 0.6 3} 0.3] [size::between {0.6 3 0.4 1} 0.9] \
        [near [size::qcell_between $line -4e-3] 350e-15 1e-9]
} -result {2.0 2.0 1 3 1}

test size-3-channel {the hand channel Q of a MOS capacitor finger} -body {
    # 2 mS at zero drain voltage is 1 / (12 x 2 mS) = 41.7 ohm of channel,
    # and with 12 fF at 900 MHz, Q = 1 / (w C R) = 353.7
    near [size::channel_q {gds 2e-3 cgg 12e-15}] 353.68 0.001
} -result 1

test size-3-diffusion {a finger's drain and source diffusion as the device tile's netlist gives it} -body {
    # nlvt: (0.66 - 0.35) / 2 = 0.155 um strips, so 0.62 um2 and 4.31 um at W 4
    list [size::diffusion nlvt 4] [string match "*AD=0.62 AS=0.62 PD=4.31 PS=4.31" [hoya::netlist::mos M0 D G S VSS nlvt 0.35 4 0.155]]
} -result {{ AD=0.62 AS=0.62 PD=4.31 PS=4.31} 1}

# A tuner stand-in at three corners: the capacitance at each end, v with
# the Q cell's, in fF
proc tuner_points {tt ss ff} {
    set points {}
    foreach name {tt ss ff} values [list $tt $ss $ff] {
        lassign $values low high
        dict set points $name cmin [dict create c [expr {$low * 0.5e-15}] v [expr {$low * 1e-15}]]
        dict set points $name cmax [dict create c [expr {$high * 0.5e-15}] v [expr {$high * 1e-15}]]
    }
    return $points
}

test size-3-range {the range's margins take the worst corner at each end, in either order of the corners} -setup {
    set kept $size::centre_shift
    set size::centre_shift 0
} -body {
    # ends at 700 to 1100 fF at the worst corners and 140 fF of the
    # layout's load at the low-capacitance end: centre (1100 + 700 + 140) / 2
    # = 970 fF and (1100 - 700 - 140) / 2 = 130 fF to spare; with the MIM at
    # its corners, 1100 - 0.127 x 550 - 970 = 60.15 fF and 970 - 140 - 700 -
    # 0.136 x 350 = 82.4 fF, so 60.15 fF
    set extra {capacitance {140e-15 120e-15 100e-15}}
    set results {}
    foreach {tt ss ff} {
        {690 1120} {700 1100} {680 1130}
        {700 1100} {690 1120} {680 1130}
        {680 1130} {690 1120} {700 1100}
    } {
        set margins [size::range_margins [tuner_points $tt $ss $ff] $extra]
        lappend results [near [dict get $margins centre] 970e-15 1e-6] [near [dict get $margins typical] 130e-15 1e-6]
    }
    set margins [size::range_margins [tuner_points {700 1100} {700 1100} {700 1100}] $extra]
    lappend results [near [dict get $margins crossing] 60.15e-15 1e-4]

    # a range too short for both puts the schematic at its own end
    set margins [size::range_margins [tuner_points {1000 1100} {1000 1100} {1000 1100}] $extra]
    lappend results [near [dict get $margins centre] 1100e-15 1e-6] [near [dict get $margins typical] -20e-15 1e-6]
} -cleanup {
    set size::centre_shift $kept
} -result {1 1 1 1 1 1 1 1 1}

test size-3-load {the layout's load file: read in any order of its settings, and refused when missing or garbled} -setup {
    set folder [testlib::scratch size-load]
} -body {
    set results {}
    foreach {name text} {
        good "set tank_load {run {a run} capacitance {0.8 3e-13 0.4 1e-13 0.6 2e-13} conductance {0.6 2e-4 0.8 3e-4 0.4 1e-4}}"
        none "set other 1"
        broken "set tank_load \{run \{a run\} capacitance \{0.4 1e-13"
        short "set tank_load {run {a run} capacitance {0.4 1e-13 0.6 2e-13} conductance {0.4 1 0.6 2 0.8 3}}"
        word "set tank_load {run {a run} capacitance {0.4 1e-13 0.6 many 0.8 3e-13} conductance {0.4 1 0.6 2 0.8 3}}"
        norun "set tank_load {capacitance {0.4 1e-13 0.6 2e-13 0.8 3e-13} conductance {0.4 1 0.6 2 0.8 3}}"
    } {
        set path [file join $folder $name.tcl]
        set channel [open $path w]
        puts $channel $text
        close $channel
        if {[catch {size::load $path} message]} {
            lappend results [string map [list $folder/ {}] $message]
        } else {
            lappend results [dict get $message capacitance] [dict get $message conductance] [dict get $message settings]
        }
    }
    lappend results [catch {size::load [file join $folder absent.tcl]}]
} -result {{1e-13 2e-13 3e-13} {1e-4 2e-4 3e-4} {0.4 0.6 0.8} {size: the file none.tcl does not set tank_load} {size: the file broken.tcl does not set tank_load} {size: the file short.tcl gives capacitance at 2.0 settings, not 3} {size: the file word.tcl gives capacitance "many"} {size: the file norun.tcl gives no run} 1}

test size-3-load-plan {the committed load file was measured at the plan's three VTUNE settings} -body {
    set extra [size::load]
    set plan $size::plan
    list [dict get $extra settings] [dict get $plan vtune_cmin] [dict get $plan vtune_mid] [dict get $plan vtune_cmax] \
        [expr {[dict get $extra settings] == [list [dict get $plan vtune_cmin] [dict get $plan vtune_mid] [dict get $plan vtune_cmax]]}]
} -match glob -result {* 1}

test size-3-load-at {the load at the plan's settings: kept when the file's settings are the plan's, else on straight lines and held at the file's ends} -body {
    set extra {run {a run} settings {0.4 0.6 0.8} capacitance {3e-13 2e-13 1e-13} conductance {4e-4 6e-4 8e-4}}
    set results {}
    set same [size::load_at $extra {0.40 0.6 0.8}]
    lappend results [dict get $same capacitance]
    # 0.2 V lies past the file's low end and takes its value; 0.7 V lies
    # halfway between its two upper points
    set moved [size::load_at $extra {0.2 0.7 0.8}]
    lappend results [dict get $moved settings] [lmap c [dict get $moved capacitance] {format %.3g $c}] \
        [lmap g [dict get $moved conductance] {format %.3g $g}]
} -result {{3e-13 2e-13 1e-13} {0.2 0.7 0.8} {3e-13 1.5e-13 1e-13} {0.0004 0.0007 0.0008}}

# A stand-in block for the prediction: a fixed capacitance on TANK and a
# conductance of -0.02 S per volt on IQ's 1 kOhm, which leaves the
# operating point alone (TANK sits at VDD through the spiral).
proc predict_stand_in {capacitance slope} {
    return "
.subckt bandpass_amp IN OUT TANK TANKR VTUNE IQ IBIAS VDD VSS
Ctank TANK VSS $capacitance
Riq IQ VSS 1k
Bq TANK VSS i=-$slope*v(iq)*(v(tank)-v(vdd))
Rin IN VSS 1k
Rout OUT VSS 1k
Rtune VTUNE VSS 1k
Rbias IBIAS VSS 1k
.ends bandpass_amp"
}

# The same end by hand: the spiral's series resistance is fixed at its
# 900 MHz value, so the susceptance B(w) = wC - wL / (R^2 + w^2 L^2) of
# the tank crosses zero at w^2 = 1 / LC - R^2 / L^2, and Q = w B'(w) / 2G
# sets the conductance that IQ must leave.
proc predict_by_hand {inductance capacitance conductance slope} {
    set pi 3.141592653589793
    set r [expr {2 * $pi * 900e6 * $inductance / 2.9}]
    set w [expr {sqrt(1 / ($inductance * $capacitance) - ($r / $inductance) ** 2)}]
    set d [expr {$r * $r + $w * $w * $inductance * $inductance}]
    set spiral [expr {$r / $d}]
    set slope_b [expr {$capacitance - $inductance * ($r * $r - $w * $w * $inductance * $inductance) / ($d * $d)}]
    set needed [expr {$w * $slope_b / (2 * $size::q)}]
    return [list [expr {$w / (2 * $pi)}] [expr {($spiral + $conductance - $needed) / ($slope * 1000)}]]
}

test size-3-predict {the predicted ends on a stand-in with a known tank: the schematic, and the RC netlist with the layout's load of either sign at each end, against a hand figure} -setup {
    set kept $size::scratch
    set size::scratch [testlib::scratch size-predict]
} -body {
    set hand {l 12e-9 ibias 100e-6 vtune_cmin 0.2 vtune_cmax 0.8}
    # low-capacitance end (VTUNE 0.2 V): 100 fF and -0.5 mS; high end: 300 fF and 0.5 mS
    set extra {capacitance {1e-13 2e-13 3e-13} conductance {-5e-4 0 5e-4}}
    set range [size::predict [predict_stand_in 2.5p 0.02] $hand $extra]
    set results {}
    lassign [predict_by_hand 12e-9 2.5e-12 0 0.02] f iq
    foreach {value expected tolerance} [list \
        [lindex [dict get $range schematic] 0] $f 0.002 [lindex [dict get $range schematic] 1] $iq 0.02 \
        [lindex [dict get $range schematic] 2] $f 0.002 [lindex [dict get $range schematic] 3] $iq 0.02] {
        lappend results [near $value $expected $tolerance]
    }
    lassign [predict_by_hand 12e-9 2.8e-12 5e-4 0.02] f iq
    lappend results [near [lindex [dict get $range rc] 0] $f 0.002] [near [lindex [dict get $range rc] 1] $iq 0.02]
    lassign [predict_by_hand 12e-9 2.6e-12 -5e-4 0.02] f iq
    lappend results [near [lindex [dict get $range rc] 2] $f 0.002] [near [lindex [dict get $range rc] 3] $iq 0.02]
} -cleanup {
    set size::scratch $kept
} -result {1 1 1 1 1 1 1 1}

test size-3-predict-short {a stand-in whose Q never reaches the aim within the IQ steps stops the sizing} -setup {
    set kept $size::scratch
    set size::scratch [testlib::scratch size-predict-short]
} -body {
    set hand {l 12e-9 ibias 100e-6 vtune_cmin 0.2 vtune_cmax 0.8}
    set extra {capacitance {0 0 0} conductance {0 0 0}}
    list [catch {size::predict [predict_stand_in 2.5p 0.001] $hand $extra} message] $message
} -cleanup {
    set size::scratch $kept
} -result {1 {size: the prediction run predict_schematic_cmax reaches no Q of 15.25 between the runs' IQ}}

test size-3-at-q {the predicted end lies where Q first reaches the aim as IQ rises, on straight lines in 1/Q, with the runs in either order} -body {
    # Q 10 at 100 uA and 20 at 200 uA: 1/Q runs from 0.1 to 0.05 and meets
    # 1/15.25 = 0.065574 at a share of 0.68852, so 168.852 uA, where the
    # frequency runs from 850 to 840 MHz, so 843.115 MHz
    set points {{50e-6 855e6 5} {100e-6 850e6 10} {200e-6 840e6 20} {300e-6 835e6 18}}
    set results {}
    foreach order [list $points [lreverse $points]] {
        lassign [size::at_q $order run] f iq
        lappend results [near $f 843.115e6 1e-6] [near $iq 168.852e-6 1e-5]
    }
    # Q 10 then -30, the conductance passing through zero between the two
    # runs: 1/Q from 0.1 to -0.0333 meets the aim at a share of 0.25820
    lassign [size::at_q {{100e-6 850e6 10} {200e-6 840e6 -30}} through] f iq
    lappend results [near $f 847.418e6 1e-6] [near $iq 125.820e-6 1e-5]
    # an aim just past the largest Q, and a garbled run, stop the sizing
    lappend results [catch {size::at_q {{100e-6 850e6 10} {200e-6 840e6 15.2}} short} message] $message
    lappend results [catch {size::at_q {{100e-6 850e6 10} {200e-6 nan 20}} garbled} message] $message
} -result {1 1 1 1 1 1 1 {size: the prediction run short reaches no Q of 15.25 between the runs' IQ} 1 {size: the prediction run garbled printed "200e-6 nan 20"}}
test size-3-part {a device run's part of the block takes the named instances with VSS as ground, and refuses an unknown one} -body {
    set params [dict merge $size::plan {in_fingers 44 cf_units 2 block_columns 12}]
    set text [size::part $params {xtcf xtsf} {xtsf.VDD vsf}]
    list [regexp -all -line {^xtcf tank ts bp_tcf$} $text] [regexp -all -line {^xtsf vsf td ts 0 bp_tsf$} $text] \
        [regexp -all -line {^\.subckt bp_tcf } $text] [regexp -all -line {^\.subckt bp_in } $text] \
        [catch {size::part $params {xtcf xnothing}} message] $message
} -result {1 1 1 0 1 {size: the block has no instance xnothing}}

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
} -match glob -result {size: no model library /nonexistent/sky130A/libs.tech/combined/sky130.lib.spice; set PDK_ROOT}

test size-5-section {the header takes the process's section of the combined library, and refuses a library without it} -setup {
    set kept [list $size::pdk $size::corner]
    set folder [testlib::scratch size-library]
    set combined [file join $folder sky130A libs.tech combined]
    file mkdir [file join $combined models]
    set channel [open [file join $combined models one.spice] w]
    close $channel
    set channel [open [file join $combined sky130.lib.spice] w]
    puts $channel "* a library\n.lib ff\n.param other=2\n.include \"models/absent.spice\"\n.endl ff\n.lib tt\n.param switch=0\n.include \"models/one.spice\"\n.endl tt"
    close $channel
    set size::pdk $folder
} -body {
    set size::corner {process tt vdd 1.2 temp 27}
    set header [size::header]
    set size::corner {process ss vdd 1.14 temp 85}
    catch {size::header} missing
    set size::corner {process ff vdd 1.26 temp -40}
    catch {size::header} absent
    list [regexp -all -line {^\.param switch=0$} $header] [regexp -all -line "^\\.include [file join $combined models one.spice]\$" $header] \
        [regexp -all {other} $header] [regexp -line {^\.temp 27$} $header] \
        [string map [list $folder/ {}] $missing] [string map [list $folder/ {}] $absent]
} -cleanup {
    lassign $kept size::pdk size::corner
} -result {1 1 0 1 {size: the model library sky130A/libs.tech/combined/sky130.lib.spice has no closed section ss} {size: the section ff of sky130A/libs.tech/combined/sky130.lib.spice includes sky130A/libs.tech/combined/models/absent.spice, which is missing}}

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

test size-10 {a loss limit just under one feedback MIM unit's stops the sizing} -body {
    # one unit loses about 0.59 mS at ss_hot's high-capacitance end
    sizing loss {} {tuner_loss_most 0.55e-3}
} -match glob -result {{size: even one feedback MIM unit loses more than 0.55 mS at the high-capacitance end} {}}

test size-10-headroom {a drain spare just past each follower's headroom at ff, 85 C, 1.14 V names that follower} -setup {
    set kept [list $size::drain_spare $size::scratch]
    set size::scratch [testlib::scratch size-headroom]
} -body {
    # at 11.4 uA a finger, the first follower has 0.674 V across it against
    # 0.106 V, the second 0.499 V against 0.076 V
    set results {}
    foreach spare {0.40 0.55 0.60} {
        set size::drain_spare $spare
        lappend results [expr {[catch {size::headroom {} 11.4e-6 11.4e-6 2.0e-3} message] ? [regexp -inline {xbuf\d} $message] : "met"}]
    }
    set results
} -cleanup {
    lassign $kept size::drain_spare size::scratch
} -result {met xbuf2 xbuf1}

test size-11 {a Q cell that cannot cover the tuner's loss at ss_hot stops the sizing} -body {
    # At four times the hand IQ the cell gives about 9.1 mS against 5.9 mS
    # needed; at 1.3 times it gives 5.6 mS against 5.85 mS.
    sizing slow {iq_top 1.3}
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

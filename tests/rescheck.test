# Cross-check of the resistor cases against a hand figure

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# Hand figure of one unit at 25 C, the model's nominal temperature, in ohms.
# The body is the sheet resistance times the squares between the inner ends
# of the licon slots, and each end adds the head resistance of the contact.
# From continuous/parameters_res_nom.spice and the res_xhigh_po subcircuit
# in continuous/models_resistors.spice, at tt (sw_polycd = 0):
#   sheet resistance   2000 ohm/sq (sw_sky130_fd_pr__res_xhigh_po_rs)
#   length             drawn body + 0.16 um (Magic's l), less 0.0592 um (leff)
#   width              drawn width less 0.056 um (weff)
#   each end           188.2 / (weff + 1.41) ohm (rhead0)
# The drawn unit is 1.41 by 4 um, which gives 6057.3 + 2 x 68.1 = 6193.5 ohm.
# Metal and vias are left out; they add under 1 % to the smallest case.
proc hand_unit {} {
    set width [dict get $hoya::resistor::unit width]
    set length [dict get $hoya::resistor::unit length]
    set effective_length [expr {$length + 0.16 - 0.0592}]
    set effective_width [expr {$width - 0.056}]
    set body [expr {2000.0 * $effective_length / $effective_width}]
    set head [expr {188.2 / ($effective_width + 1.41)}]
    return [expr {$body + 2 * $head}]
}

proc hand {plan} {
    set units [dict get $plan units]
    if {[dict get $plan connect] eq "series"} {
        return [expr {$units * [hand_unit]}]
    }
    return [expr {[hand_unit] / $units}]
}

# Judge a measured resistance against the hand figure: the difference in
# percent of the hand figure, or an error when it is past 10 % or either
# value is not a positive number.
proc judge {measured expected} {
    foreach value [list $measured $expected] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            return -code error "resistance \"$value\" is not a positive number"
        }
    }
    set difference [expr {100.0 * ($measured - $expected) / $expected}]
    if {abs($difference) > 10.0} {
        return -code error [format "measured %.6g ohm is %+.2f %% from the hand figure %.6g ohm, past 10 %%" \
            $measured $difference $expected]
    }
    return [format %+.2f $difference]
}

# The figure r_ab from ngspice's output, or an error when it printed none
# or a garbled one.
proc read_resistance {output} {
    if {![regexp {Simulation executed} $output]} {
        return -code error "ngspice did not run the deck through"
    }
    set figures [testlib::figures $output]
    if {![dict exists $figures r_ab]} {
        return -code error "ngspice printed no r_ab"
    }
    return [dict get $figures r_ab]
}

# The kit's models at tt, as signoff includes them.
proc header {} {
    set combined [file join $::pdk sky130A libs.tech combined]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice continuous/parameters_cap_nom.spice
        continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include [file join $combined $file]"
    }
    return [join $lines \n]
}

# Resistance between A and B of a cell's netlist: 10 mV on A, B grounded,
# at 25 C. The small voltage keeps the model's voltage coefficients out.
proc measure {cell path} {
    if {![file exists $path]} {
        return -code error "no extracted netlist $path"
    }
    set ports [hoya::netlist::ports [testlib::read $path] $cell]
    if {$ports ne {A B}} {
        return -code error "$cell has ports $ports, not A B"
    }
    set deck [join [list "* Resistance between A and B of $cell" [header] \
        ".temp 25" ".include [file normalize $path]" \
        "Xdut a 0 $cell" "Va a 0 dc 0.01" \
        ".control" "op" "let r_ab = 0.01 / -i(Va)" "print r_ab" ".endc" ".end"] \n]
    set kept [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    try {
        set output [testlib::ngspice [testlib::scratch rescheck-$cell] $deck\n]
    } finally {
        if {$kept eq ""} {
            unset ::env(OMP_NUM_THREADS)
        } else {
            set ::env(OMP_NUM_THREADS) $kept
        }
    }
    return [read_resistance $output]
}

# the judging procedure

test judge-1 {the hand figure of one unit is 6193.5 ohm} -body {
    format %.1f [hand_unit]
} -result 6193.5

test judge-2 {just inside 10 % on both sides} -body {
    list [judge 1099.9 1000] [judge 900.1 1000]
} -result {+9.99 -9.99}

test judge-3 {just past 10 % on both sides} -body {
    list [catch {judge 1100.1 1000} high] $high [catch {judge 899.9 1000} low] $low
} -result {1 {measured 1100.1 ohm is +10.01 % from the hand figure 1000 ohm, past 10 %} 1 {measured 899.9 ohm is -10.01 % from the hand figure 1000 ohm, past 10 %}}

test judge-4 {garbled, empty, zero, negative and infinite resistances fail} -body {
    lmap value {abc {} 0 -1000 nan inf 1e3x} {catch {judge $value 1000}}
} -result {1 1 1 1 1 1 1}

test judge-5 {a garbled hand figure fails too} -body {
    list [catch {judge 1000 {}}] [catch {judge 1000 nan}] [catch {judge 1000 0}]
} -result {1 1 1}

# reading the netlist and the output

test judge-6 {ngspice output with the figure, without it, garbled, and not run through} -body {
    set good "r_ab = 2.48e+04\nNote: Simulation executed from .control section"
    list [read_resistance $good] \
        [catch {read_resistance "Note: Simulation executed from .control section"} one] $one \
        [catch {read_resistance "r_ab = 2.4.8e+04\nNote: Simulation executed from .control section"} two] $two \
        [catch {read_resistance "r_ab = 2.48e+04"} three] $three [catch {read_resistance ""}]
} -result {2.48e+04 1 {ngspice printed no r_ab} 1 {figure r_ab has no number: "2.4.8e+04"} 1 {ngspice did not run the deck through} 1}

test judge-7 {a missing extracted netlist fails} -body {
    list [catch {measure res_s4 [file join [testlib::scratch rescheck-missing] res_s4.spice]} message] $message
} -match glob -result {1 {no extracted netlist */res_s4.spice}}

test judge-8 {an empty netlist, one without the cell, and one with a garbled line fail} -body {
    set folder [testlib::scratch rescheck-garbled]
    set found {}
    foreach {name text} {
        empty {}
        other "* other\n.subckt res_other A B\nR1 A B 1k\n.ends\n"
        garbled "* garbled\n.subckt res_s4 A B\nX0 A B untied sky130_fd_pr__res_xhigh_po_1p41 l=4.16\nXbad A\n.ends\n"
        ports "* ports\n.subckt res_s4 B A\nR1 A B 1k\n.ends\n"
    } {
        set path [file join $folder $name.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend found [catch {measure res_s4 $path}]
    }
    set found
} -result {1 1 1 1}

# the cases

test rescheck-1 {each resistor case, extracted, is within 10 % of its hand figure} -body {
    set cases [lsort [glob -directory [file join $testlib::root tests cases] res_*.tcl]]
    set cells [lmap path $cases {file rootname [file tail $path]}]
    set extracted [file join $testlib::root build extracted]
    foreach cell $cells {
        file delete [file join $extracted $cell.spice]
    }
    set here [pwd]
    cd $testlib::root
    try {
        puts [exec signoff extract signoff/tiles.toml {*}$cells 2>@1]
    } finally {
        cd $here
    }
    set wrong {}
    foreach path $cases cell $cells {
        if {![regexp -line {^hoya::resistor (\S+) (.*)$} [testlib::read $path] -> name arguments] || $name ne $cell} {
            lappend wrong "$cell: no hoya::resistor call of that name"
            continue
        }
        set expected [hand [hoya::resistor::plan $name $arguments]]
        if {[catch {
            set measured [measure $cell [file join $extracted $cell.spice]]
            set difference [judge $measured $expected]
            puts [format "rescheck: %s hand %.1f ohm, extracted %.1f ohm, %s %%" $cell $expected $measured $difference]
        } message]} {
            lappend wrong "$cell: $message"
        }
    }
    list [expr {[llength $cells] >= 3}] $wrong
} -result {1 {}}

cleanupTests

# Tests of the pair and mirror benches

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A bench deck with its cell replaced by a stand-in subcircuit, and its
# parameters changed where asked; returns the figures it printed.
proc stand_in {bench name cell {parameters {}}} {
    set deck [testlib::read [file join $testlib::root benches $bench.spice]]
    foreach {parameter value} $parameters {
        if {![regsub "\n\\.param $parameter=\\S+" $deck "\n.param $parameter=$value" deck]} {
            return -code error "no parameter $parameter in the $bench deck"
        }
    }
    regsub {\.end\s*$} $deck "$cell\n.end\n" deck
    set output [testlib::ngspice [testlib::scratch $bench-$name] $deck]
    return [testlib::figures $output]
}

# An ideal pair: each side a transconductance of 1 mS, with a known offset
# planted in series with the gate of A.
proc ideal_pair {planted {gm_b 1e-3}} {
    return [join [list \
        ".subckt pair_nlvt_w4_f32 DA DB GA GB S VSS" \
        "Voff gai GA dc $planted" \
        "GA1 DA S gai S 1e-3" \
        "GB1 DB S GB S $gm_b" \
        ".ends"] \n]
}

# An ideal mirror: the input a 1 kOhm diode to S, the output a
# transconductance of ratio times (1 + error) mS, and an output resistance.
proc ideal_mirror {ratio error {rout 1e12}} {
    return [join [list \
        ".subckt mirror_nlvt_w4_f4_r1_l4 DIN DOUT S VSS" \
        "GIN DIN S DIN S 1e-3" \
        "GOUT DOUT S DIN S [expr {1e-3 * $ratio * (1 + $error)}]" \
        "ROUT DOUT S $rout" \
        ".ends"] \n]
}

proc within {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test pairbench-1 {a planted offset of +3 mV at A reads -3 mV} -body {
    set figures [stand_in pair plus [ideal_pair 0.003]]
    within [dict get $figures offset_mv] -3.0 0.001
} -result 1

test pairbench-2 {a planted offset of -3 mV at A reads +3 mV} -body {
    set figures [stand_in pair minus [ideal_pair -0.003]]
    within [dict get $figures offset_mv] 3.0 0.001
} -result 1

test pairbench-3 {an offset just inside the 25 mV span is reported} -body {
    set figures [stand_in pair inside [ideal_pair -0.0249]]
    within [dict get $figures offset_mv] 24.9 0.001
} -result 1

test pairbench-4 {an offset just past the span on either side reports no figure, not a clipped one} -body {
    list [dict exists [stand_in pair past_plus [ideal_pair -0.0251]] offset_mv] \
        [dict exists [stand_in pair past_minus [ideal_pair 0.0251]] offset_mv]
} -result {0 0}

test pairbench-5 {a pair whose B side is dead reports no figure} -body {
    dict exists [stand_in pair dead [ideal_pair 0 0]] offset_mv
} -result 0

test mirrorbench-1 {an ideal 1:1 mirror with 1.5 percent planted error reads 1.5 percent} -body {
    set figures [stand_in mirror plain [ideal_mirror 1 0.015]]
    list [within [dict get $figures error_pct] 1.5 1e-4] [within [dict get $figures vin_v] 0.1 1e-6]
} -result {1 1}

test mirrorbench-2 {the output sits at the input's drain voltage: 100 kOhm there adds 1 uA, by hand} -body {
    # 100 uA at 0.1 V gives 101 uA with 0.5 percent error, plus 0.1 V over 100 kOhm
    set figures [stand_in mirror rout [ideal_mirror 1 0.005 100e3]]
    within [dict get $figures error_pct] 1.5 1e-4
} -result 1

test mirrorbench-3 {a 1:4 stand-in with the bench's ratio set to 4, both signs of error} -body {
    list [within [dict get [stand_in mirror ratio_low [ideal_mirror 4 -0.02] {ratio 4}] error_pct] -2.0 1e-4] \
        [within [dict get [stand_in mirror ratio_high [ideal_mirror 4 0.02] {ratio 4}] error_pct] 2.0 1e-4]
} -result {1 1}

test mirrorbench-4 {a ratio that differs from the cell's shows as its error} -body {
    within [dict get [stand_in mirror ratio_wrong [ideal_mirror 4 0] {ratio 2}] error_pct] 100.0 1e-3
} -result 1

test mirrorbench-5 {an input inside the supply is reported, one that settles outside it is not} -body {
    # a 100 Ohm stand-in input puts 10 mV on DIN, a 1 MOhm one puts 100 V
    list [dict exists [stand_in mirror low_input [string map {"GIN DIN S DIN S 1e-3" "GIN DIN S DIN S 1e-2"} [ideal_mirror 1 0]]] error_pct] \
        [dict exists [stand_in mirror high_input [string map {"GIN DIN S DIN S 1e-3" "GIN DIN S DIN S 1e-6"} [ideal_mirror 1 0]]] error_pct]
} -result {1 0}

# Case file of a cell, and the option values of its one primitive call.
proc case_options {cell {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $testlib::root tests cases]
    }
    set text [testlib::read [file join $folder $cell.tcl]]
    if {![regexp "hoya::(\\w+)\\s+$cell\\s+(\[^\\n\]*)" $text -> primitive options]} {
        return -code error "case $cell calls no primitive"
    }
    return [concat [list primitive $primitive] $options]
}

test matchbench-cases-1 {the pair bench measures the reference pair case, an nfet pair} -body {
    set deck [testlib::read [file join $testlib::root benches pair.spice]]
    set options [case_options pair_nlvt_w4_f32]
    list [regexp {\nXdut da db ga gb s 0 pair_nlvt_w4_f32\s} $deck] [dict get $options primitive] [dict get $options -type]
} -result {1 pair nlvt}

test matchbench-cases-2 {the mirror bench measures the reference mirror case at its own ratio} -body {
    set deck [testlib::read [file join $testlib::root benches mirror.spice]]
    set options [case_options mirror_nlvt_w4_f4_r1_l4]
    regexp {\.param ratio=(\S+)} $deck -> ratio
    list [regexp {\nXdut din dout 0 0 mirror_nlvt_w4_f4_r1_l4\s} $deck] [dict get $options primitive] [expr {$ratio == [dict get $options -ratio]}]
} -result {1 mirror 1}

test matchbench-cases-3 {a case that calls no primitive, and a missing case, are refused} -setup {
    set folder [testlib::scratch matchbench-cases]
    set channel [open [file join $folder no_primitive.tcl] w]
    puts $channel "# not a case"
    close $channel
} -body {
    list [catch {case_options no_primitive $folder} message] $message [catch {case_options no_such_case $folder}]
} -result {1 {case no_primitive calls no primitive} 1}

cleanupTests

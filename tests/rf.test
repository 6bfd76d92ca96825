# Tests of the rf bench's fT measurement

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The rf deck with the device replaced by an ideal small-signal one: a
# transconductance gm, a gate capacitance cgg and a gate resistance rgs.
proc ideal_rf {name gm cgg {rgs 1e12}} {
    set deck [testlib::read [file join $testlib::root benches rf.spice]]
    set device [join [list \
        ".subckt dev_nlvt_w4_f16 D G S VSS" \
        "G1 D S G S $gm" \
        "C1 G S $cgg" \
        "R1 G S $rgs" \
        ".ends"] \n]
    regsub {\.end\s*$} $deck "$device\n.end\n" deck
    set output [testlib::ngspice [testlib::scratch rf-$name] $deck]
    return [testlib::figures $output]
}

proc expected_ghz {gm cgg} {
    return [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}]
}

proc within {value expected fraction} {
    return [expr {abs($value - $expected) <= $fraction * abs($expected)}]
}

test rf-1 {fT of an ideal device within 2 percent of gm over 2 pi Cgg} -body {
    set figures [ideal_rf known 5e-3 100e-15]
    within [dict get $figures ft_ghz] [expected_ghz 5e-3 100e-15] 0.02
} -result 1

test rf-2 {bias just reachable below vdd: fT is reported} -body {
    set figures [ideal_rf reachable 360e-6 100e-15]
    within [dict get $figures ft_ghz] [expected_ghz 360e-6 100e-15] 0.02
} -result 1

test rf-3 {bias just out of reach: no fT is reported} -body {
    dict exists [ideal_rf unreachable 350e-6 100e-15] ft_ghz
} -result 0

test rf-4 {slope error 2.5 percent, inside the 3 percent bound: fT is reported} -body {
    dict exists [ideal_rf slope_inside 5e-3 100e-15 12e3] ft_ghz
} -result 1

test rf-5 {slope error 3.5 percent, past the 3 percent bound: no fT is reported} -body {
    dict exists [ideal_rf slope_past 5e-3 100e-15 10e3] ft_ghz
} -result 0

test rf-6 {the deck measures the largest nfet_01v8_lvt device case at its whole width} -body {
    set best {}
    set most 0
    foreach path [glob [file join $testlib::root tests cases *.tcl]] {
        set text [testlib::read $path]
        if {[regexp {hoya::device\s+(\S+)\s+-type\s+nlvt\s+-width\s+(\S+)\s+-fingers\s+(\d+)} $text -> name width fingers]
                && $width * $fingers > $most} {
            set most [expr {$width * $fingers}]
            set best $name
        }
    }
    set deck [testlib::read [file join $testlib::root benches rf.spice]]
    list [regexp "\\n\[Xx\]\\S+ d g 0 0 $best\\s" $deck] [regexp {\.param wtotal=(\S+)} $deck -> wtotal] [expr {$wtotal == $most}]
} -result {1 1 1}

test rf-7 {a figure without a number is an error} -body {
    testlib::figures "ft_ghz = \n"
} -returnCodes error -match glob -result {figure ft_ghz has no number*}

test rf-8 {a figure of nan is an error} -body {
    testlib::figures "ft_ghz = nan\n"
} -returnCodes error -match glob -result {figure ft_ghz has no number*}

cleanupTests

# Tests of hoya::device and hoya::ring: parameter checks, outputs and netlists

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set outdir [testlib::scratch device]
set hoya::outdir $outdir

# Call hoya::device with bad options: the message, and the files it left.
proc refused {arguments} {
    set before [testlib::files $::outdir]
    set status [catch {hoya::device bad_tile {*}$arguments} message]
    return [list $status $message [expr {[testlib::files $::outdir] eq $before}]]
}

proc accepted {arguments} {
    hoya::device::plan plan_only $arguments
    return ok
}

test device-1 {fingers just below the least} -body {
    refused {-fingers 0}
} -result {1 {hoya::device: -fingers must be an integer from 1 to 64, got "0"} 1}

test device-2 {fingers just past the most} -body {
    refused {-fingers 65}
} -result {1 {hoya::device: -fingers must be an integer from 1 to 64, got "65"} 1}

test device-3 {fingers at both ends of the range} -body {
    list [accepted {-fingers 1}] [accepted {-fingers 64}]
} -result {ok ok}

test device-4 {a width with no leaf} -body {
    refused {-width 3}
} -result {1 {hoya::device: -width must be one of 1, 2, 4, got "3"} 1}

test device-20 {a width with no leaf of that type, for plvt and nnvt} -body {
    list [refused {-type plvt -width 2}] [refused {-type nnvt -width 2}] [lindex [refused {-type nnvt -width 5}] 1]
} -result {{1 {hoya::device: -width must be one of 1, 3, 5, got "2"} 1} {1 {hoya::device: -width must be one of 1, 4, got "2"} 1} {hoya::device: -width must be one of 1, 4, got "5"}}

test device-21 {every width of every type is accepted} -body {
    list [accepted {-type plvt -width 1}] [accepted {-type plvt -width 3}] [accepted {-type plvt -width 5}] \
        [accepted {-type nnvt -width 1}] [accepted {-type nnvt -width 4}]
} -result {ok ok ok ok ok}

test device-5 {an unknown device type} -body {
    refused {-type pfet_hv}
} -result {1 {hoya::device: -type must be one of nlvt, plvt, nnvt, got "pfet_hv"} 1}

test device-6 {a length below the model's least, and one above the leaf's} -body {
    list [lindex [refused {-length 0.3}] 1] [lindex [refused {-length 0.4}] 1]
} -result {{hoya::device: -length must be one of 0.35, got "0.3"} {hoya::device: -length must be one of 0.35, got "0.4"}}

test device-22 {each type takes its own length, by default too} -body {
    list [lindex [refused {-type plvt -length 0.5}] 1] [lindex [refused {-type nnvt -length 0.35}] 1] \
        [dict get [hoya::device::plan plan_only {-type plvt}] length] \
        [dict get [hoya::device::plan plan_only {-type nnvt}] length] \
        [dict get [hoya::device::plan plan_only {-type nnvt -length 0.50}] length]
} -result {{hoya::device: -length must be one of 0.35, got "0.5"} {hoya::device: -length must be one of 0.5, got "0.35"} 0.35 0.5 0.5}

test device-7 {ring spacing just outside the range on both sides, and off the grid} -body {
    list [lindex [refused {-spacing 0.295}] 0] [lindex [refused {-spacing 5.005}] 0] [lindex [refused {-spacing 0.3025}] 1]
} -result {1 1 {hoya::device: -spacing must be a length from 0.3 to 5 um on the 0.005 um grid, got "0.3025"}}

test device-8 {ring spacing and strips at both ends of their ranges} -body {
    list [accepted {-spacing 0.3}] [accepted {-spacing 5}] [accepted {-strips 1}] [accepted {-strips 4}]
} -result {ok ok ok ok}

test device-9 {strips just outside the range on both sides} -body {
    list [lindex [refused {-strips 0}] 1] [lindex [refused {-strips 5}] 1]
} -result {{hoya::device: -strips must be an integer from 1 to 4, got "0"} {hoya::device: -strips must be an integer from 1 to 4, got "5"}}

test device-10 {an option with its value missing} -body {
    refused {-width 2 -fingers}
} -result {1 {hoya::device: -fingers has no value; options are -type, -width, -fingers, -length, -spacing, -strips} 1}

test device-11 {an unknown option} -body {
    lindex [refused {-finger 4}] 1
} -result {hoya::device: -finger is not an option; options are -type, -width, -fingers, -length, -spacing, -strips}

test device-12 {garbled values} -body {
    list [lindex [refused {-fingers abc}] 1] [lindex [refused {-fingers 2.5}] 1] \
        [lindex [refused {-width {}}] 1] [lindex [refused {-spacing nan}] 0]
} -result {{hoya::device: -fingers must be an integer from 1 to 64, got "abc"} {hoya::device: -fingers must be an integer from 1 to 64, got "2.5"} {hoya::device: -width must be one of 1, 2, 4, got ""} 1}

test device-13 {garbled and reserved names} -body {
    list [catch {hoya::device 9tile} one] $one [catch {hoya::device {a tile}}] [catch {hoya::device nlvt_finger_1} two] $two
} -result {1 {hoya::device: name must be a letter followed by up to 63 letters, digits or underscores, got "9tile"} 1 1 {hoya::device: name must not be the name of a leaf cell, got "nlvt_finger_1"}}

test device-14 {a good call writes the layout, GDS and netlist, and nothing else} -body {
    hoya::device small -width 2 -fingers 3
    testlib::files $outdir
} -result {small.gds small.mag small.spice}

# Structure names in a GDS file, read record by record.
proc structures {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set names {}
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length kind
        if {$length < 4} {
            break
        }
        if {$kind == 6} {
            lappend names [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \0]
        }
        incr at $length
    }
    return $names
}

test device-19 {the GDS names its top cell as the tile, with no folder in any name} -body {
    set names [structures [file join $outdir small.gds]]
    list [expr {"small" in $names}] [lsearch -all -inline -glob $names */*]
} -result {1 {}}

test device-15 {the netlist has one device per finger, body on VSS, with an inner finger's diffusion} -body {
    testlib::read [file join $outdir small.spice]
} -result {* small, written by hoya::device from its parameters
.subckt small D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 AD=0.31 AS=0.31 PD=2.31 PS=2.31
XM1 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 AD=0.31 AS=0.31 PD=2.31 PS=2.31
XM2 D G S VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 AD=0.31 AS=0.31 PD=2.31 PS=2.31
.ends small
}

test device-16 {the layout ports follow the netlist order} -body {
    set names {}
    foreach port [hoya::draw::ports_of small] {
        lappend names [lindex $port 0]
    }
    set names
} -result {D G S VSS}

test device-17 {a refused call leaves an earlier good output as it was} -body {
    set before [testlib::read [file join $outdir small.spice]]
    catch {hoya::device small -fingers 0}
    expr {[testlib::read [file join $outdir small.spice]] eq $before}
} -result 1

test device-18 {Magic failing while writing leaves no file and no staging folder} -setup {
    rename ::gds ::gds_kept
    proc ::gds {args} {
        error "GDS refused for the test"
    }
} -body {
    list [catch {hoya::device broken -fingers 2} message] $message [testlib::files $outdir] \
        [expr {"broken" in [cellname list allcells]}]
} -cleanup {
    rename ::gds {}
    rename ::gds_kept ::gds
} -result {1 {GDS refused for the test} {small.gds small.mag small.spice} 0}

test ring-1 {a cell that was never built} -body {
    list [catch {hoya::ring outer -cell missing_tile} message] $message
} -match glob -result {1 {hoya::ring: -cell must name a tile already built in */build/tests/device, got "missing_tile"}}

test ring-2 {no cell at all} -body {
    catch {hoya::ring outer}
} -result 1

test ring-3 {spacing and strips just outside their ranges} -body {
    list [catch {hoya::ring outer -cell small -spacing 0.295}] [catch {hoya::ring outer -cell small -spacing 10.005}] \
        [catch {hoya::ring outer -cell small -strips 5}] [catch {hoya::ring outer -cell small -strips 0}] \
        [testlib::files $outdir]
} -result {1 1 1 1 {small.gds small.mag small.spice}}

test ring-4 {a ring named as its own inner cell} -body {
    list [catch {hoya::ring small -cell small} message] $message
} -result {1 {hoya::ring: -cell must differ from the name of the new cell, got "small"}}

test ring-5 {a ring around a tile keeps its ports and adds VSS once} -body {
    hoya::ring outer -cell small -strips 2
    set names {}
    foreach port [hoya::draw::ports_of outer] {
        lappend names [lindex $port 0]
    }
    list $names [hoya::netlist::ports [testlib::read [file join $outdir outer.spice]] outer] \
        [hoya::netlist::ports [testlib::read [file join $outdir outer.spice]] small]
} -result {{D G S VSS} {D G S VSS} {D G S VSS}}

test ring-6 {an inner layout that is garbled has no ports, and is refused} -setup {
    set channel [open [file join $outdir junk.mag] w]
    puts $channel "not a layout\n<< labels >>\nrlabel metal1 x y 0 D\n"
    close $channel
    set channel [open [file join $outdir junk.spice] w]
    puts $channel ".subckt junk D VSS\n.ends"
    close $channel
} -body {
    list [catch {hoya::ring around_junk -cell junk} message] $message [file exists [file join $outdir around_junk.mag]]
} -cleanup {
    file delete [file join $outdir junk.mag] [file join $outdir junk.spice]
} -result {1 {hoya::ring: -cell has layout ports none but netlist ports D VSS} 0}

proc port_names {cell} {
    set names {}
    foreach port [hoya::draw::ports_of $cell] {
        lappend names [lindex $port 0]
    }
    return $names
}

test device-23 {a pfet netlist brings out the n-well as B, and each finger has its body on B} -body {
    hoya::device small_p -type plvt -width 3 -fingers 2
    testlib::read [file join $outdir small_p.spice]
} -result {* small_p, written by hoya::device from its parameters
.subckt small_p D G S B VSS
XM0 D G S B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 AD=0.465 AS=0.465 PD=3.31 PS=3.31
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 AD=0.465 AS=0.465 PD=3.31 PS=3.31
.ends small_p
}

test device-24 {the layout ports of a pfet tile follow the netlist order, with B on metal1} -body {
    list [port_names small_p] [lindex [lsearch -inline -index 0 [hoya::draw::ports_of small_p] B] 1]
} -result {{D G S B VSS} metal1}

test device-25 {a native netlist has no body port, and each finger has its body on VSS} -body {
    hoya::device small_n -type nnvt -width 4 -fingers 3
    list [testlib::read [file join $outdir small_n.spice]] [port_names small_n]
} -result {{* small_n, written by hoya::device from its parameters
.subckt small_n D G S VSS
XM0 D G S VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 AD=0.6 AS=0.6 PD=4.3 PS=4.3
XM1 D G S VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 AD=0.6 AS=0.6 PD=4.3 PS=4.3
XM2 D G S VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=4 AD=0.6 AS=0.6 PD=4.3 PS=4.3
.ends small_n
} {D G S VSS}}

test ring-7 {a ring around a pfet tile keeps B and adds no second VSS} -body {
    hoya::ring outer_p -cell small_p
    list [port_names outer_p] [hoya::netlist::ports [testlib::read [file join $outdir outer_p.spice]] outer_p]
} -result {{D G S B VSS} {D G S B VSS}}

cleanupTests

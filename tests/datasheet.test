# Tests of the tile datasheet generator

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $testlib::root doc tiles.tcl]

set fixture [file join $testlib::root tests cases datasheet]

# A copy of the fixture, changed by a script that runs inside it.
proc variant {name {change {}}} {
    set folder [testlib::scratch datasheet-$name]
    foreach part {run cases netlists} {
        file copy [file join $::fixture $part] $folder
    }
    set here [pwd]
    cd $folder
    try {
        eval $change
    } finally {
        cd $here
    }
    return $folder
}

proc rewrite {path from to} {
    set text [testlib::read $path]
    if {![string match *$from* $text]} {
        error "no \"$from\" in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# Write the datasheet of a variant; returns {status message output-exists}.
proc generate {folder} {
    set output [file join $folder tiles.md]
    set status [catch {datasheet::write [file join $folder run] $output [file join $folder cases] [file join $folder netlists]} message]
    return [list $status $message [file exists $output]]
}

test datasheet-1 {the fixture gives its spec row, each case with options, ports and figures} -body {
    set folder [variant plain]
    lassign [generate $folder] status message
    set text [testlib::read [file join $folder tiles.md]]
    list $status [regexp {whose verdict was SIGNOFF PASS} $text] \
        [regexp {\| fT of the device case \| at least 5 \| 6.4284 \| GHz \| ss_hot \| met \|} $text] \
        [regexp {\| `dev_a` \| `-type nlvt -width 1 -fingers 2` \| D G S VSS \| 28.53 \| 2.991 \| pass \| pass \(2 devices and 4 ports match\) \| pass \|} $text] \
        [regexp {\| `pair_a` \| [^|]+ \| DA DB GA GB S VSS \| 436.8 \| 120.1 \|} $text] \
        [regexp {\| `ring_a` \| [^|]+ \| D G S VSS \| 1235 \| 4 \|} $text] \
        [regexp {## Common-centroid mirror\n\n[^\n]+\n\n[^#]*No size of this primitive is signed off yet} $text]
} -result {0 1 1 1 1 1 1}

test datasheet-2 {a missing report fails and writes nothing} -body {
    generate [variant no_report {file delete run/report.json}]
} -match glob -result {1 {datasheet: cannot read */run/report.json} 0}

test datasheet-3 {a report that is not JSON fails} -body {
    generate [variant garbled {rewrite run/report.json {"verdict": "PASS",} {"verdict": PASS,}}]
} -match glob -result {1 {datasheet: */report.json is not a JSON report:*} 0}

test datasheet-4 {a report without its lvs check fails} -body {
    generate [variant no_lvs {rewrite run/report.json {"lvs":} {"lvs_gone":}}]
} -match glob -result {1 {datasheet: */report.json has no lvs check} 0}

test datasheet-5 {a failed or partial run makes no datasheet, an open one does} -body {
    list [lrange [generate [variant failed {rewrite run/report.json {"verdict": "PASS"} {"verdict": "FAIL"}}]] 0 1] \
        [lindex [generate [variant partial {rewrite run/report.json {"verdict": "PASS"} {"verdict": "PARTIAL"}}]] 0] \
        [lindex [generate [variant open {rewrite run/report.json {"verdict": "PASS"} {"verdict": "OPEN"}}]] 0]
} -match glob -result {{1 {datasheet: */report.json has the verdict FAIL; only a whole run (PASS or OPEN) makes a datasheet}} 1 0}

test datasheet-6 {a case without its drc item, or without its area, fails naming it} -body {
    list [lindex [generate [variant no_item {rewrite run/report.json {{"name": "ring_a", "status": "pass", "text": "no violation"}, } {}}]] 1] \
        [lindex [generate [variant no_area {rewrite run/report.json {"pair_a.area_um2": 436.82,} {}}]] 1] \
        [lindex [generate [variant text_area {rewrite run/report.json {"pair_a.area_um2": 436.82,} {"pair_a.area_um2": "big",}}]] 1]
} -result {{datasheet: the report has no drc item for ring_a} {datasheet: the report has no figure pair_a.area_um2} {datasheet: the report has no figure pair_a.area_um2}}

test datasheet-7 {a spec table that is missing, not signoff's, or has a short row fails} -body {
    list [lindex [generate [variant no_table {file delete run/spec/table.md}]] 0] \
        [lindex [generate [variant other_table {rewrite run/spec/table.md {| Row | Limit | Worst |} {| Name | Limit | Worst |}}]] 1] \
        [lindex [generate [variant short_row {rewrite run/spec/table.md {| 8.2735 | met |} {| met |}}]] 1]
} -match glob -result {1 {datasheet: */table.md is not signoff's spec table} {datasheet: */table.md has a row that cannot be read: *}}

test datasheet-8 {a case that calls no primitive, or one the datasheet does not describe, fails} -body {
    list [lindex [generate [variant no_call {rewrite cases/dev_a.tcl {hoya::device dev_a} {hoya::device other}}]] 1] \
        [lindex [generate [variant unknown {rewrite cases/dev_a.tcl {hoya::device dev_a} {hoya::spiral dev_a}}]] 1]
} -match glob -result {{datasheet: case */dev_a.tcl calls no primitive for dev_a} {datasheet: case dev_a uses hoya::spiral, which the datasheet does not describe}}

test datasheet-9 {a missing netlist, or one without the case's subcircuit, fails} -body {
    list [lindex [generate [variant no_netlist {file delete netlists/dev_a.spice}]] 1] \
        [lindex [generate [variant other_netlist {rewrite netlists/dev_a.spice {.subckt dev_a} {.subckt dev_b}}]] 1]
} -match glob -result {{datasheet: cannot read */dev_a.spice} {datasheet: */dev_a.spice: hoya::netlist: no subcircuit dev_a in the netlist}}

test datasheet-10 {a failed write leaves an earlier datasheet as it was} -body {
    set folder [variant keep]
    generate $folder
    set before [testlib::read [file join $folder tiles.md]]
    file delete [file join $folder run report.json]
    generate $folder
    expr {[testlib::read [file join $folder tiles.md]] eq $before}
} -result 1

cleanupTests

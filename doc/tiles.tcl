# Tile datasheet from the sign-off report

# tclsh doc/tiles.tcl ?RUN? ?OUTPUT? reads the report of `signoff run
# signoff/tiles.toml` in RUN (build/signoff/tiles), the case files and the
# built netlists, and writes OUTPUT (doc/tiles.md). It stops with an error
# and writes nothing when any of them is missing or cannot be read.

package require json
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] hoya]
package require hoya

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # each primitive: title, what it draws, and its options as name, default, allowed values
    variable primitives {
        device {
            title "Multi-finger RF device"
            text "N gate fingers that share their source and drain diffusion, with the gate contacted at both ends, inside a grounded p+ ring."
            options {
                -type nlvt "nlvt (nfet_01v8_lvt), plvt (pfet_01v8_lvt) or nnvt (nfet_03v3_nvt)"
                -width 1 "a finger width with a leaf: 1, 2 or 4 um (nlvt), 1, 3 or 5 um (plvt), 1 or 4 um (nnvt)"
                -fingers 2 "1 to 64"
                -length "the type's length" "0.35 um (nlvt, plvt) or 0.5 um (nnvt)"
                -spacing 0.5 "0.3 to 5 um from the device to the ring"
                -strips 1 "1 to 4 tap strips in the ring"
            }
        }
        ring {
            title "Grounded p+ guard ring"
            text "a closed p+ tap ring tied to VSS around a tile that is already built, which keeps the inner ports and adds VSS."
            options {
                -cell "" "a tile already built in build/tiles"
                -spacing 0.5 "0.3 to 10 um from the inner cell to the ring"
                -strips 1 "1 to 4 tap strips"
            }
        }
        pair {
            title "Interdigitated pair"
            text "two matched devices A and B as two-finger groups in ABBA order, with dummy fingers tied to S at both ends, inside a grounded p+ ring."
            options {
                -type nlvt "nlvt or plvt"
                -width 1 "a width with a group leaf at that length"
                -length 0.35 "0.35, 0.5 or 4 um"
                -fingers 4 "fingers of each device, a multiple of 4 from 4 to 32"
                -dummies 2 "dummy fingers at each end, 2 or 4"
                -spacing 0.5 "0.3 to 5 um from the device to the ring"
                -strips 1 "1 to 4 tap strips in the ring"
            }
        }
        mirror {
            title "Common-centroid mirror"
            text "an input and an output device as two-finger groups in a palindromic order, so both centroids fall on the centre, with dummies at both ends, inside a grounded p+ ring."
            options {
                -type nlvt "nlvt or plvt"
                -width 1 "a width with a group leaf at that length"
                -length 0.5 "0.35, 0.5 or 4 um"
                -fingers 4 "input fingers, even, 2 to 16"
                -ratio 1 "output over input, 1 to 8, not odd in group count on both sides"
                -dummies 2 "dummy fingers at each end, 2 or 4"
                -spacing 0.5 "0.3 to 5 um from the device to the ring"
                -strips 1 "1 to 4 tap strips in the ring"
            }
        }
        mim {
            title "MIM unit array"
            text "a rows by columns array of 10 um cap_mim_m3_1 units with a border of dummy units tied to BOT, top plates joined on metal4."
            options {
                -rows 1 "1 to 16"
                -columns 1 "1 to 16"
                -dummies 1 "0 to 2 units of dummy border on each side"
            }
        }
        filler {
            title "Bypass-capacitor filler"
            text "columns by rows of 10 um units, each a MIM unit over an nfet_01v8_lvt MOS capacitor (VP on the gates, VN on the channel and the substrate), inside a p+ ring on VN."
            options {
                -columns 1 "1 to 32"
                -rows 1 "1 to 32"
            }
        }
        resistor {
            title "res_xhigh_po unit string"
            text "N res_xhigh_po units of W 1.41 um and L 4 um side by side, joined in series or in parallel, with dummy units tied to B at both ends."
            options {
                -units 1 "1 to 32"
                -connect series "series or parallel"
                -dummies 1 "dummy units at each end, 0 to 2"
            }
        }
    }
}

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET} "datasheet: $message"
}

proc datasheet::slurp {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The report, with the checks this datasheet needs.
proc datasheet::report {run} {
    set path [file join $run report.json]
    set text [slurp $path]
    if {[catch {json::json2dict $text} report]} {
        fail "$path is not a JSON report: $report"
    }
    foreach key {name verdict figures checks} {
        if {![dict exists $report $key]} {
            fail "$path has no $key"
        }
    }
    if {[dict get $report verdict] ni {PASS OPEN}} {
        fail "$path has the verdict [dict get $report verdict]; only a whole run (PASS or OPEN) makes a datasheet"
    }
    foreach check {drc lvs pex spec} {
        if {![dict exists $report checks $check items]} {
            fail "$path has no $check check"
        }
    }
    return $report
}

# Item of a check for one cell: {status text}.
proc datasheet::item {report check cell} {
    foreach item [dict get $report checks $check items] {
        if {[dict get $item name] eq $cell} {
            return [list [dict get $item status] [dict get $item text]]
        }
    }
    fail "the report has no $check item for $cell"
}

proc datasheet::figure {report name} {
    if {![dict exists $report figures $name] || ![string is double -strict [dict get $report figures $name]]} {
        fail "the report has no figure $name"
    }
    return [dict get $report figures $name]
}

# Cases in file order: {cell primitive options}.
proc datasheet::cases {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain -directory $folder *.tcl]] {
        set cell [file rootname [file tail $path]]
        if {![regexp "hoya::(\\w+)\\s+$cell\\s+(\[^\\n\]*)" [slurp $path] -> primitive options]} {
            fail "case $path calls no primitive for $cell"
        }
        lappend found [list $cell $primitive [string trim $options]]
    }
    if {![llength $found]} {
        fail "no case in $folder"
    }
    return $found
}

proc datasheet::ports {netlist cell} {
    set text [slurp $netlist]
    if {[catch {hoya::netlist::ports $text $cell} found]} {
        fail "$netlist: $found"
    }
    return $found
}

# Rows of signoff's spec table, as lists of cells.
proc datasheet::spec_rows {run} {
    set path [file join $run spec table.md]
    set lines [split [string trim [slurp $path]] \n]
    if {[llength $lines] < 3 || ![string match "| Row | Limit | Worst |*" [lindex $lines 0]]} {
        fail "$path is not signoff's spec table"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap part [lrange [split $line |] 1 end-1] {string trim $part}]
        if {[llength $cells] != 8} {
            fail "$path has a row that cannot be read: $line"
        }
        lappend rows $cells
    }
    return $rows
}

# Four significant figures, but whole numbers from 1000 up.
proc datasheet::number {value} {
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

# Write the datasheet from a run folder, the case files and the built netlists.
proc datasheet::write {run output {casedir ""} {netlistdir ""}} {
    variable root
    variable primitives
    if {$casedir eq ""} {
        set casedir [file join $root tests cases]
    }
    if {$netlistdir eq ""} {
        set netlistdir [file join $root build tiles]
    }
    set report [report $run]
    set cases [cases $casedir]
    set rows [spec_rows $run]

    set text "# Tile datasheet\n\n"
    append text "This file is generated by `doc/tiles.tcl` from the report of `signoff run signoff/tiles.toml` in `make test`, whose verdict was SIGNOFF [dict get $report verdict].\n"
    append text "Only a run that ends in SIGNOFF PASS is signed off. Change the generator or the design and run `make datasheet`, rather than editing this file.\n"
    append text "Every size below is a case in `tests/cases/`, built from source and checked by the kit's DRC, by LVS against the netlist that the primitive writes, and by extraction.\n\n"

    append text "## Specification\n\n"
    append text "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row about limit worst unit where least greatest status
        append text "| $about | $limit | $worst | $unit | $where | $status |\n"
    }

    foreach {primitive description} $primitives {
        set mine [lsearch -all -inline -index 1 $cases $primitive]
        append text "\n## [dict get $description title]\n\n"
        append text "`hoya::$primitive NAME ?options?` draws [dict get $description text]\n\n"
        append text "| Option | Default | Allowed values |\n|---|---|---|\n"
        foreach {option default allowed} [dict get $description options] {
            set shown [expr {$default eq "" ? "none" : [string match "* *" $default] ? $default : "`$default`"}]
            append text "| `$option` | $shown | $allowed |\n"
        }
        if {![llength $mine]} {
            append text "\nNo size of this primitive is signed off yet.\n"
            continue
        }
        append text "\n| Case | Options | Ports | Area (um2) | Wiring (fF) | DRC | LVS | PEX |\n|---|---|---|---|---|---|---|---|\n"
        foreach case $mine {
            lassign $case cell - options
            set area [number [figure $report $cell.area_um2]]
            set wiring [number [figure $report $cell.wiring_fF]]
            set netports [ports [file join $netlistdir $cell.spice] $cell]
            set verdicts {}
            foreach check {drc lvs pex} {
                lassign [item $report $check $cell] status detail
                lappend verdicts $status $detail
            }
            lassign $verdicts drc drctext lvs lvstext pex pextext
            append text "| `$cell` | `$options` | [join $netports { }] | $area | $wiring | $drc | $lvs ($lvstext) | $pex |\n"
        }
    }
    foreach case $cases {
        if {![dict exists $primitives [lindex $case 1]]} {
            fail "case [lindex $case 0] uses hoya::[lindex $case 1], which the datasheet does not describe"
        }
    }

    # write whole or not at all
    file mkdir [file dirname $output]
    set staging $output.part
    set channel [open $staging w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $staging $output
    puts "datasheet: wrote $output from $run ([llength $cases] cases, SIGNOFF [dict get $report verdict])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/tiles"}]
    set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/tiles.md"}]
    if {[catch {datasheet::write $run $output} message]} {
        puts stderr $message
        exit 1
    }
}

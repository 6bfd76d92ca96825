# Tests of hoya::resistor: parameter checks, outputs, netlists and wiring

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set outdir [testlib::scratch resistor]
set hoya::outdir $outdir

# Call hoya::resistor with bad options: the status, the message, and
# whether the output folder is as it was.
proc refused {arguments} {
    set before [testlib::files $::outdir]
    set status [catch {hoya::resistor bad_tile {*}$arguments} message]
    return [list $status $message [expr {[testlib::files $::outdir] eq $before}]]
}

proc message {arguments} {
    return [lindex [refused $arguments] 1]
}

proc accepted {arguments} {
    hoya::resistor::plan plan_only $arguments
    return ok
}

proc port_names {cell} {
    return [lmap port [hoya::draw::ports_of $cell] {lindex $port 0}]
}

# Resistor lines of a netlist as {first second substrate model length}.
proc resistors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S+ (\S+) (\S+) (\S+) (sky130_fd_pr__res_\S+) L=(\S+)$} $line -> first second substrate model length]} {
            lappend found [list $first $second $substrate $model $length]
        }
    }
    return $found
}

# Resistance between A and B of a list of resistors, each one unit, by
# nodal analysis with B as ground. A net that no unit joins to B makes the
# matrix singular, which is an error.
proc units_between {resistors} {
    set nodes {}
    foreach resistor $resistors {
        foreach net [lrange $resistor 0 1] {
            if {$net ne "B" && $net ni $nodes} {
                lappend nodes $net
            }
        }
    }
    if {"A" ni $nodes} {
        return -code error "A reaches no resistor, or only through B"
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    foreach resistor $resistors {
        lassign $resistor first second
        if {$first eq $second} {
            continue
        }
        set i [lsearch -exact $nodes $first]
        set j [lsearch -exact $nodes $second]
        foreach one [list $i $j] other [list $j $i] {
            if {$one < 0} {
                continue
            }
            lset matrix $one $one [expr {[lindex $matrix $one $one] + 1.0}]
            if {$other >= 0} {
                lset matrix $one $other [expr {[lindex $matrix $one $other] - 1.0}]
            }
        }
    }
    set current [lrepeat $size 0.0]
    lset current [lsearch -exact $nodes A] 1.0

    # Gauss-Jordan elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-9} {
            return -code error "net [lindex $nodes $column] floats"
        }
        foreach name {matrix current} {
            set swap [lindex [set $name] $column]
            lset $name $column [lindex [set $name] $pivot]
            lset $name $pivot $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            if {$factor == 0} {
                continue
            }
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset current $row [expr {[lindex $current $row] - $factor * [lindex $current $column]}]
        }
    }
    set index [lsearch -exact $nodes A]
    return [expr {[lindex $current $index] / [lindex $matrix $index $index]}]
}

# What a list of resistors makes: the resistance between A and B in units,
# rounded to 1e-6, the count of resistors with both ends on B, of those
# shorted on any other net, and the set of models and lengths.
proc summary {resistors} {
    set onb 0
    set other 0
    set kinds {}
    foreach resistor $resistors {
        lassign $resistor first second substrate model length
        if {$first eq $second} {
            if {$first eq "B"} {
                incr onb
            } else {
                incr other
            }
        }
        dict set kinds "$model $length" 1
    }
    set units [expr {round([units_between $resistors] * 1e6) / 1e6}]
    return [list $units $onb $other [dict keys $kinds]]
}

# Extract built tiles in a Magic process of their own, flat, and return
# the resistor lines of each. Magic stops extracting the res_xhigh_po
# device once it has written GDS, as every hoya call does, so the
# extraction cannot run in this process.
proc extracted {cells} {
    set folder [testlib::scratch resistor_extract]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "addpath [file join $testlib::root leaf]"
    puts $channel "addpath $::outdir"
    puts $channel "extract path $folder"
    foreach cell $cells {
        puts $channel "load $cell -silent"
        puts $channel "extract all"
        puts $channel "ext2spice lvs"
        puts $channel "ext2spice hierarchy off"
        puts $channel "ext2spice -p $folder -o [file join $folder $cell.spice] $cell"
    }
    puts $channel "quit -noprompt"
    close $channel
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $root sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $folder magic.log]
    set result {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            return -code error "Magic wrote no netlist of $cell; see [file join $folder magic.log]"
        }
        dict set result $cell [resistors [testlib::read $path]]
    }
    return $result
}

# parameter checks

test resistor-1 {units just past both ends of the range} -body {
    list [refused {-units 0}] [message {-units 33}] [message {-units -1}]
} -result {{1 {hoya::resistor: -units must be an integer from 1 to 32, got "0"} 1} {hoya::resistor: -units must be an integer from 1 to 32, got "33"} {hoya::resistor: -units must be an integer from 1 to 32, got "-1"}}

test resistor-2 {units at both ends of the range} -body {
    list [accepted {-units 1}] [accepted {-units 32 -connect parallel}]
} -result {ok ok}

test resistor-3 {dummies just past both ends of the range, and at both ends} -body {
    list [refused {-dummies -1}] [message {-dummies 3}] [accepted {-dummies 0}] [accepted {-dummies 2}]
} -result {{1 {hoya::resistor: -dummies must be an integer from 0 to 2, got "-1"} 1} {hoya::resistor: -dummies must be an integer from 0 to 2, got "3"} ok ok}

test resistor-4 {a connection that is neither series nor parallel} -body {
    list [refused {-connect serial}] [message {-connect Series}] [message {-connect {}}] \
        [accepted {-connect series}] [accepted {-connect parallel}]
} -result {{1 {hoya::resistor: -connect must be one of series, parallel, got "serial"} 1} {hoya::resistor: -connect must be one of series, parallel, got "Series"} {hoya::resistor: -connect must be one of series, parallel, got ""} ok ok}

test resistor-5 {an option with its value missing, and an unknown option} -body {
    list [refused {-units 4 -dummies}] [message {-width 0.69}]
} -result {{1 {hoya::resistor: -dummies has no value; options are -units, -connect, -dummies, -substrate} 1} {hoya::resistor: -width is not an option; options are -units, -connect, -dummies, -substrate}}

test resistor-6 {garbled values and names} -body {
    list [message {-units abc}] [message {-units 4.0}] [message {-units {}}] [message {-dummies one}] \
        [lindex [refused {-units 1e9}] 0] [lindex [refused {-dummies nan}] 0] \
        [catch {hoya::resistor 4res} one] $one [catch {hoya::resistor xres_unit_1p41_l4} two] $two
} -result {{hoya::resistor: -units must be an integer from 1 to 32, got "abc"} {hoya::resistor: -units must be an integer from 1 to 32, got "4.0"} {hoya::resistor: -units must be an integer from 1 to 32, got ""} {hoya::resistor: -dummies must be an integer from 0 to 2, got "one"} 1 1 1 {hoya::resistor: name must be a letter followed by up to 63 letters, digits or underscores, got "4res"} 1 {hoya::resistor: name must not be the name of a leaf cell, got "xres_unit_1p41_l4"}}

test resistor-7 {the defaults are one unit in series with one dummy at each end} -body {
    dict get [hoya::resistor::plan plan_only {}]
} -result {name plan_only units 1 connect series dummies 1 substrate internal}

test resistor-17 {a substrate port is VSUBS after A and B, on every unit; other values are refused} -body {
    set text [hoya::resistor::netlist [hoya::resistor::plan tied {-units 2 -substrate port}]]
    list [hoya::netlist::ports $text tied] [lsort -unique [lmap line [resistors $text] {lindex $line 2}]] \
        [message {-substrate VSS}] [message {-substrate {}}]
} -result {{A B VSUBS} VSUBS {hoya::resistor: -substrate must be one of internal, port, got "VSS"} {hoya::resistor: -substrate must be one of internal, port, got ""}}

# outputs and ports

test resistor-8 {a good call writes the layout, GDS and netlist, and nothing else} -body {
    hoya::resistor res_four -units 4
    testlib::files $outdir
} -result {res_four.gds res_four.mag res_four.spice}

test resistor-9 {the layout and the netlist give the ports as A then B, on metal2} -body {
    set text [testlib::read [file join $outdir res_four.spice]]
    list [port_names res_four] [hoya::netlist::ports $text res_four] \
        [lmap port [hoya::draw::ports_of res_four] {lindex $port 1}]
} -result {{A B} {A B} {metal2 metal2}}

test resistor-10 {a refused call leaves an earlier good output as it was, and no file of its own} -body {
    set before [testlib::read [file join $outdir res_four.spice]]
    catch {hoya::resistor res_four -units 40}
    catch {hoya::resistor res_refused -connect both}
    list [expr {[testlib::read [file join $outdir res_four.spice]] eq $before}] \
        [lsearch -all -inline [testlib::files $outdir] res_refused*]
} -result {1 {}}

# netlists

test resistor-11 {a series netlist runs A, n1, n2, n3, B through the units, dummies shorted to B} -body {
    hoya::resistor::netlist [hoya::resistor::plan chain {-units 4 -connect series -dummies 1}]
} -result {* chain, written by hoya::resistor from its parameters
.subckt chain A B
XRD1 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR1 A n1 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR2 n2 n1 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR3 n2 n3 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR4 B n3 VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XRD2 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
.ends chain
}

test resistor-12 {a parallel netlist has every unit from A to B, two dummies at each end} -body {
    hoya::resistor::netlist [hoya::resistor::plan bank {-units 3 -connect parallel -dummies 2}]
} -result {* bank, written by hoya::resistor from its parameters
.subckt bank A B
XRD1 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XRD2 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR1 A B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR2 A B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XR3 A B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XRD3 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
XRD4 B B VSUBS sky130_fd_pr__res_xhigh_po_1p41 L=4.16
.ends bank
}

test resistor-13 {one unit and no dummies: series and parallel give the same line} -body {
    list [resistors [hoya::resistor::netlist [hoya::resistor::plan one {-units 1 -dummies 0}]]] \
        [resistors [hoya::resistor::netlist [hoya::resistor::plan one {-units 1 -dummies 0 -connect parallel}]]]
} -result {{{A B VSUBS sky130_fd_pr__res_xhigh_po_1p41 4.16}} {{A B VSUBS sky130_fd_pr__res_xhigh_po_1p41 4.16}}}

test resistor-14 {for every accepted size, the netlist gives N or 1/N units between A and B and 2 D dummies on B} -body {
    set wrong {}
    foreach connect {series parallel} {
        for {set units 1} {$units <= 32} {incr units} {
            for {set dummies 0} {$dummies <= 2} {incr dummies} {
                set plan [hoya::resistor::plan sized [list -units $units -connect $connect -dummies $dummies]]
                set found [summary [resistors [hoya::resistor::netlist $plan]]]
                set wanted [expr {$connect eq "series" ? $units : 1.0 / $units}]
                lassign $found between onb other
                if {abs($between - $wanted) > 1e-5 || $onb != 2 * $dummies || $other != 0} {
                    lappend wrong "$connect $units $dummies: $found"
                }
            }
        }
    }
    set wrong
} -result {}

test resistor-15 {the unit count works out on hand-made lists, and a floating net is an error} -body {
    list [units_between {{A n1} {n1 B}}] [units_between {{A B} {A B}}] [units_between {{A n1} {n1 B} {A B}}] \
        [catch {units_between {{A n1} {n2 B}}} message] $message [catch {units_between {{B B}}}]
} -result {2.0 0.5 0.6666666666666666 1 {net n1 floats} 1}

# wiring, from Magic's extraction of built tiles

test resistor-16 {extracted tiles have the units, dummies and connection of their netlist, in every kind of end} -body {
    set sizes {
        res_s1_d0 {-units 1 -dummies 0}
        res_s2_d0 {-units 2 -dummies 0}
        res_s3_d1 {-units 3 -dummies 1}
        res_s6_d2 {-units 6 -dummies 2}
        res_p1_d2 {-units 1 -connect parallel -dummies 2}
        res_p3_d0 {-units 3 -connect parallel -dummies 0}
        res_p5_d1 {-units 5 -connect parallel -dummies 1}
    }
    dict for {cell arguments} $sizes {
        hoya::resistor $cell {*}$arguments
    }
    set found [extracted [dict keys $sizes]]
    set wrong {}
    dict for {cell arguments} $sizes {
        set drawn [summary [dict get $found $cell]]
        set written [summary [resistors [testlib::read [file join $outdir $cell.spice]]]]
        puts "resistor: $cell extracted as $drawn"
        if {$drawn ne $written} {
            lappend wrong "$cell: extracted $drawn, netlist $written"
        }
    }
    set wrong
} -result {}

cleanupTests

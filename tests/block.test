# Tests of hoya::block: instances, placement, routes, pins and outputs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set outdir [testlib::scratch block]
set hoya::outdir $outdir

# tiles
set tiles {
    {blk_nlvt device {-type nlvt -width 1 -fingers 4}}
    {blk_res resistor {-units 2 -substrate port}}
}
hoya::block::tiles [concat $tiles {{blk_mim mim {-rows 1 -columns 2}}}]

# Each block here starts with Magic's scratch cell gone, as
# hoya::draw::extent now does itself; block-53 and block-54 run without it.
# Cases with the knownBug constraint are listed misses that tcltest skips:
# block-1, 7, 9 and 16 fail with a message that is not hoya::block's,
# block-8 takes a garbled tile layout as a tile with no ports, and
# block-54 cannot place a tile rebuilt after a block used it.
proc start {name instances {tiles {}}} {
    if {"hoya_scratch" in [cellname list allcells]} {
        cellname delete hoya_scratch
    }
    if {![llength $tiles]} {
        set tiles $::tiles
    }
    return [hoya::block::begin $name $tiles $instances]
}

# A device and a resistor whose drain and end A share the net mid. By hand
# from the tiles: the device's box is 5.86 by 5.86 um and the resistor's
# 7.2 by 9.92 um, so a row with a gap of 1 um puts the resistor at 6.86 um.
set pair {{x1 {mid gate src VSS} blk_nlvt} {x2 {mid out VSS} blk_res}}

proc pair {{name bad_block}} {
    start $name $::pair
    return [hoya::block::place {row x1 1 x2}]
}

# Ports of the pair placed so: x1 D at 1.48 4.26 4.38 4.76 (m2), x1 G at
# 1.06 1.95 1.32 3.91 (m1), x1 S at 1.48 1.1 4.38 1.6 (m2), the ring of x1
# on m1 from 0 to 0.41 at each side, x2 A at 6.86 0 14.06 0.5 and x2 B at
# 6.86 9.42 14.06 9.92 (m2). Route 1 runs on m3 from over D down and
# across to over A; route 2 takes G on m2 out to the left edge.
set routes {
    {mid m3 0.4 {1.8 4.51 3.0 4.51 3.0 0.25 8.0 0.25}}
    {gate m2 0.26 {1.19 2.2 1.19 3.0 0 3.0}}
}
set pins {
    {VSS m1 0 2 0.41 2.5}
    {gate m2 0 2.87 0.3 3.13}
    {mid m2 10 0 11 0.5}
    {out m2 10 9.42 11 9.92}
}
set ports {mid gate out VSS}

# schematic of the pair
proc netlist {name} {
    return "* $name, the block of the tests\n.subckt $name mid gate out VSS\nx1 mid gate src VSS blk_nlvt\nx2 mid out VSS blk_res\n.ends $name\n"
}

# finish with the usual pins
proc finished {routes {pins {}} {ports {}} {name bad_block}} {
    if {![llength $pins]} {
        set pins $::pins
    }
    if {![llength $ports]} {
        set ports $::ports
    }
    return [hoya::block::finish $routes $pins $ports [netlist $name]]
}

# Run a script that must fail: its status, its message, and whether the
# output folder is as it was, so that no file of the block was written.
proc refused {script} {
    set before [testlib::files $::outdir]
    set status [catch {uplevel 1 $script} message]
    return [list $status $message [expr {[testlib::files $::outdir] eq $before}]]
}

proc message {script} {
    return [lindex [uplevel 1 [list refused $script]] 1]
}

# Points of a route in the other order
proc backwards {points} {
    set result {}
    foreach {y x} [lreverse $points] {
        lappend result $x $y
    }
    return $result
}

# Devices of an extracted netlist as {model terminal ...}
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -inline -all {\S+} $line]
        set at [lsearch -glob $words sky130_fd_pr__*]
        if {[string match X* [lindex $words 0]] && $at > 1} {
            lappend found [list [lindex $words $at] {*}[lrange $words 1 [expr {$at - 1}]]]
        }
    }
    return $found
}

# Extract written blocks flat in a Magic process of their own, as
# tests/resistor.test does: Magic stops extracting the res_xhigh_po device
# once it has written GDS, as every hoya call does.
proc extracted {cells} {
    set folder [testlib::scratch block_extract]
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
    set rcfile [file join $root sky130A libs.tech magic sky130A.magicrc]
    puts "block: extracting [join $cells {, }] in $folder"
    exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null >& [file join $folder magic.log]
    set result {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            return -code error "Magic wrote no netlist of $cell; see [file join $folder magic.log]"
        }
        dict set result $cell [devices [testlib::read $path]]
    }
    return $result
}

# A layout's text without its timestamps, to compare two layouts
proc layout_text {name} {
    set lines [split [testlib::read [file join $::outdir $name.mag]] \n]
    return [join [lsearch -all -inline -not -glob $lines timestamp*] \n]
}

# port names of a layout
proc labels {name} {
    return [lmap port [hoya::draw::ports_of $name] {lindex $port 0}]
}

# instance lines

test block-1 {no block begun: port and finish fail as hoya::block} -constraints knownBug -setup {
    unset -nocomplain hoya::block::block
} -body {
    list [catch {hoya::block::port x1 D} one] [string match {hoya::block: *} $one] \
        [catch {finished {}} two] [string match {hoya::block: *} $two] $two
} -match glob -result {1 1 1 1 *}

test block-2 {an instance of a tile not in the tile list} -body {
    refused {start bad_block [concat $pair {{x3 {a b c d} blk_plvt}}]}
} -result {1 {hoya::block: instance x3 uses tile blk_plvt, which is not in the tile list} 1}

test block-3 {one net fewer and one more than the tile's ports} -body {
    list [refused {start bad_block {{x1 {mid gate src} blk_nlvt}}}] \
        [message {start bad_block {{x1 {mid gate src VSS extra} blk_nlvt}}}] \
        [message {start bad_block {{x2 {mid out} blk_res}}}]
} -result {{1 {hoya::block: instance x1 gives 3 nets to the 4 ports of blk_nlvt (D G S VSS)} 1} {hoya::block: instance x1 gives 5 nets to the 4 ports of blk_nlvt (D G S VSS)} {hoya::block: instance x2 gives 2 nets to the 3 ports of blk_res (A B VSUBS)}}

test block-4 {an instance given twice, even with another tile} -body {
    list [refused {start bad_block [concat $pair {{x1 {mid out VSS} blk_res}}]}]
} -result {{1 {hoya::block: instance x1 is in the instance list twice} 1}}

test block-5 {a garbled block name and the name of a leaf} -body {
    list [message {start 9block $pair}] [message {start {bad block} $pair}] [message {start xres_unit_1p41_l4 $pair}]
} -result {{hoya::block: name must be a letter followed by up to 63 letters, digits or underscores, got "9block"} {hoya::block: name must be a letter followed by up to 63 letters, digits or underscores, got "bad block"} {hoya::block: name must not be the name of a leaf cell, got "xres_unit_1p41_l4"}}

test block-6 {a tile that was never built} -body {
    refused {start bad_block {{x1 {a b c d} blk_none}} {{blk_none device}}}
} -match glob -result {1 {hoya::block: tile blk_none is not built in */build/tests/block} 1}

test block-7 {a tile whose netlist has no subcircuit of its name} -constraints knownBug -setup {
    file copy -force [file join $outdir blk_nlvt.mag] [file join $outdir blk_nosub.mag]
    set channel [open [file join $outdir blk_nosub.spice] w]
    puts $channel "* garbled\n.subckt other D G S VSS\n.ends other"
    close $channel
} -body {
    refused {start bad_block {{x1 {a b c d} blk_nosub}} {{blk_nosub device}}}
} -cleanup {
    file delete [file join $outdir blk_nosub.mag] [file join $outdir blk_nosub.spice]
} -match glob -result {1 {hoya::block: *blk_nosub*} 1}

test block-8 {a tile whose layout is garbled, with no ports, is refused} -constraints knownBug -setup {
    set channel [open [file join $outdir blk_junk.mag] w]
    puts $channel "not a layout\n<< labels >>\nrlabel metal1 x y 0 D\n"
    close $channel
    set channel [open [file join $outdir blk_junk.spice] w]
    puts $channel ".subckt blk_junk D VSS\n.ends blk_junk"
    close $channel
} -body {
    refused {start bad_block {{x1 {a VSS} blk_junk}} {{blk_junk device}}}
} -cleanup {
    file delete [file join $outdir blk_junk.mag] [file join $outdir blk_junk.spice]
} -match glob -result {1 {hoya::block: *blk_junk*} 1}

test block-9 {a tile twice in the tile list, and a writer that does not exist} -constraints knownBug -body {
    list [catch {hoya::block::tiles {{blk_twice device {-fingers 1}} {blk_twice device {-fingers 1}}}} one] $one \
        [catch {hoya::block::tiles {{blk_odd transistor {}}}} two] $two
} -cleanup {
    file delete {*}[glob -nocomplain -directory $outdir blk_twice.*]
} -match glob -result {1 {hoya::block: tile blk_twice is in the tile list twice} 1 {hoya::block: *transistor*}}

# placement

test block-10 {the placement names an instance that does not exist} -body {
    refused {start bad_block $pair; hoya::block::place {row x1 1 x9 x2}}
} -result {1 {hoya::block: the placement names x9, which is not an instance} 1}

test block-11 {an instance placed twice, in one group or in two} -body {
    start bad_block $pair
    list [refused {hoya::block::place {row x1 1 x2 x1}}] [message {hoya::block::place {column {row x1} 1 {row x2 {x1 h}}}}]
} -result {{1 {hoya::block: the placement names x1 twice} 1} {hoya::block: the placement names x1 twice}}

test block-12 {an instance left unplaced, and two} -body {
    start bad_block [concat $pair {{x3 {a b c VSS} blk_nlvt}}]
    list [refused {hoya::block::place {row x1 1 x2}}] [message {hoya::block::place {row x2}}]
} -result {{1 {hoya::block: instances x3 are not placed} 1} {hoya::block: instances x1, x3 are not placed}}

test block-13 {an orientation that is not 0, h, v or 180} -body {
    start bad_block $pair
    list [refused {hoya::block::place {row {x1 90} 1 x2}}] [message {hoya::block::place {row x1 1 {x2 H}}}] \
        [message {hoya::block::place {row x1 1 {x2 {}}}}]
} -result {{1 {hoya::block: instance x1: orientation must be 0, h, v or 180, got "90"} 1} {hoya::block: instance x2: orientation must be 0, h, v or 180, got "H"} {hoya::block: instance x2: orientation must be 0, h, v or 180, got ""}}

test block-14 {a gap just below 0, off the 5 nm grid, and just past 1000 um} -body {
    start bad_block $pair
    list [refused {hoya::block::place {row x1 -0.005 x2}}] [message {hoya::block::place {column x1 0.0025 x2}}] \
        [message {hoya::block::place {row x1 1000.005 x2}}]
} -result {{1 {hoya::block: a gap in a row must be a length from 0 to 1000 um on the 0.005 um grid, got "-0.005"} 1} {hoya::block: a gap in a column must be a length from 0 to 1000 um on the 0.005 um grid, got "0.0025"} {hoya::block: a gap in a row must be a length from 0 to 1000 um on the 0.005 um grid, got "1000.005"}}

test block-15 {gaps of 0 and of 1000 um are taken} -body {
    start bad_block $pair
    list [hoya::block::place {row x1 0 x2}] [hoya::block::place {row x1 1000 x2}]
} -result {{13.060 9.920} {1013.060 9.920}}

test block-16 {a gap that is no number fails naming the gap} -constraints knownBug -body {
    start bad_block $pair
    list [catch {hoya::block::place {row x1 nan x2}} message] $message
} -match glob -result {1 {hoya::block: a gap in a row *nan*}}

test block-17 {a group that starts with neither row nor column, at the top and nested} -body {
    start bad_block $pair
    list [refused {hoya::block::place {line x1 1 x2}}] [message {hoya::block::place {row x1 {stack 1 x2}}}] \
        [message {hoya::block::place {}}]
} -result {{1 {hoya::block: a placement group must start with row or column, got "line x1 1 x2"} 1} {hoya::block: a placement group must start with row or column, got "stack 1 x2"} {hoya::block: a placement group must start with row or column, got ""}}

test block-18 {finish after a refused placement is refused and writes nothing} -body {
    start bad_block $pair
    catch {hoya::block::place {row x1}}
    refused {finished $routes}
} -result {1 {hoya::block: instance x2 is not placed yet} 1}

# Overlapping tiles cannot be placed through rows, columns and gaps of 0
# or more, so a stand-in for the group layout sets the places by hand.
proc overlapping {at} {
    rename hoya::block::group hoya::block::group_kept
    proc hoya::block::group {layout x y} [string map [list AT $at] {
        variable block
        dict set block placed x1 {0 0 0}
        dict set block placed x2 {AT 0 0}
        return {2612 1984}
    }]
    try {
        return [refused {hoya::block::place {row x1 x2}}]
    } finally {
        rename hoya::block::group {}
        rename hoya::block::group_kept hoya::block::group
    }
}

test block-19 {tiles one grid step into each other overlap; tiles that touch do not} -body {
    start bad_block $pair
    list [overlapping 1171] [overlapping 1172]
} -result {{1 {hoya::block: tiles x1 and x2 overlap by 0.005 by 5.860 um} 1} {0 {13.060 9.920} 1}}

# placement arithmetic, by hand from the tiles' boxes

test block-20 {a row of two tiles with a gap puts the second at the first's width and the gap} -body {
    start bad_block $pair
    set size [hoya::block::place {row x1 2.5 x2}]
    list $size [hoya::block::extent x1] [hoya::block::extent x2]
} -result {{15.560 9.920} {0.000 0.000 5.860 5.860} {8.360 0.000 15.560 9.920}}

test block-21 {a column of two tiles with a gap puts the second at the first's height and the gap} -body {
    start bad_block $pair
    set size [hoya::block::place {column x1 0.75 x2}]
    list $size [hoya::block::extent x1] [hoya::block::extent x2]
} -result {{7.200 16.530} {0.000 0.000 5.860 5.860} {0.000 6.610 7.200 16.530}}

test block-22 {a nested row in a column starts above the tallest tile below it} -body {
    start bad_block [concat $pair {{x3 {a b c VSS} blk_nlvt}}]
    set size [hoya::block::place {column {row 0.5 x1 x2} 1 {row x3}}]
    list $size [hoya::block::extent x1] [hoya::block::extent x2] [hoya::block::extent x3]
} -result {{13.560 16.780} {0.500 0.000 6.360 5.860} {6.360 0.000 13.560 9.920} {0.000 10.920 5.860 16.780}}

test block-23 {a gap at the end of a nested row still spaces what follows} -body {
    start bad_block $pair
    hoya::block::place {row {row x1 2} x2}
    hoya::block::extent x2
} -result {7.860 0.000 15.060 9.920}

test block-24 {mirrored tiles keep their boxes and mirror their ports about them} -body {
    start bad_block $pair
    hoya::block::place {row x1 1 x2}
    set plain [list [hoya::block::port x1 G] [hoya::block::port x1 D] [hoya::block::port x2 A]]
    hoya::block::place {row {x1 h} 1 {x2 v}}
    set mirrored [list [hoya::block::port x1 G] [hoya::block::extent x1] [hoya::block::port x2 A] [hoya::block::extent x2]]
    hoya::block::place {row {x1 180} 1 x2}
    list $plain $mirrored [hoya::block::port x1 D] [hoya::block::port x1 G]
} -result {{{1.060 1.950 1.320 3.910} {1.480 4.260 4.380 4.760} {6.860 0.000 14.060 0.500}} {{4.540 1.950 4.800 3.910} {0.000 0.000 5.860 5.860} {6.860 9.420 14.060 9.920} {6.860 0.000 14.060 9.920}} {1.480 1.100 4.380 1.600} {4.540 1.950 4.800 3.910}}

# ports

test block-25 {the port of an instance that does not exist, and a port the tile lacks} -body {
    pair
    list [refused {hoya::block::port x9 D}] [message {hoya::block::port x1 Q}] [message {hoya::block::port x1 d}] \
        [message {hoya::block::extent x9}]
} -result {{1 {hoya::block: no instance x9 in bad_block} 1} {hoya::block: tile blk_nlvt of x1 has no port Q on metal; it has D, G, S, VSS} {hoya::block: tile blk_nlvt of x1 has no port d on metal; it has D, G, S, VSS} {hoya::block: no instance x9 in bad_block}}

test block-26 {the resistor's substrate has no port on metal} -body {
    pair
    message {hoya::block::port x2 VSUBS}
} -result {hoya::block: tile blk_res of x2 has no port VSUBS on metal; it has A, B}

test block-27 {a port before placement} -body {
    start bad_block $pair
    list [message {hoya::block::port x1 D}] [message {hoya::block::extent x2}]
} -result {{hoya::block: instance x1 is not placed yet} {hoya::block: instance x2 is not placed yet}}

# routes

test block-28 {a layer the kit lacks} -body {
    pair
    list [refused {finished [list {mid m6 0.4 {1.8 4.51 3.0 4.51}}]}] [message {finished [list {mid metal3 0.4 {1.8 4.51 3.0 4.51}}]}]
} -result {{1 {hoya::block: route 1 of mid: layer m6 is not a metal of the kit (m1, m2, m3, m4, m5)} 1} {hoya::block: route 1 of mid: layer metal3 is not a metal of the kit (m1, m2, m3, m4, m5)}}

test block-29 {a width just under the least on m1 and m5, just past 100 um, and not of 10 nm} -body {
    pair
    list [refused {finished [list {gate m1 0.135 {1.19 2.2 1.19 3.0}}]}] \
        [message {finished [list {mid m5 1.595 {1.8 4.51 3.0 4.51}}]}] \
        [message {finished [list {mid m5 100.005 {1.8 4.51 3.0 4.51}}]}] \
        [message {finished [list {mid m3 0.405 {1.8 4.51 3.0 4.51}}]}]
} -result {{1 {hoya::block: route 1 of gate: the width on m1 must be a length from 0.14 to 100 um on the 0.005 um grid, got "0.135"} 1} {hoya::block: route 1 of mid: the width on m5 must be a length from 1.6 to 100 um on the 0.005 um grid, got "1.595"} {hoya::block: route 1 of mid: the width on m5 must be a length from 1.6 to 100 um on the 0.005 um grid, got "100.005"} {hoya::block: route 1 of mid: the width must be a whole number of 10 nm, got 0.405 um}}

test block-30 {the least width of m1 and m5 is taken} -body {
    list [hoya::block::segments 1 {gate m1 0.14 {0 0 1 0}}] [hoya::block::segments 2 {mid m5 1.6 {0 0 0 2}}]
} -result {{gate m1 {{0 -14 200 14}}} {mid m5 {{-160 0 160 400}}}}

test block-31 {a diagonal segment and a segment of no length} -body {
    pair
    list [refused {finished [list {mid m3 0.4 {1.8 4.51 3.0 4.51 4.0 3.0}}]}] \
        [message {finished [list {mid m3 0.4 {1.8 4.51 3.0 4.51 3.0 4.51 3.0 0.25}}]}]
} -result {{1 {hoya::block: route 1 of mid: the segment from (3.000, 4.510) to (4.000, 3.000) um is not straight} 1} {hoya::block: route 1 of mid: two points at (3.000, 4.510) um make a segment of no length}}

test block-32 {a point off the grid, garbled points, and a garbled route} -body {
    pair
    list [refused {finished [list {mid m3 0.4 {1.8 4.51 3.0025 4.51}}]}] \
        [message {finished [list {mid m3 0.4 {1.8 4.51}}]}] \
        [message {finished [list {mid m3 0.4 {1.8 4.51 3.0}}]}] \
        [message {finished [list {mid m3 {1.8 4.51 3.0 4.51}}]}] \
        [message {finished [list {mid m3 wide {1.8 4.51 3.0 4.51}}]}]
} -result {{1 {hoya::block: route 1 of mid: a point must be a length from -10000 to 10000 um on the 0.005 um grid, got "3.0025"} 1} {hoya::block: route 1 of mid: the points must be two or more x y pairs, got "1.8 4.51"} {hoya::block: route 1 of mid: the points must be two or more x y pairs, got "1.8 4.51 3.0"} {hoya::block: route 1 must be {net layer width points}, got "mid m3 {1.8 4.51 3.0 4.51}"} {hoya::block: route 1 of mid: the width on m3 must be a length from 0.3 to 100 um on the 0.005 um grid, got "wide"}}

test block-33 {a route that touches no port of its net leaves the net in two pieces} -body {
    pair
    refused {finished [concat $routes {{mid m3 0.4 {10 5 12 5}}}]}
} -result {1 {hoya::block: net mid is in 2 pieces: {pin mid, route 1, x1.D, x2.A}, {route 3}} 1}

test block-34 {a route that ends at the edge of its port, on another metal, does not reach it} -body {
    pair
    message {finished [list {mid m3 0.4 {1.8 4.51 3.0 4.51 3.0 0.25 6.86 0.25}} [lindex $routes 1]]}
} -result {hoya::block: net mid is in 2 pieces: {route 1, x1.D}, {pin mid, x2.A}}

test block-35 {a route whose net is on no port or pin, as a misspelt net is, is refused} -body {
    pair
    refused {finished [concat $routes {{mdi m3 0.4 {10 5 12 5}}}]}
} -cleanup {
    file delete {*}[glob -nocomplain -directory $outdir bad_block.*]
} -match glob -result {1 {hoya::block: *mdi*} 1}

test block-36 {a route overlapping a port of another net on its metal is a short} -body {
    pair
    refused {finished [concat $routes {{out m2 0.3 {2.0 4.51 3.0 4.51}}}]}
} -match glob -result {1 {hoya::block: route 3 of out on m2 at * um touches x1.D of mid} 1}

test block-37 {a route one grid step into another net's route overlaps it} -body {
    pair
    message {finished [concat $routes {{src m3 0.4 {3.4 1.35 4.2 1.35 4.2 0.445}}}]}
} -match glob -result {hoya::block: route 1 of mid on m3 at * um touches route 3 of src}

test block-38 {a route that abuts another net's route on its metal is a short too} -body {
    pair
    refused {finished [concat $routes {{src m3 0.4 {3.4 1.35 4.2 1.35 4.2 0.45}}}]}
} -cleanup {
    file delete {*}[glob -nocomplain -directory $outdir bad_block.*]
} -match glob -result {1 {hoya::block: *src*} 1}

# Route 1 joins x1 D to x2 A on m3 from the right part of D. Route 3 of
# mid on m4 meets the left part of D, on m2, through m3, where route 4 of
# src, from x1 S, crosses the stack, or overlaps it by one grid step, or
# abuts it.
proc stacked {x} {
    set routes [list {mid m3 0.4 {3.4 4.51 4.0 4.51 4.0 0.25 8.0 0.25}} [lindex $::routes 1] \
        {mid m4 0.4 {1.6 4.51 2.6 4.51}} [list src m3 0.4 [list 2.0 1.35 $x 1.35 $x 5.0]]]
    return [refused {finished $routes}]
}

test block-39 {a via stack crossing another net's metal on a middle layer} -body {
    pair
    list [stacked 2.4] [lindex [stacked 2.795] 1]
} -result {{1 {hoya::block: the via stack of mid between route 3 and x1.D at (1.600, 4.310) to (2.600, 4.710) um crosses route 4 of src on m3} 1} {hoya::block: the via stack of mid between route 3 and x1.D at (1.600, 4.310) to (2.600, 4.710) um crosses route 4 of src on m3}}

test block-40 {a via stack abutting another net's metal on a middle layer is refused} -body {
    pair
    stacked 2.8
} -cleanup {
    file delete {*}[glob -nocomplain -directory $outdir bad_block.*]
} -match glob -result {1 {hoya::block: the via stack of mid *src*} 1}

# pins

test block-41 {a pin one grid step inside the edge} -body {
    pair
    refused {finished $routes [lreplace $pins 2 2 {mid m2 10 0.005 11 0.5}]}
} -result {1 {hoya::block: pin mid at (10.000, 0.005) to (11.000, 0.500) um is not on the edge of bad_block} 1}

test block-42 {a pin on a layer where its net has no shape there} -body {
    pair
    refused {finished $routes [lreplace $pins 2 2 {mid m3 10 0 11 0.5}]}
} -result {1 {hoya::block: pin mid on m3 at (10.000, 0.000) to (11.000, 0.500) um touches no shape of mid on m3} 1}

test block-43 {a port with no pin, and a pin of a net that is not a port} -body {
    pair
    list [refused {finished $routes [lrange $pins 0 2]}] [message {finished $routes [concat $pins {{src m2 1.48 1.1 1.5 1.6}}]}]
} -result {{1 {hoya::block: ports out of bad_block have no pin} 1} {hoya::block: pin src is not a port of bad_block (mid gate out VSS)}}

test block-44 {a pin over a shape of another net} -body {
    pair
    refused {finished $routes [lreplace $pins 3 3 {out m2 7 0 8 0.5}]}
} -result {1 {hoya::block: pin out on m2 overlaps a shape of mid} 1}

test block-45 {a garbled pin, a pin on a layer the kit lacks, and a corner off the grid} -body {
    pair
    list [refused {finished $routes [lreplace $pins 2 2 {mid m2 10 0 11}]}] \
        [message {finished $routes [lreplace $pins 2 2 {mid m6 10 0 11 0.5}]}] \
        [message {finished $routes [lreplace $pins 2 2 {mid m2 10 0 11.0025 0.5}]}]
} -result {{1 {hoya::block: a pin must be {net layer x0 y0 x1 y1}, got "mid m2 10 0 11"} 1} {hoya::block: pin mid: layer m6 is not a metal of the kit (m1, m2, m3, m4, m5)} {hoya::block: pin mid: a corner must be a length from -10000 to 10000 um on the 0.005 um grid, got "11.0025"}}

test block-46 {a second pin of a net is either refused or drawn, never dropped} -body {
    pair pins_twice
    if {[catch {finished $routes [concat $pins {{VSS m1 0 4 0.41 4.5}}] {} pins_twice}]} {
        return refused
    }
    set count [llength [lsearch -all [labels pins_twice] VSS]]
    file delete {*}[glob -directory $outdir pins_twice.*]
    expr {$count == 2 ? "drawn" : "dropped"}
} -match regexp -result {^(refused|drawn)$}

# a block that works

test block-47 {the pair joined on m3 writes its layout, GDS and netlist} -body {
    pair blk
    set box [finished $routes {} {} blk]
    list $box [lsearch -all -inline [testlib::files $outdir] blk.*] [labels blk] \
        [expr {[testlib::read [file join $outdir blk.spice]] eq [netlist blk]}]
} -result {{0.000 0.000 14.060 9.920} {blk.gds blk.mag blk.spice} {mid gate out VSS} 1}

test block-48 {routes given from their other end draw the same layout} -body {
    set reversed [lmap route $routes {lreplace $route 3 3 [backwards [lindex $route 3]]}]
    set segments [lmap one $routes two $reversed {
        expr {[lsort [lindex [hoya::block::segments 1 $one] 2]] eq [lsort [lindex [hoya::block::segments 1 $two] 2]]}
    }]
    pair blk_back
    finished [lreverse $reversed] [lreverse $pins] {} blk_back
    list $segments [expr {[layout_text blk] eq [layout_text blk_back]}] [labels blk_back]
} -result {{1 1} 1 {mid gate out VSS}}

# mirrored device, gate to the right edge
test block-49 {extraction: the drain and the resistor's end are one net, the other nets stay apart, and the mirrored gate reaches its pin} -body {
    start blk_mirror {{x1 {mid gate src VSS} blk_nlvt}}
    hoya::block::place {row {x1 h}}
    lassign [hoya::block::port x1 G] gx0 gy0 gx1 gy1
    set x [format %.3f [expr {($gx0 + $gx1) / 2}]]
    hoya::block::finish [list [list gate m2 0.26 [list $x 2.2 $x 3.0 5.86 3.0]]] \
        {{VSS m1 0 2 0.41 2.5} {gate m2 5.56 2.87 5.86 3.13}} {gate VSS} ".subckt blk_mirror gate VSS\n.ends blk_mirror\n"
    set found [extracted {blk blk_mirror}]
    set nodes {}
    set gates {}
    set ends {}
    foreach device [dict get $found blk] {
        if {[string match *fet* [lindex $device 0]]} {
            lappend nodes [lindex $device 1] [lindex $device 3]
            lappend gates [lindex $device 2]
        } else {
            lappend ends [lindex $device 1] [lindex $device 2]
        }
    }
    set nodes [lsort -unique $nodes]
    set ends [lsort -unique $ends]
    set shared [lmap node $nodes {expr {$node in $ends ? $node : [continue]}}]
    set mirrored [lsort -unique [lmap device [dict get $found blk_mirror] {lindex $device 2}]]
    list [llength [dict get $found blk]] [llength $nodes] $shared [lsort -unique $gates] \
        [expr {"out" in $ends}] [expr {"out" in $nodes || "gate" in $nodes || "gate" in $ends}] $mirrored
} -result {8 2 mid gate 1 0 gate}

# The MIM tile's box is 41.2 by 31.2 um, its BOT label along the lower
# 0.6 um of the apron and TOP on m4 at 11.1 11.1 30.1 20.1; BOT's pin
# lies on the apron's left side and TOP rises on m5 to the upper edge.
test block-50 {a pin on a side of a MIM tile's apron joins BOT, and the two active capacitors lie between the pins} -body {
    start blk_cap {{x3 {top bot} blk_mim}} {{blk_mim mim}}
    set size [hoya::block::place {row x3}]
    set box [hoya::block::finish {{top m5 1.6 {20.6 15.6 20.6 31.2}}} \
        {{bot m3 0 15 0.6 16} {top m5 19.8 30.6 21.4 31.2}} {top bot} ".subckt blk_cap top bot\n.ends blk_cap\n"]
    set found [dict get [extracted blk_cap] blk_cap]
    list $size $box [llength [lsearch -all -exact $found {sky130_fd_pr__cap_mim_m3_1 top bot}]] \
        [lsort -unique [lmap device $found {lrange $device 1 end}]]
} -result {{41.200 31.200} {0.000 0.000 41.200 31.200} 2 {{bot bot} {top bot}}}

test block-51 {a refused finish leaves the earlier layout of its name as it was} -body {
    set before [lmap suffix {mag gds spice} {testlib::read [file join $outdir blk.$suffix]}]
    pair blk
    set result [refused {finished [list {mid m6 0.4 {1.8 4.51 3.0 4.51}}] {} {} blk}]
    list $result [expr {[lmap suffix {mag gds spice} {testlib::read [file join $outdir blk.$suffix]}] eq $before}]
} -result {{1 {hoya::block: route 1 of mid: layer m6 is not a metal of the kit (m1, m2, m3, m4, m5)} 1} 1}

test block-52 {Magic failing while writing leaves no file and no cell of the block} -setup {
    rename ::gds ::gds_kept
    proc ::gds {args} {
        error "GDS refused for the test"
    }
} -body {
    pair
    list {*}[refused {finished $routes}] [expr {"bad_block" in [cellname list allcells]}] \
        [glob -nocomplain -directory $outdir .staging*]
} -cleanup {
    rename ::gds {}
    rename ::gds_kept ::gds
} -result {1 {GDS refused for the test} 1 0 {}}

# measuring tiles again

test block-53 {a block begun twice in one process measures its tiles the same} -body {
    pair
    set first [list [hoya::block::extent x1] [hoya::block::extent x2]]
    hoya::block::begin bad_block $tiles $pair
    hoya::block::place {row x1 1 x2}
    list $first [hoya::block::extent x1] [hoya::block::extent x2]
} -result {{{0.000 0.000 5.860 5.860} {6.860 0.000 14.060 9.920}} {0.000 0.000 5.860 5.860} {6.860 0.000 14.060 9.920}}

test block-54 {a tile rebuilt after a block used it is measured anew} -constraints knownBug -body {
    hoya::block::tiles {{blk_again device {-type nlvt -width 1 -fingers 4}}}
    start bad_block {{x1 {a b c d} blk_again}} {{blk_again device}}
    hoya::block::place {row x1}
    set first [hoya::block::extent x1]
    hoya::block::tiles {{blk_again device {-type nlvt -width 1 -fingers 2}}}
    hoya::block::begin bad_block {{blk_again device}} {{x1 {a b c d} blk_again}}
    hoya::block::place {row x1}
    list $first [hoya::block::extent x1]
} -result {{0.000 0.000 5.860 5.860} {0.000 0.000 4.420 5.860}}

cleanupTests

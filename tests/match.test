# Tests of hoya::pair and hoya::mirror: parameter checks, orders, outputs and netlists

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set outdir [testlib::scratch match]
set hoya::outdir $outdir

# Call a primitive with bad options: the status, the message, and whether
# the output folder is as it was.
proc refused {command arguments} {
    set before [testlib::files $::outdir]
    set status [catch {$command bad_tile {*}$arguments} message]
    return [list $status $message [expr {[testlib::files $::outdir] eq $before}]]
}

proc message {command arguments} {
    return [lindex [refused $command $arguments] 1]
}

proc accepted {command arguments} {
    ${command}::plan plan_only $arguments
    return ok
}

proc port_names {cell} {
    return [lmap port [hoya::draw::ports_of $cell] {lindex $port 0}]
}

# Netlist lines of each kind, counted by their nets and body.
proc counts {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^X[A-Z]\d+ (\S+ \S+ \S+ \S+) sky130_fd_pr__\S+ L=\S+ W=\S+$} $line -> nets]} {
            dict incr found $nets
        }
    }
    return $found
}

# Groups of a built tile from left to right, as up (upright) or down
# (upside down), read from the transforms in its saved layout.
proc orientations {cell} {
    set groups {}
    set inside 0
    foreach line [split [testlib::read [file join $::outdir $cell.mag]] \n] {
        if {[regexp {^use (\S+)} $line -> child]} {
            set inside [string match *_group_* $child]
        } elseif {$inside && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            lappend groups [list $c [expr {$e > 0 ? "up" : "down"}]]
            set inside 0
        }
    }
    return [lmap group [lsort -integer -index 0 $groups] {lindex $group 1}]
}

# Problems of a common-centroid order against its group counts.
proc centroid_problems {order inputs outputs} {
    set problems {}
    if {$order ne [lreverse $order]} {
        lappend problems "not a palindrome"
    }
    set count [llength $order]
    foreach letter {I O} wanted [list $inputs $outputs] {
        set places [lsearch -all -exact $order $letter]
        if {[llength $places] != $wanted} {
            lappend problems "$letter has [llength $places] groups, not $wanted"
            continue
        }
        set centroid [expr {[tcl::mathop::+ 0.0 {*}$places] / $wanted}]
        if {abs($centroid - ($count - 1) / 2.0) > 1e-9} {
            lappend problems "$letter centroid $centroid"
        }
    }
    return $problems
}

# pair parameter checks

test pair-1 {fingers just past both ends of the range, and off the step of 4} -body {
    list [refused hoya::pair {-fingers 0}] [message hoya::pair {-fingers 3}] \
        [message hoya::pair {-fingers 6}] [message hoya::pair {-fingers 33}] [message hoya::pair {-fingers 36}]
} -result {{1 {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "0"} 1} {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "3"} {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "6"} {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "33"} {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "36"}}

test pair-2 {fingers and dummies at both ends of their ranges} -body {
    list [accepted hoya::pair {-fingers 4}] [accepted hoya::pair {-fingers 32}] \
        [accepted hoya::pair {-dummies 2}] [accepted hoya::pair {-dummies 4}]
} -result {ok ok ok ok}

test pair-3 {dummies just past both ends, and odd} -body {
    list [refused hoya::pair {-dummies 0}] [message hoya::pair {-dummies 1}] \
        [message hoya::pair {-dummies 3}] [message hoya::pair {-dummies 5}] [message hoya::pair {-dummies 6}]
} -result {{1 {hoya::pair: -dummies must be an even integer from 2 to 4, got "0"} 1} {hoya::pair: -dummies must be an even integer from 2 to 4, got "1"} {hoya::pair: -dummies must be an even integer from 2 to 4, got "3"} {hoya::pair: -dummies must be an even integer from 2 to 4, got "5"} {hoya::pair: -dummies must be an even integer from 2 to 4, got "6"}}

test pair-4 {a width with no group leaf, for each type} -body {
    list [refused hoya::pair {-width 2}] [message hoya::pair {-type plvt -width 4}] \
        [message hoya::pair {-type nlvt -width 5}] [message hoya::pair {-type plvt -length 0.5 -width 3}]
} -result {{1 {hoya::pair: -width must be one of 1, 4, got "2"} 1} {hoya::pair: -width must be one of 1, 5, got "4"} {hoya::pair: -width must be one of 1, 4, got "5"} {hoya::pair: -width must be one of 1, 5, got "3"}}

test pair-5 {every width of each type is accepted at both lengths} -body {
    set found {}
    foreach {type widths} {nlvt {1 4} plvt {1 5}} {
        foreach length {0.35 0.5} {
            foreach width $widths {
                lappend found [accepted hoya::pair [list -type $type -width $width -length $length]]
            }
        }
    }
    set found
} -result {ok ok ok ok ok ok ok ok}

test pair-6 {a length between, below and above the leaves' lengths, and a width with no leaf at 4 um} -body {
    list [refused hoya::pair {-length 0.3}] [message hoya::pair {-length 0.4}] [message hoya::pair {-type plvt -length 0.55}] \
        [message hoya::pair {-type plvt -length 4.05}] [message hoya::pair {-length 4 -width 1}]
} -result {{1 {hoya::pair: -length must be one of 0.35, 0.5, 4, got "0.3"} 1} {hoya::pair: -length must be one of 0.35, 0.5, 4, got "0.4"} {hoya::pair: -length must be one of 0.35, 0.5, 4, got "0.55"} {hoya::pair: -length must be one of 0.35, 0.5, 4, got "4.05"} {hoya::pair: -width must be one of 4, got "1"}}

test pair-7 {the length is 0.35 um by default, and 0.50 reads as 0.5} -body {
    list [dict get [hoya::pair::plan plan_only {}] length] [dict get [hoya::pair::plan plan_only {-length 0.50}] length]
} -result {0.35 0.5}

test pair-8 {a type with no group leaf, and an unknown type} -body {
    list [refused hoya::pair {-type nnvt}] [message hoya::pair {-type pfet}]
} -result {{1 {hoya::pair: -type must be one of nlvt, plvt, got "nnvt"} 1} {hoya::pair: -type must be one of nlvt, plvt, got "pfet"}}

test pair-9 {ring spacing and strips just past both ends, and at both ends} -body {
    list [lindex [refused hoya::pair {-spacing 0.295}] 0] [lindex [refused hoya::pair {-spacing 5.005}] 0] \
        [message hoya::pair {-strips 0}] [message hoya::pair {-strips 5}] \
        [accepted hoya::pair {-spacing 0.3 -strips 1}] [accepted hoya::pair {-spacing 5 -strips 4}]
} -result {1 1 {hoya::pair: -strips must be an integer from 1 to 4, got "0"} {hoya::pair: -strips must be an integer from 1 to 4, got "5"} ok ok}

test pair-10 {an option with its value missing, and an unknown option} -body {
    list [refused hoya::pair {-width 4 -fingers}] [message hoya::pair {-ratio 2}]
} -result {{1 {hoya::pair: -fingers has no value; options are -type, -width, -length, -fingers, -dummies, -spacing, -strips} 1} {hoya::pair: -ratio is not an option; options are -type, -width, -length, -fingers, -dummies, -spacing, -strips}}

test pair-11 {garbled values and names} -body {
    list [message hoya::pair {-fingers abc}] [message hoya::pair {-fingers 8.0}] [message hoya::pair {-dummies {}}] \
        [message hoya::pair {-width four}] [lindex [refused hoya::pair {-spacing nan}] 0] \
        [catch {hoya::pair 9pair} one] $one [catch {hoya::pair nlvt_group_4_l0p35} two] $two
} -result {{hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "abc"} {hoya::pair: -fingers must be a multiple of 4 from 4 to 32, got "8.0"} {hoya::pair: -dummies must be an even integer from 2 to 4, got ""} {hoya::pair: -width must be one of 1, 4, got "four"} 1 1 {hoya::pair: name must be a letter followed by up to 63 letters, digits or underscores, got "9pair"} 1 {hoya::pair: name must not be the name of a leaf cell, got "nlvt_group_4_l0p35"}}

# pair order, outputs and netlists

test pair-12 {groups run in ABBA order between the dummies of each end} -body {
    list [hoya::pair::order 4 2] [hoya::pair::order 8 2] [hoya::pair::order 4 4]
} -result {{D A B B A D} {D A B B A A B B A D} {D D A B B A D D}}

test pair-13 {for every finger count, the order is a palindrome with fingers / 2 groups of each device} -body {
    set wrong {}
    for {set fingers 4} {$fingers <= 32} {incr fingers 4} {
        set order [hoya::pair::order $fingers 2]
        set devices [lrange $order 1 end-1]
        if {$order ne [lreverse $order] || [llength [lsearch -all $devices A]] != $fingers / 2
                || [llength [lsearch -all $devices B]] != $fingers / 2 || [lsearch [lrange $order 1 end-1] D] >= 0} {
            lappend wrong $fingers
        }
        for {set group 0} {$group < [llength $devices]} {incr group 4} {
            if {[lrange $devices $group [expr {$group + 3}]] ne {A B B A}} {
                lappend wrong $fingers
            }
        }
    }
    set wrong
} -result {}

test pair-14 {a good call writes the layout, GDS and netlist, and nothing else} -body {
    hoya::pair pair_n -width 1 -fingers 8
    testlib::files $outdir
} -result {pair_n.gds pair_n.mag pair_n.spice}

test pair-15 {A groups stand upright and B groups upside down, and the dummies of the right end too} -body {
    orientations pair_n
} -result {up up down down up up down down up down}

test pair-16 {an n-type pair netlist has N fingers of each device, and its dummies shorted to S} -body {
    set text [testlib::read [file join $outdir pair_n.spice]]
    list [hoya::netlist::ports $text pair_n] [lsort -stride 2 [counts $text]]
} -result {{DA DB GA GB S VSS} {{DA GA S VSS} 8 {DB GB S VSS} 8 {S S S VSS} 4}}

test pair-17 {the layout ports of an n-type pair follow the netlist order} -body {
    list [port_names pair_n] [lmap port [hoya::draw::ports_of pair_n] {lindex $port 1}]
} -result {{DA DB GA GB S VSS} {metal2 metal2 metal1 metal1 metal3 metal1}}

test pair-18 {a pfet pair brings out its n-well as B, and four dummies at each end} -body {
    hoya::pair pair_p -type plvt -width 5 -length 0.5 -fingers 4 -dummies 4
    set text [testlib::read [file join $outdir pair_p.spice]]
    list [port_names pair_p] [hoya::netlist::ports $text pair_p] [lsort -stride 2 [counts $text]] \
        [llength [regexp -all -inline -line {L=0.5 W=5$} $text]]
} -result {{DA DB GA GB S B VSS} {DA DB GA GB S B VSS} {{DA GA S B} 4 {DB GB S B} 4 {S S S B} 8} 16}

test pair-19 {a refused call leaves an earlier good output as it was} -body {
    set before [testlib::read [file join $outdir pair_n.spice]]
    catch {hoya::pair pair_n -fingers 5}
    expr {[testlib::read [file join $outdir pair_n.spice]] eq $before}
} -result 1

# mirror parameter checks

test mirror-1 {fingers just past both ends of the range, and odd} -body {
    list [refused hoya::mirror {-fingers 0}] [message hoya::mirror {-fingers 1}] \
        [message hoya::mirror {-fingers 5}] [message hoya::mirror {-fingers 17}] [message hoya::mirror {-fingers 18}]
} -result {{1 {hoya::mirror: -fingers must be an even integer from 2 to 16, got "0"} 1} {hoya::mirror: -fingers must be an even integer from 2 to 16, got "1"} {hoya::mirror: -fingers must be an even integer from 2 to 16, got "5"} {hoya::mirror: -fingers must be an even integer from 2 to 16, got "17"} {hoya::mirror: -fingers must be an even integer from 2 to 16, got "18"}}

test mirror-2 {ratio just past both ends, and not an integer} -body {
    list [refused hoya::mirror {-ratio 0}] [message hoya::mirror {-ratio 9}] [message hoya::mirror {-ratio 1.5}]
} -result {{1 {hoya::mirror: -ratio must be an integer from 1 to 8, got "0"} 1} {hoya::mirror: -ratio must be an integer from 1 to 8, got "9"} {hoya::mirror: -ratio must be an integer from 1 to 8, got "1.5"}}

test mirror-3 {fingers and ratio at both ends of their ranges} -body {
    list [accepted hoya::mirror {-fingers 2 -ratio 2}] [accepted hoya::mirror {-fingers 16 -ratio 1}] \
        [accepted hoya::mirror {-fingers 4 -ratio 1}] [accepted hoya::mirror {-fingers 4 -ratio 8}]
} -result {ok ok ok ok}

test mirror-4 {odd group counts on both sides are refused, naming -fingers and -ratio} -body {
    list [refused hoya::mirror {-fingers 2 -ratio 1}] [message hoya::mirror {-fingers 6 -ratio 3}] \
        [accepted hoya::mirror {-fingers 6 -ratio 2}] [accepted hoya::mirror {-fingers 2 -ratio 4}]
} -result {{1 {hoya::mirror: -fingers 2 with -ratio 1 gives an odd count of groups on both sides (1 input, 1 output), which no common-centroid order can hold; -fingers must be a multiple of 4 or -ratio even} 1} {hoya::mirror: -fingers 6 with -ratio 3 gives an odd count of groups on both sides (3 input, 9 output), which no common-centroid order can hold; -fingers must be a multiple of 4 or -ratio even} ok ok}

test mirror-5 {dummies, width, length and type as for the pair} -body {
    list [message hoya::mirror {-dummies 3}] [message hoya::mirror {-type plvt -width 4}] \
        [message hoya::mirror {-length 0.45}] [message hoya::mirror {-type nnvt}] \
        [accepted hoya::mirror {-dummies 4 -type plvt -width 5 -length 0.35}]
} -result {{hoya::mirror: -dummies must be an even integer from 2 to 4, got "3"} {hoya::mirror: -width must be one of 1, 5, got "4"} {hoya::mirror: -length must be one of 0.35, 0.5, 4, got "0.45"} {hoya::mirror: -type must be one of nlvt, plvt, got "nnvt"} ok}

test mirror-6 {the length is 0.5 um by default} -body {
    dict get [hoya::mirror::plan plan_only {}] length
} -result 0.5

test mirror-7 {an option with its value missing, an unknown option, and garbled values} -body {
    list [refused hoya::mirror {-fingers 4 -ratio}] [message hoya::mirror {-finger 4}] \
        [message hoya::mirror {-ratio two}] [message hoya::mirror {-fingers {}}] [lindex [refused hoya::mirror {-strips 1e9}] 0]
} -result {{1 {hoya::mirror: -ratio has no value; options are -type, -width, -length, -fingers, -ratio, -dummies, -spacing, -strips} 1} {hoya::mirror: -finger is not an option; options are -type, -width, -length, -fingers, -ratio, -dummies, -spacing, -strips} {hoya::mirror: -ratio must be an integer from 1 to 8, got "two"} {hoya::mirror: -fingers must be an even integer from 2 to 16, got ""} 1}

# mirror order

test mirror-8 {common-centroid orders of known cases} -body {
    list [hoya::mirror::order 2 2] [hoya::mirror::order 1 4] [hoya::mirror::order 1 2] \
        [hoya::mirror::order 4 4] [hoya::mirror::order 3 6] [hoya::mirror::order 2 8]
} -result {{I O O I} {O O I O O} {O I O} {I O I O O I O I} {O I O O I O O I O} {O O I O O O O I O O}}

test mirror-9 {for every accepted fingers and ratio, the order is a palindrome with the right counts and both centroids on the centre} -body {
    set wrong {}
    set tried 0
    for {set fingers 2} {$fingers <= 16} {incr fingers 2} {
        for {set ratio 1} {$ratio <= 8} {incr ratio} {
            set inputs [expr {$fingers / 2}]
            if {$inputs % 2 && $ratio % 2} {
                continue
            }
            set order [lrange [dict get [hoya::mirror::plan plan_only [list -fingers $fingers -ratio $ratio]] order] 1 end-1]
            set problems [centroid_problems $order $inputs [expr {$ratio * $inputs}]]
            if {[llength $problems]} {
                lappend wrong "$fingers $ratio: $problems"
            }
            incr tried
        }
    }
    list $tried $wrong
} -result {48 {}}

test mirror-10 {each mirror case has a common-centroid order between its dummies} -body {
    set wrong {}
    set cases [glob -directory [file join $testlib::root tests cases] mirror_*.tcl]
    foreach path $cases {
        if {![regexp -line {^hoya::mirror (\S+) (.*)$} [testlib::read $path] -> name arguments]} {
            lappend wrong "[file tail $path]: no hoya::mirror call"
            continue
        }
        set plan [hoya::mirror::plan $name $arguments]
        set ends [expr {[dict get $plan dummies] / 2}]
        set order [dict get $plan order]
        set devices [lrange $order $ends end-$ends]
        set inputs [expr {[dict get $plan fingers] / 2}]
        set problems [centroid_problems $devices $inputs [expr {[dict get $plan ratio] * $inputs}]]
        if {[lrange $order 0 $ends-1] ne [lrepeat $ends D] || [lrange $order end-[expr {$ends - 1}] end] ne [lrepeat $ends D]} {
            lappend problems "dummies not at the ends"
        }
        if {[llength $problems]} {
            lappend wrong "$name: $problems"
        }
    }
    list [expr {[llength $cases] >= 3}] $wrong
} -result {1 {}}

# mirror outputs and netlists

test mirror-11 {an n-type mirror: files, ports, and F input, N F output and 2 D dummy fingers} -body {
    hoya::mirror mirror_n -width 1 -fingers 2 -ratio 4
    set text [testlib::read [file join $outdir mirror_n.spice]]
    list [lsearch -all -inline [testlib::files $outdir] mirror_n.*] [port_names mirror_n] \
        [hoya::netlist::ports $text mirror_n] [lsort -stride 2 [counts $text]] \
        [llength [regexp -all -inline -line {L=0.5 W=1$} $text]]
} -result {{mirror_n.gds mirror_n.mag mirror_n.spice} {DIN DOUT S VSS} {DIN DOUT S VSS} {{DIN DIN S VSS} 2 {DOUT DIN S VSS} 8 {S S S VSS} 4} 14}

test mirror-12 {the netlist follows the order, two fingers a group} -body {
    set devices {}
    foreach line [split [testlib::read [file join $outdir mirror_n.spice]] \n] {
        if {[regexp {^X([A-Z])\d+ } $line -> letter]} {
            lappend devices $letter
        }
    }
    set devices
} -result {D D O O O O I I O O O O D D}

test mirror-13 {every group of a mirror stands upright, on one gate line} -body {
    orientations mirror_n
} -result {up up up up up up up}

test mirror-14 {a pfet mirror brings out its n-well as B} -body {
    hoya::mirror mirror_p -type plvt -width 5 -fingers 4 -ratio 1 -dummies 4
    set text [testlib::read [file join $outdir mirror_p.spice]]
    list [port_names mirror_p] [hoya::netlist::ports $text mirror_p] [lsort -stride 2 [counts $text]] \
        [lmap port [hoya::draw::ports_of mirror_p] {lindex $port 1}]
} -result {{DIN DOUT S B VSS} {DIN DOUT S B VSS} {{DIN DIN S B} 4 {DOUT DIN S B} 4 {S S S B} 8} {metal2 metal2 metal3 metal1 metal1}}

test mirror-15 {a refused mirror leaves no file of its name} -body {
    catch {hoya::mirror mirror_refused -fingers 6 -ratio 1}
    lsearch -all -inline [testlib::files $outdir] mirror_refused*
} -result {}

# placement

test place-1 {an orientation that place does not know is refused} -body {
    hoya::draw::place nlvt_group_1_l0p35 0 0 270
} -returnCodes error -result {hoya::draw::place: orientation must be 0, 90, v, h or 180, got "270"}

cleanupTests

# Guard-ring check

# Coordinates are held in integers of 5 nm, the grid of every layout here.
namespace eval hoya::ringcheck {
    variable ring_layers {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}

    # conducting layers and the planes that each one joins
    variable planes {
        psubdiff tap  psubdiffcont {tap li}  mvpsubdiff tap  mvpsubdiffcont {tap li}
        locali li  viali {li m1}
        ndiffc li  pdiffc li  mvndiffc li  mvpdiffc li  polycont li
        nsubdiffcont li  mvnsubdiffcont li
        metal1 m1  via1 {m1 m2}  metal2 m2  via2 {m2 m3}  metal3 m3
        via3 {m3 m4}  metal4 m4  via4 {m4 m5}  metal5 m5
    }

    # transistor layers of the kit's Magic tech, and the devices they extract as
    variable devices {
        nmos nfet_01v8  pmos pfet_01v8  nmoslvt nfet_01v8_lvt  pmoslvt pfet_01v8_lvt
        pmosmvt pfet_01v8_mvt  pmoshvt pfet_01v8_hvt  nnmos nfet_03v3_nvt
        mvnmos nfet_g5v0d10v5  mvpmos pfet_g5v0d10v5  mvnnmos nfet_05v0_nvt
        mvnmosesd esd_nfet_g5v0d10v5  mvpmosesd esd_pfet_g5v0d10v5
        scnmos scnmos  scpmos scpmos  scpmoshvt scpmoshvt  npd npd  npass npass  ppu ppu
    }

    # sections of a layout file that hold no layer
    variable sections {checkpaint labels properties end error_p error_s error_ps}

    # Rectangles of the Magic tech's layers are filed under their first name.
    variable known {}
    variable cells
    variable flat

    # subcircuits of the netlists given, by name in lower case
    variable subcircuits {}
    variable netlists {}
}

proc hoya::ringcheck::fail {message} {
    return -code error -errorcode {HOYA RINGCHECK} "ring check: $message"
}

proc hoya::ringcheck::um {value} {
    return [format %.3f [expr {$value * 0.005}]]
}

# Layer names of the kit's Magic tech file.
proc hoya::ringcheck::read_tech {path} {
    variable known
    if {![file readable $path]} {
        fail "no Magic tech file at $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set names {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "types"} {
            set inside 1
        } elseif {$inside && $line eq "end"} {
            break
        } elseif {$inside && [regexp {^-?\S+\s+([^,\s]+)} $line -> name] && ![string match #* $line]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        fail "$path has no types section"
    }
    set known $names
    return $names
}

# One saved layout: its unit in 5 nm steps, paint by layer, labels and uses.
proc hoya::ringcheck::read_mag {path} {
    variable known
    variable sections
    if {![file readable $path]} {
        fail "no layout file $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    set unit 2
    set paint [dict create]
    set labels {}
    set uses {}
    set section ""
    set use {}
    set number 0
    set header 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                fail "$where: not a Magic layout (first line \"[string range $line 0 40]\")"
            }
            set header 1
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$use ne ""} {
                lappend uses $use
                set use {}
            }
            if {$name ni $sections && $name ni $known} {
                fail "$where: unknown layer \"$name\""
            }
            set section $name
            continue
        }
        if {[regexp {^use\s+(\S+)\s+(\S+)(?:\s+(\S+))?$} $line -> cell id folder]} {
            if {$use ne ""} {
                lappend uses $use
            }
            set use [dict create cell $cell id $id folder $folder transform {} where $where]
            continue
        }
        if {$use ne ""} {
            if {[regexp {^transform((?:\s+-?\d+){6})$} $line -> values]} {
                dict set use transform [string trim $values]
            } elseif {[regexp {^(timestamp|box)(\s+-?\d+)+$} $line]} {
            } elseif {[regexp {^array\s} $line]} {
                fail "$where: arrayed use of [dict get $use cell] is not read; place each copy on its own"
            } else {
                fail "$where: cannot read \"$line\""
            }
            continue
        }
        if {[regexp {^tech\s+(\S+)$} $line -> tech]} {
            if {$tech ne "sky130A"} {
                fail "$where: layout is for tech $tech, not sky130A"
            }
            continue
        }
        if {[regexp {^magscale\s+(\d+)\s+(\d+)$} $line -> numerator denominator]} {
            if {$denominator == 0 || (2 * $numerator) % $denominator} {
                fail "$where: magscale $numerator $denominator is off the 5 nm grid"
            }
            set unit [expr {2 * $numerator / $denominator}]
            continue
        }
        if {[regexp {^timestamp\s+\d+$} $line]} {
            continue
        }
        switch -- $section {
            "" - end {
                fail "$where: cannot read \"$line\""
            }
            labels {
                if {[regexp {^[rf]?label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $line -> layer x0 y0 x1 y1 text]} {
                    lappend labels [list $layer $x0 $y0 $x1 $y1 $text]
                } elseif {![regexp {^port\s+\d+(\s+\S+)*$} $line]} {
                    fail "$where: cannot read \"$line\""
                }
            }
            properties {
                if {![regexp {^string\s+\S+} $line]} {
                    fail "$where: cannot read \"$line\""
                }
            }
            default {
                if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)$} $line -> x0 y0 x1 y1]} {
                    fail "$where: cannot read \"$line\""
                }
                if {$x0 > $x1 || $y0 > $y1} {
                    fail "$where: rectangle with its corners swapped"
                }
                if {$section ni {checkpaint error_p error_s error_ps}} {
                    dict lappend paint $section [list $x0 $y0 $x1 $y1]
                }
            }
        }
    }
    if {$use ne ""} {
        lappend uses $use
    }
    if {!$header} {
        fail "$path is empty"
    }
    if {$section ne "end"} {
        fail "$path ends before its << end >> line"
    }
    return [dict create path $path unit $unit paint $paint labels $labels uses $uses]
}

# Subcircuits of SPICE netlists, by name in lower case, each with its name
# as written, its ports, where it is and its instance lines by id in lower
# case. Names match in any case, as SPICE reads them.
proc hoya::ringcheck::read_netlists {paths} {
    set found [dict create]
    set read {}
    foreach path $paths {
        if {[file normalize $path] in $read} {
            continue
        }
        lappend read [file normalize $path]
        if {![file exists $path]} {
            fail "no netlist file $path"
        }
        if {![file isfile $path] || ![file readable $path]} {
            fail "netlist $path is not a readable file"
        }
        set channel [open $path]
        set lines [split [::read $channel] \n]
        close $channel

        # join continuation lines onto their card
        set cards {}
        set number 0
        foreach line $lines {
            incr number
            set text [string trim [regsub {(^|\s)[$;].*$} $line ""]]
            if {$text eq "" || [string index $text 0] eq "*"} {
                continue
            }
            if {[string index $text 0] eq "+"} {
                if {![llength $cards]} {
                    fail "$path line $number: continuation line with no card before it"
                }
                lset cards end 1 "[lindex $cards end 1] [string range $text 1 end]"
                continue
            }
            lappend cards [list $number $text]
        }

        set current ""
        foreach card $cards {
            lassign $card number text
            set where "$path line $number"
            set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                if {$current ne ""} {
                    fail "$where: .subckt inside subcircuit [dict get $found $current name]"
                }
                set name [lindex $words 1]
                if {$name eq "" || [string first = $name] >= 0} {
                    fail "$where: .subckt with no name"
                }
                set current [string tolower $name]
                if {[dict exists $found $current]} {
                    fail "$where: subcircuit $name is also at [dict get $found $current where]"
                }
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                        break
                    }
                    if {[string tolower $word] in [string tolower $ports]} {
                        fail "$where: subcircuit $name has port $word twice"
                    }
                    lappend ports $word
                }
                dict set found $current [dict create name $name ports $ports where $where instances {}]
            } elseif {$first eq ".ends"} {
                if {$current eq ""} {
                    fail "$where: .ends outside a subcircuit"
                }
                set name [dict get $found $current name]
                if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $current} {
                    fail "$where: .ends [lindex $words 1] closes subcircuit $name"
                }
                set current ""
            } elseif {$current ne "" && [string match x* $first]} {
                set id [lindex $words 0]
                set params [lsearch -glob $words *=*]
                if {$params < 0} {
                    set params [llength $words]
                }
                set nodes [lrange $words 1 [expr {$params - 1}]]
                if {![llength $nodes] || [lsearch -not -glob [lrange $words $params end] *=*] >= 0} {
                    fail "$where: cannot read instance line \"$text\""
                }
                if {[dict exists $found $current instances $first]} {
                    fail "$where: instance $id is also at [dict get $found $current instances $first where]"
                }
                dict set found $current instances $first \
                    [dict create id $id nets [lrange $nodes 0 end-1] subckt [lindex $nodes end] where $where]
            }
        }
        if {$current ne ""} {
            fail "$path ends inside subcircuit [dict get $found $current name]"
        }
    }
    return $found
}

# Find and read a cell, once for each name in a run.
proc hoya::ringcheck::cell {name folders {from ""}} {
    variable cells
    if {[info exists cells($name)]} {
        return $cells($name)
    }
    foreach folder $folders {
        set path [file join $folder $name.mag]
        if {[file exists $path]} {
            set cells($name) [read_mag $path]
            return $cells($name)
        }
    }
    if {$from ne ""} {
        fail "$from: no layout of subcell $name in [join $folders {, }]"
    }
    fail "no layout of $name in [join $folders {, }]"
}

# Apply a Magic transform (x' = a x + b y + c, y' = d x + e y + f) to a rectangle.
proc hoya::ringcheck::move {rect a b c d e f} {
    lassign $rect x0 y0 x1 y1
    set u0 [expr {$a * $x0 + $b * $y0 + $c}]
    set v0 [expr {$d * $x0 + $e * $y0 + $f}]
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    return [list [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]]
}

# Flattened paint and labels of a cell in its own coordinates, in 5 nm steps.
# Labels of subcells keep their text, so a ground port of an inner tile counts,
# unless the cell is a subcircuit of a netlist given: then each use is renamed
# by its instance line. Owners give, for each rectangle of a transistor
# layer, the use and cell that placed it when that cell has cells of its own
# (a tile in a block), or nothing.
proc hoya::ringcheck::flatten {name folders {from ""}} {
    variable flat
    variable subcircuits
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    set layout [cell $name $folders $from]
    set unit [dict get $layout unit]
    set here [list [file dirname [dict get $layout path]]]
    foreach folder $folders {
        if {$folder ni $here} {
            lappend here $folder
        }
    }
    set block {}
    if {[dict exists $subcircuits [string tolower $name]]} {
        set block [dict get $subcircuits [string tolower $name]]
    }

    set paint [dict create]
    dict for {layer rects} [dict get $layout paint] {
        set scaled {}
        foreach rect $rects {
            lappend scaled [lmap value $rect {expr {$value * $unit}}]
        }
        dict set paint $layer $scaled
    }
    set owners [dict create]
    foreach layer [transistor_layers $paint] {
        dict set owners $layer [lrepeat [llength [dict get $paint $layer]] {}]
    }
    set labels {}
    foreach label [dict get $layout labels] {
        lassign $label layer x0 y0 x1 y1 text
        lappend labels [list $layer [expr {$x0 * $unit}] [expr {$y0 * $unit}] [expr {$x1 * $unit}] [expr {$y1 * $unit}] $text]
    }
    set children {}
    set transistors [expr {[llength [transistor_layers $paint]] > 0}]
    set ids [dict create]

    foreach use [dict get $layout uses] {
        set child [dict get $use cell]
        set id [dict get $use id]
        if {$child eq $name} {
            fail "[dict get $use where]: $name contains itself"
        }
        set transform [dict get $use transform]
        if {[llength $transform] != 6} {
            fail "[dict get $use where]: use of $child has no transform"
        }
        lassign $transform a b c d e f
        set c [expr {$c * $unit}]
        set f [expr {$f * $unit}]
        set folders_here $here
        if {[dict get $use folder] ni [concat {""} $here]} {
            set folders_here [concat [list [dict get $use folder]] $here]
        }
        set inner [flatten $child $folders_here [dict get $use where]]
        set leaf [dict get $inner leaf]

        # Leaf cells are pieces of one device (fingers, tap strips, MIM
        # units), which a netlist gives as device lines, so they keep their
        # labels unless an instance line names them.
        set renamed 0
        if {[llength $block]} {
            if {[dict exists $ids [string tolower $id]]} {
                fail "[dict get $use where]: use id $id is also at [dict get $ids [string tolower $id]] (SPICE names ignore case)"
            }
            dict set ids [string tolower $id] [dict get $use where]
            if {!$leaf || [dict exists $block instances [string tolower $id]]} {
                set nets [nets $block $use]
                set renamed 1
            }
        }

        dict for {layer rects} [dict get $inner paint] {
            foreach rect $rects {
                dict lappend paint $layer [move $rect $a $b $c $d $e $f]
            }
        }
        set owner [expr {$leaf ? "" : [list $id $child]}]
        foreach layer [transistor_layers [dict get $inner paint]] {
            dict lappend owners $layer {*}[lrepeat [llength [dict get $inner paint $layer]] $owner]
        }
        foreach label [dict get $inner labels] {
            lassign $label layer x0 y0 x1 y1 text
            lassign [move [list $x0 $y0 $x1 $y1] $a $b $c $d $e $f] x0 y0 x1 y1
            if {$renamed} {
                set key [string tolower $text]
                set text [expr {[dict exists $nets $key] ? [dict get $nets $key] : "$id/$text"}]
            }
            lappend labels [list $layer $x0 $y0 $x1 $y1 $text]
        }
        if {$child ni $children} {
            lappend children $child
        }
        if {[dict get $inner transistors]} {
            set transistors 1
        }
    }
    set flat($name) [dict create paint $paint labels $labels children $children owners $owners \
        transistors $transistors leaf [expr {![llength [dict get $layout uses]]}]]
    return $flat($name)
}

# Nets of a use in a subcircuit, as a dict from each port of the child in
# lower case to the net that the instance line ties it to.
proc hoya::ringcheck::nets {block use} {
    variable subcircuits
    variable netlists
    set id [dict get $use id]
    set child [dict get $use cell]
    set where [dict get $use where]
    set parent [dict get $block name]
    if {![dict exists $block instances [string tolower $id]]} {
        fail "$where: use $id of $child has no instance line in subcircuit $parent at [dict get $block where]"
    }
    set instance [dict get $block instances [string tolower $id]]
    set line [dict get $instance where]
    if {[string tolower [dict get $instance subckt]] ne [string tolower $child]} {
        fail "$where: use $id places $child, but instance [dict get $instance id] at $line places [dict get $instance subckt]"
    }
    if {![dict exists $subcircuits [string tolower $child]]} {
        fail "$where: use $id places $child, which has no .subckt in [join $netlists {, }]"
    }
    set ports [dict get $subcircuits [string tolower $child] ports]
    set count [llength [dict get $instance nets]]
    if {$count != [llength $ports]} {
        set listed [expr {[llength $ports] ? " ([join $ports])" : ""}]
        fail "$line: instance [dict get $instance id] of $child has $count [expr {$count == 1 ? "net" : "nets"}],\
            but $child has [llength $ports] [expr {[llength $ports] == 1 ? "port" : "ports"}]$listed"
    }
    set result [dict create]
    foreach port $ports net [dict get $instance nets] {
        dict set result [string tolower $port] $net
    }
    return $result
}

proc hoya::ringcheck::transistor_layers {paint} {
    variable devices
    set found {}
    foreach layer [dict keys $paint] {
        if {[dict exists $devices $layer]} {
            lappend found $layer
        }
    }
    return $found
}

# Union of rectangles as bands: a list of {y0 y1 {x0 x1 x0 x1 ...}}, with
# neighbouring bands of the same intervals merged.
proc hoya::ringcheck::bands {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set rects [lsort -integer -index 1 $rects]
    set count [llength $rects]
    set next 0
    set active {}
    set result {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set y0 [lindex $ys $k]
        set y1 [lindex $ys [expr {$k + 1}]]
        while {$next < $count && [lindex $rects $next 1] <= $y0} {
            lappend active [lindex $rects $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach rect $active {
            if {[lindex $rect 3] > $y0} {
                lappend kept $rect
                lappend spans [list [lindex $rect 0] [lindex $rect 2]]
            }
        }
        set active $kept
        set intervals {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span x0 x1
            if {$x1 <= $x0} {
                continue
            }
            if {[llength $intervals] && $x0 <= [lindex $intervals end]} {
                lset intervals end [expr {max([lindex $intervals end], $x1)}]
            } else {
                lappend intervals $x0 $x1
            }
        }
        if {[llength $result] && [lindex $result end 1] == $y0 && [lindex $result end 2] eq $intervals} {
            lset result end 1 $y1
        } elseif {[llength $intervals]} {
            lappend result [list $y0 $y1 $intervals]
        }
    }
    return $result
}

proc hoya::ringcheck::area {rects} {
    set total 0
    foreach band [bands $rects] {
        lassign $band y0 y1 intervals
        foreach {x0 x1} $intervals {
            incr total [expr {($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    return $total
}

# Groups of rectangles that touch along an edge, as lists of indices. A
# rectangle with an empty side still joins what it touches, as a label does.
proc hoya::ringcheck::groups {rects} {
    set size 1000
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set buckets [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x0 y0 x1 y1
        for {set bx [expr {$x0 / $size}]} {$bx <= $x1 / $size} {incr bx} {
            for {set by [expr {$y0 / $size}]} {$by <= $y1 / $size} {incr by} {
                dict lappend buckets "$bx,$by" $i
            }
        }
    }
    dict for {key members} $buckets {
        set length [llength $members]
        for {set m 0} {$m < $length} {incr m} {
            set i [lindex $members $m]
            lassign [lindex $rects $i] ax0 ay0 ax1 ay1
            for {set n [expr {$m + 1}]} {$n < $length} {incr n} {
                set j [lindex $members $n]
                lassign [lindex $rects $j] bx0 by0 bx1 by1
                set wide [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                set high [expr {min($ay1, $by1) - max($ay0, $by0)}]
                if {$wide < 0 || $high < 0} {
                    continue
                }
                # corners that only meet at a point do not join
                if {$wide == 0 && $high == 0 && $ax0 != $ax1 && $ay0 != $ay1 && $bx0 != $bx1 && $by0 != $by1} {
                    continue
                }
                set ri [root parent $i]
                set rj [root parent $j]
                if {$ri != $rj} {
                    set parent($ri) $rj
                }
            }
        }
    }
    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend result [root parent $i] $i
    }
    return [dict values $result]
}

proc hoya::ringcheck::root {arrayname i} {
    upvar 1 $arrayname parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

proc hoya::ringcheck::bounds {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        set x0 [expr {min($x0, [lindex $rect 0])}]
        set y0 [expr {min($y0, [lindex $rect 1])}]
        set x1 [expr {max($x1, [lindex $rect 2])}]
        set y1 [expr {max($y1, [lindex $rect 3])}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# The transistors of a flattened cell, as {type {x0 y0 x1 y1} rects owners},
# in the order of their lower left corners. Owners are the {id cell} of the
# tiles that placed the transistor, from the owners of the flattening.
proc hoya::ringcheck::transistors {paint {owners {}}} {
    variable devices
    set found {}
    foreach layer [transistor_layers $paint] {
        set rects [dict get $paint $layer]
        set tags [expr {[dict exists $owners $layer] ? [dict get $owners $layer] : {}}]
        foreach group [groups $rects] {
            set members [lmap i $group {lindex $rects $i}]
            set held [lsort -unique [lmap i $group {
                expr {[llength [lindex $tags $i]] ? [lindex $tags $i] : [continue]}
            }]]
            lappend found [list [dict get $devices $layer] [bounds $members] $members $held]
        }
    }
    return [lsort -command hoya::ringcheck::by_corner $found]
}

proc hoya::ringcheck::by_corner {one two} {
    lassign [lindex $one 1] ax ay
    lassign [lindex $two 1] bx by
    if {$ay != $by} {
        return [expr {$ay < $by ? -1 : 1}]
    }
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    return [string compare [lindex $one 0] [lindex $two 0]]
}

# Transistors that a flood from outside the cell reaches, on a grid made of
# the edges of the ring material and of the transistors. The flood moves to
# the eight neighbours of a cell, so ring pieces that meet only at a corner
# leave a gap.
proc hoya::ringcheck::reached {ring found} {
    set all $ring
    foreach transistor $found {
        lappend all {*}[lindex $transistor 2]
    }
    lassign [bounds $all] left bottom right top
    set ringbands [bands $ring]

    set xs [list [expr {$left - 1}] [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] [expr {$top + 1}]]
    foreach band $ringbands {
        lassign $band y0 y1 intervals
        lappend ys $y0 $y1
        lappend xs {*}$intervals
    }
    foreach transistor $found {
        foreach rect [lindex $transistor 2] {
            lassign $rect x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    for {set i 0} {$i <= $columns} {incr i} {
        set column([lindex $xs $i]) $i
    }
    for {set j 0} {$j <= $rows} {incr j} {
        set row([lindex $ys $j]) $j
    }

    # mark the ring cells
    foreach band $ringbands {
        lassign $band y0 y1 intervals
        foreach {x0 x1} $intervals {
            for {set j $row($y0)} {$j < $row($y1)} {incr j} {
                for {set i $column($x0)} {$i < $column($x1)} {incr i} {
                    set blocked($i,$j) 1
                }
            }
        }
    }

    # flood from the corner outside everything
    set seen(0,0) 1
    set queue {{0 0}}
    while {[llength $queue]} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows
                        || [info exists seen($ni,$nj)] || [info exists blocked($ni,$nj)]} {
                    continue
                }
                set seen($ni,$nj) 1
                lappend next [list $ni $nj]
            }
        }
        set queue $next
    }

    set open {}
    foreach transistor $found {
        set hit 0
        foreach rect [lindex $transistor 2] {
            lassign $rect x0 y0 x1 y1
            for {set j $row($y0)} {$j < max($row($y1), $row($y0) + 1) && !$hit} {incr j} {
                for {set i $column($x0)} {$i < max($column($x1), $column($x0) + 1)} {incr i} {
                    if {[info exists seen($i,$j)]} {
                        set hit 1
                        break
                    }
                }
            }
        }
        if {$hit} {
            lappend open $transistor
        }
    }
    return $open
}

# Ring material that is not joined through tap, li and metal to a label of
# the ground net alone. The ground may have several names (VSS, and VN for
# a filler whose lower plate is the substrate); a ring net must carry one of
# them and no other label. Returns {x y why} for each such piece of ring.
proc hoya::ringcheck::ungrounded {paint labels ground} {
    variable planes
    variable ring_layers
    set rects {}
    set on {}
    set ringpart {}
    dict for {layer found} $paint {
        if {![dict exists $planes $layer]} {
            continue
        }
        foreach rect $found {
            lappend rects $rect
            lappend on [dict get $planes $layer]
            lappend ringpart [expr {$layer in $ring_layers}]
        }
    }
    set conductors [llength $rects]
    foreach label $labels {
        lassign $label layer x0 y0 x1 y1 text
        if {[dict exists $planes $layer]} {
            lappend rects [list $x0 $y0 $x1 $y1]
            lappend on [lindex [dict get $planes $layer] 0]
            lappend ringpart 0
        }
    }

    # join shapes plane by plane; a contact is on two planes
    for {set i 0} {$i < [llength $rects]} {incr i} {
        set parent($i) $i
    }
    set byplane [dict create]
    for {set i 0} {$i < [llength $rects]} {incr i} {
        foreach plane [lindex $on $i] {
            dict lappend byplane $plane $i
        }
    }
    dict for {plane members} $byplane {
        set subset [lmap i $members {lindex $rects $i}]
        foreach group [groups $subset] {
            set first [root parent [lindex $members [lindex $group 0]]]
            foreach k [lrange $group 1 end] {
                set other [root parent [lindex $members $k]]
                if {$other != $first} {
                    set parent($other) $first
                }
            }
        }
    }

    # names on each net
    set names [dict create]
    set index $conductors
    foreach label $labels {
        lassign $label layer x0 y0 x1 y1 text
        if {[dict exists $planes $layer]} {
            set net [root parent $index]
            if {![dict exists $names $net] || $text ni [dict get $names $net]} {
                dict lappend names $net $text
            }
            incr index
        }
    }

    # Each net is named by its lowest, then leftmost, corner of ring, so
    # that the order of the file does not pick the piece reported.
    set corners [dict create]
    for {set i 0} {$i < $conductors} {incr i} {
        if {![lindex $ringpart $i]} {
            continue
        }
        set net [root parent $i]
        lassign [lindex $rects $i] x0 y0
        if {[dict exists $corners $net]} {
            lassign [dict get $corners $net] x y
            if {$y0 > $y || ($y0 == $y && $x0 >= $x)} {
                continue
            }
        }
        dict set corners $net [list $x0 $y0]
    }

    set problems {}
    dict for {net corner} $corners {
        lassign $corner x0 y0
        set netnames [expr {[dict exists $names $net] ? [dict get $names $net] : {}}]
        set grounds [lmap name $ground {expr {$name in $netnames ? $name : [continue]}}]
        if {![llength $grounds]} {
            lappend problems [list $x0 $y0 "is not on the ground net [join $ground { or }]"]
        } elseif {[llength $netnames] > 1} {
            set first [lindex $grounds 0]
            set others [lsearch -all -inline -not -exact $netnames $first]
            lappend problems [list $x0 $y0 "joins $first to [join [lsort $others] {, }]"]
        }
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $problems]]
}

# Check one cell, flattened from its own border. Returns a list of failure
# messages, empty when every transistor sits in grounded ring material.
proc hoya::ringcheck::check_cell {name folders ground {say puts}} {
    variable ring_layers
    set layout [flatten $name $folders]
    set paint [dict get $layout paint]
    set found [transistors $paint [dict get $layout owners]]
    if {![llength $found]} {
        return [list "ring check: $name: no transistor layer that the check reads"]
    }
    set ring {}
    foreach layer $ring_layers {
        if {[dict exists $paint $layer]} {
            lappend ring {*}[dict get $paint $layer]
        }
    }

    set failures {}
    foreach transistor [reached $ring $found] {
        lassign $transistor type box members held
        lassign $box x0 y0 x1 y1
        set tiles [lmap owner $held {lassign $owner id cell; string cat "$id ($cell): "}]
        lappend failures "ring check: $name: [join $tiles {}]$type at ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um has no closed ring"
    }
    foreach problem [ungrounded $paint [dict get $layout labels] $ground] {
        lassign $problem x y why
        lappend failures "ring check: $name: ring material at ([um $x], [um $y]) um $why"
    }

    set types {}
    foreach transistor $found {
        dict incr types [lindex $transistor 0]
    }
    set counted [lmap {type count} $types {string cat "$count $type"}]
    set verdict [expr {[llength $failures] ? "FAIL" : "pass"}]
    {*}$say "ring check: $name: [join $counted {, }] in [llength [bands $ring]] bands of ring material, $verdict"
    return $failures
}

# Cells to check in a layout: the top cell and every subcell below it that
# has cells of its own and holds a transistor, each from its own border.
proc hoya::ringcheck::tiles {name folders} {
    set layout [flatten $name $folders]
    set found [list $name]
    foreach child [dict get $layout children] {
        set inner [flatten $child $folders]
        if {![dict get $inner leaf] && [dict get $inner transistors]} {
            foreach one [tiles $child $folders] {
                if {$one ni $found} {
                    lappend found $one
                }
            }
        }
    }
    return $found
}

# Check layouts (paths of .mag files) and return their failure messages.
# Subcells are looked for beside each layout and then in the folders given.
# Cells that are subcircuits of the -netlist files rename the labels of
# their tiles to the nets of their instance lines.
proc hoya::ringcheck::check {paths args} {
    variable cells
    variable flat
    variable subcircuits
    variable netlists
    set options [hoya::check::options hoya::ringcheck \
        [list -path {} -ground VSS -tech [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.tech] -netlist {} -say puts] $args]
    array unset cells
    array unset flat
    set subcircuits {}
    set netlists {}
    read_tech [dict get $options -tech]
    set subcircuits [read_netlists [dict get $options -netlist]]
    set netlists [dict get $options -netlist]
    if {![llength $paths]} {
        fail "no layout given"
    }
    set failures {}
    set checked {}
    foreach path $paths {
        if {[file extension $path] ne ".mag" || ![file exists $path]} {
            lappend failures "ring check: no layout file $path"
            continue
        }
        set name [file rootname [file tail $path]]
        set folders [concat [list [file dirname $path]] [dict get $options -path]]
        if {[catch {
            foreach one [tiles $name $folders] {
                if {$one ni $checked} {
                    lappend checked $one
                    lappend failures {*}[check_cell $one $folders [dict get $options -ground] [dict get $options -say]]
                }
            }
        } message options_error]} {
            if {[dict get $options_error -errorcode] ne {HOYA RINGCHECK}} {
                return -options $options_error $message
            }
            lappend failures $message
        }
        array unset cells
        array unset flat
    }
    return $failures
}

# Block assembly

# Lengths are held in integers of the 5 nm grid. The metals are the kit's
# five; each via joins a metal to the one above, and its contact is drawn
# over the overlap of the two metals, shrunk on every side and again along
# its length, so that the enclosures that Magic's contact leaves out hold.
namespace eval hoya::block {
    variable metals {m1 m2 m3 m4 m5}
    variable least {m1 0.14 m2 0.14 m3 0.3 m4 0.3 m5 1.6}
    variable vias {
        m1 {via1 0.26 0 0.05}
        m2 {via2 0.28 0.03 0.05}
        m3 {via3 0.32 0.01 0.01}
        m4 {via4 1.18 0.15 0}
    }
    variable block
}

proc hoya::block::fail {message} {
    return -code error -errorcode {HOYA BLOCK} "hoya::block: $message"
}

proc hoya::block::steps {value} {
    return [expr {round($value / $::hoya::grid)}]
}

proc hoya::block::um {value} {
    return [format %.3f [expr {$value * $::hoya::grid}]]
}

proc hoya::block::where {rect} {
    lassign $rect x0 y0 x1 y1
    return "([um $x0], [um $y0]) to ([um $x1], [um $y1]) um"
}

# A length in um on the grid, from least to most, as grid steps.
proc hoya::block::length {what value least most} {
    if {![string is double -strict $value] || $value < $least || $value > $most
            || abs($value / $::hoya::grid - round($value / $::hoya::grid)) > 1e-6} {
        fail "$what must be a length from $least to $most um on the $::hoya::grid um grid, got \"$value\""
    }
    return [steps $value]
}

proc hoya::block::overlap {one two} {
    lassign $one ax0 ay0 ax1 ay1
    lassign $two bx0 by0 bx1 by1
    set x0 [expr {max($ax0, $bx0)}]
    set y0 [expr {max($ay0, $by0)}]
    set x1 [expr {min($ax1, $bx1)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }
    return [list $x0 $y0 $x1 $y1]
}

# Two rectangles that overlap or share an edge of some length
proc hoya::block::touch {one two} {
    lassign $one ax0 ay0 ax1 ay1
    lassign $two bx0 by0 bx1 by1
    set wide [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set high [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$wide >= 0 && $high >= 0 && $wide + $high > 0}]
}

# Build each tile of a block once, into the tile folder.
proc hoya::block::tiles {tiles} {
    set names {}
    foreach tile $tiles {
        lassign $tile name writer arguments
        if {$name in $names} {
            fail "tile $name is in the tile list twice"
        }
        puts "block: tile $name, hoya::$writer $arguments"
        hoya::$writer $name {*}$arguments
        lappend names $name
    }
    return $names
}

# Start a block from its tile list {tile writer arguments}, built, and its
# instance lines {instance nets tile}. Each tile's ports come from its netlist and its
# layout. A tile whose ground label lies on its outer edge has its outer
# ring as four more rectangles of that port, and a port along the whole
# lower edge (a MIM array's apron) is a frame with three more sides.
proc hoya::block::begin {name tiles instances} {
    variable block
    hoya::check::name hoya::block $name
    set block [dict create name $name tiles {} instances {} order {} placed {}]
    foreach entry $tiles {
        lassign $entry tile writer
        set netlist [file join $::hoya::outdir $tile.spice]
        if {![file exists $netlist] || ![file exists [file join $::hoya::outdir $tile.mag]]} {
            fail "tile $tile is not built in $::hoya::outdir"
        }
        set channel [open $netlist]
        set text [read $channel]
        close $channel
        set order [hoya::netlist::ports $text $tile]
        hoya::draw::forget $tile
        set box [lmap value [hoya::draw::abutment $tile] {steps $value}]
        set rects [dict create]
        foreach port [hoya::draw::ports_of $tile] {
            lassign $port port layer x0 y0 x1 y1
            set layer [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5} $layer]
            set rect [lmap value [list $x0 $y0 $x1 $y1] {steps $value}]
            dict lappend rects $port [list $layer {*}$rect]
            lassign $box bx0 by0 bx1 by1
            if {$writer eq "mim" && [lindex $rect 0] == $bx0 && [lindex $rect 1] == $by0 && [lindex $rect 2] == $bx1} {
                set thick [expr {[lindex $rect 3] - $by0}]
                foreach side [list [list $bx0 [expr {$by1 - $thick}] $bx1 $by1] \
                        [list $bx0 $by0 [expr {$bx0 + $thick}] $by1] \
                        [list [expr {$bx1 - $thick}] $by0 $bx1 $by1]] {
                    dict lappend rects $port [list $layer {*}$side]
                }
            } elseif {$writer ne "mim" && $layer eq "m1" && [lindex $rect 1] == $by0} {
                lassign $box bx0 by0 bx1 by1
                set ring [steps $::hoya::ring::width]
                foreach side [list [list $bx0 $by0 $bx1 [expr {$by0 + $ring}]] \
                        [list $bx0 [expr {$by1 - $ring}] $bx1 $by1] \
                        [list $bx0 $by0 [expr {$bx0 + $ring}] $by1] \
                        [list [expr {$bx1 - $ring}] $by0 $bx1 $by1]] {
                    dict lappend rects $port [list m1 {*}$side]
                }
            }
        }
        dict set block tiles $tile [dict create order $order box $box rects $rects]
    }
    foreach line $instances {
        lassign $line instance nets tile
        if {[dict exists $block instances $instance]} {
            fail "instance $instance is in the instance list twice"
        }
        if {![dict exists $block tiles $tile]} {
            fail "instance $instance uses tile $tile, which is not in the tile list"
        }
        set order [dict get $block tiles $tile order]
        if {[llength $nets] != [llength $order]} {
            fail "instance $instance gives [llength $nets] nets to the [llength $order] ports of $tile ([join $order])"
        }
        dict set block instances $instance [dict create tile $tile nets $nets]
        dict lappend block order $instance
    }
    return $name
}

# Place the instances from rows and columns of instance names and gaps in
# um, as {row ITEM ...} or {column ITEM ...}, where an item is an instance,
# a gap, or a row or column. An instance may be given as {instance h}, to
# mirror it left to right (v upside down, 180 both). A row sets its tiles'
# lower edges on one line from left to right, and a column their left
# edges from the bottom up.
proc hoya::block::place {layout} {
    variable block
    dict set block placed {}
    lassign [group $layout 0 0] width height
    set missing [lmap instance [dict get $block order] {
        expr {[dict exists $block placed $instance] ? [continue] : $instance}
    }]
    if {[llength $missing]} {
        fail "instances [join $missing {, }] are not placed"
    }

    # tiles may touch but not overlap
    set placed [dict keys [dict get $block placed]]
    for {set i 0} {$i < [llength $placed]} {incr i} {
        set one [lindex $placed $i]
        for {set j [expr {$i + 1}]} {$j < [llength $placed]} {incr j} {
            set two [lindex $placed $j]
            set common [overlap [box $one] [box $two]]
            if {[llength $common]} {
                lassign $common x0 y0 x1 y1
                fail "tiles $one and $two overlap by [um [expr {$x1 - $x0}]] by [um [expr {$y1 - $y0}]] um"
            }
        }
    }
    return [list [um $width] [um $height]]
}

# Lay out one row or column from x, y; returns its width and height.
proc hoya::block::group {layout x y} {
    variable block
    set kind [lindex $layout 0]
    if {$kind ni {row column}} {
        fail "a placement group must start with row or column, got \"[string range $layout 0 40]\""
    }
    set width 0
    set height 0
    set cursor 0
    foreach item [lrange $layout 1 end] {
        set orientation 0
        if {[llength $item] == 2 && [lindex $item 0] ni {row column}} {
            lassign $item item orientation
            if {$orientation ni {0 h v 180}} {
                fail "instance $item: orientation must be 0, h, v or 180, got \"$orientation\""
            }
        }
        if {[llength $item] > 1} {
            if {$kind eq "row"} {
                lassign [group $item [expr {$x + $cursor}] $y] across up
            } else {
                lassign [group $item $x [expr {$y + $cursor}]] across up
            }
        } elseif {[string is double -strict $item]} {
            incr cursor [length "a gap in a $kind" $item 0 1000]
            if {$kind eq "row"} {
                set width $cursor
            } else {
                set height $cursor
            }
            continue
        } else {
            if {![dict exists $block instances $item]} {
                fail "the placement names $item, which is not an instance"
            }
            if {[dict exists $block placed $item]} {
                fail "the placement names $item twice"
            }
            lassign [dict get $block tiles [dict get $block instances $item tile] box] x0 y0 x1 y1
            set across [expr {$x1 - $x0}]
            set up [expr {$y1 - $y0}]
            if {$kind eq "row"} {
                dict set block placed $item [list [expr {$x + $cursor}] $y $orientation]
            } else {
                dict set block placed $item [list $x [expr {$y + $cursor}] $orientation]
            }
        }
        if {$kind eq "row"} {
            incr cursor $across
            set width $cursor
            set height [expr {max($height, $up)}]
        } else {
            incr cursor $up
            set height $cursor
            set width [expr {max($width, $across)}]
        }
    }
    return [list $width $height]
}

proc hoya::block::instance {instance} {
    variable block
    if {![dict exists $block instances $instance]} {
        fail "no instance $instance in [dict get $block name]"
    }
    if {![dict exists $block placed $instance]} {
        fail "instance $instance is not placed yet"
    }
    return [dict get $block instances $instance]
}

# Placed box of an instance, in grid steps.
proc hoya::block::box {instance} {
    variable block
    set tile [dict get [instance $instance] tile]
    lassign [dict get $block tiles $tile box] x0 y0 x1 y1
    lassign [dict get $block placed $instance] x y
    return [list $x $y [expr {$x + $x1 - $x0}] [expr {$y + $y1 - $y0}]]
}

# Rectangles of one port of an instance as {layer x0 y0 x1 y1}, in grid steps.
proc hoya::block::rects {instance port} {
    variable block
    set tile [dict get [instance $instance] tile]
    set rects [dict get $block tiles $tile rects]
    if {![dict exists $rects $port]} {
        fail "tile $tile of $instance has no port $port on metal; it has [join [dict keys $rects] {, }]"
    }
    lassign [dict get $block tiles $tile box] bx0 by0 bx1 by1
    lassign [dict get $block placed $instance] x y orientation
    return [lmap rect [dict get $rects $port] {
        lassign $rect layer x0 y0 x1 y1
        if {$orientation in {h 180}} {
            lassign [list [expr {$bx0 + $bx1 - $x1}] [expr {$bx0 + $bx1 - $x0}]] x0 x1
        }
        if {$orientation in {v 180}} {
            lassign [list [expr {$by0 + $by1 - $y1}] [expr {$by0 + $by1 - $y0}]] y0 y1
        }
        list $layer [expr {$x0 - $bx0 + $x}] [expr {$y0 - $by0 + $y}] [expr {$x1 - $bx0 + $x}] [expr {$y1 - $by0 + $y}]
    }]
}

# The labelled rectangle of a port in um, x0 y0 x1 y1, and its box in um.
proc hoya::block::port {instance port} {
    return [lmap value [lrange [lindex [rects $instance $port] 0] 1 end] {um $value}]
}

proc hoya::block::extent {instance} {
    return [lmap value [box $instance] {um $value}]
}

# Every port rectangle of the placed block as {net layer x0 y0 x1 y1 owner}.
proc hoya::block::port_shapes {} {
    variable block
    set shapes {}
    dict for {instance entry} [dict get $block instances] {
        set tile [dict get $entry tile]
        foreach port [dict get $block tiles $tile order] net [dict get $entry nets] {
            if {![dict exists $block tiles $tile rects $port]} {
                continue
            }
            foreach rect [rects $instance $port] {
                lappend shapes [list $net {*}$rect $instance.$port]
            }
        }
    }
    return $shapes
}

# Rectangles of a route {net layer width points}, one for each segment.
# The route ends flush at its first and last points, and each segment runs
# on by half the width at a bend, so that corners fill.
proc hoya::block::segments {index route} {
    variable metals
    variable least
    if {[llength $route] != 4} {
        fail "route $index must be {net layer width points}, got \"[string range $route 0 60]\""
    }
    lassign $route net layer width points
    set what "route $index of $net"
    if {$layer ni $metals} {
        fail "$what: layer $layer is not a metal of the kit ([join $metals {, }])"
    }
    set width [length "$what: the width on $layer" $width [dict get $least $layer] 100]
    if {$width % 2} {
        fail "$what: the width must be a whole number of 10 nm, got [um $width] um"
    }
    if {[llength $points] < 4 || [llength $points] % 2} {
        fail "$what: the points must be two or more x y pairs, got \"$points\""
    }
    set half [expr {$width / 2}]
    set steps [lmap value $points {length "$what: a point" $value -10000 10000}]
    set rects {}
    set last [expr {[llength $steps] / 2 - 2}]
    set index 0
    foreach {x0 y0} [lrange $steps 0 end-2] {x1 y1} [lrange $steps 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            fail "$what: the segment from ([um $x0], [um $y0]) to ([um $x1], [um $y1]) um is not straight"
        }
        if {$x0 == $x1 && $y0 == $y1} {
            fail "$what: two points at ([um $x0], [um $y0]) um make a segment of no length"
        }
        set before [expr {$index > 0 ? $half : 0}]
        set after [expr {$index < $last ? $half : 0}]
        if {$x0 > $x1 || $y0 > $y1} {
            lassign [list $before $after] after before
        }
        if {$y0 == $y1} {
            lappend rects [list [expr {min($x0, $x1) - $before}] [expr {$y0 - $half}] \
                [expr {max($x0, $x1) + $after}] [expr {$y0 + $half}]]
        } else {
            lappend rects [list [expr {$x0 - $half}] [expr {min($y0, $y1) - $before}] \
                [expr {$x0 + $half}] [expr {max($y0, $y1) + $after}]]
        }
        incr index
    }
    return [list $net $layer $rects]
}

# Junctions of one net between shapes on different metals, as
# {low high rect what}, and an error for any short to another net.
proc hoya::block::junctions {routes ports} {
    variable metals
    set shapes {}
    set index 0
    foreach route $routes {
        lassign $route net layer rects
        incr index
        foreach rect $rects {
            lappend shapes [list $net $layer {*}$rect "route $index"]
        }
    }
    set all [concat $shapes $ports]
    set found {}

    # routes against everything: shorts on one metal, vias between metals
    for {set i 0} {$i < [llength $shapes]} {incr i} {
        lassign [lindex $shapes $i] net layer x0 y0 x1 y1 what
        for {set j 0} {$j < [llength $all]} {incr j} {
            if {$j == $i} {
                continue
            }
            lassign [lindex $all $j] other otherlayer ox0 oy0 ox1 oy1 otherwhat
            if {$other ne $net && $otherlayer eq $layer && [touch [list $x0 $y0 $x1 $y1] [list $ox0 $oy0 $ox1 $oy1]]} {
                fail "$what of $net on $layer at [where [list $x0 $y0 $x1 $y1]] touches $otherwhat of $other"
            }
            set common [overlap [list $x0 $y0 $x1 $y1] [list $ox0 $oy0 $ox1 $oy1]]
            if {![llength $common]} {
                continue
            }
            if {$other eq $net && $otherlayer ne $layer && ($j >= [llength $shapes] || $j > $i)} {
                set low [lindex [lsort [list $layer $otherlayer]] 0]
                set high [lindex [lsort [list $layer $otherlayer]] 1]
                lappend found [list $net $low $high $common "$what and $otherwhat" $i $j]
            }
        }
    }

    # a shape of the net on a metal between the two that covers the whole
    # overlap takes the junction in two parts instead
    set kept {}
    foreach junction $found {
        lassign $junction net low high common
        lassign $common x0 y0 x1 y1
        set between [lrange $metals [expr {[lsearch $metals $low] + 1}] [expr {[lsearch $metals $high] - 1}]]
        set covered 0
        foreach shape $all {
            lassign $shape other layer sx0 sy0 sx1 sy1
            if {$other eq $net && $layer in $between && $sx0 <= $x0 && $sy0 <= $y0 && $sx1 >= $x1 && $sy1 >= $y1} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            lappend kept $junction
        }
    }
    set found $kept

    # a junction inside a larger one between the same metals is already made
    set kept {}
    set count [llength $found]
    for {set j 0} {$j < $count} {incr j} {
        lassign [lindex $found $j] net low high common
        lassign $common x0 y0 x1 y1
        set inside 0
        for {set k 0} {$k < $count && !$inside} {incr k} {
            lassign [lindex $found $k] other otherlow otherhigh larger
            if {$k == $j || $other ne $net || $otherlow ne $low || $otherhigh ne $high} {
                continue
            }
            lassign $larger lx0 ly0 lx1 ly1
            if {$lx0 <= $x0 && $ly0 <= $y0 && $lx1 >= $x1 && $ly1 >= $y1 && ($larger ne $common || $k < $j)} {
                set inside 1
            }
        }
        if {!$inside} {
            lappend kept [lindex $found $j]
        }
    }
    set found $kept

    # the metals between the two of a junction must be free of other nets
    foreach junction $found {
        lassign $junction net low high common what
        foreach layer [lrange $metals [expr {[lsearch $metals $low] + 1}] [expr {[lsearch $metals $high] - 1}]] {
            foreach shape $all {
                lassign $shape other otherlayer ox0 oy0 ox1 oy1 otherwhat
                if {$other ne $net && $otherlayer eq $layer && [touch $common [list $ox0 $oy0 $ox1 $oy1]]} {
                    fail "the via stack of $net between $what at [where $common] crosses $otherwhat of $other on $layer"
                }
            }
        }
    }
    return $found
}

# Every shape of a net, its routes, its tiles' ports and its pin, must be
# joined in one piece through shapes that touch on one metal and junctions
# that have their vias. Shapes are {net layer x0 y0 x1 y1 owner}.
proc hoya::block::reach {routes all contacts} {
    set count [llength $all]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $all $i] net layer x0 y0 x1 y1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $all $j] other otherlayer ox0 oy0 ox1 oy1
            if {$other ne $net || $otherlayer ne $layer} {
                continue
            }
            set wide [expr {min($x1, $ox1) - max($x0, $ox0)}]
            set high [expr {min($y1, $oy1) - max($y0, $oy0)}]
            if {$wide >= 0 && $high >= 0 && $wide + $high > 0} {
                merge parent $i $j
            }
        }
    }
    foreach entry $contacts {
        lassign $entry junction vias
        if {[llength $vias]} {
            merge parent [lindex $junction 5] [lindex $junction 6]
        }
    }
    # port rectangles of one instance's port are one piece inside the tile
    set first [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set owner [lindex $all $i 6]
        if {[dict exists $first $owner]} {
            merge parent $i [dict get $first $owner]
        } else {
            dict set first $owner $i
        }
    }

    # every shape of a net in one piece
    set pieces [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $all $i 0]
        set root [hoya::ringcheck::root parent $i]
        if {![dict exists $pieces $net $root]} {
            dict set pieces $net $root {}
        }
        dict set pieces $net $root [concat [dict get $pieces $net $root] [list $i]]
    }
    dict for {net roots} $pieces {
        if {[dict size $roots] < 2} {
            continue
        }
        set names {}
        dict for {root members} $roots {
            set owners [lsort -unique [lmap i $members {lindex $all $i 6}]]
            lappend names "{[join [lrange $owners 0 3] {, }][expr {[llength $owners] > 4 ? ", ..." : ""}]}"
        }
        set small {}
        foreach entry $contacts {
            lassign $entry junction vias
            if {![llength $vias] && [lindex $junction 0] eq $net} {
                lappend small "[lindex $junction 4] at [where [lindex $junction 3]]"
            }
        }
        set why [expr {[llength $small] ? "; a via does not fit the junction of [join $small {, }]" : ""}]
        fail "net $net is in [dict size $roots] pieces: [join $names {, }]$why"
    }
}

proc hoya::block::merge {arrayname i j} {
    upvar 1 $arrayname parent
    set one [hoya::ringcheck::root parent $i]
    set two [hoya::ringcheck::root parent $j]
    if {$one != $two} {
        set parent($one) $two
    }
}

# Contacts of a junction's via stack, as {via rect}, or none where the
# overlap is too small for a contact.
proc hoya::block::stack {junction} {
    variable metals
    variable vias
    lassign $junction net low high common what
    set result {}
    foreach layer [lrange $metals [lsearch $metals $low] [expr {[lsearch $metals $high] - 1}]] {
        lassign [dict get $vias $layer] via smallest around along
        lassign $common x0 y0 x1 y1
        set around [steps $around]
        set along [steps $along]
        set x0 [expr {$x0 + $around}]
        set y0 [expr {$y0 + $around}]
        set x1 [expr {$x1 - $around}]
        set y1 [expr {$y1 - $around}]
        if {$x1 - $x0 >= $y1 - $y0} {
            incr x0 $along
            incr x1 -$along
        } else {
            incr y0 $along
            incr y1 -$along
        }
        if {min($x1 - $x0, $y1 - $y0) < [steps $smallest]} {
            return {}
        }
        lappend result [list $via [list $x0 $y0 $x1 $y1]]
    }
    return $result
}

# Draw the block: the tiles at their places with the schematic's instance
# names, the routes, a via stack at every junction of a net between two
# metals, and the pins {net layer x0 y0 x1 y1} in um on its edge, in the
# order of the block's ports. Everything is checked before Magic draws, and
# the layout is written only once the whole block is drawn.
proc hoya::block::finish {routes pins ports netlist} {
    variable block
    variable metals
    set name [dict get $block name]
    set portshapes [port_shapes]
    set nets $ports
    dict for {instance entry} [dict get $block instances] {
        lappend nets {*}[dict get $entry nets]
    }
    foreach route $routes {
        if {[lindex $route 0] ni $nets} {
            fail "route of [lindex $route 0]: no instance or port of $name is on that net"
        }
    }
    foreach pin $pins {
        if {[llength [lsearch -all -exact -index 0 $pins [lindex $pin 0]]] > 1} {
            fail "pin [lindex $pin 0] is given twice"
        }
    }
    set drawn {}
    set index 0
    foreach route $routes {
        lappend drawn [segments [incr index] $route]
    }

    # pins on metal at the edge, each on a shape of its net
    set all {}
    foreach instance [dict keys [dict get $block placed]] {
        lappend all [box $instance]
    }
    foreach route $drawn {
        lappend all {*}[lindex $route 2]
    }
    set pinshapes {}
    foreach pin $pins {
        if {[llength $pin] != 6} {
            fail "a pin must be {net layer x0 y0 x1 y1}, got \"[string range $pin 0 60]\""
        }
        lassign $pin net layer
        if {$net ni $ports} {
            fail "pin $net is not a port of $name ([join $ports])"
        }
        if {$layer ni $metals} {
            fail "pin $net: layer $layer is not a metal of the kit ([join $metals {, }])"
        }
        set rect [lmap value [lrange $pin 2 end] {length "pin $net: a corner" $value -10000 10000}]
        lappend pinshapes [list $net $layer {*}$rect "pin $net"]
        lappend all $rect
    }
    set missing [lmap port $ports {expr {[lsearch -exact -index 0 $pins $port] >= 0 ? [continue] : $port}}]
    if {[llength $missing]} {
        fail "ports [join $missing {, }] of $name have no pin"
    }
    lassign [lindex $all 0] left bottom right top
    foreach rect $all {
        lassign $rect x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    set shapes $portshapes
    foreach route $drawn {
        lassign $route net layer rects
        foreach rect $rects {
            lappend shapes [list $net $layer {*}$rect]
        }
    }
    foreach shape $pinshapes {
        lassign $shape net layer x0 y0 x1 y1
        if {$x0 != $left && $y0 != $bottom && $x1 != $right && $y1 != $top} {
            fail "pin $net at [where [list $x0 $y0 $x1 $y1]] is not on the edge of $name"
        }
        set joined 0
        foreach shape $shapes {
            lassign $shape other otherlayer ox0 oy0 ox1 oy1
            if {$otherlayer ne $layer || ![llength [overlap [list $x0 $y0 $x1 $y1] [list $ox0 $oy0 $ox1 $oy1]]]} {
                continue
            }
            if {$other ne $net} {
                fail "pin $net on $layer overlaps a shape of $other"
            }
            set joined 1
        }
        if {!$joined} {
            fail "pin $net on $layer at [where [list $x0 $y0 $x1 $y1]] touches no shape of $net on $layer"
        }
    }

    set contacts {}
    set others [concat $portshapes $pinshapes]
    foreach junction [junctions $drawn $others] {
        lappend contacts [list $junction [stack $junction]]
    }
    set all {}
    set index 0
    foreach route $drawn {
        lassign $route net layer rects
        incr index
        foreach rect $rects {
            lappend all [list $net $layer {*}$rect "route $index"]
        }
    }
    reach $drawn [concat $all $others] $contacts

    # draw, and leave nothing if Magic fails part way
    try {
        hoya::draw::begin $name
        foreach instance [dict get $block order] {
            set tile [dict get $block instances $instance tile]
            lassign [dict get $block placed $instance] x y orientation
            set placed [hoya::draw::place $tile [um $x] [um $y] $orientation]
            select cell $placed
            identify $instance
            select clear
        }
        foreach route $drawn {
            lassign $route net layer rects
            foreach rect $rects {
                hoya::draw::rect $layer {*}[lmap value $rect {um $value}]
            }
        }
        foreach entry $contacts {
            lassign $entry junction vias
            if {![llength $vias]} {
                continue
            }
            lassign $junction net low high common
            foreach layer [lrange $metals [lsearch $metals $low] [lsearch $metals $high]] {
                hoya::draw::rect $layer {*}[lmap value $common {um $value}]
            }
            foreach contact $vias {
                lassign $contact via rect
                hoya::draw::rect $via {*}[lmap value $rect {um $value}]
            }
        }
        foreach port $ports {
            set shape [lsearch -inline -exact -index 0 $pinshapes $port]
            lassign $shape net layer x0 y0 x1 y1
            set rect [lmap value [list $x0 $y0 $x1 $y1] {um $value}]
            hoya::draw::rect $layer {*}$rect
            hoya::draw::port $net $layer {*}$rect
        }
    } on error {message options} {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            cellname delete $name
        }
        return -options $options $message
    }
    hoya::draw::publish $name $netlist
    puts "block: $name, [dict size [dict get $block placed]] instances, [llength $drawn] routes,\
        [llength [lsearch -all -not -index 1 -exact $contacts {}]] via stacks, [um [expr {$right - $left}]] by [um [expr {$top - $bottom}]] um"
    return [list [um $left] [um $bottom] [um $right] [um $top]]
}

# Drawing steps in Magic

namespace eval hoya::draw {}

proc hoya::draw::um {value} {
    return [format %.3fum $value]
}

proc hoya::draw::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Start an empty cell of this name as the edit cell.
proc hoya::draw::begin {name} {
    addpath $::hoya::leafdir
    addpath $::hoya::outdir
    # create the cell in memory first, so that an old file of that name is not read
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    box 0um 0um 0um 0um
    return $name
}

# Place a leaf or tile so that its abutment box has its lower left at (x, y).
# Orientation 90 turns a leaf clockwise, so a side piece then stands upright.
# Orientation v turns it upside down, h mirrors it left to right, and 180
# does both.
proc hoya::draw::place {cell x y {orientation 0}} {
    lassign [abutment $cell] left bottom right top
    switch -- $orientation {
        0 {
            set origin [list [expr {$x - $left}] [expr {$y - $bottom}]]
        }
        90 {
            if {$left != 0 || $bottom != 0} {
                return -code error "hoya::draw::place: only a leaf with its origin at its corner can be turned"
            }
            set origin [list $x [expr {$y + $right}]]
        }
        v {
            set origin [list [expr {$x - $left}] [expr {$y + $top}]]
        }
        h {
            set origin [list [expr {$x + $right}] [expr {$y - $bottom}]]
        }
        180 {
            set origin [list [expr {$x + $right}] [expr {$y + $top}]]
        }
        default {
            return -code error "hoya::draw::place: orientation must be 0, 90, v, h or 180, got \"$orientation\""
        }
    }
    box [um $x] [um $y] [um $x] [um $y]
    set instance [getcell $cell $orientation child 0 0 parent [um [lindex $origin 0]] [um [lindex $origin 1]]]
    if {$instance eq ""} {
        return -code error "hoya::draw::place: Magic could not place $cell"
    }
    return $instance
}

# Place columns by rows copies of a square leaf on its pitch from the origin.
proc hoya::draw::array {cell columns rows pitch} {
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place $cell [expr {$column * $pitch}] [expr {$row * $pitch}]
        }
    }
}

# The saved layout of a cell, from the build folder or the leaves.
proc hoya::draw::path {cell} {
    foreach folder [list $::hoya::outdir $::hoya::leafdir] {
        if {[file exists [file join $folder $cell.mag]]} {
            return [file join $folder $cell.mag]
        }
    }
    return -code error "hoya::draw: no layout of $cell in $::hoya::outdir or $::hoya::leafdir"
}

# Lines of a saved layout, and the size of its file unit in um.
proc hoya::draw::read_layout {cell} {
    set channel [open [path $cell]]
    set lines [split [read $channel] \n]
    close $channel
    set unit 0.01
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
    }
    return [list $lines $unit]
}

proc hoya::draw::snap {value} {
    return [expr {round($value / $::hoya::grid) * $::hoya::grid}]
}

# Abutment box of a saved cell in um (x0 y0 x1 y1), from its FIXED_BBOX,
# or its extent where it has none.
proc hoya::draw::abutment {cell} {
    variable boxes
    if {[info exists boxes($cell)]} {
        return $boxes($cell)
    }
    lassign [read_layout $cell] lines unit
    set found {}
    foreach line $lines {
        if {[regexp {^string\s+FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> x0 y0 x1 y1]} {
            foreach value [list $x0 $y0 $x1 $y1] {
                lappend found [snap [expr {$value * $unit}]]
            }
        }
    }
    if {$found eq ""} {
        set found [extent $cell]
    }
    set boxes($cell) $found
    return $found
}

# Extent of a cell in um, measured on a copy placed at the origin of a
# scratch cell. It leaves no edit cell, so call it before begin.
proc hoya::draw::extent {cell} {
    addpath $::hoya::leafdir
    addpath $::hoya::outdir
    # a fresh scratch cell each time, since a copy left from an earlier
    # call would widen the box and keep an old version of the cell in use
    if {[lsearch -exact [cellname list allcells] hoya_scratch] >= 0} {
        cellname delete hoya_scratch
    }
    load hoya_scratch -silent
    box 0um 0um 0um 0um
    set instance [getcell $cell child 0 0 parent 0um 0um]
    select cell $instance
    set scale [cif scale out]
    set found {}
    foreach value [box values] {
        lappend found [snap [expr {$value * $scale}]]
    }
    return $found
}

proc hoya::draw::forget {cell} {
    variable boxes
    unset -nocomplain boxes($cell)
}

# Label a port on metal; ports are numbered in the order they are made.
proc hoya::draw::port {name layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    magic::port make
}

# Ports of a saved cell as {name layer x0 y0 x1 y1} in um, in port order.
proc hoya::draw::ports_of {cell} {
    lassign [read_layout $cell] lines unit
    set found {}
    set last ""
    foreach line $lines {
        if {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\S+\s+(?:.*\s)?(\S+)$} $line -> layer x0 y0 x1 y1 text]} {
            set last [list $text $layer $x0 $y0 $x1 $y1]
        } elseif {[regexp {^port\s+(\d+)} $line -> index] && $last ne ""} {
            lassign $last text layer x0 y0 x1 y1
            lappend found [list $index $text $layer \
                [snap [expr {$x0 * $unit}]] [snap [expr {$y0 * $unit}]] [snap [expr {$x1 * $unit}]] [snap [expr {$y1 * $unit}]]]
            set last ""
        }
    }
    set result {}
    foreach entry [lsort -integer -index 0 $found] {
        lappend result [lrange $entry 1 end]
    }
    return $result
}

# Save the layout, its GDS and its netlist under temporary names, then move
# all three into place, so that a failed call leaves nothing half written.
proc hoya::draw::publish {name netlist} {
    set outdir $::hoya::outdir
    file mkdir $outdir
    set staging [file join $outdir .staging-$name]
    file delete -force $staging
    file mkdir $staging
    try {
        load $name -silent
        box 0um 0um 0um 0um
        property generator hoya
        # save with no path, since Magic takes a path given to save into the cell name
        cellname filepath $name $staging
        save
        gds write [file join $staging $name.gds]
        set channel [open [file join $staging $name.spice] w]
        puts -nonewline $channel $netlist
        close $channel
        foreach suffix {mag gds spice} {
            if {![file exists [file join $staging $name.$suffix]]} {
                return -code error "hoya: Magic did not write $name.$suffix"
            }
        }
        foreach suffix {mag gds spice} {
            file rename -force [file join $staging $name.$suffix] [file join $outdir $name.$suffix]
        }
        cellname filepath $name $outdir
    } on error {message options} {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            cellname delete $name
        }
        return -options $options $message
    } finally {
        file delete -force $staging
    }
    puts "hoya: wrote $outdir/$name.mag, .gds and .spice"
}

# Grounded p+ guard ring

namespace eval hoya::ring {
    variable side 0.72
    variable width 0.41
}

# Paint a closed ring of strips whose inner edge lies on or outside the box
# x0 y0 x1 y1 (um), into the edit cell. Each side is a whole number of side
# pieces, so the inner box grows to fit and stays centred on the grid.
# Returns the outer box of the ring.
proc hoya::ring::around {x0 y0 x1 y1 strips} {
    variable side
    variable width
    set grid $::hoya::grid
    set columns [expr {int(ceil(($x1 - $x0) / $side - 1e-9))}]
    set rows [expr {int(ceil(($y1 - $y0) / $side - 1e-9))}]
    set columns [expr {max($columns, 1)}]
    set rows [expr {max($rows, 1)}]
    set left [expr {$x0 - floor(($columns * $side - ($x1 - $x0)) / 2.0 / $grid + 1e-9) * $grid}]
    set bottom [expr {$y0 - floor(($rows * $side - ($y1 - $y0)) / 2.0 / $grid + 1e-9) * $grid}]
    set right [expr {$left + $columns * $side}]
    set top [expr {$bottom + $rows * $side}]

    for {set strip 0} {$strip < $strips} {incr strip} {
        set below [expr {$bottom - ($strip + 1) * $width}]
        set above [expr {$top + $strip * $width}]
        set before [expr {$left - ($strip + 1) * $width}]
        set after [expr {$right + $strip * $width}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$left + $column * $side}]
            hoya::draw::place ptap_side $x $below
            hoya::draw::place ptap_side $x $above
        }
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$bottom + $row * $side}]
            hoya::draw::place ptap_side $before $y 90
            hoya::draw::place ptap_side $after $y 90
        }
    }

    # corners, strips by strips at each
    for {set outward 0} {$outward < $strips} {incr outward} {
        for {set upward 0} {$upward < $strips} {incr upward} {
            foreach x [list [expr {$left - ($outward + 1) * $width}] [expr {$right + $outward * $width}]] {
                foreach y [list [expr {$bottom - ($upward + 1) * $width}] [expr {$top + $upward * $width}]] {
                    hoya::draw::place ptap_corner $x $y
                }
            }
        }
    }

    # ground label on the outermost bottom strip, over metal drawn here too
    set outer [list [expr {$left - $strips * $width}] [expr {$bottom - $strips * $width}] \
        [expr {$right + $strips * $width}] [expr {$top + $strips * $width}]]
    set labelbox [list $left [lindex $outer 1] [expr {$left + $side}] [expr {[lindex $outer 1] + $width}]]
    return [list $outer $labelbox]
}

# Label the ring as the ground port, VSS unless a tile names its own ground.
proc hoya::ring::label {labelbox {name VSS}} {
    hoya::draw::rect m1 {*}$labelbox
    hoya::draw::port $name m1 {*}$labelbox
}

# hoya::ring NAME -cell INNER ?-spacing UM? ?-strips N?
proc hoya::ring {name args} {
    set command hoya::ring
    set options [hoya::check::options $command {-cell "" -spacing 0.5 -strips 1} $args]
    hoya::check::name $command $name
    set inner [dict get $options -cell]
    set layout [file join $::hoya::outdir $inner.mag]
    set schematic [file join $::hoya::outdir $inner.spice]
    if {$inner eq "" || ![file exists $layout] || ![file exists $schematic]} {
        hoya::check::fail $command -cell "must name a tile already built in $::hoya::outdir, got \"$inner\""
    }
    if {$inner eq $name} {
        hoya::check::fail $command -cell "must differ from the name of the new cell, got \"$inner\""
    }
    set spacing [hoya::check::microns $command -spacing [dict get $options -spacing] 0.3 10]
    set strips [hoya::check::integer $command -strips [dict get $options -strips] 1 4]

    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set netports [hoya::netlist::ports $text $inner]
    set ports [hoya::draw::ports_of $inner]
    set names {}
    foreach entry $ports {
        lappend names [lindex $entry 0]
    }
    if {[lsort $names] ne [lsort $netports]} {
        set shown [expr {[llength $names] ? [join $names] : "none"}]
        hoya::check::fail $command -cell "has layout ports $shown but netlist ports [join $netports]"
    }

    hoya::draw::forget $inner
    lassign [hoya::draw::abutment $inner] x0 y0 x1 y1
    hoya::draw::begin $name
    hoya::draw::place $inner $x0 $y0
    lassign [hoya::ring::around [expr {$x0 - $spacing}] [expr {$y0 - $spacing}] \
        [expr {$x1 + $spacing}] [expr {$y1 + $spacing}] $strips] outer labelbox
    set all $netports
    if {"VSS" ni $all} {
        lappend all VSS
    }
    foreach wanted $all {
        if {$wanted eq "VSS"} {
            hoya::ring::label $labelbox
            continue
        }
        lassign [lsearch -inline -index 0 $ports $wanted] port layer px0 py0 px1 py1
        hoya::draw::rect $layer $px0 $py0 $px1 $py1
        hoya::draw::port $port $layer $px0 $py0 $px1 $py1
    }
    set line "X0 [join $netports] $inner"
    set netlist "$text\n[hoya::netlist::subckt $name $all [list $line] $command]"
    hoya::draw::publish $name $netlist
    return $name
}

# Multi-finger RF device

# Each type has its gate length, the finger pitch, the lower edges of the
# bottom gate bus and of the channel, the n-tap strip (lower and upper
# edge, none for an nfet) and the net of the body, all as its leaves draw
# them. The leaf height is the channel's lower edge plus W plus 0.53 um.
namespace eval hoya::device {
    variable metrics {
        nlvt {length 0.35 pitch 0.66 bus 0 channel 0.53 tap {} body VSS}
        plvt {length 0.35 pitch 0.66 bus 0.6 channel 1.13 tap {0.18 0.47} body B}
        nnvt {length 0.5 pitch 0.8 bus 0 channel 0.53 tap {} body VSS}
    }

    # The gate strips on metal1 that join the top and bottom gate buses, one
    # beyond each end of the row of fingers, as their inner and outer edge's
    # distance from that end. Only the strip before the first finger is the
    # port G.
    variable strip {0.29 0.55}
}

# Distance in x from the labelled gate strip to the unlabelled one at the
# far end of a tile of this type and finger count, for a block that feeds
# the gate buses from both ends.
proc hoya::device::far_gate {type fingers} {
    variable metrics
    variable strip
    lassign $strip inner outer
    return [expr {$fingers * [dict get $metrics $type pitch] + $inner + $outer}]
}

# Finger widths that have a leaf, for one device type.
proc hoya::device::widths {type} {
    set found {}
    foreach path [glob -nocomplain -directory $::hoya::leafdir ${type}_finger_*.mag] {
        if {[regexp "^${type}_finger_(\\d+(?:p\\d+)?)\\.mag$" [file tail $path] -> width]} {
            lappend found [string map {p .} $width]
        }
    }
    return [lsort -real $found]
}

# Check every parameter and return the plan of the tile as a dict.
proc hoya::device::plan {name arguments} {
    variable metrics
    set command hoya::device
    set defaults {-type nlvt -width 1 -fingers 2 -length {} -spacing 0.5 -strips 1}
    set options [hoya::check::options $command $defaults $arguments]
    hoya::check::name $command $name
    set type [hoya::check::choice $command -type [dict get $options -type] [dict keys $metrics]]
    set widths [widths $type]
    if {![llength $widths]} {
        hoya::check::fail $command -type "$type has no finger leaf in $::hoya::leafdir"
    }
    set width [hoya::check::choice $command -width [dict get $options -width] $widths]
    set fingers [hoya::check::integer $command -fingers [dict get $options -fingers] 1 64]
    if {![dict exists $arguments -length]} {
        dict set options -length [dict get $metrics $type length]
    }
    set length [hoya::check::choice $command -length [dict get $options -length] [list [dict get $metrics $type length]]]
    set spacing [hoya::check::microns $command -spacing [dict get $options -spacing] 0.3 5]
    set strips [hoya::check::integer $command -strips [dict get $options -strips] 1 4]
    return [dict create name $name type $type width $width fingers $fingers \
        length $length spacing $spacing strips $strips]
}

# Ports in netlist order: a pfet brings out its n-well as B, while the
# body of an n-type device is the substrate, so VSS.
proc hoya::device::ports {type} {
    variable metrics
    if {[dict get $metrics $type body] eq "B"} {
        return {D G S B VSS}
    }
    return {D G S VSS}
}

# The schematic netlist, written from the plan. Every finger is its own
# device and takes half of the diffusion between two gates on each side,
# as extraction gives an inner finger, so that the schematic carries the
# junction capacitance of the drawn drains.
proc hoya::device::netlist {plan} {
    variable metrics
    set type [dict get $plan type]
    set body [dict get $metrics $type body]
    set strip [expr {([dict get $metrics $type pitch] - [dict get $metrics $type length]) / 2.0}]
    set lines {}
    for {set finger 0} {$finger < [dict get $plan fingers]} {incr finger} {
        lappend lines [hoya::netlist::mos M$finger D G S $body $type \
            [dict get $plan length] [dict get $plan width] $strip]
    }
    return [hoya::netlist::subckt [dict get $plan name] [ports $type] $lines hoya::device]
}

# hoya::device NAME ?-type nlvt|plvt|nnvt? ?-width W? ?-fingers N? ?-length L? ?-spacing UM? ?-strips N?
proc hoya::device {name args} {
    set plan [hoya::device::plan $name $args]
    set netlist [hoya::device::netlist $plan]
    dict with plan {}
    set geometry [dict get $hoya::device::metrics $type]
    dict with geometry {}
    set leaf ${type}_finger_[string map {. p} $width]
    set diff0 $channel
    set diff1 [expr {$diff0 + $width}]
    set height [expr {$diff1 + 0.53}]
    set end [expr {$fingers * $pitch}]

    hoya::draw::begin $name

    # fingers
    for {set finger 0} {$finger < $fingers} {incr finger} {
        hoya::draw::place $leaf [expr {$finger * $pitch}] 0
    }

    # source columns down to the source bus, drain columns up to the drain bus
    set sourcebus [list -0.13 -0.8 [expr {$end + 0.13}] -0.3]
    set drainbus [list -0.13 [expr {$height + 0.3}] [expr {$end + 0.13}] [expr {$height + 0.8}]]
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$column * $pitch}]
        hoya::draw::rect via1 [expr {$x - 0.13}] [expr {$diff0 + 0.09}] [expr {$x + 0.13}] [expr {$diff1 - 0.09}]
        if {$column % 2} {
            hoya::draw::rect m2 [expr {$x - 0.13}] [expr {$diff0 + 0.06}] [expr {$x + 0.13}] [lindex $drainbus 3]
        } else {
            hoya::draw::rect m2 [expr {$x - 0.13}] [lindex $sourcebus 1] [expr {$x + 0.13}] [expr {$diff1 - 0.06}]
        }
    }
    hoya::draw::rect m2 {*}$sourcebus
    hoya::draw::rect m2 {*}$drainbus

    # gate buses joined at both ends
    lassign $hoya::device::strip inner outer
    foreach {x0 x1} [list -$outer 0 $end [expr {$end + $outer}]] {
        hoya::draw::rect m1 $x0 [expr {$bus + 0.05}] $x1 [expr {$bus + 0.28}]
        hoya::draw::rect m1 $x0 [expr {$height - 0.28}] $x1 [expr {$height - 0.05}]
    }
    set gate [list -$outer [expr {$bus + 0.05}] -$inner [expr {$height - 0.05}]]
    hoya::draw::rect m1 {*}$gate
    hoya::draw::rect m1 [expr {$end + $inner}] [expr {$bus + 0.05}] [expr {$end + $outer}] [expr {$height - 0.05}]

    # n-tap strip of a pfet, continuous across the fingers
    if {[llength $tap]} {
        set well [list 0 [lindex $tap 0] $end [lindex $tap 1]]
        hoya::draw::rect m1 {*}$well
    }

    # ring, then ports in netlist order
    lassign [hoya::ring::around [expr {-$outer - $spacing}] [expr {-0.8 - $spacing}] \
        [expr {$end + $outer + $spacing}] [expr {$height + 0.8 + $spacing}] $strips] outer labelbox
    hoya::draw::port D m2 {*}$drainbus
    hoya::draw::port G m1 {*}$gate
    hoya::draw::port S m2 {*}$sourcebus
    if {[llength $tap]} {
        hoya::draw::port B m1 {*}$well
    }
    hoya::ring::label $labelbox

    hoya::draw::publish $name $netlist
    return $name
}

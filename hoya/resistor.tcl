# res_xhigh_po unit string

# The unit as leaf/draw.tcl draws it: body width and length, pitch, the
# length of each xpc terminal, and the kit's model for that width. Magic
# extracts the model's l as the body length plus 0.16 um, the distance
# between the inner ends of the two licon slots.
namespace eval hoya::resistor {
    variable unit {
        leaf xres_unit_1p41_l4
        width 1.41 length 4 pitch 1.8 terminal 2.16
        model sky130_fd_pr__res_xhigh_po_1p41 l 4.16
    }
}

proc hoya::resistor::plan {name arguments} {
    set command hoya::resistor
    set defaults {-units 1 -connect series -dummies 1 -substrate internal}
    set options [hoya::check::options $command $defaults $arguments]
    hoya::check::name $command $name
    set units [hoya::check::integer $command -units [dict get $options -units] 1 32]
    set connect [hoya::check::choice $command -connect [dict get $options -connect] {series parallel}]
    set dummies [hoya::check::integer $command -dummies [dict get $options -dummies] 0 2]
    set substrate [hoya::check::choice $command -substrate [dict get $options -substrate] {internal port}]
    return [dict create name $name units $units connect $connect dummies $dummies substrate $substrate]
}

# Each unit from left to right as {kind bottom top}, with the nets of its
# bottom and top terminals. A series string runs up the first unit and
# turns at alternate ends, so a unit of even index (from 0) runs upwards
# and the next one downwards. Dummies have both ends on B.
proc hoya::resistor::ends {plan} {
    dict with plan {}
    set result [lrepeat $dummies {dummy B B}]
    for {set index 0} {$index < $units} {incr index} {
        if {$connect eq "parallel"} {
            lappend result {unit A B}
            continue
        }
        set below [expr {$index == 0 ? "A" : "n$index"}]
        set above [expr {$index == $units - 1 ? "B" : "n[expr {$index + 1}]"}]
        if {$index % 2} {
            lappend result [list unit $above $below]
        } else {
            lappend result [list unit $below $above]
        }
    }
    return [concat $result [lrepeat $dummies {dummy B B}]]
}

# The schematic netlist, written from the plan: one line per unit in the
# order of the row, with the substrate as the model's third terminal. A
# block ties the substrate to its ground, so -substrate port brings it out
# as VSUBS, the name that Magic gives the substrate when it extracts.
proc hoya::resistor::netlist {plan} {
    variable unit
    set lines {}
    set count 0
    set spare 0
    foreach end [ends $plan] {
        lassign $end kind bottom top
        if {$kind eq "dummy"} {
            set instance RD[incr spare]
        } else {
            set instance R[incr count]
        }
        lappend lines [hoya::netlist::resistor $instance $bottom $top VSUBS \
            [dict get $unit model] [dict get $unit l]]
    }
    set ports {A B}
    if {[dict get $plan substrate] eq "port"} {
        lappend ports VSUBS
    }
    return [hoya::netlist::subckt [dict get $plan name] $ports $lines hoya::resistor]
}

# hoya::resistor NAME ?-units N? ?-connect series|parallel? ?-dummies D? ?-substrate internal|port?
proc hoya::resistor {name args} {
    set plan [hoya::resistor::plan $name $args]
    set netlist [hoya::resistor::netlist $plan]
    set unit $hoya::resistor::unit
    dict with unit {}
    set ends [hoya::resistor::ends $plan]
    set height [expr {$length + 2 * $terminal}]
    set end [expr {[llength $ends] * $pitch}]
    set margin [expr {($pitch - $width) / 2.0}]
    set pads [dict create bottom [list 0 $terminal] top [list [expr {$height - $terminal}] $height]]

    hoya::draw::begin $name

    # units
    for {set column 0} {$column < [llength $ends]} {incr column} {
        hoya::draw::place $leaf [expr {$column * $pitch}] 0
    }

    # A bus below the row, B bus above it
    set abus [list 0 -0.8 $end -0.3]
    set bbus [list 0 [expr {$height + 0.3}] $end [expr {$height + 0.8}]]
    hoya::draw::rect m2 {*}$abus
    hoya::draw::rect m2 {*}$bbus

    # Join the ends that share a net: neighbouring pads of one series net
    # by a met1 strap, and each end on A or B by a via and a met2 column
    # to its bus. An end on B at the bottom runs its column up over its
    # own unit.
    set column 0
    foreach entry $ends {
        lassign $entry kind bottom top
        set x0 [expr {$column * $pitch + $margin}]
        set x1 [expr {$x0 + $width}]
        set middle [expr {$column * $pitch + $pitch / 2.0}]
        foreach side {bottom top} net [list $bottom $top] {
            lassign [dict get $pads $side] y0 y1
            if {$net in {A B}} {
                hoya::draw::rect via1 [expr {$middle - 0.13}] [expr {$y0 + 0.3}] [expr {$middle + 0.13}] [expr {$y1 - 0.3}]
                if {$net eq "A"} {
                    hoya::draw::rect m2 [expr {$middle - 0.2}] [lindex $abus 1] [expr {$middle + 0.2}] [expr {$y1 - 0.24}]
                } else {
                    hoya::draw::rect m2 [expr {$middle - 0.2}] [expr {$y0 + 0.24}] [expr {$middle + 0.2}] [lindex $bbus 3]
                }
            } elseif {$column + 1 < [llength $ends]} {
                set next [lindex $ends [expr {$column + 1}] [expr {$side eq "bottom" ? 1 : 2}]]
                if {$next eq $net} {
                    hoya::draw::rect m1 $x1 $y0 [expr {$x1 + $pitch - $width}] $y1
                }
            }
        }
        incr column
    }

    hoya::draw::port A m2 {*}$abus
    hoya::draw::port B m2 {*}$bbus

    hoya::draw::publish $name $netlist
    return $name
}

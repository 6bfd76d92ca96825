# Interdigitated differential pair

namespace eval hoya::pair {}

# Groups from left to right, one letter each: the dummies (D) of one end,
# devices A and B in ABBA order (A B B A A B B A ...), then the dummies of
# the other end. Each side has fingers / 2 groups.
proc hoya::pair::order {fingers dummies} {
    set ends [lrepeat [expr {$dummies / 2}] D]
    set order $ends
    for {set group 0} {$group < $fingers} {incr group} {
        lappend order [expr {$group % 4 == 0 || $group % 4 == 3 ? "A" : "B"}]
    }
    return [concat $order $ends]
}

proc hoya::pair::plan {name arguments} {
    set command hoya::pair
    set defaults {-type nlvt -width 1 -length 0.35 -fingers 4 -dummies 2 -spacing 0.5 -strips 1}
    set options [hoya::check::options $command $defaults $arguments]
    set plan [hoya::groups::plan $command $name $options]
    dict set plan fingers [hoya::check::multiple $command -fingers [dict get $options -fingers] 4 4 32]
    dict set plan order [order [dict get $plan fingers] [dict get $plan dummies]]
    return $plan
}

# Ports in netlist order, with the n-well as B for a pfet.
proc hoya::pair::ports {type} {
    if {[dict get $hoya::groups::metrics $type body] eq "B"} {
        return {DA DB GA GB S B VSS}
    }
    return {DA DB GA GB S VSS}
}

proc hoya::pair::netlist {plan} {
    set nets {A {A DA GA} B {B DB GB} D {D S S}}
    set groups [lmap letter [dict get $plan order] {dict get $nets $letter}]
    set lines [hoya::groups::fingers $plan $groups]
    return [hoya::netlist::subckt [dict get $plan name] [ports [dict get $plan type]] $lines hoya::pair]
}

# hoya::pair NAME ?-type nlvt|plvt? ?-width W? ?-length L? ?-fingers N? ?-dummies D? ?-spacing UM? ?-strips K?
proc hoya::pair {name args} {
    set plan [hoya::pair::plan $name $args]
    set netlist [hoya::pair::netlist $plan]

    # A heads and drains at the bottom, B turned upside down to the top;
    # dummies of the left end upright and of the right end upside down, so
    # that each gate line has a dummy head beside one of its ends
    set order [dict get $plan order]
    set groups {}
    set index 0
    foreach letter $order {
        switch -- $letter {
            A {lappend groups {active bottom bottom}}
            B {lappend groups {active top top}}
            D {lappend groups [list dummy [expr {$index < [llength $order] / 2 ? "bottom" : "top"}] {}]}
        }
        incr index
    }

    hoya::draw::begin $name
    lassign [hoya::groups::row $plan $groups] bottombus topbus bottomgate topgate sourcebus well labelbox

    hoya::draw::port DA m2 {*}$bottombus
    hoya::draw::port DB m2 {*}$topbus
    hoya::draw::port GA m1 {*}$bottomgate
    hoya::draw::port GB m1 {*}$topgate
    hoya::draw::port S m3 {*}$sourcebus
    if {[llength $well]} {
        hoya::draw::port B m1 {*}$well
    }
    hoya::ring::label $labelbox

    hoya::draw::publish $name $netlist
    return $name
}

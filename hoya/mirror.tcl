# Common-centroid mirror

namespace eval hoya::mirror {}

# Common-centroid order of input (I) and output (O) groups. The order is a
# palindrome built from the centre outwards. When the group count is odd,
# the centre group belongs to the device whose count is odd. Each half then
# holds h positions, counted from the centre, and a of them take input
# groups (the even part of the input count, halved); input group j takes
# position floor((2j + 1) h / 2a), the middle of the j-th of a equal
# stretches of the half, and output groups fill the rest. The left half is
# the mirror image of the right, so both devices are symmetric about the
# centre and their centroids fall on it. The output device never has fewer
# groups, so the inputs are the ones spread.
proc hoya::mirror::order {inputs outputs} {
    set half [expr {($inputs + $outputs) / 2}]
    set spread [expr {$inputs / 2}]
    set right [lrepeat $half O]
    for {set j 0} {$j < $spread} {incr j} {
        lset right [expr {(2 * $j + 1) * $half / (2 * $spread)}] I
    }
    set centre {}
    if {$inputs % 2} {
        set centre I
    } elseif {$outputs % 2} {
        set centre O
    }
    return [concat [lreverse $right] $centre $right]
}

proc hoya::mirror::plan {name arguments} {
    set command hoya::mirror
    set defaults {-type nlvt -width 1 -length 0.5 -fingers 4 -ratio 1 -dummies 2 -spacing 0.5 -strips 1}
    set options [hoya::check::options $command $defaults $arguments]
    set plan [hoya::groups::plan $command $name $options]
    set fingers [hoya::check::multiple $command -fingers [dict get $options -fingers] 2 2 16]
    set ratio [hoya::check::integer $command -ratio [dict get $options -ratio] 1 8]
    set inputs [expr {$fingers / 2}]
    set outputs [expr {$ratio * $inputs}]
    if {$inputs % 2 && $outputs % 2} {
        hoya::check::fail $command -fingers "$fingers with -ratio $ratio gives an odd count of groups on both sides\
            ($inputs input, $outputs output), which no common-centroid order can hold;\
            -fingers must be a multiple of 4 or -ratio even"
    }
    set dummies [lrepeat [expr {[dict get $plan dummies] / 2}] D]
    dict set plan fingers $fingers
    dict set plan ratio $ratio
    dict set plan order [concat $dummies [order $inputs $outputs] $dummies]
    return $plan
}

# Ports in netlist order, with the n-well as B for a pfet.
proc hoya::mirror::ports {type} {
    if {[dict get $hoya::groups::metrics $type body] eq "B"} {
        return {DIN DOUT S B VSS}
    }
    return {DIN DOUT S VSS}
}

proc hoya::mirror::netlist {plan} {
    set nets {I {I DIN DIN} O {O DOUT DIN} D {D S S}}
    set groups [lmap letter [dict get $plan order] {dict get $nets $letter}]
    set lines [hoya::groups::fingers $plan $groups]
    return [hoya::netlist::subckt [dict get $plan name] [ports [dict get $plan type]] $lines hoya::mirror]
}

# hoya::mirror NAME ?-type nlvt|plvt? ?-width W? ?-length L? ?-fingers F? ?-ratio N? ?-dummies D? ?-spacing UM? ?-strips K?
proc hoya::mirror {name args} {
    set plan [hoya::mirror::plan $name $args]
    set netlist [hoya::mirror::netlist $plan]

    # every head at the bottom on one gate line; input drains down to DIN,
    # joined to the gate line where they cross it, output drains up to DOUT
    set kinds {I {diode bottom bottom} O {active bottom top} D {dummy bottom {}}}
    set groups [lmap letter [dict get $plan order] {dict get $kinds $letter}]

    hoya::draw::begin $name
    lassign [hoya::groups::row $plan $groups] bottombus topbus gate - sourcebus well labelbox

    hoya::draw::port DIN m2 {*}$bottombus
    hoya::draw::port DOUT m2 {*}$topbus
    hoya::draw::port S m3 {*}$sourcebus
    if {[llength $well]} {
        hoya::draw::port B m1 {*}$well
    }
    hoya::ring::label $labelbox

    hoya::draw::publish $name $netlist
    return $name
}

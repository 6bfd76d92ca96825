# Bypass-capacitor filler

# Each filler_unit holds four nfet_01v8_lvt fingers of the given length
# and width, gate on VP and the rest on VN, under one MIM of the given side,
# bottom plate (metal3) on VP and top plate (metal4) on VN, as leaf/draw.tcl
# draws it. The unit's metal2 sheet of VN spans the given rows of each unit.
namespace eval hoya::filler {
    variable fingers 4
    variable length 2
    variable width 8.5
    variable sheet {0.2 9.3}
    variable spacing 0.5
}

proc hoya::filler::plan {name arguments} {
    set command hoya::filler
    set defaults {-columns 1 -rows 1}
    set options [hoya::check::options $command $defaults $arguments]
    hoya::check::name $command $name
    set columns [hoya::check::integer $command -columns [dict get $options -columns] 1 32]
    set rows [hoya::check::integer $command -rows [dict get $options -rows] 1 32]
    return [dict create name $name columns $columns rows $rows]
}

# Four gate lines and one MIM line per unit. The MOS capacitor's body is the
# substrate, which the ring taps, so it is VN.
proc hoya::filler::netlist {plan} {
    variable fingers
    variable length
    variable width
    set side $hoya::mim::side
    set lines {}
    set units [expr {[dict get $plan columns] * [dict get $plan rows]}]
    for {set unit 0} {$unit < $units} {incr unit} {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend lines [hoya::netlist::mos M[expr {$unit * $fingers + $finger}] VN VP VN VN nlvt $length $width]
        }
        lappend lines [hoya::netlist::mim C$unit VN VP $side $side]
    }
    return [hoya::netlist::subckt [dict get $plan name] {VP VN} $lines hoya::filler]
}

# The span from near to far um outwards of the edge x, where direction is
# -1 for the left end and 1 for the right.
proc hoya::filler::span {x direction near far} {
    set a [expr {$x + $direction * $near}]
    set b [expr {$x + $direction * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Join the VN layers at one end of the rows, into the edit cell. The top
# plate comes down through a metal3 island 1.4 um clear of the nearest MIM
# (capm.11, and capm.2b of the KLayout deck) to a metal2 spine that joins
# the rows' metal2 sheets, and the spine steps down to a metal1 band that
# reaches out to the ring at ringedge.
proc hoya::filler::join_end {x direction height ringedge} {
    variable sheet
    set bottom [lindex $sheet 0]
    set top [expr {$height - $hoya::mim::pitch + [lindex $sheet 1]}]
    set low 0.6
    set high [expr {$height - 1.0}]

    lassign [span $x $direction 0 1.5] x0 x1
    hoya::draw::rect m4 $x0 0 $x1 $height
    lassign [span $x $direction 1.08 1.4] x0 x1
    hoya::draw::rect via3 $x0 $low $x1 $high
    lassign [span $x $direction 0.9 2.1] x0 x1
    hoya::draw::rect m3 $x0 0.5 $x1 [expr {$height - 0.5}]
    lassign [span $x $direction 1.72 2.0] x0 x1
    hoya::draw::rect via2 $x0 $low $x1 $high
    lassign [span $x $direction 0.13 2.1] x0 x1
    hoya::draw::rect m2 $x0 $bottom $x1 $top
    lassign [span $x $direction 0.64 0.9] x0 x1
    hoya::draw::rect via1 $x0 $low $x1 $high
    return [span $x $direction 0 [expr {abs($ringedge - $x)}]]
}

# hoya::filler NAME ?-columns C? ?-rows R?
proc hoya::filler {name args} {
    set plan [hoya::filler::plan $name $args]
    set netlist [hoya::filler::netlist $plan]
    dict with plan {}
    set pitch $hoya::mim::pitch
    set spacing $hoya::filler::spacing
    set width [expr {$columns * $pitch}]
    set height [expr {$rows * $pitch}]

    hoya::draw::begin $name

    # units
    hoya::draw::array filler_unit $columns $rows $pitch

    # ring, then the VN joins at both ends and metal1 bands out to the ring
    lassign [hoya::ring::around [expr {-2.1 - $spacing}] [expr {-$spacing}] \
        [expr {$width + 2.1 + $spacing}] [expr {$height + $spacing}] 1] outer labelbox
    lassign $outer left lower right upper
    set inner $hoya::ring::width
    set band0 [expr {$lower + $inner}]
    set band1 [expr {$upper - $inner}]
    lassign [hoya::filler::join_end 0 -1 $height [expr {$left + $inner}]] x0 x1
    hoya::draw::rect m1 $x0 $band0 $x1 $band1
    lassign [hoya::filler::join_end $width 1 $height [expr {$right - $inner}]] x0 x1
    hoya::draw::rect m1 $x0 $band0 $x1 $band1

    # bottom plate tab for VP, beside the units and not over them
    set plate [list 0 -0.4 $width 0]
    hoya::draw::rect m3 {*}$plate

    hoya::draw::port VP m3 {*}$plate
    hoya::ring::label $labelbox VN

    hoya::draw::publish $name $netlist
    return $name
}

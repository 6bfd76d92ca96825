# MIM unit array

# The unit leaf's pitch, the side of its MIM and the margin from the MIM to
# the leaf's edge, as leaf/draw.tcl draws mim_unit and filler_unit.
namespace eval hoya::mim {
    variable pitch 10
    variable side 9
    variable margin 0.5
    variable apron 0.6
}

proc hoya::mim::plan {name arguments} {
    set command hoya::mim
    set defaults {-rows 1 -columns 1 -dummies 1}
    set options [hoya::check::options $command $defaults $arguments]
    hoya::check::name $command $name
    set rows [hoya::check::integer $command -rows [dict get $options -rows] 1 16]
    set columns [hoya::check::integer $command -columns [dict get $options -columns] 1 16]
    set dummies [hoya::check::integer $command -dummies [dict get $options -dummies] 0 2]
    return [dict create name $name rows $rows columns $columns dummies $dummies]
}

# One line per active unit; the dummies are shorted and LVS drops them.
proc hoya::mim::netlist {plan} {
    variable side
    set lines {}
    set count [expr {[dict get $plan rows] * [dict get $plan columns]}]
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend lines [hoya::netlist::mim C$unit TOP BOT $side $side]
    }
    return [hoya::netlist::subckt [dict get $plan name] {TOP BOT} $lines hoya::mim]
}

# hoya::mim NAME ?-rows R? ?-columns C? ?-dummies D?
proc hoya::mim {name args} {
    set plan [hoya::mim::plan $name $args]
    set netlist [hoya::mim::netlist $plan]
    dict with plan {}
    set pitch $hoya::mim::pitch
    set margin $hoya::mim::margin
    set apron $hoya::mim::apron
    set across [expr {$columns + 2 * $dummies}]
    set up [expr {$rows + 2 * $dummies}]
    set width [expr {$across * $pitch}]
    set height [expr {$up * $pitch}]

    hoya::draw::begin $name

    # units, bottom plates joined by abutment
    hoya::draw::array mim_unit $across $up $pitch

    # metal3 apron around the units; painted beside them and not over them,
    # because metal3 painted over a MIM would replace it
    set bottom [list [expr {-$apron}] [expr {-$apron}] [expr {$width + $apron}] 0]
    hoya::draw::rect m3 {*}$bottom
    hoya::draw::rect m3 [expr {-$apron}] $height [expr {$width + $apron}] [expr {$height + $apron}]
    hoya::draw::rect m3 [expr {-$apron}] 0 0 $height
    hoya::draw::rect m3 $width 0 [expr {$width + $apron}] $height

    # top plates of the active units joined on metal4, 1 um clear of the dummies
    set left [expr {$dummies * $pitch + $margin}]
    set right [expr {($dummies + $columns) * $pitch - $margin}]
    set lower [expr {$dummies * $pitch + $margin}]
    set upper [expr {($dummies + $rows) * $pitch - $margin}]
    set top [list $left $lower $right $upper]
    hoya::draw::rect m4 {*}$top

    # dummy top plates joined on metal4 as a frame, tied to the apron by via3
    # strips 0.63 um outside their MIM (capm.5)
    if {$dummies} {
        set out [expr {$apron - 0.1}]
        set x0 [expr {-$out}]
        set y0 [expr {-$out}]
        set x1 [expr {$width + $out}]
        set y1 [expr {$height + $out}]
        hoya::draw::rect m4 $x0 $y0 $x1 [expr {$lower - 2 * $margin}]
        hoya::draw::rect m4 $x0 [expr {$upper + 2 * $margin}] $x1 $y1
        hoya::draw::rect m4 $x0 [expr {$lower - 2 * $margin}] [expr {$left - 2 * $margin}] [expr {$upper + 2 * $margin}]
        hoya::draw::rect m4 [expr {$right + 2 * $margin}] [expr {$lower - 2 * $margin}] $x1 [expr {$upper + 2 * $margin}]
        set via0 [expr {-$out + 0.05}]
        set via1 [expr {$via0 + 0.32}]
        hoya::draw::rect via3 $via0 $margin $via1 [expr {$height - $margin}]
        hoya::draw::rect via3 [expr {$width - $via1}] $margin [expr {$width - $via0}] [expr {$height - $margin}]
        hoya::draw::rect via3 $margin $via0 [expr {$width - $margin}] $via1
        hoya::draw::rect via3 $margin [expr {$height - $via1}] [expr {$width - $margin}] [expr {$height - $via0}]
    }

    hoya::draw::port TOP m4 {*}$top
    hoya::draw::port BOT m3 {*}$bottom

    hoya::draw::publish $name $netlist
    return $name
}

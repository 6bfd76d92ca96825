# Rows of two-finger groups

# Each type has the lower edges of its gate head and of its channel, the
# n-tap strip at each end (lower and upper edge of the bottom one, none for
# an nfet) and the net of the body, as leaf/draw.tcl draws its group leaves.
# A group is two finger pitches wide, and the finger pitch follows the
# gate length. The leaf height is W plus twice the channel's lower edge.
namespace eval hoya::groups {
    variable metrics {
        nlvt {bus 0 channel 0.53 tap {} body VSS}
        plvt {bus 0.6 channel 1.13 tap {0.18 0.47} body B}
    }
    variable pitches {0.35 0.66 0.5 0.8 4 4.31}
}

proc hoya::groups::tag {value} {
    return [string map {. p} $value]
}

proc hoya::groups::leaf {type width length} {
    return ${type}_group_[tag $width]_l[tag $length]
}

# Gate lengths that have a group leaf of this type, then the widths that
# have one at a given length.
proc hoya::groups::lengths {type} {
    set found {}
    foreach path [glob -nocomplain -directory $::hoya::leafdir ${type}_group_*_l*.mag] {
        if {[regexp "^${type}_group_\[0-9p\]+_l(\\d+(?:p\\d+)?)\\.mag$" [file tail $path] -> length]} {
            lappend found [string map {p .} $length]
        }
    }
    return [lsort -real -unique $found]
}

proc hoya::groups::widths {type length} {
    set found {}
    set suffix _l[tag $length].mag
    foreach path [glob -nocomplain -directory $::hoya::leafdir ${type}_group_*$suffix] {
        if {[regexp "^${type}_group_(\\d+(?:p\\d+)?)_l" [file tail $path] -> width]} {
            lappend found [string map {p .} $width]
        }
    }
    return [lsort -real $found]
}

# Check the options that the pair and the mirror share, and return them
# as a plan dict.
proc hoya::groups::plan {command name options} {
    variable metrics
    hoya::check::name $command $name
    set type [hoya::check::choice $command -type [dict get $options -type] [dict keys $metrics]]
    set lengths [lengths $type]
    if {![llength $lengths]} {
        hoya::check::fail $command -type "$type has no group leaf in $::hoya::leafdir"
    }
    set length [hoya::check::choice $command -length [dict get $options -length] $lengths]
    set width [hoya::check::choice $command -width [dict get $options -width] [widths $type $length]]
    set dummies [hoya::check::multiple $command -dummies [dict get $options -dummies] 2 2 4]
    set spacing [hoya::check::microns $command -spacing [dict get $options -spacing] 0.3 5]
    set strips [hoya::check::integer $command -strips [dict get $options -strips] 1 4]
    return [dict create name $name type $type width $width length $length \
        dummies $dummies spacing $spacing strips $strips]
}

# One netlist line per finger of a list of groups, each group given as
# {prefix drain gate}; the prefix numbers the fingers of each device.
proc hoya::groups::fingers {plan groups} {
    variable metrics
    set type [dict get $plan type]
    set body [dict get $metrics $type body]
    set lines {}
    foreach group $groups {
        lassign $group prefix drain gate
        foreach finger {0 1} {
            set index [expr {[incr counts($prefix)] - 1}]
            lappend lines [hoya::netlist::mos $prefix$index $drain $gate S $body $type \
                [dict get $plan length] [dict get $plan width]]
        }
    }
    return $lines
}

# Draw a row of groups into the edit cell and ring it. Each group is
# {kind head drain}: kind is active, diode or dummy, head (bottom or top)
# is the end of its gate head, and drain the bus that its drain column
# joins. A group with its head at the top is placed upside down. Every
# source column, and every column of a dummy, steps up to the S bus on
# metal3 across the middle. A diode group also joins its drain to the gate
# line that the drain crosses, and a dummy ties its gate head to its middle
# column. Returns the boxes of the bottom and top drain buses, of the
# bottom and top gate lines (empty where no head lies), of the S bus and of
# the n-tap strip (empty for an nfet), and the ring's label box.
proc hoya::groups::row {plan groups} {
    variable metrics
    variable pitches
    dict with plan {}
    set geometry [dict get $metrics $type]
    set bus [dict get $geometry bus]
    set channel [dict get $geometry channel]
    set tap [dict get $geometry tap]
    set pitch [dict get $pitches $length]
    set diff0 $channel
    set diff1 [expr {$channel + $width}]
    set height [expr {$diff1 + $channel}]
    set step [expr {2 * $pitch}]
    set end [expr {[llength $groups] * $step}]
    set head0 [expr {($pitch - $length) / 2.0}]
    set head1 [expr {$step - $head0}]
    set heads [dict create bottom [list [expr {$bus + 0.05}] [expr {$bus + 0.28}]] \
        top [list [expr {$height - $bus - 0.28}] [expr {$height - $bus - 0.05}]]]

    # groups, and the span of those that are not dummies
    set leaf [leaf $type $width $length]
    set active {}
    set index 0
    foreach group $groups {
        lassign $group kind head
        set x [expr {$index * $step}]
        hoya::draw::place $leaf $x 0 [expr {$head eq "top" ? "v" : "0"}]
        if {$kind ne "dummy"} {
            lappend active $x
        }
        incr index
    }

    # drain buses on metal2, S bus on metal3
    set buses [dict create \
        bottom [list -0.13 -0.8 [expr {$end + 0.13}] -0.3] \
        top [list -0.13 [expr {$height + 0.3}] [expr {$end + 0.13}] [expr {$height + 0.8}]]]
    set sourcebus [list -0.17 [expr {$diff0 + 0.08}] [expr {$end + 0.17}] [expr {$diff1 - 0.08}]]
    dict for {side box} $buses {
        hoya::draw::rect m2 {*}$box
    }
    hoya::draw::rect m3 {*}$sourcebus

    # source columns, and every column of a dummy
    set sources {}
    for {set index 0} {$index <= [llength $groups]} {incr index} {
        lappend sources [expr {$index * $step}]
    }
    set index 0
    foreach group $groups {
        if {[lindex $group 0] eq "dummy"} {
            lappend sources [expr {$index * $step + $pitch}]
        }
        incr index
    }
    foreach x $sources {
        hoya::draw::rect via1 [expr {$x - 0.13}] [expr {$diff0 + 0.09}] [expr {$x + 0.13}] [expr {$diff1 - 0.09}]
        hoya::draw::rect m2 [expr {$x - 0.14}] [expr {$diff0 + 0.06}] [expr {$x + 0.14}] [expr {$diff1 - 0.06}]
        hoya::draw::rect via2 [expr {$x - 0.14}] [expr {$diff0 + 0.105}] [expr {$x + 0.14}] [expr {$diff1 - 0.105}]
    }

    # drain columns to their bus; dummy heads to their middle column
    set index 0
    set used {}
    foreach group $groups {
        lassign $group kind head drain
        set middle [expr {$index * $step + $pitch}]
        incr index
        lassign [dict get $heads $head] gate0 gate1
        if {$kind eq "dummy"} {
            if {$head eq "top"} {
                hoya::draw::rect m1 [expr {$middle - 0.13}] [expr {$diff1 - 0.06}] [expr {$middle + 0.13}] $gate1
            } else {
                hoya::draw::rect m1 [expr {$middle - 0.13}] $gate0 [expr {$middle + 0.13}] [expr {$diff0 + 0.06}]
            }
            continue
        }
        dict set used $head 1
        hoya::draw::rect via1 [expr {$middle - 0.13}] [expr {$diff0 + 0.09}] [expr {$middle + 0.13}] [expr {$diff1 - 0.09}]
        if {$drain eq "top"} {
            hoya::draw::rect m2 [expr {$middle - 0.13}] [expr {$diff0 + 0.06}] [expr {$middle + 0.13}] [lindex [dict get $buses top] 1]
        } else {
            hoya::draw::rect m2 [expr {$middle - 0.13}] [lindex [dict get $buses bottom] 3] [expr {$middle + 0.13}] [expr {$diff1 - 0.06}]
        }
        if {$kind eq "diode"} {
            set y [expr {($gate0 + $gate1) / 2.0}]
            hoya::draw::rect m1 [expr {$middle - 0.16}] [expr {$y - 0.13}] [expr {$middle + 0.16}] [expr {$y + 0.13}]
            hoya::draw::rect via1 [expr {$middle - 0.13}] [expr {$y - 0.13}] [expr {$middle + 0.13}] [expr {$y + 0.13}]
        }
    }

    # gate lines span every group that is not a dummy, so that both lines
    # of a pair have the same length
    set lines {bottom {} top {}}
    foreach head [dict keys $used] {
        lassign [dict get $heads $head] gate0 gate1
        set line [list [expr {[lindex $active 0] + $head0}] $gate0 [expr {[lindex $active end] + $head1}] $gate1]
        hoya::draw::rect m1 {*}$line
        dict set lines $head $line
    }

    # n-tap strips of a pfet, joined at both ends
    set well {}
    if {[llength $tap]} {
        lassign $tap tap0 tap1
        set well [list 0 $tap0 $end $tap1]
        foreach {x0 x1} [list -0.55 0 $end [expr {$end + 0.55}]] {
            hoya::draw::rect m1 $x0 $tap0 $x1 $tap1
            hoya::draw::rect m1 $x0 [expr {$height - $tap1}] $x1 [expr {$height - $tap0}]
        }
        hoya::draw::rect m1 -0.55 $tap0 -0.29 [expr {$height - $tap0}]
        hoya::draw::rect m1 [expr {$end + 0.29}] $tap0 [expr {$end + 0.55}] [expr {$height - $tap0}]
    }

    lassign [hoya::ring::around [expr {-0.55 - $spacing}] [expr {-0.8 - $spacing}] \
        [expr {$end + 0.55 + $spacing}] [expr {$height + 0.8 + $spacing}] $strips] outer labelbox
    return [list [dict get $buses bottom] [dict get $buses top] [dict get $lines bottom] [dict get $lines top] \
        $sourcebus $well $labelbox]
}

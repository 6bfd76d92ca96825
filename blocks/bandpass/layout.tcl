# Bandpass amplifier layout

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set parameters [file join build bandpass params.tcl]
set schematic [file join build bandpass bandpass_amp.spice]
foreach needed [list $parameters $schematic] {
    if {![file exists $needed]} {
        error "layout: no $needed; run make bandpass first"
    }
}
source $parameters
set channel [open $schematic]
set netlist [read $channel]
close $channel

namespace eval layout {
    # widths of the spine of TANK, of the IBIAS rail and of the VDD rail,
    # in um; a wider spine adds more capacitance on TANK than its
    # resistance costs (the report "RC extraction of the amplifier")
    variable spine 4
    variable rail 2
    variable vddrail 5

    # gate pads stay under 3 um across, where metal2 needs wider spacing
    variable padheight 2.9
}

# Corners and centres of a port or an instance box, in um
proc layout::port {instance port} {
    return [hoya::block::port $instance $port]
}

proc layout::box {instance} {
    return [hoya::block::extent $instance]
}

proc layout::mid {low high} {
    return [hoya::draw::snap [expr {($low + $high) / 2.0}]]
}

proc layout::ymid {rect} {
    lassign $rect x0 y0 x1 y1
    return [layout::mid $y0 $y1]
}

proc layout::xmid {rect} {
    lassign $rect x0 y0 x1 y1
    return [layout::mid $x0 $x1]
}

proc layout::grid {value} {
    return [hoya::draw::snap $value]
}

# A strip on a layer along a horizontal bus, its full length
proc layout::along {net layer width rect} {
    lassign $rect x0 y0 x1 y1
    set y [layout::ymid $rect]
    return [list $net $layer $width [list $x0 $y $x1 $y]]
}

# A pad over a gate strip, from x to the strip's far side; a gate strip is
# 0.26 um wide on metal1, so the pad on metal2 takes a column of via1 cuts
# there and its via stack where it is wide.
proc layout::pad {net instance x} {
    lassign [layout::port $instance G] x0 y0 x1 y1
    set y [layout::ymid [list $x0 $y0 $x1 $y1]]
    set height $layout::padheight
    if {$x < $x0} {
        return [list $net m2 $height [list $x $y $x1 $y]]
    }
    return [list $net m2 $height [list $x0 $y $x $y]]
}

# A metal2 strap from a bus of a device to the ring side beside it. It
# stops 0.1 um short of the tile's edge, so that two straps of abutting
# rows do not join into metal2 wider than 3 um. A strap may keep out of a
# span of x, where a resistor's bus lies on the row's edge.
proc layout::to_ring {instance port {avoid {}}} {
    lassign [layout::port $instance $port] x0 y0 x1 y1
    if {[llength $avoid]} {
        lassign $avoid a b
        if {$a - $x0 >= $x1 - $b} {
            set x1 [expr {min($x1, $a)}]
        } else {
            set x0 [expr {max($x0, $b)}]
        }
    }
    lassign [layout::box $instance] bx0 by0 bx1 by1
    if {[mid $y0 $y1] < [mid $by0 $by1]} {
        set low [expr {$by0 + 0.1}]
        set high $y1
    } else {
        set low $y0
        set high [expr {$by1 - 0.1}]
    }
    set height [expr {2 * floor(($high - $low) * 100) / 200.0}]
    set y [layout::grid [expr {$low + $height / 2.0}]]
    set inset [expr {$x1 - $x0 > 3 ? 0.3 : 0}]
    return [list VSS m2 $height [list [layout::grid [expr {$x0 + $inset}]] $y [layout::grid [expr {$x1 - $inset}]] $y]]
}

# A square of metal3 where a route changes to metal5, large enough for
# the via4 array
proc layout::landing {net x y} {
    return [list $net m3 2 [list [layout::grid [expr {$x - 1}]] $y [layout::grid [expr {$x + 1}]] $y]]
}

# Centres of the active units of a MIM array, in x. A via4 array over a
# top plate must lie inside one unit's contact, since the gap between two
# units leaves a sliver of via4 too narrow for the rules.
proc layout::units {instance} {
    lassign [layout::port $instance TOP] x0 y0 x1 y1
    set pitch $hoya::mim::pitch
    set margin $hoya::mim::margin
    set centres {}
    for {set x [expr {$x0 - $margin + $pitch / 2.0}]} {$x < $x1} {set x [expr {$x + $pitch}]} {
        lappend centres [layout::grid $x]
    }
    return $centres
}

# Centres of strips of a width along a span, at least a pitch apart,
# that keep out of the spans given as pairs of low and high x
proc layout::spread {low high keepout width pitch} {
    set free [list [list $low $high]]
    foreach {a b} $keepout {
        set next {}
        foreach span $free {
            lassign $span x0 x1
            if {$b <= $x0 || $a >= $x1} {
                lappend next $span
                continue
            }
            if {$a > $x0} {
                lappend next [list $x0 $a]
            }
            if {$b < $x1} {
                lappend next [list $b $x1]
            }
        }
        set free $next
    }
    set centres {}
    foreach span [lsort -real -index 0 $free] {
        lassign $span x0 x1
        set room [expr {$x1 - $x0 - $width}]
        if {$room < 0} {
            continue
        }
        set count [expr {int($room / $pitch) + 1}]
        set step [expr {$count > 1 ? $room / ($count - 1) : 0}]
        for {set i 0} {$i < $count} {incr i} {
            lappend centres [grid [expr {$x0 + $width / 2.0 + $i * $step}]]
        }
    }
    return $centres
}

# The pad between two abutting devices on the gate strip of the second,
# clear of the first one's metal2
proc layout::between {net first second} {
    lassign [layout::port $first S] - - right
    return [pad $net $second [layout::grid [expr {$right + 0.16}]]]
}

# The pad of a mirrored device, from its gate strip on the right to the
# metal2 bus of the tile beside it
proc layout::beyond {net first second bus} {
    lassign [layout::port $second $bus] left
    return [pad $net $first [layout::grid [expr {$left - 0.16}]]]
}

set tiles [bandpass::tiles $params]
set instances [bandpass::instances $params]
set hoya::outdir [file join build bandpass tiles]
file delete -force $hoya::outdir
hoya::block::tiles $tiles
hoya::block::begin bandpass_amp $tiles $instances

# Floorplan: the DC block on the left with IN on its outer edge, a channel
# for GIN and the spine of TANK, then the core rows, each abutting the one
# below so that the rings join. Tiles on TANK keep their gates on the
# spine's side; the others are mirrored to put theirs on the rails' side.
set copies [dict get $params in_copies]
if {$copies != 2 || [dict get $params tcap_copies] != 2 || [dict get $params ttail_copies] != 2} {
    error "layout: the floorplan holds two input devices, two tank capacitors and two tuner tails,\
        got $copies, [dict get $params tcap_copies] and [dict get $params ttail_copies]"
}
set stack {column
    {row {xcas h}}
    {row xtcap1 xtcap2}
    {row {xqtail h} {xqref h} 1 xqfilt}
    {row xqf {xqg h}}
    {row xbtail1 xbtail2}
    {row xbuf1 xbuf2}
}
set fillers {column xfbias 3 xfqg 3 xfvdd}
set core [list column \
    {row xin1 xin2 1 xgate} \
    [list row $stack 14 $fillers] \
    {row xttail1 xttail2 {xtsf v} xtcs 1 xtload 1 xtbias} \
    2 \
    {row xtcf 2 xtcouple}]
set left {column xblock 4 {row 90 xftankr}}
hoya::block::place [list row $left 10 $core]

# channel and rails
lassign [layout::box xblock] - - channel0
lassign [layout::box xin1] core0
set spinex [layout::grid [expr {$core0 - 2 - $layout::spine / 2.0}]]
set stackright 0
foreach instance {xcas xtcap2 xqfilt xqg xbtail2 xbuf2} {
    set stackright [expr {max($stackright, [lindex [layout::box $instance] 2])}]
}
lassign [layout::box xfbias] fillerleft
set ibiasx [layout::grid [expr {$stackright + 4}]]
set vddx [layout::grid [expr {$fillerleft - 1 - $layout::vddrail / 2.0}]]
lassign [layout::box xftankr] - - - top
# the right edge of the block, where IQ, OUT and VDD leave it
set right 0
foreach line $instances {
    set right [expr {max($right, [lindex [layout::box [lindex $line 0]] 2])}]
}

set routes {}

# GIN: the DC block's top plate to both input gates and the gate resistor,
# on metal5 low along the input row
lassign [layout::port xblock TOP] tx0 ty0 tx1 ty1
lassign [layout::port xin1 G] - gy0 - gy1
set giny [layout::mid $gy0 $gy1]
lassign [layout::port xgate B] bx0 by0 bx1 by1
set gatex [layout::grid [expr {$bx0 + 1.5}]]
lappend routes [layout::pad GIN xin1 [layout::grid [expr {$channel0 + 2}]]]
lappend routes [layout::between GIN xin1 xin2]
lappend routes [list GIN m3 1.6 [list $bx0 [layout::ymid [layout::port xgate B]] [layout::grid [expr {$bx0 + 3}]] [layout::ymid [layout::port xgate B]]]]
lappend routes [list GIN m5 2 [list [layout::grid [expr {$tx1 - 4}]] [layout::grid [expr {$ty0 + 6}]] [layout::grid [expr {$tx1 - 4}]] $giny \
    $gatex $giny $gatex [layout::grid [expr {[layout::ymid [layout::port xgate B]] + 0.8}]]]]

# IN on the DC block's left apron, IBIAS on the gate resistor's lower bus
lassign [layout::box xblock] bx0 by0 bx1 by1
set inpin [list IN m3 $bx0 [layout::grid [expr {($by0 + $by1) / 2 - 5}]] [layout::grid [expr {$bx0 + 0.6}]] [layout::grid [expr {($by0 + $by1) / 2 + 5}]]]
lassign [layout::port xgate A] ax0 ay0 ax1 ay1
set ibiaspin [list IBIAS m2 [layout::grid [expr {$ax0 + 1}]] $ay0 [layout::grid [expr {$ax0 + 6}]] $ay1]

# input sources to VSS on a wide metal4 plate down to the lower edge
lassign [layout::port xin1 S] sx0 sy0
lassign [layout::port xin2 S] - - sx1 sy1
lappend routes [list VSS m4 [layout::grid [expr {$sy1 - $by0}]] [list $sx0 [layout::mid $by0 $sy1] $sx1 [layout::mid $by0 $sy1]]]
set vsspin [list VSS m4 $sx0 $by0 $sx1 [layout::grid [expr {$by0 + 0.6}]]]

# CASN: both input drains up to the cascode's source
lassign [layout::port xin1 D] dx0 dy0
lassign [layout::port xin2 D] - - dx1 dy1
set casny [layout::mid $dy0 $dy1]
lappend routes [list CASN m3 0.9 [list $dx0 $casny $dx1 $casny]]
lappend routes [layout::along CASN m3 0.9 [layout::port xcas S]]
lassign [layout::port xcas S] cx0 cy0 cx1 cy1
set casnx {}
foreach fraction {0.1 0.5 0.9} {
    set x [layout::grid [expr {$cx0 + 1 + $fraction * ($cx1 - $cx0 - 2)}]]
    lappend casnx $x
    lappend routes [list CASN m3 2 [list $x $casny $x [layout::mid $cy0 $cy1]]]
}

# VSS rings across the taller rows
foreach {low high} {xin1 xcas xqtail xqf} {
    lassign [layout::box $low] lx0 - - ly1
    lassign [layout::box $high] - hy0
    foreach x [list [layout::grid [expr {$lx0 + 3}]] [layout::grid [expr {$lx0 + 12}]]] {
        lappend routes [list VSS m1 2 [list $x [layout::grid [expr {$ly1 - 0.2}]] $x [layout::grid [expr {$hy0 + 0.2}]]]]
    }
}

# VSS on metal1: the output buffer's rings up to the tuner row, the
# fillers' rings to each other and to the stack, and the tank return's
# filler to the tuner row through the channel
lassign [layout::box xbuf1] b1x0 - - b1y1
lassign [layout::box xttail1] t1x0 t1y0 - t1y1
foreach x [list [layout::grid [expr {$b1x0 + 3}]] [layout::grid [expr {$b1x0 + 9}]]] {
    lappend routes [list VSS m1 2 [list $x [layout::grid [expr {$b1y1 - 0.2}]] $x [layout::grid [expr {$t1y0 + 0.2}]]]]
}
foreach {low high} {xfbias xfqg xfqg xfvdd} {
    lassign [layout::box $low] lx0 - - ly1
    lassign [layout::box $high] - hy0
    lappend routes [list VSS m1 2 [list [layout::grid [expr {$lx0 + 6}]] [layout::grid [expr {$ly1 - 0.2}]] \
        [layout::grid [expr {$lx0 + 6}]] [layout::grid [expr {$hy0 + 0.2}]]]]
}
lassign [layout::box xtcap2] - c2y0 c2x1 c2y1
lassign [layout::box xfbias] f0x0
set y [layout::mid $c2y0 $c2y1]
lappend routes [list VSS m1 1 [list [layout::grid [expr {$c2x1 - 0.2}]] $y [layout::grid [expr {$f0x0 + 0.2}]] $y]]
lassign [layout::box xftankr] - rty0 rtx1
lassign [layout::box xblock] - - - blocktop
set x [layout::grid [expr {$rtx1 - 0.2}]]
set y [layout::mid $blocktop $rty0]
set channelx [layout::grid [expr {$t1x0 - 0.7}]]
lappend routes [list VSS m1 0.6 [list $x [layout::grid [expr {$rty0 + 1}]] $x $y $channelx $y \
    $channelx [layout::grid [expr {$t1y1 - 0.2}]] [layout::grid [expr {$t1x0 + 1}]] [layout::grid [expr {$t1y1 - 0.2}]]]]

# Places of the tank capacitors' VSS trunks (drawn below): beside the
# cascode where the input row leaves room, else over it between the
# verticals of CASN
lassign [layout::port xin1 S] platex0 platey0 - platey1
lassign [layout::port xin2 S] - - platex1
lassign [layout::box xgate] gatebox
set keepout {}
foreach x $casnx {
    lappend keepout [expr {$x - 2.9}] [expr {$x + 2.9}]
}
lassign [layout::box xtcap2] tc2x0
lassign [layout::port xtcap2 G] - - tgx1
lassign [layout::box xin2] in2x0
lassign [layout::port xin2 G] - - igx1
lappend keepout [expr {$tc2x0 - 3}] [expr {$tgx1 + 2}] [expr {$in2x0 - 3}] [expr {$igx1 + 2}]
lassign [layout::box xcas] - - casright castop
set trunkspan [list [expr {$platex0 + 2}] [expr {min($platex1 - 1.6, $gatebox - 2.5)}]]
set trunks [layout::spread {*}$trunkspan [concat $keepout [list $core0 [expr {$casright + 2}]]] 3 10]
set overcascode [expr {[llength $trunks] == 0}]
if {$overcascode} {
    set trunks [layout::spread {*}$trunkspan $keepout 3 10]
}

# TANK: the spine on metal5 from the cascode to the upper edge
lassign [layout::port xcas D] - cdy0 - cdy1
set spinebottom [layout::grid [expr {$cdy0 - 0.5}]]
lappend routes [list TANK m5 $layout::spine [list $spinex $spinebottom $spinex $top]]
# a drain strap of 1 um where trunks cross the cascode, so that their via
# stacks on the ring above keep their spacing
lappend routes [list TANK m3 1.6 [list [layout::grid [expr {$spinex - 1.5}]] [layout::mid $cdy0 $cdy1] \
    [layout::grid [expr {$core0 + 0.5}]] [layout::mid $cdy0 $cdy1]]]
lappend routes [list TANK m3 [expr {$overcascode ? 1 : 1.6}] [list [layout::grid [expr {$core0 - 0.5}]] [layout::mid $cdy0 $cdy1] \
    [lindex [layout::port xcas D] 2] [layout::mid $cdy0 $cdy1]]]
set spineleft [layout::grid [expr {$spinex - 1.5}]]
foreach instance {xtcap1 xqf xbuf1} {
    lappend routes [layout::pad TANK $instance $spineleft]
}
# The first tank capacitor has its gate buses fed at both ends: a metal1
# strip over the unlabelled gate strip at its far end takes a via from the
# pad between the two tiles, since a bus fed at one end puts about a third
# of its resistance in series with every finger. Feeding the second tile's
# far end as well needs a via stack up to the strap there, whose metal
# added more capacitance on TANK than the loss it saved was worth (the
# report "RC extraction of the amplifier"). Both tiles are placed unmirrored.
lappend routes [layout::between TANK xtcap1 xtcap2]
lassign [layout::port xtcap1 G] sx0 sy0 sx1 sy1
set x [layout::grid [expr {($sx0 + $sx1) / 2.0 + [hoya::device::far_gate nlvt [dict get $params tcap_fingers]]}]]
lappend routes [list TANK m1 0.26 [list $x $sy0 $x $sy1]]
lassign [layout::port xtcap2 G] gx0 gy0 gx1 gy1
lappend routes [list TANK m5 2 [list $spinex [layout::mid $gy0 $gy1] [layout::grid [expr {$gx1 - 0.4}]] [layout::mid $gy0 $gy1]]]
lappend routes [layout::along TANK m3 1.6 [layout::port xqg D]]
lassign [layout::port xqg D] qx0 qy0 qx1 qy1
lappend routes [list TANK m5 2 [list $spinex [layout::mid $qy0 $qy1] [layout::grid [expr {$qx0 + 3}]] [layout::mid $qy0 $qy1]]]
lassign [layout::port xtcf TOP] mx0 my0 mx1 my1
lassign [layout::box xtcf] - - - mtop
set strapy [layout::grid [expr {$mtop - $hoya::mim::pitch / 2.0}]]
lassign [layout::port xtcouple TOP] - - nx1
lappend routes [list TANK m5 2 [list $spinex $strapy [layout::grid [expr {[lindex [layout::units xtcouple] end] + 1}]] $strapy]]
foreach instance {xtcf xtcouple} {
    foreach x [layout::units $instance] {
        lappend routes [list TANK m5 2 [list $x [layout::grid [expr {$strapy - 1}]] $x [layout::mid $my0 $my1]]]
    }
}
set tankpin [list TANK m5 [layout::grid [expr {$spinex - $layout::spine / 2.0}]] [layout::grid [expr {$top - 2}]] \
    [layout::grid [expr {$spinex + $layout::spine / 2.0}]] $top]

# TANKR: the filler's plate, through a pad below it, up to the upper edge
lassign [layout::port xftankr VP] px0 py0 px1 py1
lassign [layout::box xftankr] - - fx1
set tankrx [layout::grid [expr {$fx1 + 2.5}]]
lappend routes [list TANKR m3 2.4 [list $px0 [layout::grid [expr {$py1 - 1.2}]] [layout::grid [expr {$tankrx + 1.5}]] [layout::grid [expr {$py1 - 1.2}]]]]
lappend routes [list TANKR m5 3 [list $tankrx [layout::grid [expr {$py1 - 2.4}]] $tankrx $top]]
set tankrpin [list TANKR m5 [layout::grid [expr {$tankrx - 1.5}]] [layout::grid [expr {$top - 2}]] [layout::grid [expr {$tankrx + 1.5}]] $top]

# tank capacitors: drains and sources to their rings
lassign [layout::box xqfilt] filterx0 - filterx1
set avoid [list [layout::grid [expr {$filterx0 - 0.5}]] [layout::grid [expr {$filterx1 + 0.5}]]]
foreach instance {xtcap1 xtcap2} {
    lappend routes [layout::to_ring $instance D $avoid] [layout::to_ring $instance S]
}

# The tank current returns from the tank capacitors' sources and drains
# through VSS, in series with the tank, so a metal3 strap joins both
# capacitors' source straps and metal4 trunks take it down to the input
# row's plate at the VSS pin. The trunks stop at the source straps, below
# the landing of IQ, and keep clear of the via stacks of GIN, CASN and
# TANK that they would cross.
lassign [layout::to_ring xtcap1 S] - - - strap1
lassign [layout::to_ring xtcap2 S] - - - strap2
lassign $strap1 sx0 returny
lassign $strap2 - - sx1
set returny [layout::grid [expr {$returny + 0.3}]]
lappend routes [list VSS m3 0.6 [list $sx0 $returny $sx1 $returny]]
# Where two rows abut, a trunk takes both rings in one via stack through
# a metal1 patch over them, since two stacks side by side would leave
# their cuts too close together.
lassign [layout::box xin1] - - - inrowtop
set ring $hoya::ring::width
foreach x $trunks {
    lappend routes [list VSS m4 3 [list $x [layout::mid $platey0 $platey1] $x [layout::grid [expr {$returny + 0.6}]]]]
    foreach edge [list $inrowtop $castop] {
        if {$edge == $castop && $x > $casright} {
            continue
        }
        lappend routes [list VSS m1 3 [list $x [layout::grid [expr {$edge - $ring}]] $x [layout::grid [expr {$edge + $ring}]]]]
    }
}

# rails of IBIAS and VDD between the stack and the fillers
lassign [layout::box xttail1] - r8y0
set railtop [layout::grid [expr {$r8y0 + 1}]]
lassign [layout::port xgate A] gax0 gay0 gax1 gay1
lappend routes [list IBIAS m3 0.5 [list $gax0 [layout::mid $gay0 $gay1] [layout::grid [expr {max($gax1, $ibiasx + 1)}]] [layout::mid $gay0 $gay1]]]
lappend routes [list IBIAS m4 $layout::rail [list $ibiasx $gay0 $ibiasx $railtop]]
lappend routes [list VDD m4 $layout::vddrail [list $vddx [layout::grid [expr {[layout::ymid [layout::port xcas G]] - 1.3}]] $vddx $railtop]]

# cascode gate to VDD, on metal3 as well as the pad
lappend routes [layout::pad VDD xcas [layout::grid [expr {$vddx + 1}]]]
lassign [layout::port xcas G] cgx0 cgy0 cgx1 cgy1
lappend routes [list VDD m3 2.6 [list [layout::grid [expr {$cgx0 - 0.3}]] [layout::mid $cgy0 $cgy1] $vddx [layout::mid $cgy0 $cgy1]]]

# Q-cell tail, reference and filter
lappend routes [layout::to_ring xqtail S] [layout::to_ring xqref S]
lappend routes [layout::along QX m3 0.9 [layout::port xqtail D]]
lassign [layout::port xqf S] fx0 fy0
lassign [layout::port xqg S] - - gx1 gy1
set qxy [layout::mid $fy0 $gy1]
lappend routes [list QX m3 0.9 [list $fx0 $qxy $gx1 $qxy]]
lassign [layout::port xqtail D] tx0 ty0 tx1 ty1
foreach fraction {0.2 0.8} {
    set x [layout::grid [expr {$tx0 + 1 + $fraction * ($tx1 - $tx0 - 2)}]]
    lappend routes [list QX m3 2 [list $x [layout::mid $ty0 $ty1] $x $qxy]]
}
lappend routes [layout::beyond QG xqtail xqref S]
lappend routes [layout::beyond IQ xqref xqfilt A]
lassign [layout::port xqtail G] - qgy0 - qgy1
lassign [layout::port xqfilt B] fbx0 fby0 fbx1 fby1
set qgx [layout::grid [expr {$fbx0 + 2}]]
lappend routes [list QG m4 1 [list [layout::grid [expr {[lindex [layout::port xqtail G] 2] + 1}]] [layout::mid $qgy0 $qgy1] \
    $qgx [layout::mid $qgy0 $qgy1] $qgx [layout::mid $fby0 $fby1]]]
lassign [layout::port xqref D] idx0 idy0 idx1 idy1
lassign [layout::port xqref G] igx0 igy0 igx1 igy1
lassign [layout::port xqfilt A] iax0 iay0 iax1 iay1
set iqx [layout::grid [expr {$igx1 + 1.2}]]
set iqend [layout::grid [expr {$iax1 + 3}]]
lappend routes [list IQ m3 0.9 [list $idx0 [layout::mid $idy0 $idy1] $iqx [layout::mid $idy0 $idy1] \
    $iqx [layout::mid $iay0 $iay1] $iqend [layout::mid $iay0 $iay1]]]
lappend routes [layout::landing IQ $iqend [layout::mid $iay0 $iay1]]
lappend routes [list IQ m5 1.6 [list [layout::grid [expr {$iqend - 1}]] [layout::mid $iay0 $iay1] $right [layout::mid $iay0 $iay1]]]
set iqpin [list IQ m5 [layout::grid [expr {$right - 2}]] [layout::grid [expr {[layout::mid $iay0 $iay1] - 0.8}]] $right [layout::grid [expr {[layout::mid $iay0 $iay1] + 0.8}]]]

# QG filler beside the filter
lassign [layout::port xfqg VP] vx0 vy0 vx1 vy1
set qgy [layout::grid [expr {$vy1 - 1.2}]]
lappend routes [list QG m3 2.4 [list $vx0 $qgy [layout::grid [expr {$vx0 + 4}]] $qgy]]
lappend routes [list QG m3 1 [list [layout::grid [expr {$vx0 + 0.5}]] $qgy [layout::grid [expr {$fbx1 - 1}]] $qgy [layout::grid [expr {$fbx1 - 1}]] [layout::mid $fby0 $fby1]]]
lappend routes [layout::along QG m3 0.9 [layout::port xqfilt B]]

# Q pair: VDD from the follower's drain across the pair at mid height
lappend routes [layout::along VDD m3 0.9 [layout::port xqf D]]
lassign [layout::port xqf D] vdx0 vdy0 vdx1 vdy1
lassign [layout::port xqg G] - ggy0 - ggy1
set qmid [layout::mid $ggy0 $ggy1]
lappend routes [list VDD m3 1 [list [layout::grid [expr {$vdx0 + 2}]] [layout::mid $vdy0 $vdy1] [layout::grid [expr {$vdx0 + 2}]] $qmid $vddx $qmid]]
lappend routes [layout::pad VDD xqg [layout::grid [expr {$vddx + 1}]]]

# output buffer: B1 and OUT
foreach instance {xbtail1 xbtail2} {
    lassign [layout::port $instance S] - msy0 - msy1
}
lassign [layout::port xbtail1 S] m1x0 msy0 - msy1
lassign [layout::port xbtail2 S] - - m2x1
lassign [layout::box xbtail1] ringx0
lappend routes [list VSS m3 2 [list $ringx0 [layout::mid $msy0 $msy1] [layout::grid [expr {$m2x1 - 0.3}]] [layout::mid $msy0 $msy1]]]
lappend routes [layout::along B1 m3 0.9 [layout::port xbtail1 DOUT]]
lappend routes [layout::along B1 m3 0.9 [layout::port xbuf1 S]]
lappend routes [layout::between B1 xbuf1 xbuf2]
lassign [layout::port xbtail1 DOUT] b1x0 b1y0 b1x1 b1y1
lassign [layout::port xbuf1 S] s1x0 s1y0 s1x1 s1y1
lassign [layout::port xbuf2 G] bgx0 bgy0 bgx1 bgy1
set b1x [layout::grid [expr {$b1x0 + 3}]]
lappend routes [list B1 m3 2 [list $b1x [layout::mid $b1y0 $b1y1] $b1x [layout::mid $s1y0 $s1y1]]]
set padx [layout::grid [expr {$bgx0 - 0.9}]]
lappend routes [list B1 m3 0.8 [list $s1x1 [layout::mid $s1y0 $s1y1] $padx [layout::mid $s1y0 $s1y1] $padx [layout::mid $bgy0 $bgy1]]]
lappend routes [layout::along OUT m3 0.9 [layout::port xbtail2 DOUT]]
lappend routes [layout::along OUT m3 0.9 [layout::port xbuf2 S]]
lassign [layout::port xbtail2 DOUT] o1x0 o1y0 o1x1 o1y1
lassign [layout::port xbuf2 S] o2x0 o2y0 o2x1 o2y1
set outx [layout::grid [expr {min($o1x1, $o2x1) - 1.5}]]
lappend routes [list OUT m3 2 [list $outx [layout::mid $o1y0 $o1y1] $outx [layout::mid $o2y0 $o2y1]]]
set outy [layout::mid $o2y0 $o2y1]
set outend [layout::grid [expr {$o2x1 + 3}]]
lappend routes [list OUT m3 0.9 [list [layout::grid [expr {$o2x1 - 1}]] $outy $outend $outy]]
lappend routes [layout::landing OUT $outend $outy]
lappend routes [list OUT m5 1.6 [list [layout::grid [expr {$outend - 1}]] $outy $right $outy]]
set outpin [list OUT m5 [layout::grid [expr {$right - 2}]] [layout::grid [expr {$outy - 0.8}]] $right [layout::grid [expr {$outy + 0.8}]]]
lassign [layout::port xbtail1 DIN] - ny0 - ny1
lassign [layout::port xbtail2 DIN] - - n2x1
lappend routes [list IBIAS m3 0.9 [list [lindex [layout::port xbtail1 DIN] 0] [layout::mid $ny0 $ny1] [layout::grid [expr {$ibiasx + 1}]] [layout::mid $ny0 $ny1]]]

# buffer drains to VDD, and up to the tuner follower's drain
lassign [layout::port xbuf1 D] - vby0 - vby1
set vbuf [layout::mid $vby0 $vby1]
lappend routes [list VDD m3 0.9 [list [lindex [layout::port xbuf1 D] 0] $vbuf [layout::grid [expr {$vddx + 1}]] $vbuf]]
lassign [layout::port xtsf D] tdx0 tdy0 tdx1 tdy1
lappend routes [layout::along VDD m3 0.9 [layout::port xtsf D]]
set vtx [layout::mid $tdx0 $tdx1]
lappend routes [list VDD m3 1.5 [list $vtx $vbuf $vtx [layout::mid $tdy0 $tdy1]]]

# tuner tails: IBIAS on metal4 along their inputs, TS up to the feedback MIM
lassign [layout::port xttail1 DIN] tix0 tiy0 tix1 tiy1
lappend routes [list IBIAS m4 0.9 [list $tix0 [layout::mid $tiy0 $tiy1] [layout::grid [expr {$ibiasx + 1}]] [layout::mid $tiy0 $tiy1]]]
lassign [layout::port xttail1 S] - tsy0 - tsy1
lassign [layout::port xttail2 S] - - t2x1
lassign [layout::box xttail1] tringx0
lappend routes [list VSS m3 2 [list $tringx0 [layout::mid $tsy0 $tsy1] [layout::grid [expr {$t2x1 - 0.3}]] [layout::mid $tsy0 $tsy1]]]
lassign [layout::port xttail1 DOUT] tox0 toy0
lassign [layout::port xtsf S] - - tsx1 toy1
set tsy [layout::mid $toy0 $toy1]
lappend routes [list TS m3 0.9 [list $tox0 $tsy $tsx1 $tsy]]
lassign [layout::port xtcf BOT] - fy0
set tsx [layout::grid [expr {$tox0 + 3}]]
lappend routes [list TS m3 2 [list $tsx $tsy $tsx [layout::grid [expr {$fy0 + 0.3}]]]]

# tuner: TD from the load to the source follower's gate and the stage's drain
lappend routes [layout::between TD xttail2 xtsf]
lassign [layout::port xtsf G] sgx0 sgy0 sgx1 sgy1
lassign [layout::port xtcs D] cdx0 cdy0 cdx1 cdy1
lassign [layout::port xtload B] lbx0 lby0 lbx1 lby1
set tdmid [layout::mid $sgy0 $sgy1]
set tdx [layout::grid [expr {$cdx0 + 1.5}]]
lappend routes [list TD m4 1 [list [layout::grid [expr {$sgx0 - 1}]] $tdmid $tdx $tdmid $tdx [layout::mid $cdy0 $cdy1]]]
lappend routes [list TD m3 0.9 [list $cdx0 [layout::mid $cdy0 $cdy1] [layout::grid [expr {$lbx0 + 1}]] [layout::mid $cdy0 $cdy1] \
    [layout::grid [expr {$lbx0 + 1}]] [layout::mid $lby0 $lby1]]]
lappend routes [layout::along TD m3 0.9 [layout::port xtload B]]

# TG: the coupling MIM's apron to the stage's gate and the bias resistor
lappend routes [layout::between TG xtsf xtcs]
lassign [layout::port xtcs G] cgx0 cgy0 cgx1 cgy1
lassign [layout::port xtcouple BOT] cbx0 cby0 cbx1 cby1
set tgx [layout::grid [expr {$cgx0 - 0.9}]]
if {$tgx < $cbx0 + 0.5} {
    set tgx [layout::grid [expr {$cbx0 + 0.5}]]
}
lappend routes [list TG m3 0.8 [list $tgx [layout::mid $cgy0 $cgy1] $tgx [layout::grid [expr {$cby0 + 0.3}]]]]
lassign [layout::port xtbias B] tbx0 tby0 tbx1 tby1
set tbx [layout::grid [expr {min($tbx1, $cbx1) - 2}]]
lappend routes [layout::along TG m3 0.9 [layout::port xtbias B]]
lappend routes [list TG m3 1 [list $tbx [layout::mid $tby0 $tby1] $tbx [layout::grid [expr {$cby0 + 0.3}]]]]
lappend routes [layout::to_ring xtcs S]

# tuner's VDD: the load's lower bus, joined to the rail's top
lassign [layout::port xtload A] lax0 lay0 lax1 lay1
lappend routes [list VDD m3 0.9 [list [layout::grid [expr {$vddx - 0.5}]] [layout::mid $lay0 $lay1] $lax1 [layout::mid $lay0 $lay1]]]

# fillers: IBIAS and VDD plates to their rails
lassign [layout::port xfbias VP] fbx0 fby0 fbx1 fby1
lappend routes [list IBIAS m3 0.4 [list [layout::grid [expr {$ibiasx - 0.5}]] [layout::mid $fby0 $fby1] $fbx1 [layout::mid $fby0 $fby1]]]
lassign [layout::port xfvdd VP] fvx0 fvy0 fvx1 fvy1
lappend routes [list VDD m3 0.4 [list [layout::grid [expr {$vddx - 0.5}]] [layout::mid $fvy0 $fvy1] $fvx1 [layout::mid $fvy0 $fvy1]]]
set vddy [layout::grid [expr {$fvy1 + 12}]]
lappend routes [list VDD m5 $layout::vddrail [list [layout::grid [expr {$vddx - $layout::vddrail / 2.0}]] $vddy $right $vddy]]
lappend routes [list VDD m4 $layout::vddrail [list $vddx $railtop $vddx [layout::grid [expr {$vddy + $layout::vddrail / 2.0}]]]]
set vddpin [list VDD m5 [layout::grid [expr {$right - 2}]] [layout::grid [expr {$vddy - $layout::vddrail / 2.0}]] \
    $right [layout::grid [expr {$vddy + $layout::vddrail / 2.0}]]]

# VDD on metal5 over its rail as well, in pieces between the metal5 of
# IQ and OUT, which cross the rail to the right edge
set crossings [lsort -real [list [layout::mid $iay0 $iay1] $outy]]
set low [layout::grid [expr {[layout::ymid [layout::port xcas G]] - 1.3}]]
foreach crossing [concat $crossings [expr {$vddy + 10}]] {
    set high [layout::grid [expr {min($crossing - 2.6, $vddy)}]]
    lappend routes [list VDD m5 $layout::vddrail [list $vddx $low $vddx $high]]
    set low [layout::grid [expr {$crossing + 2.6}]]
}

# VTUNE on the bias resistor's lower bus at the right edge
lassign [layout::port xtbias A] vtx0 vty0 vtx1 vty1
if {$right > $vtx1} {
    lappend routes [list VTUNE m2 [expr {$vty1 - $vty0}] [list [layout::grid [expr {$vtx1 - 1}]] [layout::mid $vty0 $vty1] $right [layout::mid $vty0 $vty1]]]
}
set vtunepin [list VTUNE m2 [layout::grid [expr {$right - 2}]] $vty0 $right $vty1]

set pins [list $inpin $vsspin $ibiaspin $tankpin $tankrpin $iqpin $outpin $vddpin $vtunepin]
set ports [hoya::netlist::ports $netlist bandpass_amp]
set hoya::outdir [file join build bandpass]
hoya::block::finish $routes $pins $ports $netlist

# Leaf cells of hoya-tiles

# Each leaf has its origin at the lower left of its abutment box, which is
# also stored as the FIXED_BBOX property.
if {![info exists leafdir]} {
    set leafdir leaf
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# start a leaf with an empty layout
proc begin {name} {
    load $name -silent
    box 0um 0um 0um 0um
    select top cell
    erase *
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A layout without its timestamp and DRC check area, which change on every save.
proc drawing {text} {
    regsub -line {^timestamp .*$} $text {} text
    regsub {<< checkpaint >>\n(?:rect [-0-9 ]+\n)+} $text {} text
    return $text
}

# Store the abutment box and write the file. Magic stamps the time into
# every save, so a leaf whose drawing did not change gets its old file back.
proc finish {name x0 y0 x1 y1} {
    set scale 200
    property FIXED_BBOX [format "%d %d %d %d" \
        [expr {round($x0 * $scale)}] [expr {round($y0 * $scale)}] \
        [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}]]
    property generator "leaf/draw.tcl"
    set path [file join $::leafdir $name.mag]
    set old [expr {[file exists $path] ? [read_text $path] : ""}]
    save [file join $::leafdir $name]
    if {$old ne "" && [drawing $old] eq [drawing [read_text $path]]} {
        set channel [open $path w]
        puts -nonewline $channel $old
        close $channel
        puts "leaf: $name unchanged"
    } else {
        puts "leaf: wrote $name"
    }
}

# A source or drain column at x over diffusion from diff0 to diff1: its
# contact, li, mcon and a met1 strip that neighbouring leaves overlap.
proc column {contact x diff0 diff1} {
    rect $contact [expr {$x - 0.085}] [expr {$diff0 + 0.06}] [expr {$x + 0.085}] [expr {$diff1 - 0.06}]
    rect li [expr {$x - 0.085}] [expr {$diff0 - 0.02}] [expr {$x + 0.085}] [expr {$diff0 + 0.06}]
    rect li [expr {$x - 0.085}] [expr {$diff1 - 0.06}] [expr {$x + 0.085}] [expr {$diff1 + 0.02}]
    rect mcon [expr {$x - 0.085}] [expr {$diff0 + 0.12}] [expr {$x + 0.085}] [expr {$diff1 - 0.12}]
    rect m1 [expr {$x - 0.13}] [expr {$diff0 + 0.06}] [expr {$x + 0.13}] [expr {$diff1 - 0.06}]
}

# Finger types: transistor, diffusion and contact layers, gate length,
# pitch, lower edge of the bottom gate bus and of the channel, and the
# lower and upper edge of the n-tap strip (none for an nfet)
set finger_types {
    nlvt {fet nfetlvt diff ndiff contact ndc length 0.35 pitch 0.66 bus 0 channel 0.53 tap {}}
    plvt {fet pfetlvt diff pdiff contact pdc length 0.35 pitch 0.66 bus 0.6 channel 1.13 tap {0.18 0.47}}
    nnvt {fet nnfet diff mvndiff contact mvndc length 0.5 pitch 0.8 bus 0 channel 0.53 tap {}}
}

# The plvt gate bus starts 0.6 um up because its poly contacts must stay
# 0.19 um from the n-tap (licon.14). The nnvt pitch leaves 0.065 um from
# each diffusion contact to the 0.5 um gate, where licon.11 asks 0.055 um.

# One gate finger. Source and drain columns sit on both edges of the
# abutment box, so neighbouring fingers share them by overlapping
# identical geometry.
proc finger {type width} {
    set geometry [dict get $::finger_types $type]
    dict with geometry {}
    set name ${type}_finger_[string map {. p} $width]
    set gate0 [expr {($pitch - $length) / 2.0}]
    set gate1 [expr {$gate0 + $length}]
    set diff0 $channel
    set diff1 [expr {$diff0 + $width}]
    set height [expr {$diff1 + 0.53}]
    set middle [expr {$pitch / 2.0}]
    begin $name

    rect $diff -0.145 $diff0 [expr {$pitch + 0.145}] $diff1
    rect $fet $gate0 $diff0 $gate1 $diff1
    rect poly $gate0 [expr {$bus + 0.33}] $gate1 $diff0
    rect poly $gate0 $diff1 $gate1 [expr {$height - 0.33}]

    # gate buses, bottom and top
    foreach base [list $bus [expr {$height - 0.33}]] {
        rect poly 0 $base $pitch [expr {$base + 0.33}]
        rect pc $gate0 [expr {$base + 0.08}] $gate1 [expr {$base + 0.25}]
        rect li 0 [expr {$base + 0.08}] $pitch [expr {$base + 0.25}]
        rect mcon [expr {$middle - 0.085}] [expr {$base + 0.08}] [expr {$middle + 0.085}] [expr {$base + 0.25}]
        rect m1 0 [expr {$base + 0.05}] $pitch [expr {$base + 0.28}]
    }

    # source and drain columns
    foreach x [list 0 $pitch] {
        column $contact $x $diff0 $diff1
    }

    # n-well over the whole height, and the n-tap strip across the whole pitch
    if {[llength $tap]} {
        lassign $tap tap0 tap1
        rect nwell -0.325 0 [expr {$pitch + 0.325}] $height
        rect nsd 0 $tap0 $pitch $tap1
        rect li 0 $tap0 $pitch $tap1
        rect m1 0 $tap0 $pitch $tap1
        rect nsc [expr {$middle - 0.085}] [expr {$tap0 + 0.06}] [expr {$middle + 0.085}] [expr {$tap1 - 0.06}]
        rect mcon [expr {$middle - 0.085}] [expr {$tap0 + 0.06}] [expr {$middle + 0.085}] [expr {$tap1 - 0.06}]
    }
    finish $name 0 0 $pitch $height
}

# Finger pitch of the group leaves for each gate length. The 0.5 um gate
# keeps 0.065 um from each diffusion contact at a pitch of 0.8 um, and the
# 4 um gate of the mirrors keeps the 0.155 um margins of the 0.35 um one.
set group_pitches {0.35 0.66 0.5 0.8 4 4.31}

# Two fingers of a matched device: source column, gate, shared drain
# column, gate, source column. Both gates are joined by a poly head at the
# bottom only, kept inside the group so that neighbouring groups do not
# touch. The diffusion is centred and the top keeps an empty head space, so
# a copy turned upside down keeps its columns on the same rows. A pfet group
# has an n-tap strip at both ends for the same reason.
proc group {type width length} {
    set geometry [dict get $::finger_types $type]
    foreach key {fet diff contact bus channel tap} {
        set $key [dict get $geometry $key]
    }
    set pitch [dict get $::group_pitches $length]
    set name ${type}_group_[string map {. p} $width]_l[string map {. p} $length]
    set diff0 $channel
    set diff1 [expr {$diff0 + $width}]
    set height [expr {$diff1 + $channel}]
    set end [expr {2 * $pitch}]
    set gates [list [expr {($pitch - $length) / 2.0}] [expr {(3 * $pitch - $length) / 2.0}]]
    set head0 [lindex $gates 0]
    set head1 [expr {[lindex $gates 1] + $length}]
    begin $name

    rect $diff -0.145 $diff0 [expr {$end + 0.145}] $diff1
    foreach gate0 $gates {
        set gate1 [expr {$gate0 + $length}]
        rect $fet $gate0 $diff0 $gate1 $diff1
        rect poly $gate0 [expr {$bus + 0.33}] $gate1 $diff0
        rect poly $gate0 $diff1 $gate1 [expr {$diff1 + 0.2}]
        # inset the contact so that the head's li and poly enclose it (li.5, licon.8)
        rect pc [expr {$gate0 + 0.08}] [expr {$bus + 0.08}] [expr {$gate1 - 0.08}] [expr {$bus + 0.25}]
        set middle [expr {$gate0 + $length / 2.0}]
        rect mcon [expr {$middle - 0.085}] [expr {$bus + 0.08}] [expr {$middle + 0.085}] [expr {$bus + 0.25}]
    }

    # gate head at the bottom
    rect poly $head0 $bus $head1 [expr {$bus + 0.33}]
    rect li $head0 [expr {$bus + 0.08}] $head1 [expr {$bus + 0.25}]
    rect m1 $head0 [expr {$bus + 0.05}] $head1 [expr {$bus + 0.28}]

    # source, drain and source columns
    foreach x [list 0 $pitch $end] {
        column $contact $x $diff0 $diff1
    }

    # n-well over the whole height, n-tap strips at both ends
    if {[llength $tap]} {
        lassign $tap tap0 tap1
        rect nwell -0.325 0 [expr {$end + 0.325}] $height
        foreach {y0 y1} [list $tap0 $tap1 [expr {$height - $tap1}] [expr {$height - $tap0}]] {
            rect nsd 0 $y0 $end $y1
            rect li 0 $y0 $end $y1
            rect m1 0 $y0 $end $y1
            foreach middle [list [expr {$pitch / 2.0}] [expr {3 * $pitch / 2.0}]] {
                rect nsc [expr {$middle - 0.085}] [expr {$y0 + 0.06}] [expr {$middle + 0.085}] [expr {$y1 - 0.06}]
                rect mcon [expr {$middle - 0.085}] [expr {$y0 + 0.06}] [expr {$middle + 0.085}] [expr {$y1 - 0.06}]
            }
        }
    }
    finish $name 0 0 $end $height
}

# p+ tap ring side, 0.72 um long and 0.41 um wide
proc ptap_side {} {
    begin ptap_side
    rect psd 0 0 0.72 0.41
    rect li 0 0 0.72 0.41
    rect m1 0 0 0.72 0.41
    foreach x {0.095 0.455} {
        rect psc $x 0.12 [expr {$x + 0.17}] 0.29
        rect mcon $x 0.12 [expr {$x + 0.17}] 0.29
    }
    finish ptap_side 0 0 0.72 0.41
}

# p+ tap ring corner, 0.41 um square
proc ptap_corner {} {
    begin ptap_corner
    rect psd 0 0 0.41 0.41
    rect li 0 0 0.41 0.41
    rect m1 0 0 0.41 0.41
    rect psc 0.12 0.12 0.29 0.29
    rect mcon 0.12 0.12 0.29 0.29
    finish ptap_corner 0 0 0.41 0.41
}

# One res_xhigh_po unit standing upright: a uhrpoly body of W by L um with
# an xpc terminal of W by 2.16 um at each end, which holds two 0.19 by 2 um
# licon slots with the 0.08 um li margin (licon.1c, li.5). Each terminal has
# li, mcon and a met1 pad of its own size. The body is centred in a pitch of
# W + 0.39 um, which leaves 0.39 um between the poly of neighbouring units
# where poly.2 asks 0.21 um.
proc xres_unit {width length} {
    set name xres_unit_[string map {. p} $width]_l[string map {. p} $length]
    set pitch [expr {$width + 0.39}]
    set terminal 2.16
    set x0 [expr {($pitch - $width) / 2.0}]
    set x1 [expr {$x0 + $width}]
    set body0 $terminal
    set body1 [expr {$terminal + $length}]
    set height [expr {$body1 + $terminal}]
    begin $name

    rect xpc $x0 0 $x1 $body0
    rect uhrpoly $x0 $body0 $x1 $body1
    rect xpc $x0 $body1 $x1 $height

    # terminals up to met1
    foreach {y0 y1} [list 0 $body0 $body1 $height] {
        rect li $x0 $y0 $x1 $y1
        rect mcon [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
        rect m1 $x0 $y0 $x1 $y1
    }
    finish $name 0 0 $pitch $height
}

# Both capacitor leaves are 10 um square with a 9 um square of MIM in the
# middle. The 1 um between the MIM of neighbouring units keeps their 0.84 um
# spacing (capm.2a) and leaves room for the vias that must stay clear of it.
set cap_pitch 10
set cap_margin 0.5

# The MIM of a capacitor leaf: metal3 over the whole pitch, so abutted units
# share one bottom plate, and the top plate's contact 0.08 um inside the MIM
# (Magic cuts the via3 squares another 0.06 um in, capm.4).
proc mim_plates {} {
    set pitch $::cap_pitch
    set edge0 $::cap_margin
    set edge1 [expr {$pitch - $::cap_margin}]
    rect m3 0 0 $pitch $pitch
    rect mimcap $edge0 $edge0 $edge1 $edge1
    rect mimcc [expr {$edge0 + 0.08}] [expr {$edge0 + 0.08}] [expr {$edge1 - 0.08}] [expr {$edge1 - 0.08}]
}

# One cap_mim_m3_1 unit. Its metal4 covers the MIM only, so the tile decides
# which units join on metal4 and which are tied off as dummies.
proc mim_unit {} {
    set pitch $::cap_pitch
    set edge0 $::cap_margin
    set edge1 [expr {$pitch - $::cap_margin}]
    begin mim_unit
    mim_plates
    rect m4 $edge0 $edge0 $edge1 $edge1
    finish mim_unit 0 0 $pitch $pitch
}

# Filler gates: four nfet_01v8_lvt fingers of L = 2 um between five
# source and drain columns on a 2.5 um pitch, W = 8.5 um
set filler_fingers {0.25 2.75 5.25 7.75}
set filler_length 2
set filler_channel {0.85 9.35}

# One bypass unit: the MOS capacitor under a MIM unit. The gates (VP) are
# joined by a poly head along the top and reach the MIM's bottom plate
# through a via1 and via2 strip above the MIM's edge. The source and drain
# columns and the p+ tap strip along the bottom (VN) join on metal1 and on a
# metal2 sheet, and the MIM's top plate (VN) covers the whole pitch on
# metal4. Abutted units share their outer columns, tap strip, metal2 sheet,
# bottom plate and top plate; the tile joins the VN layers at its ends.
proc filler_unit {} {
    set pitch $::cap_pitch
    set length $::filler_length
    lassign $::filler_channel diff0 diff1
    begin filler_unit

    # tap strip, contacted every 0.5 um
    rect psd 0 0.18 $pitch 0.47
    rect li 0 0.18 $pitch 0.47
    rect m1 0 0.18 $pitch 0.47
    for {set x 0.25} {$x < $pitch} {set x [expr {$x + 0.5}]} {
        rect psc [expr {$x - 0.085}] 0.24 [expr {$x + 0.085}] 0.41
        rect mcon [expr {$x - 0.085}] 0.24 [expr {$x + 0.085}] 0.41
    }

    # diffusion, gates and the poly head
    rect ndiff -0.145 $diff0 [expr {$pitch + 0.145}] $diff1
    foreach gate0 $::filler_fingers {
        set gate1 [expr {$gate0 + $length}]
        rect nfetlvt $gate0 $diff0 $gate1 $diff1
        rect poly $gate0 [expr {$diff0 - 0.13}] $gate1 $diff0
        rect poly $gate0 $diff1 $gate1 [expr {$diff1 + 0.2}]
        rect pc [expr {$gate0 + 0.08}] [expr {$diff1 + 0.28}] [expr {$gate1 - 0.08}] [expr {$diff1 + 0.45}]
    }
    set head0 [lindex $::filler_fingers 0]
    set head1 [expr {[lindex $::filler_fingers end] + $length}]
    rect poly $head0 [expr {$diff1 + 0.2}] $head1 [expr {$diff1 + 0.53}]
    rect li $head0 [expr {$diff1 + 0.28}] $head1 [expr {$diff1 + 0.45}]
    rect mcon 0.4 [expr {$diff1 + 0.28}] [expr {$pitch - 0.4}] [expr {$diff1 + 0.45}]

    # gate strip up to the bottom plate, 0.11 um above the MIM (capm.8)
    rect m1 0.34 [expr {$diff1 + 0.25}] [expr {$pitch - 0.34}] [expr {$diff1 + 0.53}]
    rect via1 0.4 [expr {$diff1 + 0.27}] [expr {$pitch - 0.4}] [expr {$diff1 + 0.53}]
    rect m2 0.355 [expr {$diff1 + 0.26}] [expr {$pitch - 0.355}] [expr {$diff1 + 0.54}]
    rect via2 0.4 [expr {$diff1 + 0.26}] [expr {$pitch - 0.4}] [expr {$diff1 + 0.54}]

    # source and drain columns, down to the tap strip on metal1
    for {set x 0} {$x <= $pitch} {set x [expr {$x + 2.5}]} {
        rect ndc [expr {$x - 0.085}] [expr {$diff0 + 0.06}] [expr {$x + 0.085}] [expr {$diff1 - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$diff0 - 0.02}] [expr {$x + 0.085}] [expr {$diff1 + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$diff0 + 0.12}] [expr {$x + 0.085}] [expr {$diff1 - 0.12}]
        rect m1 [expr {$x - 0.13}] 0.18 [expr {$x + 0.13}] [expr {$diff1 - 0.06}]
        rect via1 [expr {$x - 0.13}] [expr {$diff0 + 0.09}] [expr {$x + 0.13}] [expr {$diff1 - 0.15}]
    }

    # metal2 sheet of VN, 0.31 um clear of the gate strips above and below
    rect m2 -0.13 0.2 [expr {$pitch + 0.13}] [expr {$diff1 - 0.05}]

    mim_plates
    rect m4 0 0 $pitch $pitch
    finish filler_unit 0 0 $pitch $pitch
}

proc draw_all {} {
    drc off
    snap internal
    foreach {type widths} {nlvt {1 2 4} plvt {1 3 5} nnvt {1 4}} {
        foreach width $widths {
            finger $type $width
        }
    }
    foreach {type length widths} {
        nlvt 0.35 {1 4}  nlvt 0.5 {1 4}  nlvt 4 {4}
        plvt 0.35 {1 5}  plvt 0.5 {1 5}  plvt 4 {5}
    } {
        foreach width $widths {
            group $type $width $length
        }
    }
    ptap_side
    ptap_corner
    xres_unit 1.41 4
    mim_unit
    filler_unit
}

# the leaf test sources this file with draw_only set, and calls draw_all itself
if {![info exists draw_only]} {
    draw_all
}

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
    regsub {<< checkpaint >>\nrect [-0-9 ]+\n} $text {} text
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

# nfet_01v8_lvt finger
# Source and drain columns sit on both edges of the abutment box, so
# neighbouring fingers share them by overlapping identical geometry.
proc nlvt_finger {width} {
    set name nlvt_finger_$width
    set length 0.35
    set pitch 0.66
    set gate0 0.155
    set gate1 [expr {$gate0 + $length}]
    set diff0 0.53
    set diff1 [expr {$diff0 + $width}]
    set height [expr {$width + 1.06}]
    begin $name

    rect ndiff -0.145 $diff0 [expr {$pitch + 0.145}] $diff1
    rect nfetlvt $gate0 $diff0 $gate1 $diff1
    rect poly $gate0 0.33 $gate1 $diff0
    rect poly $gate0 $diff1 $gate1 [expr {$height - 0.33}]

    # gate buses, bottom and top
    foreach base [list 0 [expr {$height - 0.33}]] {
        rect poly 0 $base $pitch [expr {$base + 0.33}]
        rect pc $gate0 [expr {$base + 0.08}] $gate1 [expr {$base + 0.25}]
        rect li 0 [expr {$base + 0.08}] $pitch [expr {$base + 0.25}]
        rect mcon 0.245 [expr {$base + 0.08}] 0.415 [expr {$base + 0.25}]
        rect m1 0 [expr {$base + 0.05}] $pitch [expr {$base + 0.28}]
    }

    # source and drain columns
    foreach x [list 0 $pitch] {
        rect ndc [expr {$x - 0.085}] [expr {$diff0 + 0.06}] [expr {$x + 0.085}] [expr {$diff1 - 0.06}]
        rect li [expr {$x - 0.085}] [expr {$diff0 - 0.02}] [expr {$x + 0.085}] [expr {$diff0 + 0.06}]
        rect li [expr {$x - 0.085}] [expr {$diff1 - 0.06}] [expr {$x + 0.085}] [expr {$diff1 + 0.02}]
        rect mcon [expr {$x - 0.085}] [expr {$diff0 + 0.12}] [expr {$x + 0.085}] [expr {$diff1 - 0.12}]
        rect m1 [expr {$x - 0.13}] [expr {$diff0 + 0.06}] [expr {$x + 0.13}] [expr {$diff1 - 0.06}]
    }
    finish $name 0 0 $pitch $height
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

proc draw_all {} {
    drc off
    snap internal
    foreach width {1 2 4} {
        nlvt_finger $width
    }
    ptap_side
    ptap_corner
}

# the leaf test sources this file with draw_only set, and calls draw_all itself
if {![info exists draw_only]} {
    draw_all
}

# Tests of the leaf cells: drawn from their script, clean on their own

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

lappend auto_path [file join $testlib::root hoya]
package require hoya

set leaves {nlvt_finger_1 nlvt_finger_2 nlvt_finger_4 plvt_finger_1 plvt_finger_3 plvt_finger_5
    nnvt_finger_1 nnvt_finger_4
    nlvt_group_1_l0p35 nlvt_group_4_l0p35 nlvt_group_1_l0p5 nlvt_group_4_l0p5 nlvt_group_4_l4
    plvt_group_1_l0p35 plvt_group_5_l0p35 plvt_group_1_l0p5 plvt_group_5_l0p5 plvt_group_5_l4
    ptap_side ptap_corner xres_unit_1p41_l4 mim_unit filler_unit}

# A layout without its timestamp and DRC check area, which change on every save.
proc body {path} {
    regsub -line {^timestamp .*$} [testlib::read $path] {} text
    regsub {<< checkpaint >>\n(?:rect [-0-9 ]+\n)+} $text {} text
    return $text
}

test leaf-1 {the committed leaves are what leaf/draw.tcl draws} -body {
    set leafdir [testlib::scratch leaves]
    set draw_only 1
    source [file join $testlib::root leaf draw.tcl]
    draw_all
    set differ {}
    foreach leaf $leaves {
        if {[body [file join $leafdir $leaf.mag]] ne [body [file join $testlib::root leaf $leaf.mag]]} {
            lappend differ $leaf
        }
    }
    list $differ [lsort [glob -tails -directory [file join $testlib::root leaf] *.mag]]
} -result [list {} [lsort [lmap leaf $leaves {string cat $leaf .mag}]]]

test leaf-2 {each finger leaf has the pitch of its type and the height that hoya::device expects} -body {
    set wrong {}
    foreach leaf $leaves {
        if {![regexp {^([a-z]+)_finger_(\d+)$} $leaf -> type width]} {
            continue
        }
        set geometry [dict get $hoya::device::metrics $type]
        set expected [list 0 0 [dict get $geometry pitch] [expr {[dict get $geometry channel] + $width + 0.53}]]
        lassign [hoya::draw::abutment $leaf] x0 y0 x1 y1
        foreach found [list $x0 $y0 $x1 $y1] wanted $expected {
            if {abs($found - $wanted) > 1e-6} {
                lappend wrong $leaf
                break
            }
        }
    }
    set wrong
} -result {}

# Rectangles of a leaf's layers in um, as {layer x0 y0 x1 y1}. Magic saves
# a leaf in 10 nm units unless it needs the 5 nm grid.
proc rects {leaf} {
    set found {}
    set layer {}
    set unit 0.01
    foreach line [split [testlib::read [file join $testlib::root leaf $leaf.mag]] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend found [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $unit}}]]
        }
    }
    return $found
}

test leaf-3 {each group leaf is two finger pitches wide and W plus twice the channel edge high} -body {
    set wrong {}
    foreach leaf $leaves {
        if {![regexp {^([a-z]+)_group_(\d+)_l(\d+(?:p\d+)?)$} $leaf -> type width length]} {
            continue
        }
        set length [string map {p .} $length]
        set channel [dict get $hoya::groups::metrics $type channel]
        set expected [list 0 0 [expr {2 * [dict get $hoya::groups::pitches $length]}] [expr {$width + 2 * $channel}]]
        lassign [hoya::draw::abutment $leaf] x0 y0 x1 y1
        foreach found [list $x0 $y0 $x1 $y1] wanted $expected {
            if {abs($found - $wanted) > 1e-6} {
                lappend wrong $leaf
                break
            }
        }
    }
    set wrong
} -result {}

# An upside-down copy must keep its columns on the same rows, so the
# diffusion, its contacts and any tap lie symmetric about the middle
# height, while the poly contacts lie in the lower half only.
test leaf-4 {each group leaf is symmetric in height but for its gate head, contacted at the bottom only} -body {
    set wrong {}
    foreach leaf $leaves {
        if {![string match *_group_* $leaf]} {
            continue
        }
        set height [lindex [hoya::draw::abutment $leaf] 3]
        set heads 0
        foreach rect [rects $leaf] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer in {ndiff pdiff ndiffc pdiffc nmoslvt pmoslvt nsubdiff nsubdiffcont nwell}} {
                lappend edges($leaf,$layer) $y0 $y1
            }
            if {$layer eq "polycont"} {
                incr heads
                if {$y1 > $height / 2.0} {
                    lappend wrong "$leaf: poly contact in the upper half"
                }
            }
        }
        if {$heads != 2} {
            lappend wrong "$leaf: $heads poly contacts"
        }
        foreach key [array names edges $leaf,*] {
            set low [tcl::mathfunc::min {*}$edges($key)]
            set high [tcl::mathfunc::max {*}$edges($key)]
            if {abs($low + $high - $height) > 1e-6} {
                lappend wrong "$key from $low to $high"
            }
        }
    }
    set wrong
} -result {}

test leaf-5 {the resistor unit has the pitch, height, body and terminals that hoya::resistor expects} -body {
    set unit $hoya::resistor::unit
    dict with unit {}
    set x0 [expr {($pitch - $width) / 2.0}]
    set x1 [expr {$x0 + $width}]
    set body1 [expr {$terminal + $length}]
    set height [expr {$body1 + $terminal}]
    set wanted [list [list xpolycontact $x0 0 $x1 $terminal] [list xpolyres $x0 $terminal $x1 $body1] \
        [list xpolycontact $x0 $body1 $x1 $height]]
    set found {}
    foreach rect [rects $leaf] {
        if {[lindex $rect 0] in {xpolyres xpolycontact}} {
            lappend found $rect
        }
    }
    set wrong {}
    foreach rect [concat [list [list box {*}[hoya::draw::abutment $leaf]]] [lsort -real -index 2 $found]] \
            expected [concat [list [list box 0 0 $pitch $height]] [lsort -real -index 2 $wanted]] {
        if {[lindex $rect 0] ne [lindex $expected 0]} {
            lappend wrong "$rect, not $expected"
            continue
        }
        foreach one [lrange $rect 1 end] other [lrange $expected 1 end] {
            if {$one eq "" || $other eq "" || abs($one - $other) > 1e-6} {
                lappend wrong "$rect, not $expected"
                break
            }
        }
    }
    list $leaf $width $length $pitch $wrong
} -result {xres_unit_1p41_l4 1.41 4 1.8 {}}

# Each capacitor leaf is one pitch square with its MIM centred, of the side
# that hoya::mim writes into the netlists, and the filler leaf's gates are
# the fingers that hoya::filler writes.
test leaf-6 {each capacitor leaf has the pitch, MIM and gates that its primitive expects} -body {
    set pitch $hoya::mim::pitch
    set margin $hoya::mim::margin
    set found {}
    foreach leaf {mim_unit filler_unit} {
        set mim {}
        set gates {}
        foreach rect [rects $leaf] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer in {mimcap mimcapcontact}} {
                lappend mim $x0 $y0 $x1 $y1
            } elseif {$layer eq "nmoslvt"} {
                lappend gates [format "%g x %g" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
            }
        }
        set xs [lmap {x0 y0 x1 y1} $mim {list $x0 $x1}]
        set ys [lmap {x0 y0 x1 y1} $mim {list $y0 $y1}]
        lappend found $leaf [lmap value [hoya::draw::abutment $leaf] {format %g $value}] \
            [format %g [tcl::mathfunc::min {*}[concat {*}$xs]]] [format %g [tcl::mathfunc::max {*}[concat {*}$xs]]] \
            [format %g [tcl::mathfunc::min {*}[concat {*}$ys]]] [format %g [tcl::mathfunc::max {*}[concat {*}$ys]]] $gates
    }
    set found
} -result [list mim_unit {0 0 10 10} 0.5 9.5 0.5 9.5 {} filler_unit {0 0 10 10} 0.5 9.5 0.5 9.5 [lrepeat 4 "2 x 8.5"]]

test leaf-7 {the netlists' sizes agree with the leaves} -body {
    list $hoya::mim::side [expr {$hoya::mim::pitch - 2 * $hoya::mim::margin}] \
        $hoya::filler::fingers $hoya::filler::length $hoya::filler::width
} -result {9 9.0 4 2 8.5}

# A lone finger has no tap within 15 um, which the ring of every tile gives
# it, so the latch-up rule LU.2 is left to the sign-off DRC of the tiles
# for a leaf with a transistor. A leaf without one must meet it too.
proc violations {leaf {latchup 0}} {
    set text [testlib::read [file join $testlib::root leaf $leaf.mag]]
    set transistor [regexp {<< (?:nmos|pmos|nnmos)\S* >>} $text]
    load [file join $testlib::root leaf $leaf] -silent
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set found {}
    foreach {why boxes} [drc listall why] {
        if {$latchup || !$transistor || ![string match {*(LU.2)*} $why]} {
            lappend found $why
        }
    }
    drc off
    return $found
}

foreach leaf $leaves {
    test leaf-drc-$leaf "$leaf has no violation of Magic's full rules but LU.2 where it holds a transistor" -body {
        violations $leaf
    } -result {}
}

# A filler tile is too wide for its ring alone to keep every diffusion
# within 15 um of a tap, so each unit carries its own tap strip.
test leaf-drc-filler_unit-latchup {filler_unit meets LU.2 on its own} -body {
    violations filler_unit 1
} -result {}

cleanupTests

# Nets shorted in a copy of an extracted netlist

# Usage: tclsh reports/short_nets.tcl ?-scale F? NETLIST COPY NET ?NET ...?
#
# The copy is for diagnosis runs only and is never signed off. Every
# resistor between two nodes of a named net is removed and the net's nodes
# (NET and NET__*) are merged into NET; with -scale, those resistors are
# kept and multiplied by F instead. A named net that the netlist does not
# hold, or that has no resistor, stops the script before it writes.

namespace eval shortnets {}

proc shortnets::fail {message} {
    return -code error "short_nets: $message"
}

# net of a node, where the node belongs to a named net
proc shortnets::owner {node nets} {
    foreach net $nets {
        if {$node eq $net || [string match "${net}__*" $node]} {
            return $net
        }
    }
    return ""
}

# The copy's text, with a count of the removed or scaled resistors of
# each net
proc shortnets::edit {text nets scale} {
    if {![regexp -line {^\.subckt\s} $text] || ![regexp -line {^\.ends} $text]} {
        fail "the netlist has no .subckt and .ends"
    }
    set counts [dict create]
    set seen [dict create]
    foreach net $nets {
        dict set counts $net 0
        dict set seen $net 0
    }
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $fields 0] 0]]
        if {$kind eq "+"} {
            fail "a continuation line, which it does not read: $line"
        }

        # note which named nets the netlist holds
        if {$kind ni {* . +} && [llength $fields] > 1} {
            foreach field [lrange $fields 1 end] {
                set net [owner $field $nets]
                if {$net ne ""} {
                    dict set seen $net 1
                }
            }
        }

        # resistors inside a named net
        if {$kind eq "R"} {
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                fail "a resistor line it cannot read: $line"
            }
            lassign $fields name a b value
            set net [owner $a $nets]
            if {$net ne "" && [owner $b $nets] eq $net} {
                dict incr counts $net
                if {$scale eq ""} {
                    continue
                }
                lappend lines "$name $a $b [expr {$value * $scale}]"
                continue
            }
        }

        # merge the nodes of a shorted net; a capacitor left with both
        # ends on one node carries nothing, so it goes
        if {$scale eq "" && $kind ni {* . +} && [llength $fields] > 1} {
            set merged [list [lindex $fields 0]]
            foreach field [lrange $fields 1 end] {
                set net [owner $field $nets]
                lappend merged [expr {$net eq "" ? $field : $net}]
            }
            if {$kind eq "C" && [llength $merged] >= 3 && [lindex $merged 1] eq [lindex $merged 2]} {
                continue
            }
            set line [join $merged " "]
        }
        lappend lines $line
    }
    foreach net $nets {
        if {![dict get $seen $net]} {
            fail "the netlist holds no net $net"
        }
        if {[dict get $counts $net] == 0} {
            fail "the net $net has no resistor in the netlist"
        }
    }
    return [list [join $lines \n] $counts]
}

proc shortnets::main {arguments} {
    set scale ""
    if {[lindex $arguments 0] eq "-scale"} {
        set scale [lindex $arguments 1]
        if {![string is double -strict $scale] || $scale < 0} {
            fail "-scale takes a factor of zero or more, got '$scale'"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3} {
        fail "usage: short_nets.tcl ?-scale F? NETLIST COPY NET ?NET ...?"
    }
    set nets [lassign $arguments source copy]
    if {![file isfile $source]} {
        fail "no netlist $source"
    }
    set channel [open $source]
    set text [read $channel]
    close $channel
    lassign [edit $text $nets $scale] result counts
    set channel [open $copy.tmp w]
    puts -nonewline $channel $result
    close $channel
    file rename -force $copy.tmp $copy
    set verb [expr {$scale eq "" ? "removed" : "scaled by $scale"}]
    dict for {net count} $counts {
        puts "short_nets: $net: $count resistors $verb"
    }
    puts "short_nets: wrote $copy"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {shortnets::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

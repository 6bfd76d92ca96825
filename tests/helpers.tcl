# Shared test helpers

namespace eval ::testlib {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A fresh output folder under the build folder, emptied on each call.
proc ::testlib::scratch {name} {
    set folder [file join $::testlib::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Files left in a folder, hidden ones included.
proc ::testlib::files {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder * .*] {
        set tail [file tail $path]
        if {$tail ni {. ..}} {
            lappend found $tail
        }
    }
    return [lsort $found]
}

# Figures printed by a deck as "name = number". Any such line whose value is
# not a number is an error, so a garbled report never reads as a figure.
proc ::testlib::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                return -code error "figure $name has no number: \"$value\""
            }
            dict set result $name $value
        }
    }
    return $result
}

# Run ngspice in batch on a deck text in its own folder; returns its output.
proc ::testlib::ngspice {folder text} {
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec ngspice -b $deck 2>@1} output]
    if {$status && ![regexp {Simulation executed} $output]} {
        return -code error "ngspice failed on $deck: [string range $output end-400 end]"
    }
    return $output
}

proc ::testlib::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

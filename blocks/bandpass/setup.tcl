# Common start of the amplifier's Magic scripts: the project's root, the
# hoya package, the block's tile and instance lists, and no background DRC.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root hoya]
package require hoya
source [file join $root blocks bandpass amp.tcl]
drc off

# Build tile cases in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hoya]
package require hoya
drc off

foreach case $::env(HOYA_CASES) {
    puts "build: $case"
    uplevel #0 [list source $case]
}

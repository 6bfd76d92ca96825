# Build tile cases in Magic

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hoya]
package require hoya
if {[info exists ::env(HOYA_OUTDIR)]} {
    set hoya::outdir $::env(HOYA_OUTDIR)
}
drc off

set status 0
foreach case $::env(HOYA_CASES) {
    puts "build: $case"
    if {[catch {uplevel #0 [list source $case]} message]} {
        puts stderr "build: $case failed: $message"
        if {[info exists ::env(HOYA_TRACE)]} {
            puts stderr $::errorInfo
        }
        set status 1
        break
    }
}
exit $status

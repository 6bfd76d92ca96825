# Run every tcltest suite in one Magic process

package require tcltest
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose e
set passed 0
set failed 0

# count each suite before cleanupTests clears its numbers
rename tcltest::cleanupTests tcltest::cleanupTests_kept
proc tcltest::cleanupTests {args} {
    incr ::passed $tcltest::numTests(Passed)
    incr ::failed $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::cleanupTests_kept {*}$args]
}

foreach file [lsort [glob -directory $here *.test]] {
    puts "suite: [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "suite: [file tail $file] stopped: $message"
        incr failed
    }
}
puts "tcltest: $passed passed, $failed failed"
if {$failed} {
    error "tcltest: $failed failed"
}

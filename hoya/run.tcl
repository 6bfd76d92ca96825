# Run one script in Magic and report how it ended

# Magic exits with status 0 even after a script error, so this wrapper
# writes the file named by HOYA_DONE only when the script ran through,
# and the Makefile fails without it.
set script $::env(HOYA_SCRIPT)
if {[catch {uplevel #0 [list source $script]} message]} {
    puts stderr "magic: $script failed: $message"
    puts stderr $::errorInfo
    exit 1
}
set channel [open $::env(HOYA_DONE) w]
puts $channel "$script ran through"
close $channel
exit 0

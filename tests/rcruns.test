# Tests of the RC runs against a stand-in signoff

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $testlib::root bin rcruns]
set tclsh [lindex [auto_execok tclsh] 0]
set folder [testlib::scratch rcruns]
set config [file join $folder rc.toml]
set channel [open $config w]
puts $channel "include = \"signoff/bandpass.limits.toml\""
close $channel

# A stand-in signoff whose run of each bench prints a row, then the last
# line and exit status that the environment gives for that bench
set stub [file join $folder bin signoff]
file mkdir [file dirname $stub]
set channel [open $stub w]
puts $channel {#!/bin/sh
bench=$3
eval last=\"\$LAST_$bench\"
eval code=\"\$CODE_$bench\"
echo "row tune_low, met: 841.7 MHz at ss_hot"
[ -n "$last" ] && echo "$last"
exit ${code:-0}}
close $channel
file attributes $stub -permissions 0755

set layout "Not a sign-off. Extracted netlists; runs in build/signoff/rc.sim.tuned/spec"
set schematic "Not a sign-off. Schematic of bandpass_amp; runs in build/signoff/rc.sim.tuned/spec"

# Run the script with the stand-in first on PATH, each bench given as
# {name last code}; the exit status and output
proc runs {arguments benches {path {}}} {
    set kept $::env(PATH)
    set names {}
    try {
        set ::env(PATH) [expr {$path eq "" ? "[file dirname $::stub]:$kept" : $path}]
        foreach entry $benches {
            lassign $entry name last code
            set ::env(LAST_$name) $last
            set ::env(CODE_$name) $code
            lappend names LAST_$name CODE_$name
        }
        set status [catch {exec $::tclsh $::script {*}$arguments 2>@1} output]
    } finally {
        set ::env(PATH) $kept
        foreach name $names {
            unset -nocomplain ::env($name)
        }
    }
    return [list $status $output]
}

test rcruns-1 {a gated bench that meets every row on the layout passes} -body {
    puts "rcruns: gated bench met"
    lassign [runs [list $config -gated tuned] [list [list tuned $layout 0]]] status output
    list $status [regexp {misses: none} $output] [regexp {row tune_low} $output]
} -result {0 1 1}

test rcruns-2 {a gated bench with a miss fails, a printed one with a miss passes and says so} -body {
    puts "rcruns: a miss, gated and printed"
    lassign [runs [list $config -gated tuned] [list [list tuned $layout 1]]] first out1
    lassign [runs [list $config -printed tuned] [list [list tuned $layout 1]]] second out2
    list $first [regexp {tuned misses on the RC netlist \(exit 1\)} $out1] \
        $second [regexp {printed and not gated} $out2] [regexp {misses: tuned} $out2]
} -result {1 1 0 1 1}

test rcruns-3 {a failed run fails for a printed bench as for a gated one} -body {
    puts "rcruns: exit 2"
    lassign [runs [list $config -printed tuned] [list [list tuned $layout 2]]] first out1
    lassign [runs [list $config -gated tuned] [list [list tuned $layout 2]]] second out2
    list $first [regexp {failed \(exit 2\)} $out1] $second [regexp {exit 2} $out2]
} -result {1 1 1 1}

test rcruns-4 {a run that ends on the schematic, or on no line at all, fails even with exit 0} -body {
    puts "rcruns: schematic and empty runs"
    lassign [runs [list $config -gated tuned] [list [list tuned $schematic 0]]] first out1
    lassign [runs [list $config -printed tuned] [list [list tuned "" 0]]] second out2
    list $first [regexp {does not end on a line that names extracted netlists} $out1] \
        $second [regexp {does not end on a line} $out2]
} -result {1 1 1 1}

test rcruns-5 {a gated miss fails whether the printed bench runs before or after it in the list} -body {
    puts "rcruns: two benches in both orders"
    set benches [list [list tuned $layout 1] [list twotone $layout 0]]
    lassign [runs [list $config -printed twotone -gated tuned] $benches] first out1
    lassign [runs [list $config -gated tuned -printed twotone] $benches] second out2
    set benches [list [list tuned $layout 0] [list twotone $layout 1]]
    lassign [runs [list $config -printed twotone -gated tuned] $benches] third out3
    list $first $second $third [regexp {misses: twotone} $out3]
} -result {1 1 0 1}

test rcruns-6 {no signoff on the path, a missing configuration, no bench and a stray word each fail} -body {
    puts "rcruns: missing and garbled input"
    lassign [runs [list $config -gated tuned] {} [file join $folder nowhere]] first out1
    lassign [runs [list [file join $folder none.toml] -gated tuned] {}] second out2
    lassign [runs [list $config] {}] third out3
    lassign [runs [list $config tuned] {}] fourth out4
    list $first [regexp {did not run} $out1] $second [regexp {no configuration} $out2] \
        $third [regexp {no bench to run} $out3] $fourth [regexp {neither -gated nor -printed} $out4]
} -result {1 1 1 1 1 1 1 1}

cleanupTests

# Noise split of the bandpass amplifier by generator
#
#   tclsh reports/noise_split.tcl NETLIST PROCESS VDD TEMP VTUNE IQ ?L?
#
# Runs one .noise at 900 MHz with the bench's sources, at a setting that a
# tuned run found, and prints each group of instances' share of the noise
# factor's excess, referred to the 50 ohm source at 290 K. L overrides the
# sizing's inductance.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval noise_split {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable hand build/bandpass/hand.spice
    variable scratch build/bandpass/noise
    variable f0 900e6

    # groups of the block's instances, by the first match of their name
    variable groups {
        input {xin*}
        cascode {xcas}
        {Q cell} {xqf xqg xqtail xqref xqfilt xfqg}
        spiral {xspiral}
        tuner {xtcs xtload xtbias xtsf xttail* xtcouple xtcf}
        buffer {xbuf1 xbuf2 xbtail* xbuf}
        {wiring allowance} {rwire}
        {bias and bypass} {xgate xfvdd xftankr xfbias xblock xtcap* xtank}
    }
}

proc noise_split::fail {message} {
    return -code error -errorcode NOISE_SPLIT "noise_split: $message"
}

# The split at one setting: the noise factor's excess, the gain from the
# source to OUT, each group's part and the part of no group
proc noise_split::run {netlist process vdd temp vtune iq {inductance {}}} {
    variable pdk
    variable hand
    variable scratch
    variable f0
    variable groups
    set coil "{bp_l}"
    if {$inductance ne ""} {
        set coil $inductance
    }
    foreach value [list $vdd $temp $vtune $iq {*}$inductance] {
        if {![string is double -strict $value]} {
            fail "\"$value\" is not a number"
        }
    }
    foreach path [list $netlist $hand] {
        if {![file exists $path]} {
            fail "no $path"
        }
    }

    # the deck: the bench's circuit, one AC run for the source's gain to OUT
    # and one noise run that keeps each device's part
    file mkdir $scratch
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $scratch split.spice]
    set channel [open $deck w]
    puts $channel "* noise split of $netlist
.lib $library $process
.temp $temp
.include [file normalize $netlist]
.include [file normalize benches/spiral_lumped.spice]
.include [file normalize $hand]
Vdd vdd 0 dc $vdd
Xspiral tank vdd spiral_lumped l=$coil
Xdut in out tank vdd vtune iq ibias vdd 0 bandpass_amp
Vs src 0 dc 0 ac 1
Rs src in 50 noisy=0
Cload out 0 200f
Vtune vtune 0 dc $vtune
Iq 0 iq dc $iq
Ibias 0 ibias dc {bp_ibias}
.control
set num_threads=1
ac lin 1 $f0 $f0
let hsrc = abs(v(out) / v(src))
echo \"gain = \$&hsrc\"
noise v(out) vs lin 1 $f0 $f0 1
setplot noise1
print onoise_spectrum
print all
.endc
.end"
    close $channel
    puts "noise_split: ngspice $deck"
    if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "*Simulation executed*" $output]} {
        fail "the run failed: [string range $output end-300 end]"
    }
    if {![regexp -line {^gain = (\S+)\s*$} $output -> gain] || ![string is double -strict $gain] || $gain <= 0} {
        fail "the run printed no gain"
    }
    if {![regexp -line {^onoise_spectrum = (\S+)\s*$} $output -> total] || ![string is double -strict $total]} {
        fail "the run printed no onoise_spectrum"
    }
    return [parts $output $gain $total]
}

# Each device's density in a run's output, summed in power by the group
# of its instance and referred to the source; the parts must add up to
# the whole output noise
proc noise_split::parts {output gain total} {
    variable groups
    set kt0 [expr {4 * 1.380649e-23 * 290 * 50}]
    set shares {}
    foreach {name patterns} $groups {
        dict set shares $name 0.0
    }
    set other 0.0
    set counted 0.0
    foreach line [split $output \n] {
        # a device's own line, not those of its generators (id, 1overf, rg,
        # thermal, ...), which add up to it
        if {[regexp {^onoise\.m\.(\S+)\s*=\s*(\S+)\s*$} $line -> path value]} {
            if {![regexp {\.msky130_fd_pr__[a-z0-9_]+$} $path]} {
                continue
            }
        } elseif {[regexp {^onoise_r\.(\S+)\s*=\s*(\S+)\s*$} $line -> path value]} {
            if {[regexp {_(thermal|1overf)$} $path]} {
                continue
            }
        } else {
            continue
        }
        if {![string is double -strict $value]} {
            fail "the run printed \"$line\""
        }
        set names [split $path .]
        set instance [lindex $names [expr {[lindex $names 0] eq "xdut" ? 1 : 0}]]
        set part [expr {$value * $value / ($kt0 * $gain * $gain)}]
        set placed 0
        foreach {name patterns} $groups {
            foreach pattern $patterns {
                if {[string match $pattern $instance]} {
                    dict set shares $name [expr {[dict get $shares $name] + $part}]
                    set placed 1
                    break
                }
            }
            if {$placed} {
                break
            }
        }
        if {!$placed} {
            set other [expr {$other + $part}]
        }
        set counted [expr {$counted + $part}]
    }
    set excess [expr {$total * $total / ($kt0 * $gain * $gain)}]
    if {$counted <= 0 || abs($counted - $excess) > 0.02 * $excess} {
        fail "the devices' parts add up to [format %.3f $counted], against an excess of [format %.3f $excess]"
    }
    return [dict create excess $excess gain $gain shares $shares other $other]
}

proc noise_split::main {arguments} {
    if {[llength $arguments] < 6 || [llength $arguments] > 7} {
        fail "usage: tclsh reports/noise_split.tcl NETLIST PROCESS VDD TEMP VTUNE IQ ?L?"
    }
    set result [run {*}$arguments]
    dict with result {}
    puts [format "noise_split: noise factor %.3f (%.2f dB), excess %.3f, source to OUT gain %.3f" \
        [expr {1 + $excess}] [expr {10 * log10(1 + $excess)}] $excess $gain]
    dict for {name part} $shares {
        puts [format "noise_split: %-16s %.3f (%.0f %%)" $name $part [expr {100 * $part / $excess}]]
    }
    if {$other > 0} {
        puts [format "noise_split: %-16s %.3f (%.0f %%)" other $other [expr {100 * $other / $excess}]]
    }
}

# run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {noise_split::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}

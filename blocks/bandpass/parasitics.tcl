# Bandpass amplifier parasitics on TANK from the tiles' view

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

namespace eval parasitics {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable schematic build/bandpass/bandpass_amp.spice
    variable view build/bandpass/bandpass_amp_tiles.spice
    variable hand build/bandpass/hand.spice
    variable scratch build/bandpass/parasitics
    variable out blocks/bandpass/tank_parasitics.tcl
    variable corner {process ss vdd 1.14 temp 85}
    variable f0 900e6
}

proc parasitics::fail {message} {
    return -code error -errorcode PARASITICS "parasitics: $message"
}

proc parasitics::say {message} {
    puts "parasitics: $message"
    flush stdout
}

# A .param of the hand figures' file
proc parasitics::hand_param {text name} {
    if {![regexp -line "^\\.param\\s+bp_$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "the hand figures give no bp_$name"
    }
    return $value
}

# Admittance at TANK of one netlist of the block, with its spiral and the
# bench's sources, at each VTUNE setting: {vtune {real imaginary} ...}.
# The view's wiring allowance is set to nothing, since the sizing adds it.
proc parasitics::admittance {name netlist settings {extra {}}} {
    variable pdk
    variable corner
    variable scratch
    variable hand
    variable f0
    dict with corner {}
    file mkdir $scratch
    set library [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $scratch $name.spice]
    set text "* tank admittance of $netlist
.lib $library $process
.temp $temp
.include [file normalize $netlist]
.include [file normalize benches/spiral_lumped.spice]
.include [file normalize $hand]
.options klu
Vdd vdd 0 dc $vdd
Xspiral tank vdd spiral_lumped l={bp_l}
Xdut in out tank vdd vtune iq ibias vdd 0 bandpass_amp$extra
Rs in 0 50
Cload out 0 200f
Vtune vtune 0 dc 0.6
Iq 0 iq dc {bp_iq_start}
Ibias 0 ibias dc {bp_ibias}
Iprobe 0 tank dc 0 ac 1
.control
set num_threads=1
"
    set index 0
    foreach vtune $settings {
        append text "alter vtune dc = $vtune
ac lin 1 $f0 $f0
let y = 1 / v(tank)
let yr = real(y)
let yi = imag(y)
echo \"point $index = \$&yr \$&yi\"
destroy all
"
        incr index
    }
    append text ".endc\n.end\n"
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    say "ngspice $deck"
    if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "*Simulation executed*" $output]} {
        fail "the run of $netlist failed: [string range $output end-300 end]"
    }
    if {[regexp {Error:[^\n]*} $output error]} {
        fail "the run of $netlist reported \"$error\""
    }
    set result {}
    for {set index 0} {$index < [llength $settings]} {incr index} {
        if {![regexp -line "^point $index = (\\S+) (\\S+)\\s*$" $output -> real imaginary] \
                || ![string is double -strict $real] || ![string is double -strict $imaginary]} {
            fail "the run of $netlist printed no admittance at VTUNE [lindex $settings $index]"
        }
        lappend result [lindex $settings $index] [list $real $imaginary]
    }
    return $result
}

# What the view adds to the schematic's admittance, as capacitance and
# conductance at each setting
proc parasitics::added {schematic view} {
    variable f0
    set omega [expr {2 * acos(-1) * $f0}]
    set capacitance {}
    set conductance {}
    foreach {vtune drawn} $schematic {vtune_view extracted} $view {
        if {$vtune != $vtune_view} {
            fail "the two runs were taken at different settings"
        }
        lappend conductance $vtune [expr {[lindex $extracted 0] - [lindex $drawn 0]}]
        lappend capacitance $vtune [expr {([lindex $extracted 1] - [lindex $drawn 1]) / $omega}]
    }
    return [dict create capacitance $capacitance conductance $conductance]
}

proc parasitics::main {} {
    variable schematic
    variable view
    variable hand
    variable out
    variable corner
    foreach path [list $schematic $view $hand] {
        if {![file exists $path]} {
            fail "no $path; run make bandpass-tiles first"
        }
    }
    set channel [open $hand]
    set text [read $channel]
    close $channel
    set settings [lmap name {vtune_cmin vtune_mid vtune_cmax} {hand_param $text $name}]
    set added [added [admittance schematic $schematic $settings] [admittance view $view $settings " wire_r=1e-6 wire_c=0"]]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- blocks hoya leaf] ne ""} {
        append commit " with uncommitted changes"
    }
    dict with corner {}
    # the date from date(1), since the tests run this inside Magic, whose Tcl has no clock
    set run "[exec date -u +%Y-%m-%d], $process at $temp C and $vdd V,\
        the view of commit $commit at IQ [hand_param $text iq_start] A"
    set text "# Capacitance and conductance that the tiles' extracted view adds on TANK,\n"
    append text "# written by blocks/bandpass/parasitics.tcl (make bandpass-parasitics)\n"
    append text "set tank_parasitics {\n"
    append text "    run {$run}\n"
    foreach key {capacitance conductance} {
        append text "    $key {[join [lmap value [dict get $added $key] {format %.4g $value}]]}\n"
    }
    append text "}\n"
    set channel [open $out.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.part $out
    foreach {vtune c} [dict get $added capacitance] {vtune g} [dict get $added conductance] {
        say "VTUNE $vtune V: [format %.0f [expr {$c * 1e15}]] fF, [format %.3f [expr {$g * 1e3}]] mS"
    }
    say "wrote $out"
}

# run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {parasitics::main} message]} {
        file delete -force $parasitics::out.part
        puts stderr $message
        exit 1
    }
}

# Bandpass amplifier: the block's own load on TANK, from signoff's RC
# netlist of its layout against the schematic

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

namespace eval parasitics {
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable schematic build/bandpass/bandpass_amp.spice
    variable extracted build/signoff/bandpass_rc/netlists/bandpass_amp.spice
    variable layout build/bandpass/bandpass_amp.mag
    variable hand build/bandpass/hand.spice
    variable scratch build/bandpass/parasitics
    variable out blocks/bandpass/tank_load.tcl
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
# bench's sources, at each setting {vtune iq frequency}, as
# {vtune {conductance capacitance} ...}
proc parasitics::admittance {name netlist settings} {
    variable pdk
    variable corner
    variable scratch
    variable hand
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
Xdut in out tank vdd vtune iq ibias vdd 0 bandpass_amp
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
    foreach setting $settings {
        lassign $setting vtune iq frequency
        append text "alter vtune dc = $vtune
alter iq dc = $iq
ac lin 1 $frequency $frequency
let y = 1 / v(tank)
let yr = real(y)
let yi = imag(y) / (2 * 3.141592653589793 * $frequency)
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
            fail "the run of $netlist printed no admittance at VTUNE [lindex $settings $index 0] V"
        }
        lappend result [lindex $settings $index 0] [list $real $imaginary]
    }
    return $result
}

# What the layout adds to the schematic's admittance, as capacitance and
# conductance at each setting
proc parasitics::added {schematic layout} {
    set capacitance {}
    set conductance {}
    foreach {vtune drawn} $schematic {vtune_layout extracted} $layout {
        if {$vtune != $vtune_layout} {
            fail "the two runs were taken at different settings"
        }
        lappend conductance $vtune [expr {[lindex $extracted 0] - [lindex $drawn 0]}]
        lappend capacitance $vtune [expr {[lindex $extracted 1] - [lindex $drawn 1]}]
    }
    return [dict create capacitance $capacitance conductance $conductance]
}

proc parasitics::main {} {
    variable schematic
    variable extracted
    variable layout
    variable hand
    variable out
    variable corner
    foreach {path how} [list $schematic "make bandpass" $hand "make bandpass" $layout "make bandpass-layout" \
            $extracted "signoff run signoff/bandpass_rc.toml --only pex"] {
        if {![file exists $path]} {
            fail "no $path; run $how first"
        }
    }
    # the RC netlist must be extracted from the layout as it stands
    if {[file mtime $extracted] < [file mtime $layout]} {
        fail "$extracted is older than $layout; run signoff run signoff/bandpass_rc.toml --only pex again"
    }
    set channel [open $hand]
    set text [read $channel]
    close $channel
    # each end where the sizing predicts the RC netlist's end, at its IQ
    # and frequency there, and mid tuning at the start IQ and 900 MHz
    variable f0
    set settings [list \
        [lmap name {vtune_cmin pred_iq_high pred_rc_high} {hand_param $text $name}] \
        [list [hand_param $text vtune_mid] [hand_param $text iq_start] $f0] \
        [lmap name {vtune_cmax pred_iq_low pred_rc_low} {hand_param $text $name}]]
    set added [added [admittance schematic $schematic $settings] [admittance extracted $extracted $settings]]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- blocks hoya leaf] ne ""} {
        append commit " with uncommitted changes"
    }
    dict with corner {}
    # the date from date(1), since the tests run this inside Magic, whose Tcl has no clock
    set points [join [lmap setting $settings {
        lassign $setting vtune iq frequency
        format "VTUNE %g V at %.1f uA and %.1f MHz" $vtune [expr {$iq * 1e6}] [expr {$frequency / 1e6}]
    }] {, }]
    set run "[exec date -u +%Y-%m-%d], $process at $temp C and $vdd V,\
        signoff's RC netlist of the layout of commit $commit; $points"
    set text "# Capacitance and conductance that the block's layout adds on TANK against its\n"
    append text "# schematic, from signoff's RC netlist; written by blocks/bandpass/parasitics.tcl\n"
    append text "# (make bandpass-load)\n"
    append text "set tank_load {\n"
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

# Bandpass amplifier sizing

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root hoya hoya.tcl]
source [file join $root blocks bandpass amp.tcl]

namespace eval size {
    variable out build/bandpass
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable scratch build/bandpass/runs
    variable pi 3.141592653589793
    variable boltzmann 1.380649e-23

    # targets at the typical corner
    variable f0 900e6
    variable q 15.25
    variable source 50.0
    variable load 200e-15
    variable coil_q 2.9
    variable coil_range {11e-9 13e-9}
    variable coil_start 12e-9
    variable corner {process tt vdd 1.2 temp 27}
    variable gain_floor 14.0
    variable nf_ceiling 8.0
    variable current_ceiling 6.0e-3
    variable mim_low 0.127
    variable mim_high 0.136
    variable slow_corner {process ss vdd 1.14 temp 85}
    variable cold_corner {process ff vdd 1.26 temp -40}
    variable fast_corner {process ff vdd 1.14 temp 85}
    variable drain_spare 0.05

    # the top of the bench's IQ search against the hand IQ
    variable iq_top 4

    # the capacitance to spare at each end of the tuning range
    variable range_spare 15e-15

    # The block's own load on TANK: what signoff's RC netlist of the layout
    # adds to the schematic's admittance at TANK, written by
    # blocks/bandpass/parasitics.tcl (make bandpass-load)
    variable load_file blocks/bandpass/tank_load.tcl

    # Shift of the centre toward the RC netlist's side, from the runs that
    # doc/bandpass.md names: the hand model's range is narrower than the
    # bench's at both ends, and the binding ends are the schematic's
    # high-capacitance end at ss_hot and the RC netlist's low-capacitance
    # end at tt_rc_high, where the MIM is high.
    variable centre_shift 32e-15

    # the locked spiral's lumped model, for the predicted range
    variable spiral benches/spiral_lumped.spice

    # planned bias and the tiles that do not follow from an equation
    variable plan {
        in_current 2.0e-3 in_gm 22e-3 in_efficiency 14 in_copies 2 finger 4
        cas_fingers 40 bias_ratio 6 buf_ratio 4 gate_units 16
        block_rows 8 block_ratio 20 tcap_copies 1 tcap_fingers 1
        q_fingers 44 qref_fingers 1 qtail_fingers 24 qfilt_units 4
        tune_fingers 10 couple_units 6 tbias_units 16 load_units 20
        tsf_fingers 16 ttail_copies 2 cf_most 4 tuner_loss_most 2.0e-3
        buf1_fingers 16 buf2_fingers 16 fill_columns 4
        vtune_cmin 0.2 vtune_mid 0.6 vtune_cmax 0.8
    }
}

proc size::fail {message} {
    return -code error -errorcode {SIZE} "size: $message"
}

proc size::say {message} {
    puts "size: $message"
    flush stdout
}

# The kit's model header at the sizing corner: the lines of the process's
# section of the combined library sky130.lib.spice, with its includes made
# absolute. A .lib line would read every section's files on each run,
# about 3 s against 0.15 s.
proc size::header {} {
    variable pdk
    variable corner
    dict with corner {}
    set folder [file join $pdk sky130A libs.tech combined]
    set library [file join $folder sky130.lib.spice]
    if {![file exists $library]} {
        fail "no model library $library; set PDK_ROOT"
    }
    set channel [open $library]
    set lines [split [read $channel] \n]
    close $channel
    set text "* sizing run at $process, $vdd V, $temp C, from the section $process of $library\n"
    set inside 0
    set closed 0
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.lib\\s+$process\\s*$" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase "^\\s*\\.endl\\M" $line]} {
            set closed 1
            break
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            set path [file join $folder $path]
            if {![file exists $path]} {
                fail "the section $process of $library includes $path, which is missing"
            }
            append text ".include $path\n"
        } elseif {[regexp -nocase {^\s*\.param\s} $line]} {
            append text $line\n
        }
    }
    if {!$closed} {
        fail "the model library $library has no closed section $process"
    }
    return "$text.temp $temp\n"
}

# Run one deck and return the figures that it printed. The control part
# gets each needed figure defined before its first analysis, so that it
# outlives the analyses' plots, and echoed at the end. A run that fails,
# reports an error, or lacks a figure that the caller needs stops the sizing.
proc size::run {name netlist control needs} {
    variable scratch
    file mkdir $scratch
    set deck [file join $scratch $name.spice]
    set text "* $name\n[header]$netlist\n.control\nset num_threads=1\n"
    append text "foreach name $needs\n  let \$name = 0\nend\n$control\n"
    foreach figure $needs {
        append text "echo \"$figure = \$&$figure\"\n"
    }
    set channel [open $deck w]
    puts $channel "$text.endc\n.end"
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output] && ![string match "*Simulation executed*" $output]} {
        fail "the device run $name failed: [string range $output end-300 end]"
    }
    if {[regexp {Error:[^\n]*} $output error]} {
        fail "the device run $name reported \"$error\""
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "the device run $name printed $figure = $value"
            }
            dict set figures $figure $value
        }
    }
    foreach figure $needs {
        if {![dict exists $figures $figure]} {
            fail "the device run $name printed no $figure"
        }
    }
    return $figures
}

# One finger at a drain current, with its source at vs and bulk at 0:
# gm, gmb, gds, gate and drain capacitance, and the drain noise current
# density from a .noise run with the drain on a noiseless 1 ohm sense.
proc size::finger {name type width length current vs vd} {
    variable f0
    set model [hoya::netlist::model $type]
    set netlist "
Vg g 0 dc [expr {$vs + 0.5}] ac 0
Vs s 0 dc $vs
Vd dsup 0 dc $vd ac 0
Rsense dsup d 1 noisy=0
X1 d g s 0 $model L=$length W=$width[diffusion $type $width]"
    set control "let low = [expr {$vs - 0.6}]
let high = [expr {$vs + 1.8}]
let step = 0
while step lt 40
  let vgs = (low + high) / 2
  alter vg dc = \$&vgs
  op
  if -i(vd) gt $current
    let high = vgs
  else
    let low = vgs
  end
  let step = step + 1
end
op
let id = -i(vd)
let gm = @m.x1.m$model\[gm\]
let gmb = @m.x1.m$model\[gmbs\]
let gds = @m.x1.m$model\[gds\]
let vdsat = @m.x1.m$model\[vdsat\]
let vgate = v(g)
alter @vg\[acmag\] = 1
ac lin 1 $f0 $f0
let cgg = abs(imag(i(vg))) / (2 * 3.141592653589793 * $f0)
let cgd = abs(imag(i(vd))) / (2 * 3.141592653589793 * $f0)
alter @vg\[acmag\] = 0
alter @vd\[acmag\] = 1
ac lin 1 $f0 $f0
let cdd = abs(imag(i(vd))) / (2 * 3.141592653589793 * $f0)
alter @vd\[acmag\] = 0
noise v(dsup,d) vg lin 1 $f0 $f0
let sid = onoise_spectrum^2"
    set figures [run $name $netlist $control {id gm gmb gds vdsat vgate cgg cgd cdd sid}]
    if {abs([dict get $figures id] - $current) > 0.001 * $current} {
        fail "the device run $name found no gate voltage for [format %.3g $current] A"
    }
    return $figures
}

# Drain and source diffusion of one finger of the device tile, as its
# netlist writer gives it
proc size::diffusion {type width} {
    set metrics [dict get $hoya::device::metrics $type]
    set strip [expr {([dict get $metrics pitch] - [dict get $metrics length]) / 2.0}]
    set area [hoya::netlist::number [expr {$strip * $width}]]
    set perimeter [hoya::netlist::number [expr {2 * $strip + $width}]]
    return " AD=$area AS=$area PD=$perimeter PS=$perimeter"
}

# One finger with a fixed gate voltage: its current, gm, and gate and
# drain junction capacitance
proc size::biased {name type width length vgs vd} {
    variable f0
    set model [hoya::netlist::model $type]
    set netlist "
Vg g 0 dc $vgs ac 1
Vd d 0 dc $vd
X1 d g 0 0 $model L=$length W=$width[diffusion $type $width]"
    set control "op
let id = -i(vd)
let gm = @m.x1.m$model\[gm\]
let cdd = @m.x1.m$model\[capbd\]
let gds = @m.x1.m$model\[gds\]
ac lin 1 $f0 $f0
let cgg = abs(imag(i(vg))) / (2 * 3.141592653589793 * $f0)
let cgd = abs(imag(i(vd))) / (2 * 3.141592653589793 * $f0)"
    return [run $name $netlist $control {id gm gds cdd cgg cgd}]
}

# Capacitance of one MIM unit of the tiles
proc size::mim_unit {} {
    variable f0
    set side $hoya::mim::side
    set netlist "
Va a 0 dc 0 ac 1
X1 a 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
    set control "ac lin 1 $f0 $f0
let c = abs(imag(i(va))) / (2 * 3.141592653589793 * $f0)"
    return [dict get [run mim_unit $netlist $control c] c]
}

# Series and parallel figures of the locked spiral at f0
proc size::coil {inductance} {
    variable f0
    variable pi
    variable coil_q
    set omega [expr {2 * $pi * $f0}]
    set series [expr {$omega * $inductance / $coil_q}]
    set parallel [expr {$inductance * (1 + 1 / ($coil_q * $coil_q))}]
    set conductance [expr {1 / ($series * (1 + $coil_q * $coil_q))}]
    return [dict create series $series parallel $parallel conductance $conductance]
}

# Complex numbers as {real imaginary}
proc size::cx {real {imaginary 0}} {
    return [list $real $imaginary]
}

proc size::add {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        set real [expr {$real + [lindex $value 0]}]
        set imaginary [expr {$imaginary + [lindex $value 1]}]
    }
    return [list $real $imaginary]
}

proc size::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc size::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc size::mag {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Admittance of a capacitance at f0
proc size::cap {capacitance} {
    variable f0
    variable pi
    return [list 0.0 [expr {2 * $pi * $f0 * $capacitance}]]
}

# A follower's gain into a capacitance
proc size::follower {figures fingers load} {
    set gm [expr {$fingers * [dict get $figures gm]}]
    set real [expr {$gm + $fingers * ([dict get $figures gmb] + [dict get $figures gds])}]
    return [div [cx $gm] [add [cx $real] [cap $load]]]
}

# Gate admittance of a follower of gain a, which bootstraps its Cgs
proc size::follower_gate {figures fingers gain} {
    set cgd [expr {$fingers * [dict get $figures cgd]}]
    set cgs [expr {$fingers * ([dict get $figures cgg] - [dict get $figures cgd])}]
    return [add [cap $cgd] [mul [cap $cgs] [add [cx 1] [mul [cx -1] $gain]]]]
}

# A follower whose gate sits at a voltage: the source voltage found by
# steps on the finger's gate voltage, with its figures there
proc size::follower_at {name type length current gate drain} {
    variable plan
    set vs [expr {$gate - 0.4}]
    for {set step 0} {$step < 4} {incr step} {
        set figures [finger ${name}_$step $type [dict get $plan finger] $length $current $vs $drain]
        set vs [expr {$vs + $gate - [dict get $figures vgate]}]
    }
    dict set figures vs $vs
    return $figures
}

# Both followers at the fast, hot, low-supply crossing, where TANK sits
# lowest against VDD: each drain-source voltage must exceed the saturation
# voltage by the spare, or the sizing stops naming the device.
proc size::headroom {params per1 per2 in_current} {
    variable corner
    variable fast_corner
    variable coil_start
    variable drain_spare
    set kept $corner
    set corner $fast_corner
    set vdd [dict get $corner vdd]
    set tankdc [expr {$vdd - ($in_current + 0.7e-3) * [dict get [coil $coil_start] series]}]
    set first [follower_at buf1_fast nlvt 0.35 $per1 $tankdc $vdd]
    set second [follower_at buf2_fast nnvt 0.5 $per2 [dict get $first vs] $vdd]
    set corner $kept
    foreach {instance figures} [list xbuf1 $first xbuf2 $second] {
        set vds [expr {$vdd - [dict get $figures vs]}]
        set vdsat [dict get $figures vdsat]
        say "headroom at ff, 85 C, $vdd V: $instance drain-source [format %.3f $vds] V, saturation [format %.3f $vdsat] V"
        if {$vds < $vdsat + $drain_spare} {
            fail "the follower $instance has [format %.0f [expr {$vds * 1e3}]] mV across it at ff, 85 C, $vdd V,\
                under its saturation voltage of [format %.0f [expr {$vdsat * 1e3}]] mV plus [format %.0f [expr {$drain_spare * 1e3}]] mV"
        }
    }
}

# Part of the block for a device run: the drawn subcircuits of its tiles
# and the block's lines of the named instances, with VSS as ground and the
# nets in the map {instance.NET net} renamed
proc size::part {params instances {map {}}} {
    set tiles {}
    set lines ""
    set found {}
    foreach line [bandpass::instances $params] {
        lassign $line instance nets tile
        if {$instance ni $instances} {
            continue
        }
        lappend found $instance
        set nets [lmap net $nets {
            if {[dict exists $map $instance.$net]} {
                dict get $map $instance.$net
            } elseif {$net eq "VSS"} {
                string cat 0
            } else {
                string tolower $net
            }
        }]
        append lines "$instance [join $nets] $tile\n"
        if {$tile ni $tiles} {
            lappend tiles $tile
        }
    }
    foreach instance $instances {
        if {$instance ni $found} {
            fail "the block has no instance $instance"
        }
    }
    set text ""
    foreach tile [bandpass::tiles $params] {
        if {[lindex $tile 0] in $tiles} {
            append text [bandpass::drawn $tile]
        }
    }
    return "$text$lines"
}

# Admittance of the tuner's tiles on TANK at one VTUNE, from an AC run:
# its capacitance c and loss g, and the common-source stage's current,
# with the two tail mirrors fed their share of IBIAS
proc size::tuner_run {params vtune tankdc ibias} {
    variable corner
    variable f0
    dict with params {}
    set vdd [dict get $corner vdd]
    set diodes [expr {(2 + $ttail_copies) * 2}]
    set names {xtcs xtcouple xtbias xtload xtsf xtcf}
    for {set copy 1} {$copy <= $ttail_copies} {incr copy} {
        lappend names xttail$copy
    }
    set netlist "[part $params $names {xtsf.VDD vsf}]
Vdd vdd 0 dc $vdd
Vsf vsf 0 dc $vdd
Vtank tank 0 dc $tankdc ac 1
Vtune vtune 0 dc $vtune
Ibias 0 ibias dc [expr {$ibias * 2 * $ttail_copies / $diodes}]"
    set control "op
let current = -i(vdd)
ac lin 1 $f0 $f0
let g = real(-i(vtank))
let c = imag(-i(vtank)) / (2 * 3.141592653589793 * $f0)"
    set tag [string map {. p} [format %.3f $vtune]]
    return [run tuner_[dict get $corner process]_${cf_units}_$tag $netlist $control {current g c}]
}

# The tuner's capacitance at the three corners, with the Q cell's at the IQ
# that sets Q at each end and the MOS capacitance's move against tt, must
# hold 900 MHz on the schematic and on the RC netlist of the layout, whose
# own load on TANK puts it lower in the range. The centre is the tuner
# capacitance that the schematic takes, leaving both the same margin at
# the typical capacitors, or its own high-capacitance end where the range
# cannot hold both. With the MIM at the kit's corners, the binding ends are
# the schematic's high-capacitance end with the MIM low and the RC
# netlist's low-capacitance end with the MIM high.
proc size::range_margins {tuner extra} {
    variable mim_low
    variable mim_high
    variable centre_shift
    set high [tcl::mathfunc::min {*}[lmap name {tt ss ff} {dict get $tuner $name cmax v}]]
    set low [tcl::mathfunc::max {*}[lmap name {tt ss ff} {dict get $tuner $name cmin v}]]
    set added [lindex [dict get $extra capacitance] 0]
    set centre [expr {min(($high + $low + $added) / 2, $high) + $centre_shift}]
    set top [expr {$high - $mim_low * [dict get $tuner ss cmax c] - $centre}]
    set bottom [expr {$centre - $added - $low - $mim_high * [dict get $tuner ss cmin c]}]
    return [dict create span [expr {$high - $low}] centre $centre \
        typical [expr {($high - $low - $added) / 2}] \
        crossing [expr {min($top, $bottom)}]]
}

# The tuner's setting where its capacitance is c, on straight lines
# between its three points: VTUNE, loss and current
proc size::tuner_at {points c} {
    set curve {}
    foreach end {cmin mid cmax} {
        lappend curve [dict get $points $end vtune] [dict get $points $end c]
    }
    set vtune [start_vtune $curve $c]
    set result [dict create vtune $vtune c $c]
    foreach figure {g current} {
        set line {}
        foreach end {cmin mid cmax} {
            lappend line [dict get $points $end vtune] [dict get $points $end $figure]
        }
        dict set result $figure [between $line $vtune]
    }
    return $result
}

# A figure on straight lines between the points {x y ...}, held at the
# ends outside their span
proc size::between {points x} {
    set sorted [lsort -real -stride 2 -index 0 $points]
    if {$x <= [lindex $sorted 0]} {
        return [lindex $sorted 1]
    }
    foreach {x0 y0} [lrange $sorted 0 end-2] {x1 y1} [lrange $sorted 2 end] {
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $sorted end]
}

# Admittance that the Q-enhancement cell's tiles present to TANK at an IQ,
# from an AC run with the tail mirror at its real drain voltage: the
# follower drives the common-gate device's source, whose drain current
# falls as TANK rises (equation 3 of the reference paper).
proc size::qcell_run {params iq tankdc} {
    variable corner
    variable f0
    set vdd [dict get $corner vdd]
    set model [hoya::netlist::model nlvt]
    set netlist "[part $params {xqf xqg xqref xqfilt xqtail xfqg}]
Vdd vdd 0 dc $vdd
Vtank tank 0 dc $tankdc ac 1
Iq 0 iq dc $iq"
    set control "op
let tail = -i(vdd) - i(vtank)
let gm3 = @m.xqf.xm0.m$model\[gm\]
let gm4 = @m.xqg.xm0.m$model\[gm\] + @m.xqg.xm0.m$model\[gmbs\]
let gm5 = @m.xqtail.xm0.m$model\[gm\]
ac lin 1 $f0 $f0
let yreal = real(-i(vtank))
let yimag = imag(-i(vtank))"
    set tag [format %.0f [expr {$iq * 1e9}]]
    set cell [run qcell_[dict get $corner process]_$tag $netlist $control {tail gm3 gm4 gm5 yreal yimag}]
    set q_fingers [dict get $params q_fingers]
    return [dict create admittance [cx [dict get $cell yreal] [dict get $cell yimag]] tail [dict get $cell tail] \
        gm3 [expr {$q_fingers * [dict get $cell gm3]}] gm4 [expr {$q_fingers * [dict get $cell gm4]}] \
        gm5 [expr {[dict get $params qtail_fingers] * [dict get $cell gm5]}]]
}

# The Q cell's capacitance where its conductance is aim, on the straight
# line through its runs at two IQ settings
proc size::qcell_between {line aim} {
    variable f0
    variable pi
    lassign $line a b
    set ga [lindex [dict get $a admittance] 0]
    set gb [lindex [dict get $b admittance] 0]
    set ca [expr {[lindex [dict get $a admittance] 1] / (2 * $pi * $f0)}]
    set cb [expr {[lindex [dict get $b admittance] 1] / (2 * $pi * $f0)}]
    if {$ga == $gb} {
        return $ca
    }
    return [expr {$ca + ($cb - $ca) * ($aim - $ga) / ($gb - $ga)}]
}

# IQ that sets Q at a tuner point, by secant steps on the tank's net
# conductance against the one that Q leaves, which falls smoothly as IQ
# rises
proc size::q_search {params fixed point coil tankdc total} {
    variable f0
    variable pi
    variable q
    set omega [expr {2 * $pi * $f0}]
    set aim [expr {$omega * $total / $q}]
    set others [expr {[dict get $coil conductance] + [lindex $fixed 0] + [dict get $point g]}]
    set previous {}
    set iq 60e-6
    for {set step 0} {$step < 5} {incr step} {
        set cell [qcell_run $params $iq $tankdc]
        set error [expr {$others + [lindex [dict get $cell admittance] 0] - $aim}]
        if {$previous eq ""} {
            set next 240e-6
        } else {
            lassign $previous last last_error
            if {$error == $last_error} {
                break
            }
            set next [expr {$iq - $error * ($iq - $last) / ($error - $last_error)}]
        }
        set previous [list $iq $error]
        set iq [expr {min(max($next, 10e-6), 2e-3)}]
    }
    if {abs($error) > 0.01 * $aim} {
        fail "no IQ between 10 uA and 2 mA sets Q $q"
    }
    return [lindex $previous 0]
}

# Channel Q of a MOS capacitor finger by hand: its channel, contacted on
# both sides, has a series resistance of R_sq L / 12 W, which is
# 1 / (12 gds) from its conductance at zero drain voltage. The kit's models
# and the extraction both leave this resistance out.
proc size::channel_q {figures} {
    variable f0
    variable pi
    return [expr {12 * [dict get $figures gds] / (2 * $pi * $f0 * [dict get $figures cgg])}]
}

# Capacitance and conductance that the block's layout adds on TANK at the
# bench's three VTUNE settings, from the committed file that
# blocks/bandpass/parasitics.tcl writes from signoff's RC netlist
proc size::load {{path {}}} {
    variable load_file
    if {$path eq ""} {
        set path $load_file
    }
    if {![file exists $path]} {
        fail "no file $path of the block's load on TANK; run make bandpass-load"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message] || [catch {$reader eval {set tank_load}} extra]} {
        interp delete $reader
        fail "the file $path does not set tank_load"
    }
    interp delete $reader
    foreach key {run capacitance conductance} {
        if {[catch {dict exists $extra $key} has] || !$has} {
            fail "the file $path gives no $key"
        }
    }
    foreach key {capacitance conductance} {
        set points [dict get $extra $key]
        if {[llength $points] != 6} {
            fail "the file $path gives $key at [expr {[llength $points] / 2.0}] settings, not 3"
        }
        foreach value $points {
            if {![string is double -strict $value]} {
                fail "the file $path gives $key \"$value\""
            }
        }
        set values {}
        set settings {}
        foreach {vtune value} [lsort -real -stride 2 -index 0 $points] {
            lappend settings $vtune
            lappend values $value
        }
        dict set extra $key $values
        dict set extra settings $settings
    }
    return $extra
}

# The load at the plan's three VTUNE settings. A file read at other
# settings, as it is while the plan's settings change and before the load
# is read again, is taken on straight lines between its points and held
# at its ends, and the sizing says so.
proc size::load_at {extra settings} {
    set same 1
    foreach a [dict get $extra settings] b $settings {
        if {$a != $b} {
            set same 0
        }
    }
    if {$same} {
        return $extra
    }
    say "note: the load was measured at VTUNE [join [dict get $extra settings] {, }] V, taken on straight lines at [join $settings {, }] V"
    foreach key {capacitance conductance} {
        set line [join [lmap v [dict get $extra settings] x [dict get $extra $key] {list $v $x}]]
        dict set extra $key [lmap v $settings {between $line $v}]
    }
    dict set extra settings $settings
    return $extra
}

proc size::main {} {
    variable out
    variable plan
    variable f0
    variable q
    variable pi
    variable source
    variable load
    variable boltzmann
    variable corner
    variable coil_range
    variable coil_start
    variable gain_floor
    variable nf_ceiling
    variable current_ceiling
    variable mim_low
    variable slow_corner
    variable cold_corner
    variable coil_q
    variable range_spare
    variable mim_high
    variable iq_top
    set params $plan
    dict with plan {}
    set omega [expr {2 * $pi * $f0}]
    set temp [expr {[dict get $corner temp] + 273.15}]
    set t0 290.0
    file delete -force $size::scratch

    # input device: the fewest fingers that give the planned gm in
    # moderate inversion at the planned current
    say "input device: gm of [format %.0f [expr {$in_gm * 1e3}]] mS and gm/ID of $in_efficiency at [format %.2f [expr {$in_current * 1e3}]] mA"
    set fingers 0
    for {set candidate 32} {$candidate <= 64} {incr candidate 4} {
        set total [expr {$in_copies * $candidate}]
        set input [finger in_$total nlvt $finger 0.35 [expr {$in_current / $total}] 0 0.5]
        set gm1 [expr {$total * [dict get $input gm]}]
        if {$gm1 >= $in_gm && $gm1 / $in_current >= $in_efficiency} {
            set fingers $candidate
            break
        }
    }
    if {!$fingers} {
        fail "no input device of up to [expr {$in_copies * 64}] fingers reaches gm of $in_gm S and gm/ID of $in_efficiency at $in_current A"
    }
    set in_total [expr {$in_copies * $fingers}]
    set gamma [expr {[dict get $input sid] / (4 * $boltzmann * $temp * [dict get $input gm])}]
    dict set params in_fingers $fingers
    say "input device: $in_total fingers of $finger um, gm [format %.1f [expr {$gm1 * 1e3}]] mS,\
        gm/ID [format %.1f [expr {$gm1 / $in_current}]], drain noise [format %.2f $gamma] times 4kT gm"

    # bias: the diodes of the bias mirrors set the input's current density
    set diodes [expr {(2 + $ttail_copies) * 2}]
    set ibias [expr {$in_current * $diodes / $in_total}]
    set tail_each [expr {$ibias / $diodes * 2 * $bias_ratio}]
    set buf_each [expr {$ibias / $diodes * 2 * $buf_ratio}]
    say "bias: IBIAS [format %.1f [expr {$ibias * 1e6}]] uA, each tuner tail [format %.0f [expr {$tail_each * 1e6}]] uA,\
        each buffer tail [format %.0f [expr {$buf_each * 1e6}]] uA"

    # cascode and buffer: the first follower is an nfet_01v8_lvt, whose
    # threshold keeps its source well below TANK, so its drain has headroom
    # when fast and hot at the low supply; the second is native
    set cascode [finger cas nlvt $finger 0.35 [expr {$in_current / $cas_fingers}] 0.5 1.1]
    set tankdc [expr {[dict get $corner vdd] - ($in_current + 0.7e-3) * [dict get [coil $coil_start] series]}]
    set buf1 [follower_at buf1 nlvt 0.35 [expr {$buf_each / $buf1_fingers}] $tankdc [dict get $corner vdd]]
    set buf2 [follower_at buf2 nnvt 0.5 [expr {$buf_each / $buf2_fingers}] [dict get $buf1 vs] [dict get $corner vdd]]
    set tail_cap [expr {2 * $buf_ratio * [dict get [biased tailcap nlvt $finger 0.35 0.6 0.9] cdd]}]
    set a2 [follower $buf2 $buf2_fingers [expr {$load + $tail_cap}]]
    set b2_gate [expr {[lindex [follower_gate $buf2 $buf2_fingers $a2] 1] / (2 * $pi * $f0)}]
    set a1 [follower $buf1 $buf1_fingers [expr {$b2_gate + $tail_cap}]]
    set buffer [mag [mul $a1 $a2]]
    say "buffer: B1 at [format %.3f [dict get $buf1 vs]] V, OUT at [format %.3f [dict get $buf2 vs]] V,\
        gain [format %.3f $buffer] ([format %.1f [expr {20 * log10($buffer)}]] dB)"
    headroom $params [expr {$buf_each / $buf1_fingers}] [expr {$buf_each / $buf2_fingers}] $in_current

    # DC block: at least block_ratio times the capacitance on GIN, so that
    # the divider that it forms with the gate passes most of the EMF
    set unit [mim_unit]
    set gate [expr {$in_total * [dict get $input cgg]}]
    set columns [expr {int(ceil($block_ratio * $gate / ($block_rows * $unit)))}]
    if {$columns > 16} {
        fail "the DC block needs [expr {$columns * $block_rows}] MIM units, more than one array of $block_rows by 16"
    }
    dict set params block_columns $columns
    set block [expr {$block_rows * $columns * $unit}]
    say "DC block: $block_rows by $columns MIM units, [format %.1f [expr {$block * 1e12}]] pF against [format %.0f [expr {$gate * 1e15}]] fF on GIN"

    # fixed admittance on TANK from the devices
    set parts [dict create \
        cascode [add [cap [expr {$cas_fingers * [dict get $cascode cdd]}]] [cx [expr {$cas_fingers * [dict get $cascode gds] * 0.05}]]] \
        buffer [follower_gate $buf1 $buf1_fingers $a1]]
    set devices [add {*}[dict values $parts]]
    dict for {name value} $parts {
        say "on TANK: $name [format %.0f [expr {[lindex $value 1] / $omega * 1e15}]] fF, [format %.3f [expr {[lindex $value 0] * 1e3}]] mS"
    }

    # what the block's layout adds on TANK, from its RC netlist
    set extra [load_at [load] [list $vtune_cmin $vtune_mid $vtune_cmax]]
    say "on TANK from the layout ([dict get $extra run]):\
        [join [lmap c [dict get $extra capacitance] {format "%.0f fF" [expr {$c * 1e15}]}] {, }],\
        [join [lmap g [dict get $extra conductance] {format "%.3f mS" [expr {$g * 1e3}]}] {, }] from the low- to the high-capacitance end"

    # tuner at both ends and mid tuning, from AC runs of its tiles at tt
    # and ss_hot; the feedback MIM takes the fewest units whose range holds
    # the schematic and the RC netlist of the layout at ss_hot, with
    # every MIM unit on TANK at both of the kit's corners
    set coil [coil $coil_start]
    set needed [expr {1 / ($omega * $omega * [dict get $coil parallel])}]
    # the MOS capacitance on TANK moves a little with the corner, which
    # moves the tank's fixed capacitance against the typical one
    set mos_shift [dict create]
    foreach {name at} [list tt $corner ss $slow_corner ff $cold_corner] {
        set kept $corner
        set corner $at
        set dc [expr {[dict get $at vdd] - ([dict get $kept vdd] - $tankdc)}]
        dict set mos_shift $name [dict get [biased tcap_$name nlvt $finger 0.35 $dc 0] cgg]
        set corner $kept
    }
    foreach name {ss ff tt} {
        dict set mos_shift $name [expr {[dict get $mos_shift $name] / [dict get $mos_shift tt] - 1}]
    }
    say "MOS capacitance on TANK against tt: [format %+.2f [expr {100 * [dict get $mos_shift ss]}]] % at ss_hot,\
        [format %+.2f [expr {100 * [dict get $mos_shift ff]}]] % at ff_cold"

    set best {}
    for {set units 1} {$units <= $cf_most} {incr units} {
        dict set params cf_units $units

        # the loss at the slow corner's high-capacitance end first, which
        # grows with the units and ends the search
        set kept $corner
        set corner $slow_corner
        set dc [expr {[dict get $corner vdd] - ([dict get $kept vdd] - $tankdc)}]
        set loss [dict get [tuner_run $params $vtune_cmax $dc $ibias] g]
        set corner $kept
        if {$loss > $tuner_loss_most} {
            say "tuner with $units feedback MIM units: [format %.2f [expr {$loss * 1e3}]] mS at the high-capacitance end at ss_hot,\
                above [expr {$tuner_loss_most * 1e3}] mS"
            break
        }
        set points [dict create]
        foreach {name at} [list tt $corner ss $slow_corner ff $cold_corner] {
            set kept $corner
            set corner $at
            set dc [expr {[dict get $at vdd] - ([dict get $kept vdd] - $tankdc)}]
            foreach {end vtune} [list mid $vtune_mid cmin $vtune_cmin cmax $vtune_cmax] {
                dict set points $name $end [dict merge [tuner_run $params $vtune $dc $ibias] [dict create vtune $vtune]]
            }
            set line [list [qcell_run $params 60e-6 $dc] [qcell_run $params 240e-6 $dc]]
            foreach end {cmin cmax} {
                set at_end [dict get $points $name $end]
                set aim [expr {$omega * $needed / $q - [dict get $coil conductance] - [lindex $devices 0] - [dict get $at_end g]}]
                set cell_c [qcell_between $line $aim]
                dict set points $name $end v [expr {[dict get $at_end c] + $cell_c \
                    + [dict get $mos_shift $name] * ($needed - [dict get $points tt mid c] - 0.4e-12 - [lindex $devices 1] / $omega)}]
            }
            set corner $kept
        }
        set margins [range_margins $points $extra]
        say "tuner with $units feedback MIM units: [format %.0f [expr {[dict get $margins span] * 1e15}]] fF of range,\
            [format %.0f [expr {[dict get $margins typical] * 1e15}]] fF to spare at each end,\
            [format %.0f [expr {[dict get $margins crossing] * 1e15}]] fF with the MIM at its corners,\
            [format %.2f [expr {$loss * 1e3}]] mS at the high-capacitance end at ss_hot"
        if {$best eq "" || [dict get $margins typical] > [dict get $best margins typical]} {
            set best [dict create units $units points $points margins $margins]
        }
        if {[dict get $margins crossing] >= $range_spare} {
            break
        }
    }
    if {$best eq ""} {
        fail "even one feedback MIM unit loses more than [expr {$tuner_loss_most * 1e3}] mS at the high-capacitance end"
    }
    set cf_units [dict get $best units]
    set tuner [dict get $best points]
    set range [dict get $best margins]
    dict set params cf_units $cf_units
    if {[dict get $range typical] < $range_spare} {
        say "shortfall: the tuner leaves [format %.0f [expr {[dict get $range typical] * 1e15}]] fF at each end\
            for the schematic and the RC netlist, short of [format %.0f [expr {$range_spare * 1e15}]] fF"
    }
    if {[dict get $range crossing] < $range_spare} {
        say "shortfall: with the MIM at its corners the tuner leaves [format %.0f [expr {[dict get $range crossing] * 1e15}]] fF,\
            so the crossings with the capacitors high or low stay open"
    }
    foreach name {tt ss} {
        foreach {end vtune} [list cmin $vtune_cmin mid $vtune_mid cmax $vtune_cmax] {
            set point [dict get $tuner $name $end]
            say "tuner at $name, VTUNE $vtune V: [format %.0f [expr {[dict get $point c] * 1e15}]] fF,\
                loss [format %.3f [expr {[dict get $point g] * 1e3}]] mS, [format %.0f [expr {[dict get $point current] * 1e6}]] uA"
        }
    }

    # Tank: MOS fingers of L 0.35 um with their gate on TANK hold the fixed
    # capacitance that puts the schematic at the centre, and the inductance
    # then centres it exactly. Each pass finds the IQ that sets Q there.
    set centre [dict get $range centre]
    set tcap [biased tcap nlvt $finger 0.35 $tankdc 0]
    set finger_c [dict get $tcap cgg]
    set finger_q [channel_q $tcap]
    set coil [coil $coil_start]
    set needed [expr {1 / ($omega * $omega * [dict get $coil parallel])}]
    set count [expr {int(round(($needed - $centre - [lindex $devices 1] / $omega) / $finger_c))}]
    if {$count < 1} {
        fail "the devices alone hold more than the tank's fixed capacitance at [expr {$coil_start * 1e9}] nH"
    }
    set copies [expr {int(ceil($count / 64.0))}]
    set per [expr {int(round($count / double($copies)))}]
    dict set params tcap_copies $copies
    dict set params tcap_fingers $per
    set count [expr {$copies * $per}]
    set fixed [add $devices [cap [expr {$count * $finger_c}]] [cx [expr {$count * $omega * $finger_c / $finger_q}]]]
    set total [expr {[lindex $fixed 1] / $omega + $centre}]
    set inductance [expr {1 / ($omega * $omega * $total * (1 + 1 / ($coil_q * $coil_q)))}]
    set coil [coil $inductance]
    set iq 150e-6
    for {set pass 0} {$pass < 2} {incr pass} {
        set cell [qcell_run $params $iq $tankdc]
        set point [tuner_at [dict get $tuner tt] [expr {$centre - [lindex [dict get $cell admittance] 1] / $omega}]]
        set iq [q_search $params $fixed $point $coil $tankdc $total]
    }
    set cell [qcell_run $params $iq $tankdc]
    lassign $coil_range lowest highest
    if {$inductance < $lowest || $inductance > $highest} {
        fail "the tank needs [format %.2f [expr {$inductance * 1e9}]] nH, outside [expr {$lowest * 1e9}] to [expr {$highest * 1e9}] nH"
    }
    set loss [expr {[dict get $coil conductance] + [lindex $fixed 0] + [dict get $point g] + [lindex [dict get $cell admittance] 0]}]
    set total [expr {([lindex $fixed 1] + [lindex [dict get $cell admittance] 1]) / $omega + [dict get $point c]}]
    set tank_q [expr {$omega * $total / $loss}]
    set hand_f0 [expr {1 / (2 * $pi * sqrt([dict get $coil parallel] * ($total - [dict get $point c] + [dict get $tuner tt mid c])))}]
    say "tank: $count MOS fingers of [format %.1f [expr {$finger_c * 1e15}]] fF with a channel Q of [format %.0f $finger_q] by hand,\
        [format %.0f [expr {($total - $count * $finger_c) * 1e15}]] fF of devices and tuner, L [format %.2f [expr {$inductance * 1e9}]] nH"
    say "on TANK: Q cell [format %.0f [expr {[lindex [dict get $cell admittance] 1] / $omega * 1e15}]] fF, [format %.3f [expr {[lindex [dict get $cell admittance] 0] * 1e3}]] mS"
    say "Q cell: Q [format %.2f $tank_q] from a [format %.2f [expr {[dict get $cell tail] * 1e3}]] mA tail, IQ [format %.1f [expr {$iq * 1e6}]] uA,\
        VTUNE [format %.3f [dict get $point vtune]] V"

    # The Q cell at ss_hot, at the top of the IQ search, must still cover
    # the tank's loss at the tuner's high-capacitance end with the MIM at
    # its low corner and the layout's load on TANK, where Q 15 leaves the
    # least net conductance.
    set iq_max [expr {$iq_top * $iq}]
    set kept $corner
    set corner $slow_corner
    set slowdc [expr {[dict get $corner vdd] - ([dict get $kept vdd] - $tankdc)}]
    set slow [qcell_run $params $iq_max $slowdc]
    set corner $kept
    set end [dict get $tuner ss cmax]
    set lowcap [expr {$total - [dict get $point c] + [dict get $end c] * (1 - $mim_low) \
        + [lindex [dict get $extra capacitance] end]}]
    set needed [expr {[dict get $coil conductance] + [lindex $fixed 0] + [dict get $end g] + [lindex [dict get $extra conductance] end] \
        - $omega * $lowcap / $q}]
    set given [expr {-[lindex [dict get $slow admittance] 0]}]
    say "Q cell at ss_hot: [format %.2f [expr {$given * 1e3}]] mS from IQ of [format %.0f [expr {$iq_max * 1e6}]] uA,\
        [format %.2f [expr {$needed * 1e3}]] mS needed at the high-capacitance end with the MIM [expr {100 * $mim_low}] % low"
    if {$given < $needed} {
        fail "the Q cell at ss_hot leaves the tuner's loss at its high-capacitance end uncovered with the MIM low"
    }

    # voltage gain at Q, from IN through the DC block to the gate
    set conductance [expr {$omega * $total / $q}]
    set divider [expr {$block / ($block + $gate)}]
    set gain [expr {$divider * $gm1 / $conductance * $buffer}]
    say "gain: [format %.1f $gain] ([format %.1f [expr {20 * log10($gain)}]] dB), DC block passing [format %.3f $divider]"

    # noise factor: channel noise of the input, the spiral's loss and the
    # Q cell's three devices, referred to the 50 ohm source at 290 K
    set zgate [expr {1 / ($omega * $gate)}]
    set zblock [expr {1 / ($omega * $block)}]
    set transfer [expr {$zgate / hypot($source, $zblock + $zgate)}]
    set kt [expr {4 * $boltzmann * $temp}]
    set share3 [expr {[dict get $cell gm4] / ([dict get $cell gm3] + [dict get $cell gm4])}]
    set cellnoise [expr {$kt * $gamma * ([dict get $cell gm4] * (1 - $share3) * (1 - $share3) \
        + ([dict get $cell gm3] + [dict get $cell gm5]) * $share3 * $share3)}]
    set excess [expr {($in_total * [dict get $input sid] + $kt * [dict get $coil conductance] + $cellnoise) \
        / ($gm1 * $gm1 * $transfer * $transfer)}]
    set factor [expr {1 + $excess / (4 * $boltzmann * $t0 * $source)}]
    say "noise factor: [format %.2f $factor] ([format %.2f [expr {10 * log10($factor)}]] dB)"

    # current at the Q setting
    set current [expr {$in_current + [dict get $cell tail] + $iq + $ibias + $ttail_copies * $tail_each + 2 * $buf_each \
        + [dict get $point current]}]
    say "current: [format %.2f [expr {$current * 1e3}]] mA"

    # the RC netlist sits lower in the tuner's range
    set onrc [tuner_at [dict get $tuner tt] [expr {$centre - [lindex [dict get $cell admittance] 1] / $omega \
        - [lindex [dict get $extra capacitance] 1]}]]
    say "start: VTUNE [format %.3f [dict get $point vtune]] V on the schematic\
        ([format %.3f [dict get $onrc vtune]] V expected on the RC netlist), IQ [format %.1f [expr {$iq * 1e6}]] uA"

    # predicted range at ss_hot, on the schematic and on the RC netlist
    set hand [dict create l $inductance ibias $ibias vtune_cmin $vtune_cmin vtune_cmax $vtune_cmax]
    set range [predict [bandpass::netlist $params] $hand $extra]
    foreach view {schematic rc} label {"the schematic" "the RC netlist"} {
        lassign [dict get $range $view] low iq_low high iq_high
        say "predicted range at ss_hot on $label: [format %.1f [expr {$low / 1e6}]] MHz at IQ [format %.0f [expr {$iq_low * 1e6}]] uA\
            to [format %.1f [expr {$high / 1e6}]] MHz at IQ [format %.0f [expr {$iq_high * 1e6}]] uA"
    }

    targets $gain $factor $current
    write $params [dict create l $inductance ibias $ibias iq_max $iq_max \
        vtune_mid $vtune_mid vtune_cmax $vtune_cmax vtune_cmin $vtune_cmin \
        hand_f0 $hand_f0 hand_iq $iq hand_gain $gain hand_f $factor \
        vtune_start [dict get $point vtune] iq_start $iq \
        pred_sch_low [lindex [dict get $range schematic] 0] pred_sch_high [lindex [dict get $range schematic] 2] \
        pred_rc_low [lindex [dict get $range rc] 0] pred_rc_high [lindex [dict get $range rc] 2] \
        pred_iq_low [lindex [dict get $range rc] 1] pred_iq_high [lindex [dict get $range rc] 3]]
}

# Range of the block at the slow corner, predicted from AC runs of the
# block's netlist (the schematic that the sizing writes) with the spiral
# and the bench's sources: at each end of the tuner, the frequency where
# the susceptance at TANK crosses zero, at the IQ where Q reaches the
# bench's aim there. For the RC netlist the layout's load on TANK at that
# end, from the load file, is added: its capacitance, and its conductance
# of either sign as a current source driven through a high-pass from TANK,
# so that the load leaves the operating point alone. The high-pass of
# 1 nF and 100 MOhm loads TANK with 10 nS; a farad in it would make the
# matrix so ill-conditioned that f moved by 0.8 MHz. Returns
# {schematic {low iq high iq} rc {low iq high iq}}, each end's frequency in
# Hz and its IQ in A.
proc size::predict {netlist hand extra} {
    variable slow_corner
    variable corner
    variable spiral
    variable f0
    set vdd [dict get $slow_corner vdd]
    set iqs {40e-6 55e-6 70e-6 90e-6 115e-6 145e-6 185e-6 235e-6 300e-6 380e-6}
    set needs {}
    set control ""
    set index 0
    foreach iq $iqs {
        lappend needs f_$index q_$index
        append control "alter iq dc = $iq
ac lin 121 [expr {0.7 * $f0}] [expr {1.3 * $f0}]
let y = 1 / v(tank)
let b = imag(y)
let g = real(y)
let k = 0
while k lt length(b) - 1
  if (f_$index = 0) & (b\[k\] lt 0) & (b\[k+1\] ge 0)
    let f_$index = frequency\[k\] - b\[k\] * (frequency\[k+1\] - frequency\[k\]) / (b\[k+1\] - b\[k\])
    let q_$index = f_$index * (b\[k+1\] - b\[k\]) / (frequency\[k+1\] - frequency\[k\]) / (2 * g\[k\])
  end
  let k = k + 1
end
destroy all
"
        incr index
    }
    set kept $corner
    set corner $slow_corner
    set result {}
    foreach view {schematic rc} {
        set ends {}
        foreach {end index setting} [list cmax end [dict get $hand vtune_cmax] cmin 0 [dict get $hand vtune_cmin]] {
            set added ""
            if {$view eq "rc"} {
                append added "Cload_tank tank 0 [lindex [dict get $extra capacitance] $index]
Csense_tank tank sense_tank 1n
Rsense_tank sense_tank 0 1e8
Gload_tank tank 0 sense_tank 0 [lindex [dict get $extra conductance] $index]
"
            }
            set deck "$netlist
.include [file normalize $spiral]
Vdd vdd 0 dc $vdd
Xspiral tank vdd spiral_lumped l=[dict get $hand l]
Xdut in out tank vdd vtune iq ibias vdd 0 bandpass_amp
Rs in 0 50
Cload out 0 200f
Vtune vtune 0 dc $setting
Iq 0 iq dc [lindex $iqs 0]
Ibias 0 ibias dc [dict get $hand ibias]
Iprobe 0 tank dc 0 ac 1
$added"
            set name predict_${view}_$end
            if {[catch {run $name $deck $control $needs} figures]} {
                set corner $kept
                return -code error -errorcode {SIZE} $figures
            }
            # a sweep without a zero of susceptance leaves its f at 0
            set points {}
            for {set i 0} {$i < [llength $iqs]} {incr i} {
                if {[dict get $figures f_$i] != 0} {
                    lappend points [list [lindex $iqs $i] [dict get $figures f_$i] [dict get $figures q_$i]]
                }
            }
            if {[catch {at_q $points $name} found]} {
                set corner $kept
                return -code error -errorcode {SIZE} $found
            }
            lappend ends {*}$found
        }
        dict set result $view $ends
    }
    set corner $kept
    return $result
}

# Frequency and IQ where Q first reaches the bench's aim as IQ rises, on
# straight lines in 1/Q between the runs {iq frequency q ...}: 1/Q follows
# the tank's net conductance, which falls smoothly with IQ and may pass
# through zero between two runs, where Q itself jumps from large positive
# to negative values. A run whose Q never reaches the aim stops the sizing.
proc size::at_q {points name} {
    variable q
    set aim [expr {1.0 / $q}]
    set previous {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point iq fr qr
        if {![string is double -strict $fr] || ![string is double -strict $qr] || [string match -nocase *n* "$fr$qr"] || $qr == 0} {
            fail "the prediction run $name printed \"$point\""
        }
        if {$previous ne ""} {
            lassign $previous iq0 f0 q0
            set inverse0 [expr {1.0 / $q0}]
            set inverse [expr {1.0 / $qr}]
            if {$q0 > 0 && $inverse0 > $aim && $inverse <= $aim} {
                set share [expr {($inverse0 - $aim) / ($inverse0 - $inverse)}]
                return [list [expr {$f0 + ($fr - $f0) * $share}] [expr {$iq0 + ($iq - $iq0) * $share}]]
            }
        }
        set previous $point
    }
    fail "the prediction run $name reaches no Q of $q between the runs' IQ"
}

# VTUNE at which the tuner gives a capacitance, on straight lines between
# the points {vtune capacitance ...}, taken in order of VTUNE; outside
# their span, the nearer end
proc size::start_vtune {points wanted} {
    set sorted [lsort -real -stride 2 -index 0 $points]
    set previous {}
    foreach {vtune capacitance} $sorted {
        if {$previous ne ""} {
            lassign $previous v0 c0
            if {($wanted - $c0) * ($wanted - $capacitance) <= 0 && $capacitance != $c0} {
                return [expr {$v0 + ($vtune - $v0) * ($wanted - $c0) / ($capacitance - $c0)}]
            }
        }
        set previous [list $vtune $capacitance]
    }
    set first [lrange $sorted 0 1]
    set last [lrange $sorted end-1 end]
    if {abs($wanted - [lindex $first 1]) <= abs($wanted - [lindex $last 1])} {
        return [lindex $first 0]
    }
    return [lindex $last 0]
}

# Stop when a hand figure misses its target
proc size::targets {gain factor current} {
    variable gain_floor
    variable nf_ceiling
    variable current_ceiling
    if {20 * log10($gain) < $gain_floor} {
        fail "hand gain [format %.2f [expr {20 * log10($gain)}]] dB is below $gain_floor dB"
    }
    if {10 * log10($factor) > $nf_ceiling} {
        fail "hand noise figure [format %.2f [expr {10 * log10($factor)}]] dB is above $nf_ceiling dB"
    }
    if {$current > $current_ceiling} {
        fail "hand current [format %.2f [expr {$current * 1e3}]] mA is above [expr {$current_ceiling * 1e3}] mA"
    }
}

# Write the schematic, the parameters and the hand figures under
# temporary names, then rename them, so a failed run leaves no partial set.
proc size::write {params hand} {
    variable out
    file mkdir $out
    set files [dict create \
        bandpass_amp.spice [bandpass::netlist $params] \
        params.tcl "# Bandpass amplifier parameters, written by blocks/bandpass/size.tcl\n[list set params $params]\n" \
        hand.spice [hand_deck $hand]]
    dict for {name text} $files {
        set channel [open [file join $out $name.part] w]
        puts -nonewline $channel $text
        close $channel
    }
    dict for {name text} $files {
        file rename -force [file join $out $name.part] [file join $out $name]
    }
    say "wrote [join [lmap name [dict keys $files] {file join $out $name}] {, }]"
}

proc size::hand_deck {hand} {
    set text "* Bandpass amplifier hand figures, written by blocks/bandpass/size.tcl\n"
    dict for {name value} $hand {
        append text ".param bp_$name=[format %.6g $value]\n"
    }
    return $text
}

# run only as a script, so that tests can load the procedures
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {size::main} message]} {
        foreach name {bandpass_amp.spice params.tcl hand.spice} {
            file delete -force [file join $size::out $name.part]
        }
        puts stderr $message
        exit 1
    }
}

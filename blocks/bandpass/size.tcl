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
    variable crossing_shift 0.04
    variable mim_low 0.127
    variable slow_corner {process ss vdd 1.14 temp 85}

    # planned bias and the tiles that do not follow from an equation
    variable plan {
        in_current 2.0e-3 in_gm 22e-3 in_efficiency 14 in_copies 2 finger 4
        cas_fingers 48 bias_ratio 6 gate_units 16
        block_rows 5 block_columns 6 tank_rows 2
        q_fingers 40 qref_fingers 2 qtail_fingers 16 qfilt_units 4
        tune_fingers 4 couple_units 6 tbias_units 16 load_units 12
        tsf_fingers 16 ttail_copies 2 cf_most 4
        buf_fingers 16 fill_columns 4
        vtune_cmin 0.4 vtune_mid 0.6 vtune_cmax 0.8
    }
}

proc size::fail {message} {
    return -code error -errorcode {SIZE} "size: $message"
}

proc size::say {message} {
    puts "size: $message"
    flush stdout
}

# The kit's model header at the sizing corner
proc size::header {} {
    variable pdk
    variable corner
    dict with corner {}
    set combined [file join $pdk sky130A libs.tech combined]
    set text "* sizing run at $process, $vdd V, $temp C\n"
    foreach {name value} {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1} {
        append text ".param $name=$value\n"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_nom.spice \
            continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        set path [file join $combined $file]
        if {![file exists $path]} {
            fail "no model file $path; set PDK_ROOT"
        }
        append text ".include $path\n"
    }
    append text ".temp $temp\n"
    return $text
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
X1 d g s 0 $model L=$length W=$width"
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
    set figures [run $name $netlist $control {id gm gmb gds vgate cgg cgd cdd sid}]
    if {abs([dict get $figures id] - $current) > 0.001 * $current} {
        fail "the device run $name found no gate voltage for [format %.3g $current] A"
    }
    return $figures
}

# One finger with a fixed gate voltage: its current, gm, and gate and
# drain junction capacitance
proc size::biased {name type width length vgs vd} {
    variable f0
    set model [hoya::netlist::model $type]
    set netlist "
Vg g 0 dc $vgs ac 1
Vd d 0 dc $vd
X1 d g 0 0 $model L=$length W=$width"
    set control "op
let id = -i(vd)
let gm = @m.x1.m$model\[gm\]
let cdd = @m.x1.m$model\[capbd\]
ac lin 1 $f0 $f0
let cgg = abs(imag(i(vg))) / (2 * 3.141592653589793 * $f0)
let cgd = abs(imag(i(vd))) / (2 * 3.141592653589793 * $f0)"
    return [run $name $netlist $control {id gm cdd cgg cgd}]
}

# Resistance of one unit of the resistor tiles, and its capacitance to
# the substrate with both ends driven
proc size::resistor_unit {} {
    variable f0
    dict with hoya::resistor::unit {}
    set netlist "
Va a 0 dc 0.1 ac 1
X1 a 0 0 $model L=$l
Vb b 0 dc 0 ac 1
X2 b b 0 $model L=$l"
    set control "op
let r = 0.1 / abs(i(va))
ac lin 1 $f0 $f0
let c = abs(imag(i(vb))) / (2 * 3.141592653589793 * $f0)"
    return [run resistor_unit $netlist $control {r c}]
}

# Admittance at the B end of a series string of units whose A end is an
# AC ground, as an RC ladder with half of each unit's capacitance at
# either end, and the dummies' whole capacitance on B
proc size::ladder {unit units dummies} {
    set r [dict get $unit r]
    set half [cap [expr {[dict get $unit c] / 2}]]
    set admittance [cx 1e9]
    for {set index 0} {$index < $units} {incr index} {
        set admittance [add [div [cx 1] [add [cx $r] [div [cx 1] [add $admittance $half]]]] $half]
    }
    return [add $admittance [cap [expr {2 * $dummies * [dict get $unit c]}]]]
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

# Admittance that the Q-enhancement cell presents to TANK at a tail
# current, from an AC run of one finger of each device at the cell's bias:
# the follower drives the common-gate device's source, whose drain current
# falls as TANK rises (equation 3 of the reference paper). The common-gate
# device's gate is at VDD, above TANK, so it takes the larger share of the
# tail.
proc size::qcell {tail fingers tailcap tankdc} {
    variable corner
    variable f0
    set vdd [dict get $corner vdd]
    set tag [format %.0f [expr {$tail * 1e6}]]
    set model [hoya::netlist::model nlvt]
    set netlist "
Vdd vdd 0 dc $vdd
Vtank tank 0 dc $tankdc ac 1
X3 vdd tank x 0 $model L=0.35 W=4
X4 tank vdd x 0 $model L=0.35 W=4
Itail x 0 dc [expr {$tail / $fingers}]
Ctail x 0 [expr {$tailcap / $fingers}]"
    set control "op
let gm3 = @m.x3.m$model\[gm\]
let gm4 = @m.x4.m$model\[gm\] + @m.x4.m$model\[gmbs\]
ac lin 1 $f0 $f0
let yreal = real(-i(vtank))
let yimag = imag(-i(vtank))"
    set cell [run qcell_[dict get $corner process]_$tag $netlist $control {gm3 gm4 yreal yimag}]
    return [dict create \
        admittance [cx [expr {$fingers * [dict get $cell yreal]}] [expr {$fingers * [dict get $cell yimag]}]] \
        gm3 [expr {$fingers * [dict get $cell gm3]}] gm4 [expr {$fingers * [dict get $cell gm4]}]]
}

# Capacitance, conductance and Q of the tank: the spiral as its parallel
# equivalent, the MIM units and the devices on TANK
proc size::tank_admittance {fixed cell coil units unit} {
    variable f0
    variable pi
    set omega [expr {2 * $pi * $f0}]
    set total [add $fixed [dict get $cell admittance] [cap [expr {$units * $unit}]] [cx [dict get $coil conductance]]]
    set capacitance [expr {[lindex $total 1] / $omega}]
    set conductance [lindex $total 0]
    return [dict create capacitance $capacitance conductance $conductance q [expr {$omega * $capacitance / $conductance}]]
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
    variable crossing_shift
    variable mim_low
    variable slow_corner
    variable coil_q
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
    say "bias: IBIAS [format %.1f [expr {$ibias * 1e6}]] uA, each mirror output [format %.0f [expr {$tail_each * 1e6}]] uA"

    # cascode and buffer
    set cascode [finger cas nlvt $finger 0.35 [expr {$in_current / $cas_fingers}] 0.5 1.1]
    set per [expr {$tail_each / $buf_fingers}]
    set buf2 [finger buf2 nnvt $finger 0.5 $per 0.85 1.2]
    set buf1 [finger buf1 nnvt $finger 0.5 $per 0.95 1.2]
    set tail_cap [expr {2 * $bias_ratio * [dict get [biased tailcap nlvt $finger 0.35 0.6 0.9] cdd]}]
    set a2 [follower $buf2 $buf_fingers [expr {$load + $tail_cap}]]
    set b2_gate [expr {[lindex [follower_gate $buf2 $buf_fingers $a2] 1] / (2 * $pi * $f0)}]
    set a1 [follower $buf1 $buf_fingers [expr {$b2_gate + $tail_cap}]]
    set buffer [mag [mul $a1 $a2]]
    say "buffer: gain [format %.3f $buffer] ([format %.1f [expr {20 * log10($buffer)}]] dB)"

    # tuner at mid tuning and at both ends: common-source gain into the
    # resistor load and its node capacitance, then the follower into the
    # feedback MIM. The feedback MIM takes the fewest units whose range
    # covers the capacitor crossings, whose MIM corners move f0 by about
    # crossing_shift either way.
    set unit [mim_unit]
    set runit [resistor_unit]
    set rload [expr {[dict get $runit r] / $load_units}]
    set tsf [finger tune_sf nlvt $finger 0.35 [expr {$tail_each * $ttail_copies / $tsf_fingers}] 0.45 1.2]
    set couple [expr {$couple_units * $unit}]
    set gmf [expr {$tsf_fingers * [dict get $tsf gm]}]
    set estimate [expr {1 / ($omega * $omega * [dict get [coil $coil_start] parallel])}]
    foreach {end vtune} [list mid $vtune_mid cmin $vtune_cmin cmax $vtune_cmax] {
        set cs($end) [biased tune_cs_$end nlvt $finger 0.35 $vtune 0.9]
    }
    for {set cf_units 1} {$cf_units <= $cf_most} {incr cf_units} {
        set cf [expr {$cf_units * $unit}]
        set af [follower $tsf $tsf_fingers [expr {$cf + $ttail_copies * $tail_cap}]]

        # The follower's output also carries the current that TANK drives
        # through the feedback MIM, so its output resistance in series
        # with the MIM loads the tank even with the common-source device off.
        set output [add [cx [expr {$gmf + $tsf_fingers * ([dict get $tsf gmb] + [dict get $tsf gds])}]] \
            [cap [expr {$cf + $ttail_copies * $tail_cap}]]]
        set tuner {}
        foreach end {mid cmin cmax} {
            set gm5 [expr {$tune_fingers * [dict get $cs($end) gm]}]
            set td [expr {$tune_fingers * [dict get $cs($end) cdd] + [lindex [follower_gate $tsf $tsf_fingers $af] 1] / $omega}]
            set acs [div [cx [expr {-$gm5 * $rload}]] [add [cx 1] [cap [expr {$rload * $td}]]]]
            set follows [div [add [mul [cx $gmf] $acs] [cap $cf]] $output]
            set miller [mul [cap $cf] [add [cx 1] [mul [cx -1] $follows]]]
            set cs_gate [add [cap [expr {$tune_fingers * ([dict get $cs($end) cgg] + [dict get $cs($end) cgd] * $gm5 * $rload)}]] \
                [ladder $runit $tbias_units 1]]
            set coupled [div [mul [cap $couple] $cs_gate] [add [cap $couple] $cs_gate]]
            dict set tuner $end [add $miller $coupled]
            dict set tuner ${end}_gain [mag [mul $acs $af]]
            dict set tuner ${end}_current [expr {$tune_fingers * [dict get $cs($end) id]}]
        }
        set span [expr {([lindex [dict get $tuner cmax] 1] - [lindex [dict get $tuner cmin] 1]) / $omega}]
        set reach [expr {$span / $estimate / 4}]
        say "tuner with $cf_units feedback MIM units: [format %.0f [expr {$span * 1e15}]] fF of range,\
            f0 [format %.1f [expr {100 * $reach}]] % either way"
        if {$reach >= $crossing_shift} {
            break
        }
    }
    if {$cf_units > $cf_most} {
        fail "no feedback MIM of up to $cf_most units moves f0 by [expr {100 * $crossing_shift}] % either way"
    }
    dict set params cf_units $cf_units
    foreach {end vtune} [list mid $vtune_mid cmin $vtune_cmin cmax $vtune_cmax] {
        say "tuner at VTUNE $vtune V: gain [format %.2f [dict get $tuner ${end}_gain]],\
            [format %.0f [expr {[lindex [dict get $tuner $end] 1] / $omega * 1e15}]] fF,\
            loss [format %.3f [expr {[lindex [dict get $tuner $end] 0] * 1e3}]] mS"
    }

    # fixed admittance on TANK
    set parts [dict create \
        cascode [add [cap [expr {$cas_fingers * [dict get $cascode cdd]}]] [cx [expr {$cas_fingers * [dict get $cascode gds] * 0.05}]]] \
        buffer [follower_gate $buf1 $buf_fingers $a1] \
        tuner [dict get $tuner mid]]
    set fixed [add {*}[dict values $parts]]
    dict for {name value} $parts {
        say "on TANK: $name [format %.0f [expr {[lindex $value 1] / $omega * 1e15}]] fF, [format %.3f [expr {[lindex $value 0] * 1e3}]] mS"
    }
    set qtail [finger qtail nlvt $finger 0.35 [expr {1.4e-3 / $qtail_fingers}] 0 0.55]
    set qtail_cap [expr {$qtail_fingers * [dict get $qtail cdd]}]

    # tank: MIM units for f0 at the starting inductance with a nominal Q
    # cell, then the inductance that puts f0 at the centre of the tuning
    # range, in capacitance, with the Q cell at the tail current that Q
    # needs. The tuner barely moves below mid tuning, so the centre lies
    # above the capacitance at mid tuning.
    set shift [expr {(([lindex [dict get $tuner cmin] 1] + [lindex [dict get $tuner cmax] 1]) / 2 \
        - [lindex [dict get $tuner mid] 1]) / $omega}]
    set tankdc [expr {[dict get $corner vdd] - ($in_current + 0.7e-3) * [dict get [coil $coil_start] series]}]
    set cell [qcell 1.4e-3 $q_fingers $qtail_cap $tankdc]
    set devices [expr {[lindex [add $fixed [dict get $cell admittance]] 1] / $omega}]
    set coil [coil $coil_start]
    set needed [expr {1 / ($omega * $omega * [dict get $coil parallel])}]
    set units [expr {int(round(($needed - $devices - $shift) / $unit))}]
    if {$units < 1} {
        fail "the devices alone hold [format %.0f [expr {$devices * 1e15}]] fF, more than the tank needs at [expr {$coil_start * 1e9}] nH"
    }
    set columns [expr {int(round($units / double($tank_rows)))}]
    set units [expr {$columns * $tank_rows}]
    dict set params tank_columns $columns

    set inductance $coil_start
    for {set pass 0} {$pass < 2} {incr pass} {
        set coil [coil $inductance]
        set low 0.6e-3
        set high 3.0e-3
        set tank [tank_admittance $fixed [qcell $high $q_fingers $qtail_cap $tankdc] $coil $units $unit]
        if {[dict get $tank q] < $q && [dict get $tank q] > 0} {
            fail "the Q-enhancement cell reaches only Q [format %.1f [dict get $tank q]] at a [expr {$high * 1e3}] mA tail"
        }
        for {set step 0} {$step < 8} {incr step} {
            set tail [expr {($low + $high) / 2}]
            set tank [tank_admittance $fixed [qcell $tail $q_fingers $qtail_cap $tankdc] $coil $units $unit]
            if {[dict get $tank q] > 0 && [dict get $tank q] < $q} {
                set low $tail
            } else {
                set high $tail
            }
        }
        set tail [expr {($low + $high) / 2}]
        set cell [qcell $tail $q_fingers $qtail_cap $tankdc]
        set tank [tank_admittance $fixed $cell $coil $units $unit]
        set centre [expr {[dict get $tank capacitance] + $shift}]
        set inductance [expr {1 / ($omega * $omega * $centre * (1 + 1 / ($coil_q * $coil_q)))}]
    }
    lassign $coil_range lowest highest
    if {$inductance < $lowest || $inductance > $highest} {
        fail "the tank needs [format %.2f [expr {$inductance * 1e9}]] nH, outside [expr {$lowest * 1e9}] to [expr {$highest * 1e9}] nH"
    }
    set coil [coil $inductance]
    set tank [tank_admittance $fixed $cell $coil $units $unit]
    set total [dict get $tank capacitance]
    set hand_f0 [expr {1 / (2 * $pi * sqrt([dict get $coil parallel] * $total))}]
    set iq [expr {$tail * $qref_fingers / double($qtail_fingers)}]
    say "tank: $units MIM units of [format %.0f [expr {$unit * 1e15}]] fF and [format %.0f [expr {($total - $units * $unit) * 1e15}]] fF of devices,\
        L [format %.2f [expr {$inductance * 1e9}]] nH, f0 [format %.1f [expr {$hand_f0 / 1e6}]] MHz"
    say "on TANK: Q cell [format %.0f [expr {[lindex [dict get $cell admittance] 1] / $omega * 1e15}]] fF, [format %.3f [expr {[lindex [dict get $cell admittance] 0] * 1e3}]] mS"
    say "Q cell: Q [format %.2f [dict get $tank q]] from a [format %.2f [expr {$tail * 1e3}]] mA tail, IQ [format %.1f [expr {$iq * 1e6}]] uA"

    # The Q cell at ss_hot, at the top of the IQ search, must still cover
    # the tank's loss at the tuner's high-capacitance end with the MIM at
    # its low corner, where Q 15 leaves the least net conductance.
    set top [expr {3 * $tail}]
    set kept $corner
    set corner $slow_corner
    set slowdc [expr {[dict get $corner vdd] - ($in_current + $top / 2) * [dict get $coil series]}]
    set slow [qcell $top $q_fingers $qtail_cap $slowdc]
    set corner $kept
    set mims [expr {($units + $cf_units) * $unit}]
    set loaded [add $fixed [cx [expr {-[lindex [dict get $tuner mid] 0] + [lindex [dict get $tuner cmax] 0]}]]]
    set lowcap [expr {$total - $mim_low * $mims + ([lindex [dict get $tuner cmax] 1] - [lindex [dict get $tuner mid] 1]) / $omega}]
    set needed [expr {[dict get $coil conductance] + [lindex $loaded 0] - $omega * $lowcap / $q}]
    set given [expr {-[lindex [dict get $slow admittance] 0]}]
    say "Q cell at ss_hot: [format %.2f [expr {$given * 1e3}]] mS from a [format %.2f [expr {$top * 1e3}]] mA tail,\
        [format %.2f [expr {$needed * 1e3}]] mS needed at the high-capacitance end with the MIM [expr {100 * $mim_low}] % low"
    if {$given < $needed} {
        fail "the Q cell at ss_hot leaves the tuner's loss at its high-capacitance end uncovered with the MIM low"
    }

    # voltage gain at Q, from IN through the DC block to the gate
    set conductance [expr {$omega * $total / $q}]
    set gate [expr {$in_total * [dict get $input cgg]}]
    set block [expr {$block_rows * $block_columns * $unit}]
    set divider [expr {$block / ($block + $gate)}]
    set gain [expr {$divider * $gm1 / $conductance * $buffer}]
    say "gain: [format %.1f $gain] ([format %.1f [expr {20 * log10($gain)}]] dB)"

    # noise factor: channel noise of the input, the spiral's loss and the
    # Q cell's three devices, referred to the 50 ohm source at 290 K
    set zgate [expr {1 / ($omega * $gate)}]
    set zblock [expr {1 / ($omega * $block)}]
    set transfer [expr {$zgate / hypot($source, $zblock + $zgate)}]
    set kt [expr {4 * $boltzmann * $temp}]
    set share3 [expr {[dict get $cell gm4] / ([dict get $cell gm3] + [dict get $cell gm4])}]
    set tail_gm [expr {$qtail_fingers * [dict get [finger qtail nlvt $finger 0.35 [expr {$tail / $qtail_fingers}] 0 0.55] gm]}]
    set cellnoise [expr {$kt * $gamma * ([dict get $cell gm4] * (1 - $share3) * (1 - $share3) \
        + ([dict get $cell gm3] + $tail_gm) * $share3 * $share3)}]
    set excess [expr {($in_total * [dict get $input sid] + $kt * [dict get $coil conductance] + $cellnoise) \
        / ($gm1 * $gm1 * $transfer * $transfer)}]
    set factor [expr {1 + $excess / (4 * $boltzmann * $t0 * $source)}]
    say "noise factor: [format %.2f $factor] ([format %.2f [expr {10 * log10($factor)}]] dB)"

    # current at the Q setting
    set current [expr {$in_current + $tail + $iq + $ibias + (2 + $ttail_copies) * $tail_each \
        + [dict get $tuner mid_current]}]
    say "current: [format %.2f [expr {$current * 1e3}]] mA"

    # where the bench's searches start: the hand IQ, and the VTUNE at
    # which the tuner's capacitance puts f0 at 900 MHz
    set wanted [expr {1 / ($omega * $omega * [dict get $coil parallel]) - $total + [lindex [dict get $tuner mid] 1] / $omega}]
    set vtune_start [start_vtune [list $vtune_cmin [expr {[lindex [dict get $tuner cmin] 1] / $omega}] \
        $vtune_mid [expr {[lindex [dict get $tuner mid] 1] / $omega}] \
        $vtune_cmax [expr {[lindex [dict get $tuner cmax] 1] / $omega}]] $wanted]
    say "start: VTUNE [format %.3f $vtune_start] V for [format %.0f [expr {$wanted * 1e15}]] fF of tuner at 900 MHz, IQ [format %.1f [expr {$iq * 1e6}]] uA"

    targets $gain $factor $current
    write $params [dict create l $inductance ibias $ibias iq_max [expr {$top * $qref_fingers / double($qtail_fingers)}] \
        vtune_mid $vtune_mid vtune_cmax $vtune_cmax vtune_cmin $vtune_cmin \
        hand_f0 $hand_f0 hand_iq $iq hand_gain $gain hand_f $factor \
        vtune_start $vtune_start iq_start $iq]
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

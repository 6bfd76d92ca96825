# Capacitance of extracted tiles against hand figures

namespace eval ::capacitance {
    variable frequency 1e6
    variable tolerance 0.1
    variable epsilon0 8.854187817e-12
}

proc ::capacitance::kit {} {
    if {[info exists ::env(PDK_ROOT)]} {
        return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    }
    return [file join $::PDK_ROOT sky130A libs.tech combined]
}

# The models at tt, included as signoff includes them for its benches.
proc ::capacitance::header {} {
    set kit [kit]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach part {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include [file join $kit $part]"
    }
    lappend lines ".temp 27"
    return [join $lines \n]
}

# Run one ngspice AC point on the extracted netlist of a two-port cell: the
# first port at bias volts DC with 1 V AC, the second held at 0 V by a
# source whose current is the charge that crosses between the ports, so
# that C = Im(I) / (2 pi f V). Returns ngspice's output.
proc ::capacitance::measure {netlist cell bias folder} {
    variable frequency
    if {![file readable $netlist]} {
        return -code error "capacitance: no extracted netlist $netlist"
    }
    set ports [hoya::netlist::ports [testlib::read $netlist] $cell]
    if {[llength $ports] != 2} {
        return -code error "capacitance: $cell has ports [join $ports], not two"
    }
    set deck [join [list "* capacitance of $cell between [join $ports { and }]" [header] \
        ".include [file normalize $netlist]" \
        "Vfirst first 0 dc $bias ac 1" "Vsecond second 0 dc 0" "Xdut first second $cell" \
        ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let capacitance = imag(i(vsecond)) / (2 * pi * $frequency)" \
        "echo \"capacitance_f = \$&capacitance\"" ".endc" ".end"] \n]
    return [testlib::ngspice $folder $deck\n]
}

# The capacitance that ngspice printed, against a hand figure in F. Returns
# the deviation as a fraction of the hand figure, and fails past the
# tolerance or when the output holds no single figure.
proc ::capacitance::compare {output hand} {
    variable tolerance
    set found [regexp -all -line -inline {^capacitance_f = (.*)$} $output]
    if {[llength $found] != 2} {
        return -code error "capacitance: ngspice printed [expr {[llength $found] / 2}] capacitance figures, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1}} finite] || !$finite} {
        return -code error "capacitance: ngspice printed a garbled capacitance \"$value\""
    }
    set deviation [expr {($value - $hand) / $hand}]
    if {abs($deviation) > $tolerance} {
        return -code error [format "capacitance: extracted %.4g F is %+.1f %% from the hand figure %.4g F, past %g %%" \
            $value [expr {100 * $deviation}] $hand [expr {100 * $tolerance}]]
    }
    return $deviation
}

# Area capacitance (F/um2) and edge growth dw (um) of cap_mim_m3_1 at the
# nominal corner. The model is C = ca (W + dw) (L + dw), so ca is the area
# term and ca dw / 2 the capacitance per um of perimeter.
proc ::capacitance::mim_values {} {
    set kit [kit]
    set model [testlib::read [file join $kit continuous models_capacitors.spice]]
    if {![regexp {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\M.*?\.ends} $model body]
            || ![regexp {wc = \{w\+sw_cap_mim_dw\*1e6\}} $body]
            || ![regexp {carea = \{sw_cap_mim_ca\*wc\*lc} $body]} {
        return -code error "capacitance: cap_mim_m3_1 is not ca (W + dw) (L + dw) in the kit's model"
    }
    set values {}
    set parameters [testlib::read [file join $kit continuous parameters_cap_nom.spice]]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [string cat {\.param } $name { = \{([-+0-9.eE]+)\+corner_factor}]
        if {![regexp $pattern $parameters -> value]} {
            return -code error "capacitance: no $name in the kit's nominal capacitor parameters"
        }
        lappend values $value
    }
    lassign $values ca dw
    return [list $ca [expr {$dw * 1e6}]]
}

# Gate oxide capacitance per area (F/um2) of nfet_01v8_lvt at a gate
# length and width in um, from epsrox and toxe of the model's bin.
proc ::capacitance::oxide {length width} {
    variable epsilon0
    set text [testlib::read [file join [kit] continuous models_fet.spice]]
    set metres [list [expr {$length * 1e-6}] [expr {$width * 1e-6}]]
    foreach bin [split [string map {".model " \x01} $text] \x01] {
        if {![string match "nlowvt_model.*" $bin]} {
            continue
        }
        set found {}
        foreach key {lmin lmax wmin wmax epsrox toxe} {
            if {[regexp "\\m$key = (\[-+0-9.eE\]+)" $bin -> value]} {
                dict set found $key $value
            }
        }
        if {[dict size $found] != 6} {
            continue
        }
        dict with found {}
        lassign $metres l w
        if {$l >= $lmin && $l <= $lmax && $w >= $wmin && $w <= $wmax} {
            return [expr {$epsrox * $epsilon0 / $toxe * 1e-12}]
        }
    }
    return -code error "capacitance: nfet_01v8_lvt has no bin at L = $length um, W = $width um"
}

# Drawn sizes of a leaf in um: the side lengths of its MIM (mimcap with its
# contact) and the summed area of its nfet_01v8_lvt gates.
proc ::capacitance::drawn {leaf} {
    set mim {}
    set gate 0.0
    set layer {}
    set unit 0.01
    set lines [split [testlib::read [file join $testlib::root leaf $leaf.mag]] \n]
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
    }
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            continue
        }
        lassign [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $unit}}] x0 y0 x1 y1
        if {$layer in {mimcap mimcapcontact}} {
            if {$mim eq ""} {
                set mim [list $x0 $y0 $x1 $y1]
            }
            lassign $mim a0 b0 a1 b1
            set mim [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
        } elseif {$layer eq "nmoslvt"} {
            set gate [expr {$gate + ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    if {$mim eq ""} {
        return -code error "capacitance: $leaf has no MIM"
    }
    lassign $mim x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}] $gate]
}

# Lines of a schematic netlist that name a model.
proc ::capacitance::count {path model} {
    return [llength [regexp -all -line -inline "^X\\S+ .* $model " [testlib::read $path]]]
}

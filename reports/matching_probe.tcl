# Mismatch probe of nfet_01v8_lvt mirrors and pairs

# tclsh reports/matching_probe.tcl writes one deck per seed and size into
# build/probe/, runs ngspice on each (one thread, one at a time) and prints
# the mean and sigma of each size. The decks take the kit's continuous models
# at tt with the mismatch switch on, as the sign-off runs do, and the devices
# are plain finger instances, so the figures are of the schematic only.

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdk sky130A libs.tech combined]
set seeds 20

proc header {seed} {
    global models
    set lines [list \
        ".param MC_MM_SWITCH=1" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach part {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet} {
        lappend lines ".include [file join $models continuous $part.spice]"
    }
    lappend lines ".include [file join $models corners tt.spice]" ".option seed=$seed" ".temp 27"
    return [join $lines \n]
}

proc fingers {prefix count drain gate source length width} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "X$prefix$i $drain $gate $source 0 sky130_fd_pr__nfet_01v8_lvt L=$length W=$width"
    }
    return [join $lines \n]
}

# 1:1 mirror: error of the output current with the output at the input's voltage
proc mirror_deck {seed width count length current} {
    return [join [list "* mirror probe" [header $seed] \
        [fingers I $count din din 0 $length $width] [fingers O $count dout din 0 $length $width] \
        "Iin 0 din $current" "Vout dout 0 0.6" \
        ".control" "set num_threads=1" "op" "let vin = v(din)" "alter vout dc = \$&vin" "op" \
        "let error = 100 * (-i(vout) / $current - 1)" "echo \"figure = \$&error\"" ".endc" ".end"] \n]
}

# pair: differential gate voltage for equal currents, 20 uA tail, 30 halvings of +-25 mV
proc pair_deck {seed width count length} {
    return [join [list "* pair probe" [header $seed] \
        [fingers A $count da ga s $length $width] [fingers B $count db gb s $length $width] \
        "Vga ga 0 0.6" "Vgb gb 0 0.6" "Vda da 0 1.2" "Vdb db 0 1.2" "Itail s 0 20u" \
        ".control" "set num_threads=1" "let low = -0.025" "let high = 0.025" "let step = 0" \
        "while step < 30" "let middle = (low + high) / 2" "let a = 0.6 + middle / 2" "let b = 0.6 - middle / 2" \
        "alter vga dc = \$&a" "alter vgb dc = \$&b" "op" \
        "if -i(vda) > -i(vdb)" "let high = middle" "else" "let low = middle" "end" "let step = step + 1" "end" \
        "let offset = 500 * (low + high)" "echo \"figure = \$&offset\"" ".endc" ".end"] \n]
}

proc run {deck} {
    global root
    set folder [file join $root build probe]
    file mkdir $folder
    set path [file join $folder deck.spice]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    if {![regexp {figure = (\S+)} $output -> value] || ![string is double -strict $value]} {
        error "probe: ngspice gave no figure for $path"
    }
    return $value
}

proc summary {name values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    puts [format "%-36s %2d seeds  mean %7.3f  sigma %6.3f  mean-3sigma %7.3f  mean+3sigma %7.3f" \
        $name $count $mean $sigma [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
}

# sizes of the mirror, in percent: width, fingers per side, length, current
foreach size {
    {4 8 0.35 500e-6} {4 8 0.35 2e-3} {4 8 1 100e-6} {4 8 2 100e-6} {4 4 4 100e-6} {4 8 4 100e-6}
} {
    lassign $size width count length current
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend values [run [mirror_deck $seed $width $count $length $current]]
    }
    summary "mirror W $width x $count L $length at $current A" $values
}

# sizes of the pair, in mV: width, fingers per side, length
foreach size {{4 16 0.35} {4 32 0.35}} {
    lassign $size width count length
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        lappend values [run [pair_deck $seed $width $count $length]]
    }
    summary "pair W $width x $count L $length" $values
}

# Tests of the ring check

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
lappend auto_path [file join $testlib::root hoya]
package require hoya
drc off

set cases [file join $testlib::root tests cases ringcheck]
set leafdir [file join $testlib::root leaf]

# Failures of the check on case files, with its progress kept quiet.
proc ring {args} {
    set paths [lmap name $args {file join $::cases $name.mag}]
    return [hoya::ringcheck::check $paths -say list]
}

test ringcheck-1 {a closed ring on the ground net passes} -body {
    ring closed
} -result {}

test ringcheck-2 {a ring with a gap of one 5 nm grid step fails, naming the device} -body {
    ring gap_one_grid
} -result {{ring check: gap_one_grid: nfet_01v8_lvt at (0.750, 0.750) to (1.250, 1.250) um has no closed ring}}

test ringcheck-3 {ring pieces that meet only at a corner leave a gap} -body {
    ring corner_only
} -result {{ring check: corner_only: nfet_01v8_lvt at (0.750, 0.750) to (1.250, 1.250) um has no closed ring}}

test ringcheck-4 {a device that abuts the ring from outside fails} -body {
    ring just_outside
} -result {{ring check: just_outside: nfet_01v8_lvt at (2.000, 0.750) to (2.500, 1.250) um has no closed ring}}

test ringcheck-5 {a closed ring that no metal joins to VSS fails} -body {
    ring floating
} -result {{ring check: floating: ring material at (0.000, 0.000) um is not on the ground net VSS}}

test ringcheck-6 {a ring joined to VSS and to another port fails} -body {
    ring joined
} -result {{ring check: joined: ring material at (0.000, 0.000) um joins VSS to D}}

test ringcheck-7 {of two devices only the one outside fails, in both orders of the file} -body {
    list [ring two_inside_first] [ring two_outside_first]
} -result [list \
    {{ring check: two_inside_first: nfet_01v8_lvt at (3.000, 0.750) to (3.500, 1.250) um has no closed ring}} \
    {{ring check: two_outside_first: nfet_01v8_lvt at (3.000, 0.750) to (3.500, 1.250) um has no closed ring}}]

test ringcheck-8 {a layout with no transistor layer fails} -body {
    ring no_transistor
} -result {{ring check: no_transistor: no transistor layer that the check reads}}

test ringcheck-9 {a missing layout, a missing subcell and a missing tech file fail} -setup {
    set folder [testlib::scratch ringcheck-missing]
    file copy [file join $cases block_bare_tile.mag] $folder
} -body {
    list [ring no_such_case] \
        [hoya::ringcheck::check [list [file join $folder block_bare_tile.mag]] -say list] \
        [catch {hoya::ringcheck::check [list [file join $cases closed.mag]] -tech [file join $folder none.tech] -say list} message] $message \
        [catch {hoya::ringcheck::check {} -say list} message] $message
} -match glob -result {{{ring check: no layout file */no_such_case.mag}} {{ring check: */block_bare_tile.mag line 14: no layout of subcell tile_bare in */ringcheck-missing}} 1 {ring check: no Magic tech file at */none.tech} 1 {ring check: no layout given}}

test ringcheck-10 {garbled, truncated and unknown-layer files fail where they go wrong} -body {
    ring garbled truncated unknown_layer
} -match glob -result {{ring check: */garbled.mag line 6: cannot read "rect 150 150 250"} {ring check: */truncated.mag ends before its << end >> line} {ring check: */unknown_layer.mag line 5: unknown layer "nmoslvtx"}}

test ringcheck-11 {a file that is not a layout fails} -setup {
    set folder [testlib::scratch ringcheck-text]
    set channel [open [file join $folder notes.mag] w]
    puts $channel "these are notes\n<< end >>"
    close $channel
    set channel [open [file join $folder empty.mag] w]
    close $channel
} -body {
    hoya::ringcheck::check [list [file join $folder notes.mag] [file join $folder empty.mag]] -say list
} -match glob -result {{ring check: */notes.mag line 1: not a Magic layout (first line "these are notes")} {ring check: */empty.mag is empty}}

test ringcheck-12 {a tile without its ring inside a ringed block fails from its own border} -body {
    ring block_bare_tile
} -result {{ring check: tile_bare: nfet_01v8_lvt at (0.750, 0.500) to (1.100, 1.500) um has no closed ring}}

test ringcheck-13 {a mirrored tile with its ring, and turned fingers, inside a ringed block pass} -body {
    set ::said {}
    list [hoya::ringcheck::check [list [file join $cases block_ringed_tile.mag]] -say {lappend ::said}] $::said
} -result {{} {{ring check: block_ringed_tile: 2 nfet_01v8_lvt in 7 bands of ring material, pass} {ring check: tile_ringed: 2 nfet_01v8_lvt in 3 bands of ring material, pass}}}

test ringcheck-14 {a ground net of another name} -body {
    list [hoya::ringcheck::check [list [file join $cases closed.mag]] -ground GND -say list] \
        [hoya::ringcheck::check [list [file join $cases joined.mag]] -ground D -say list]
} -result {{{ring check: closed: ring material at (0.000, 0.000) um is not on the ground net GND}} {{ring check: joined: ring material at (0.000, 0.000) um joins D to VSS}}}

test ringcheck-19 {a ground of two names: either passes alone, both on one ring fail in either order} -body {
    list [ring ground_vn] \
        [hoya::ringcheck::check [list [file join $cases ground_vn.mag]] -ground {VSS VN} -say list] \
        [hoya::ringcheck::check [list [file join $cases closed.mag]] -ground {VSS VN} -say list] \
        [hoya::ringcheck::check [list [file join $cases two_grounds.mag]] -ground {VSS VN} -say list] \
        [hoya::ringcheck::check [list [file join $cases two_grounds.mag]] -ground {VN VSS} -say list] \
        [hoya::ringcheck::check [list [file join $cases floating.mag]] -ground {VSS VN} -say list]
} -result {{{ring check: ground_vn: ring material at (0.000, 0.000) um is not on the ground net VSS}} {} {} {{ring check: two_grounds: ring material at (0.000, 0.000) um joins VSS to VN}} {{ring check: two_grounds: ring material at (0.000, 0.000) um joins VN to VSS}} {{ring check: floating: ring material at (0.000, 0.000) um is not on the ground net VSS or VN}}}

test ringcheck-15 {union area of overlapping and abutting rectangles, by hand} -body {
    # two 10 by 10 squares overlapping by 5 by 5, and a 10 by 2 bar abutting one
    list [hoya::ringcheck::area {{0 0 10 10} {5 5 15 15} {15 0 25 2}}] \
        [hoya::ringcheck::area {{15 0 25 2} {5 5 15 15} {0 0 10 10}}] \
        [llength [hoya::ringcheck::groups {{0 0 10 10} {10 10 20 20} {10 0 20 5}}]]
} -result {195 195 2}

# Failures of the check on one case file with netlists of the case folder.
proc ring_netlist {name args} {
    set netlists [lmap one $args {file join $::cases $one.spice}]
    return [hoya::ringcheck::check [list [file join $::cases $name.mag]] -netlist $netlists -say list]
}

# Exit status and last line of the command-line check. On a nonzero exit
# exec adds a line of its own after the output, which is dropped.
proc front {args} {
    set status 0
    if {[catch {exec tclsh [file join $testlib::root bin ringcheck] {*}$args} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    set lines [split $output \n]
    if {$status != 0 && [lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test ringcheck-20 {a block that straps a tile's S to its ring passes when the netlist ties S to VSS} -body {
    set ::said {}
    set netlists [list [file join $cases tile_strap.spice] [file join $cases strap_vss.spice]]
    list [hoya::ringcheck::check [list [file join $cases block_strap.mag]] -netlist $netlists -say {lappend ::said}] $::said
} -result {{} {{ring check: block_strap: 1 nfet_01v8_lvt in 7 bands of ring material, pass} {ring check: tile_strap: 1 nfet_01v8_lvt in 3 bands of ring material, pass}}}

test ringcheck-21 {the same strap fails when the netlist puts S on another net} -body {
    ring_netlist block_strap tile_strap strap_n1
} -result {{ring check: block_strap: ring material at (0.500, 0.500) um joins VSS to N1}}

test ringcheck-22 {without a netlist the strap joins VSS to the tile's own port name} -body {
    ring block_strap
} -result {{ring check: block_strap: ring material at (0.500, 0.500) um joins VSS to S}}

test ringcheck-23 {of two strapped tiles only the one on N1 fails, in both orders of the uses and instance lines} -body {
    list [ring_netlist block_pair_a tile_strap pair_vss_n1] [ring_netlist block_pair_b tile_strap pair_vss_n1]
} -result [list \
    {{ring check: block_pair_a: ring material at (3.000, 0.500) um joins VSS to N1}} \
    {{ring check: block_pair_b: ring material at (3.000, 0.500) um joins VSS to N1}}]

test ringcheck-24 {two tiles on other nets fail in the order of their corners, in both orders of the file} -body {
    list [ring_netlist block_pair_a tile_strap pair_n2_n1] [ring_netlist block_pair_b tile_strap pair_n2_n1]
} -result [list \
    {{ring check: block_pair_a: ring material at (0.500, 0.500) um joins VSS to N2} {ring check: block_pair_a: ring material at (3.000, 0.500) um joins VSS to N1}} \
    {{ring check: block_pair_b: ring material at (0.500, 0.500) um joins VSS to N2} {ring check: block_pair_b: ring material at (3.000, 0.500) um joins VSS to N1}}]

test ringcheck-25 {two tile rings joined on metal, one tied to N1, are named by their lowest left corner in both orders} -body {
    list [ring_netlist block_link_a tile_strap link_n1] [ring_netlist block_link_b tile_strap link_n1]
} -result [list \
    {{ring check: block_link_a: ring material at (0.500, 0.500) um joins VSS to N1}} \
    {{ring check: block_link_b: ring material at (0.500, 0.500) um joins VSS to N1}}]

test ringcheck-26 {names match in any case, and a label that is no port of the tile is a net inside its instance} -body {
    ring_netlist block_strap strap_inner
} -result {{ring check: block_strap: ring material at (0.500, 0.500) um joins VSS to xs/S}}

test ringcheck-27 {a use with no instance line, another cell, a tile with no .subckt, and one net short or over fail} -body {
    list [ring_netlist block_strap tile_strap strap_missing] \
        [ring_netlist block_strap tile_strap strap_wrong_cell] \
        [ring_netlist block_strap strap_vss] \
        [ring_netlist block_strap tile_strap strap_fewer] \
        [ring_netlist block_strap tile_strap strap_more]
} -match glob -result [list \
    {{ring check: */block_strap.mag line 16: use xs of tile_strap has no instance line in subcircuit block_strap at */strap_missing.spice line 2}} \
    {{ring check: */block_strap.mag line 16: use xs places tile_strap, but instance xs at */strap_wrong_cell.spice line 3 places tile_ringed}} \
    {{ring check: */block_strap.mag line 16: use xs places tile_strap, which has no .subckt in */strap_vss.spice}} \
    {{ring check: */strap_fewer.spice line 3: instance xs of tile_strap has 3 nets, but tile_strap has 4 ports (D G S VSS)}} \
    {{ring check: */strap_more.spice line 3: instance xs of tile_strap has 5 nets, but tile_strap has 4 ports (D G S VSS)}}]

test ringcheck-28 {a missing, unreadable or garbled netlist, or one subcircuit in two netlists, stops the check} -setup {
    set folder [testlib::scratch ringcheck-netlist]
    file mkdir [file join $folder folder.spice]
} -body {
    set result {}
    foreach netlists [list [file join $cases none.spice] [file join $folder folder.spice] \
            [file join $cases garbled_instance.spice] [file join $cases garbled_open.spice] \
            [list [file join $cases tile_strap.spice] [file join $cases strap_inner.spice]]] {
        lappend result [catch {hoya::ringcheck::check [list [file join $cases block_strap.mag]] -netlist $netlists -say list} message] $message
    }
    set result
} -match glob -result [list \
    1 {ring check: no netlist file */none.spice} \
    1 {ring check: netlist */folder.spice is not a readable file} \
    1 {ring check: */garbled_instance.spice line 3: cannot read instance line "xs"} \
    1 {ring check: */garbled_open.spice ends inside subcircuit block_strap} \
    1 {ring check: */strap_inner.spice line 2: subcircuit TILE_STRAP is also at */tile_strap.spice line 2}]

test ringcheck-29 {netlist cards that cannot be read, and a use id twice in a subcircuit, fail at their line} -setup {
    set folder [testlib::scratch ringcheck-cards]
    set texts {
        "+ xs OUT IN VSS VSS tile_strap"
        ".subckt\n.ends"
        ".subckt block_strap IN OUT VSS\n.subckt tile_strap D G S VSS\n.ends\n.ends"
        ".subckt block_strap IN OUT VSS\n.ends tile_strap"
        ".ends"
        ".subckt block_strap IN OUT VSS\nXS OUT IN VSS VSS tile_strap\nxs OUT IN VSS VSS tile_strap\n.ends"
        ".subckt block_strap IN OUT Vss VSS\n.ends"
        ".subckt block_strap IN OUT VSS\nxs OUT IN VSS VSS tile_strap m=1 VSS\n.ends"
    }
    set paths {}
    foreach text $texts {
        set path [file join $folder card[llength $paths].spice]
        set channel [open $path w]
        puts $channel "* a netlist with one card that cannot be read\n$text"
        close $channel
        lappend paths $path
    }
} -body {
    set result {}
    foreach path $paths {
        catch {hoya::ringcheck::check [list [file join $cases block_strap.mag]] -netlist $path -say list} message
        lappend result [string map [list $folder/ {}] $message]
    }
    lappend result {*}[ring_netlist block_twice tile_strap twice]
} -match glob -result [list \
    {ring check: card0.spice line 2: continuation line with no card before it} \
    {ring check: card1.spice line 2: .subckt with no name} \
    {ring check: card2.spice line 3: .subckt inside subcircuit block_strap} \
    {ring check: card3.spice line 3: .ends tile_strap closes subcircuit block_strap} \
    {ring check: card4.spice line 2: .ends outside a subcircuit} \
    {ring check: card5.spice line 4: instance xs is also at card5.spice line 3} \
    {ring check: card6.spice line 2: subcircuit block_strap has port VSS twice} \
    {ring check: card7.spice line 3: cannot read instance line "xs OUT IN VSS VSS tile_strap m=1 VSS"} \
    {ring check: */block_twice.mag line 21: use id XA is also at */block_twice.mag line 17 (SPICE names ignore case)}]

test ringcheck-30 {a bare tile among ringed ones names its instance; a transistor drawn in the block does not} -body {
    ring block_mixed
} -result [list \
    {ring check: block_mixed: xbare (tile_bare): nfet_01v8_lvt at (3.250, 0.500) to (3.600, 1.500) um has no closed ring} \
    {ring check: block_mixed: nfet_01v8_lvt at (8.000, 0.500) to (8.500, 1.000) um has no closed ring} \
    {ring check: tile_bare: nfet_01v8_lvt at (0.750, 0.500) to (1.100, 1.500) um has no closed ring}]

test ringcheck-31 {the command line takes -netlist more than once and stops on a missing one} -body {
    set block [file join $cases block_strap.mag]
    list [front -netlist [file join $cases tile_strap.spice] -netlist [file join $cases strap_vss.spice] $block] \
        [front -netlist [file join $cases tile_strap.spice] -netlist [file join $cases strap_n1.spice] $block] \
        [front -netlist [file join $cases none.spice] $block]
} -match glob -result {{0 {ring check: PASS (layouts 1)}} {1 {ring check: FAIL (findings 1, layouts 1)}} {2 {ring check: FAIL, ring check: no netlist file */none.spice}}}

# A device tile built here, as the build does, for the checks on real layouts.
set outdir [testlib::scratch ringcheck-tiles]
set hoya::outdir $outdir
hoya::device rc_dev -width 1 -fingers 3
hoya::ring rc_ring -cell rc_dev -strips 2

test ringcheck-16 {a built device tile and a ring around it pass, inner tile included} -body {
    set ::said {}
    list [hoya::ringcheck::check [list [file join $outdir rc_ring.mag]] -path [list $leafdir] -say {lappend ::said}] $::said
} -result {{} {{ring check: rc_ring: 3 nfet_01v8_lvt in 7 bands of ring material, pass} {ring check: rc_dev: 3 nfet_01v8_lvt in 3 bands of ring material, pass}}}

# Contacts sit on two planes, so a layer's own area changes where a via
# lands on another; each plane is compared as the union of what covers it.
proc covers {paint} {
    set result [dict create]
    dict for {layer rects} $paint {
        set planes [expr {[dict exists $hoya::ringcheck::planes $layer] ? [dict get $hoya::ringcheck::planes $layer] : [list $layer]}]
        foreach plane $planes {
            dict lappend result $plane {*}$rects
        }
    }
    return $result
}

test ringcheck-17 {the flattened planes cover the same area as Magic's own flattening, and lie on it} -body {
    load rc_ring -silent
    flatten rc_ring_flat
    load rc_ring_flat -silent
    cellname filepath rc_ring_flat $outdir
    save
    hoya::ringcheck::read_tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set ours [covers [dict get [hoya::ringcheck::flatten rc_ring [list $outdir $leafdir]] paint]]
    set magic [hoya::ringcheck::flatten rc_ring_flat [list $outdir]]
    set theirs [covers [dict get $magic paint]]
    set differ {}
    foreach plane [lsort -unique [concat [dict keys $ours] [dict keys $theirs]]] {
        set one [expr {[dict exists $ours $plane] ? [dict get $ours $plane] : {}}]
        set two [expr {[dict exists $theirs $plane] ? [dict get $theirs $plane] : {}}]
        set areas [list [hoya::ringcheck::area $one] [hoya::ringcheck::area $two] [hoya::ringcheck::area [concat $one $two]]]
        if {[lsort -unique $areas] ne [lindex $areas 0]} {
            lappend differ "$plane $areas"
        }
    }
    list [lsort [dict keys $ours]] $differ [dict get $magic leaf]
} -cleanup {
    array unset hoya::ringcheck::cells
    array unset hoya::ringcheck::flat
} -result {{li m1 m2 ndiff nmoslvt poly tap} {} 1}

test ringcheck-18 {the device tile with its ring pieces deleted in Magic fails} -body {
    load rc_dev -silent
    select top cell
    foreach id [instance list children] {
        if {[string match ptap_* $id]} {
            select cell $id
            delete
        }
    }
    save
    set failures [hoya::ringcheck::check [list [file join $outdir rc_dev.mag]] -path [list $leafdir] -say list]
    list [llength $failures] [lsearch -all -inline -not -glob $failures {*has no closed ring}]
} -result {3 {}}

cleanupTests

# Tests of the corner comparison of two configurations

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set script [file join $testlib::root bin samecorners]
set folder [testlib::scratch corners]

proc write_toml {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the script on two files; its exit status and output
proc compare {first second} {
    set status [catch {exec tclsh $::script $first $second 2>@1} output]
    return [list $status $output]
}

set limits [write_toml limits.toml {# locked part
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85
}]

proc config {name crossing} {
    return [write_toml $name "include = \"$::limits\"\n\n\[\[cell\]\]\nname = \"amp\"\n\n$crossing\n\[\[bench\]\]\nname = \"tuned\"\n"]
}

set hot {[[corner]]
name = "ss_hot_rc_high"
process = "ss"
vdd = 1.14
temp = 85
res = "high"
cap = "high"
}

test corners-1 {two configurations with the same included and own corners pass} -body {
    puts "corners: same corners"
    lassign [compare [config a.toml $hot] [config b.toml $hot]] status output
    list $status [regexp {keep the same 3 corners} $output]
} -result {0 1}

test corners-2 {a temperature that differs fails, with the larger value in either file} -body {
    puts "corners: temperature differs in both orders"
    set warm [string map {"temp = 85" "temp = 86"} $hot]
    lassign [compare [config a.toml $hot] [config c.toml $warm]] first out1
    lassign [compare [config c.toml $warm] [config a.toml $hot]] second out2
    list $first [regexp {ss_hot_rc_high: temp is 85.0 in \S+ and 86.0} $out1] \
        $second [regexp {ss_hot_rc_high: temp is 86.0 in \S+ and 85.0} $out2]
} -result {1 1 1 1}

test corners-3 {a corner kept by one file only fails, in either order} -body {
    puts "corners: corner in one file only"
    lassign [compare [config a.toml $hot] [config d.toml ""]] first out1
    lassign [compare [config d.toml ""] [config a.toml $hot]] second out2
    list $first [regexp {ss_hot_rc_high is in \S+a.toml only} $out1] $second [regexp {ss_hot_rc_high is in \S+a.toml only} $out2]
} -result {1 1 1 1}

test corners-4 {a corner that loses its res and cap keys fails} -body {
    puts "corners: passives dropped"
    set plain [string map {"res = \"high\"\n" "" "cap = \"high\"\n" ""} $hot]
    lassign [compare [config a.toml $hot] [config e.toml $plain]] status output
    list $status [regexp {res is high in \S+ and \(none\)} $output]
} -result {1 1}

test corners-5 {a missing configuration or included file fails} -body {
    puts "corners: missing files"
    lassign [compare [config a.toml $hot] [file join $folder none.toml]] first out1
    set lost [write_toml f.toml "include = \"[file join $folder gone.toml]\"\n"]
    lassign [compare [config a.toml $hot] $lost] second out2
    list $first [regexp {no configuration} $out1] $second [regexp {no configuration \S+gone.toml} $out2]
} -result {1 1 1 1}

test corners-6 {a garbled line, a corner without a name and a corner given twice each fail} -body {
    puts "corners: garbled files"
    lassign [compare [config a.toml $hot] [config g.toml "\[\[corner\]\]\nname = \"x\"\nprocess tt\n"]] first out1
    lassign [compare [config a.toml $hot] [config h.toml "\[\[corner\]\]\nprocess = \"tt\"\n"]] second out2
    lassign [compare [config a.toml $hot] [config i.toml "$hot\n$hot"]] third out3
    list $first [regexp {cannot read} $out1] $second [regexp {without a name} $out2] $third [regexp {given twice} $out3]
} -result {1 1 1 1 1 1}

test corners-7 {a file with no corner at all fails as the first argument} -body {
    puts "corners: no corner"
    set empty [write_toml j.toml "kind = \"analog\"\n"]
    lassign [compare $empty $empty] status output
    list $status [regexp {has no corner} $output]
} -result {1 1}

test corners-8 {the amplifier's two configurations keep the same corners} -body {
    puts "corners: signoff/bandpass.toml and signoff/bandpass_rc.toml"
    set here [pwd]
    cd $testlib::root
    try {
        lassign [compare signoff/bandpass.toml signoff/bandpass_rc.toml] status output
    } finally {
        cd $here
    }
    list $status [regexp {keep the same 6 corners} $output]
} -result {0 1}

cleanupTests

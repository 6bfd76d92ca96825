# Parameter checks

namespace eval hoya::check {}

proc hoya::check::fail {command parameter message} {
    return -code error -errorcode [list HOYA PARAMETER $parameter] "$command: $parameter $message"
}

# Read -name value pairs against a dict of defaults.
proc hoya::check::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        fail $command [lindex $arguments end] "has no value; options are [join [dict keys $defaults] {, }]"
    }
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail $command $key "is not an option; options are [join [dict keys $defaults] {, }]"
        }
        dict set result $key $value
    }
    return $result
}

proc hoya::check::name {command value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $value]} {
        fail $command name "must be a letter followed by up to 63 letters, digits or underscores, got \"$value\""
    }
    if {[file exists [file join $::hoya::leafdir $value.mag]]} {
        fail $command name "must not be the name of a leaf cell, got \"$value\""
    }
}

proc hoya::check::choice {command parameter value allowed} {
    foreach one $allowed {
        if {$value eq $one || ([string is double -strict $value] && [string is double -strict $one] && $value == $one)} {
            return $one
        }
    }
    fail $command $parameter "must be one of [join $allowed {, }], got \"$value\""
}

proc hoya::check::integer {command parameter value least most} {
    if {![string is entier -strict $value] || $value < $least || $value > $most} {
        fail $command $parameter "must be an integer from $least to $most, got \"$value\""
    }
    return [expr {$value + 0}]
}

# A length in um, on the 5 nm grid.
proc hoya::check::microns {command parameter value least most} {
    set grid $::hoya::grid
    if {![string is double -strict $value] || $value < $least || $value > $most
            || abs($value / $grid - round($value / $grid)) > 1e-6} {
        fail $command $parameter "must be a length from $least to $most um on the $grid um grid, got \"$value\""
    }
    return [expr {round($value / $grid) * $grid}]
}

# An integer from least to most that is a whole multiple of step.
proc hoya::check::multiple {command parameter value step least most} {
    if {![string is entier -strict $value] || $value < $least || $value > $most || $value % $step} {
        set kind [expr {$step == 2 ? "an even integer" : "a multiple of $step"}]
        fail $command $parameter "must be $kind from $least to $most, got \"$value\""
    }
    return [expr {$value + 0}]
}

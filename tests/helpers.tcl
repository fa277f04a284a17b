# ==============================================================================
#  helpers.tcl    Shared procedures of the tcltest suites
# ==============================================================================

namespace eval od_test {
    variable tests_dir [file dirname [file normalize [info script]]]
    variable root [file dirname $tests_dir]
}

# ------------------------------------------------------------------------------
#  Drawing in a fresh Magic
# ------------------------------------------------------------------------------

# Draw CELLS into VIEWS and BUILD folders; settings is a dict of more
# environment variables (OD_TECH, OD_DECK)
proc od_test::draw {cells views build {settings {}}} {
    variable root
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set saved [array get env OD_*]
    try {
        set env(OD_CELLS) $cells
        set env(OD_VIEWS) $views
        set env(OD_BUILD) $build
        file mkdir $build
        dict for {key value} $settings {
            set env($key) $value
        }
        exec magic -dnull -noconsole -rcfile $rc [file join $root oddrail.tcl] \
            </dev/null >& [file join $build draw.out]
    } finally {
        foreach key [array names env OD_*] {
            unset env($key)
        }
        array set env $saved
    }
}

proc od_test::scratch {name} {
    set folder [file join [tcltest::temporaryDirectory] od_${name}_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# ------------------------------------------------------------------------------
#  Reading results
# ------------------------------------------------------------------------------

proc od_test::probe {gds} {
    variable tests_dir
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set text [exec $python [file join $tests_dir gds_probe.py] $gds]
    set facts {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict set facts $key $value
        } elseif {[string trim $line] ne {}} {
            error "gds_probe printed an unparsed line: $line"
        }
    }
    return $facts
}

# Box of the label NAME in a .mag file, in micrometres
proc od_test::mag_label {file name} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    # Magic leaves the magscale line out at scale 1 1
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set numerator 1
        set denominator 1
    }
    # One lambda is 10 nm in this tech
    set unit [expr {0.01 * $numerator / double($denominator)}]
    set found [regexp -all -inline -line "^rlabel \\S+ (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ $name\$" $text]
    if {[llength $found] != 5} {
        error "$file holds [expr {[llength $found] / 5}] labels $name, not one"
    }
    set box {}
    foreach value [lrange $found 1 4] {
        lappend box [expr {round($value * $unit * 1000) / 1000.0}]
    }
    return $box
}

proc od_test::read_file {file} {
    set handle [open $file rb]
    set text [read $handle]
    close $handle
    return $text
}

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

# Run JOBS, a list of {key command log settings}, at most JOBS (the
# environment variable, default every core) at a time.  Each command is a
# list for open |, and its standard output and error go to log.  It starts
# with no OD_ variable of the caller's, and with the environment variables
# of the dict settings.  Returns a dict of key to exit status.
proc od_test::parallel {jobs} {
    variable running
    variable status
    global env
    set limit [expr {[info exists env(JOBS)] && [string is integer -strict $env(JOBS)] && $env(JOBS) > 0 ?
        $env(JOBS) : [exec nproc]}]
    set running [dict create]
    set status [dict create]
    set queue $jobs
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $limit} {
            set queue [lassign $queue job]
            lassign $job key command log settings
            set touched [lsort -unique [concat [array names env OD_*] [dict keys $settings]]]
            set saved [array get env]
            try {
                foreach name [array names env OD_*] {
                    unset env($name)
                }
                dict for {name value} $settings {
                    set env($name) $value
                }
                set pipe [open |[concat $command [list 2>@1]] r]
            } finally {
                foreach name $touched {
                    unset -nocomplain env($name)
                    if {[dict exists $saved $name]} {
                        set env($name) [dict get $saved $name]
                    }
                }
            }
            set handle [open $log w]
            dict set running $key [list $pipe $handle]
            chan copy $pipe $handle -command [list od_test::finished $key]
        }
        vwait od_test::running
    }
    return $status
}

proc od_test::finished {key args} {
    variable running
    variable status
    lassign [dict get $running $key] pipe handle
    close $handle
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set code [expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" ?
            [lindex [dict get $options -errorcode] 2] : 1}]
    }
    dict set status $key $code
    dict unset running $key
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

# ==============================================================================
#  session.test    README sessions, batch errors and the process pool
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval session_test {
    variable folder [od_test::scratch session]
}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# A scratch clone: the files of this tree that git tracks or would track,
# committed into a repository of their own, so that git status there shows
# what a session changed
proc session_test::clone {name} {
    variable folder
    set target [file join $folder $name]
    file mkdir $target
    set files [split [string trimright [exec -ignorestderr git -C $od_test::root ls-files -co --exclude-standard] \n] \n]
    foreach file $files {
        set source [file join $od_test::root $file]
        if {![file exists $source]} continue
        file mkdir [file dirname [file join $target $file]]
        file copy -force $source [file join $target $file]
    }
    set git [list git -C $target -c user.name=session -c user.email=session@localhost]
    exec -ignorestderr {*}$git init -q
    exec -ignorestderr {*}$git add -A
    exec -ignorestderr {*}$git commit -q -m clone
    return $target
}

proc session_test::status {clone} {
    return [exec git -C $clone status --porcelain]
}

# The sessions of README Section 3: each indented block is a shell command
# that starts Magic, followed by the lines typed at its prompt
proc session_test::readme_sessions {readme} {
    set text [od_test::read_file $readme]
    if {![regexp {\n## 3\. [^\n]*\n(.*?)(\n## |$)} $text -> section]} {
        error "$readme has no Section 3"
    }
    set sessions {}
    set command {}
    set typed {}
    foreach line [concat [split $section \n] {{}}] {
        if {[regexp {^    % (.*)$} $line -> input]} {
            lappend typed $input
        } elseif {[regexp {^    (\S.*)$} $line -> shell]} {
            set command $shell
            set typed {}
        } elseif {$command ne {}} {
            lappend sessions [list $command $typed]
            set command {}
        }
    }
    return $sessions
}

proc session_test::input {name lines} {
    variable folder
    set file [file join $folder $name.in]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $file
}

proc session_test::log {name} {
    variable folder
    return [od_test::read_file [file join $folder $name.log]]
}

# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

set session_readme [session_test::readme_sessions [file join $od_test::root README.md]]
set session_rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set session_jobs {}
set session_clones {}

# Each README session in a clone of its own, and the first again with the
# committed views as its views folder
foreach {name views} {readme1 {} readme2 {} replace views} {
    set index [expr {$name eq "readme2" ? 1 : 0}]
    lassign [lindex $session_readme $index] command typed
    set clone [session_test::clone $name]
    dict set session_clones $name $clone
    set settings [expr {$views eq {} ? {} : [list OD_VIEWS [file join $clone $views]]}]
    lappend session_jobs [list $name [list sh -c "cd [list $clone] && $command" \
        <[session_test::input $name $typed]] [file join $session_test::folder $name.log] $settings]
}

# Batch runs and make extra on names without a recipe, and on a recipe
# whose call fails
set clone [session_test::clone batch]
dict set session_clones batch $clone
set handle [open [file join $clone cells session_thin_x1.tcl] w]
puts $handle "od::synth sabl -fn {A&B} -name session_thin_x1 -wn 0.1"
close $handle
foreach {name command settings} [list \
    batch_nosuch  [list magic -dnull -noconsole -rcfile $session_rc oddrail.tcl </dev/null] {OD_CELLS nosuch_x1} \
    batch_thin    [list magic -dnull -noconsole -rcfile $session_rc oddrail.tcl </dev/null] {OD_CELLS session_thin_x1} \
    extra_nosuch  [list make -s extra EXTRA_CELLS=nosuch_x1 </dev/null] {} \
    extra_thin    [list make -s extra EXTRA_CELLS=session_thin_x1 </dev/null] {} \
] {
    lappend session_jobs [list $name [list sh -c "cd [list $clone] && exec \"\$@\"" sh {*}$command] \
        [file join $session_test::folder $name.log] $settings]
}
set session_status [od_test::parallel $session_jobs]

# ------------------------------------------------------------------------------
#  README sessions
# ------------------------------------------------------------------------------

test session-1.1 {README Section 3 holds the inverter session and the SABL session} -body {
    lmap session $session_readme {
        list [lindex [lindex $session 0] 0] [lindex $session 1 end]
    }
} -result {{magic {od::views hv_inv_x1}} {magic {od::views sabl_xor2_x1}}}

test session-1.2 {the inverter session ends well and leaves git status clean} -body {
    list [dict get $session_status readme1] [session_test::status [dict get $session_clones readme1]]
} -result {0 {}}

test session-1.3 {the SABL session ends well and leaves git status clean} -body {
    list [dict get $session_status readme2] [session_test::status [dict get $session_clones readme2]]
} -result {0 {}}

test session-1.4 {the sessions write their views under build/views} -body {
    list [file exists [file join [dict get $session_clones readme1] build views verilog hv_inv_x1.v]] \
        [file exists [file join [dict get $session_clones readme2] build views mag sabl_xor2_x1.mag]] \
        [file exists [file join [dict get $session_clones readme2] build gds sabl_xor2_x1.gds]]
} -result {1 1 1}

test session-1.5 {the SABL session takes the name of the library gate for its recipe's call} -body {
    regexp -inline {od: synth sabl sabl_xor2_x1 took} [session_test::log readme2]
} -result {{od: synth sabl sabl_xor2_x1 took}}

# Written over the committed views, the inverter and its devices come out
# byte for byte, and the model keeps its specify block
test session-1.6 {the inverter session over the committed views changes no file} -body {
    list [dict get $session_status replace] [session_test::status [dict get $session_clones replace]]
} -result {0 {}}

# ------------------------------------------------------------------------------
#  Batch errors
# ------------------------------------------------------------------------------

test session-2.1 {OD_CELLS without a recipe names it, with no traceback} -body {
    set log [session_test::log batch_nosuch]
    list [dict get $session_status batch_nosuch] \
        [regexp -inline -line {^oddrail.tcl: .*$} $log] [string match "*while executing*" $log]
} -result {1 {{oddrail.tcl: od: OD_CELLS names nosuch_x1, but there is no recipe cells/nosuch_x1.tcl}} 0}

test session-2.2 {a recipe whose call fails prints its reason, with no traceback} -body {
    set log [session_test::log batch_thin]
    list [dict get $session_status batch_thin] \
        [string match "*oddrail.tcl: od: od::synth sabl: -wn 0.1 um is below what the rules allow*" $log] \
        [string match "*while executing*" $log]
} -result {1 1 0}

test session-2.3 {make extra names a cell without a recipe and draws nothing} -body {
    list [expr {[dict get $session_status extra_nosuch] != 0}] [string trim [session_test::log extra_nosuch]] \
        [file exists [file join [dict get $session_clones batch] build extra logs nosuch_x1.log]]
} -match glob -result {1 {*make extra: EXTRA_CELLS names nosuch_x1, but there is no recipe cells/nosuch_x1.tcl*} 0}

test session-2.4 {make extra prints the reason of a cell it could not draw} -body {
    list [dict get $session_status extra_thin] \
        [regexp -inline -line {^make extra: not drawn: .*$} [session_test::log extra_thin]]
} -match glob -result {0 {{make extra: not drawn: session_thin_x1: od: od::synth sabl: -wn 0.1 um is below what the rules allow: *}}}

# ------------------------------------------------------------------------------
#  Process pool
# ------------------------------------------------------------------------------

# Each job notes its start and end in nanoseconds
proc session_test::spans {jobs count} {
    variable folder
    global env
    set saved [expr {[info exists env(JOBS)] ? $env(JOBS) : {}}]
    set env(JOBS) $jobs
    set runs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend runs [list pool$jobs.$index {sh -c {date +%s%N; sleep 0.3; date +%s%N}} \
            [file join $folder pool$jobs.$index.log] {}]
    }
    try {
        set status [od_test::parallel $runs]
    } finally {
        if {$saved eq {}} { unset env(JOBS) } else { set env(JOBS) $saved }
    }
    set spans {}
    for {set index 0} {$index < $count} {incr index} {
        lappend spans [split [string trim [od_test::read_file [file join $folder pool$jobs.$index.log]]] \n]
    }
    return [list $status [lsort -integer -index 0 $spans]]
}

# Most jobs that overlap at one moment
proc session_test::overlap {spans} {
    set most 0
    foreach span $spans {
        set start [lindex $span 0]
        set count 0
        foreach other $spans {
            if {[lindex $other 0] <= $start && [lindex $other 1] > $start} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

test session-3.1 {JOBS=1 runs one job at a time} -body {
    lassign [session_test::spans 1 3] status spans
    list [dict values $status] [session_test::overlap $spans]
} -result {{0 0 0} 1}

test session-3.2 {JOBS=2 runs two at a time, no more} -body {
    lassign [session_test::spans 2 4] status spans
    list [dict values $status] [session_test::overlap $spans]
} -result {{0 0 0 0} 2}

test session-3.3 {a failing job gives its exit status} -body {
    od_test::parallel [list [list failing {sh -c {exit 3}} [file join $session_test::folder failing.log] {}]]
} -result {failing 3}

cleanupTests

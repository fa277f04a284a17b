# ==============================================================================
#  pool.tcl    Worker pool of ngspice runs
# ==============================================================================

namespace eval ::odchar {
    variable ngspice  ngspice
    variable time_limit 1800
    variable pool
}

# ngspice folder of the kit
proc ::odchar::kit_ngspice {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "odchar: PDK_ROOT is not set, so the kit's device models can't be found"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
}

# Every run folder gets the kit's device models and one thread
proc ::odchar::spiceinit {folder} {
    set osdi [file join [kit_ngspice] osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi [file join $osdi $model.osdi]"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs each deck with ngspice in batch mode, at most jobs at a time, in the
# deck's own folder.  Returns a dict from deck to {status timed_out limit
# log seconds}; the caller reads and judges every run
proc ::odchar::pool_run {decks jobs} {
    variable pool
    variable time_limit
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "odchar: jobs must be a whole number of at least 1, not '$jobs'"
    }
    set pool [dict create queue $decks running 0 jobs $jobs records [dict create]]
    foreach deck $decks {
        spiceinit [file dirname $deck]
    }
    pool_fill
    while {[dict get $pool running] > 0} {
        vwait ::odchar::pool
    }
    return [dict get $pool records]
}

proc ::odchar::pool_fill {} {
    variable pool
    variable ngspice
    variable time_limit
    while {[dict get $pool running] < [dict get $pool jobs] && [llength [dict get $pool queue]] > 0} {
        set queue [dict get $pool queue]
        set deck [lindex $queue 0]
        dict set pool queue [lrange $queue 1 end]
        set path [file normalize $deck]
        set log [file rootname $path].log
        # A run that stops on a time step too small is run once more with
        # ngspice's own sparse solver in place of KLU: a setup deck of
        # sabl_and2_x1 stopped at its first step now and then with KLU.
        # The deck is rewritten, so it shows the solver of its log.
        set name [file tail $path]
        set script "cd '[file dirname $path]' && '$ngspice' -b '$name' > '$log' 2>&1; status=\$?;\
            if grep -q 'Timestep too small' '$log' && grep -q '^\\.option klu ' '$name'; then\
            sed -i 's/^\\.option klu /.option /' '$name' && '$ngspice' -b '$name' > '$log' 2>&1; status=\$?; fi;\
            echo \$status"
        set channel [open [list | sh -c $script] r]
        fconfigure $channel -blocking 0
        set timer [after [expr {int($time_limit * 1000)}] [list ::odchar::pool_timeout $deck $channel]]
        dict set pool records $deck [dict create status {} timed_out 0 limit $time_limit log $log \
            start [::tcl::clock::milliseconds] seconds 0 output {} timer $timer]
        dict incr pool running
        fileevent $channel readable [list ::odchar::pool_read $deck $channel]
    }
}

proc ::odchar::pool_read {deck channel} {
    variable pool
    set chunk [read $channel]
    dict set pool records $deck output [string cat [dict get $pool records $deck output] $chunk]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    pool_done $deck
}

proc ::odchar::pool_timeout {deck channel} {
    variable pool
    dict set pool records $deck timed_out 1
    foreach pid [pid $channel] {
        kill_tree $pid
    }
    catch {close $channel}
    pool_done $deck
}

# The shell's children first, then the shell, so no simulator is left
# behind; a loaded machine can take a while to end a killed process
proc ::odchar::kill_tree {pid} {
    if {![catch {exec pgrep -P $pid} children]} {
        foreach child [split $children \n] {
            kill_tree [string trim $child]
        }
    }
    catch {exec kill -KILL $pid}
    for {set poll 0} {$poll < 250} {incr poll} {
        if {[catch {open /proc/$pid/stat} handle]} break
        set stat [read $handle]
        close $handle
        if {[regexp {\) Z } $stat]} break
        after 20
    }
}

proc ::odchar::pool_done {deck} {
    variable pool
    set record [dict get $pool records $deck]
    if {[dict get $record status] ne {}} return
    after cancel [dict get $record timer]
    set status [string trim [dict get $record output]]
    if {![string is integer -strict $status]} {
        set status -1
    }
    dict set record status $status
    dict set record seconds [expr {([::tcl::clock::milliseconds] - [dict get $record start]) / 1000.0}]
    dict set pool records $deck [dict remove $record output timer start]
    dict incr pool running -1
    pool_fill
}

# ==============================================================================
#  results.tcl    Reading ngspice logs and picking worst cases
# ==============================================================================

namespace eval ::odchar {}

# ------------------------------------------------------------------------------
#  Log
# ------------------------------------------------------------------------------

# Values of every measure of a deck; run is the pool's record of it.  A
# time-out, an exit status, an error line, a missing or garbled measure, or
# a crossing outside its window fails with the deck's name
proc ::odchar::results_read {deck run measures} {
    set name [file join [file tail [file dirname $deck]] [file tail $deck]]
    if {[dict get $run timed_out]} {
        error "odchar: $name: ngspice timed out after [dict get $run limit] s"
    }
    set log [dict get $run log]
    if {![file readable $log]} {
        error "odchar: $name: no ngspice log at $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[dict get $run status] != 0} {
        error "odchar: $name: ngspice exited with [dict get $run status]: [lrange [split [string trim $text] \n] end-2 end]"
    }

    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\y|\sfailed!|simulation interrupted|fatal} $line]} {
            error "odchar: $name: ngspice: [string trim $line]"
        }
        if {[regexp {^(p\d+_\w+)\s*=\s*(\S+)(.*)$} [string trim $line] -> key value rest]} {
            dict set found $key [list $value $rest]
        }
    }

    set values [dict create]
    foreach measure $measures {
        set key [dict get $measure name]
        if {![dict exists $found $key]} {
            error "odchar: $name: measure $key is missing from $log"
        }
        lassign [dict get $found $key] value rest
        if {![string is double -strict $value]} {
            error "odchar: $name: measure $key reads '$value', not a number"
        }
        set before [dict get $measure before]
        if {$before ne {}} {
            if {![regexp {targ=\s*(\S+)} $rest -> target] || ![string is double -strict $target]} {
                error "odchar: $name: measure $key has no target time"
            }
            if {$target >= $before} {
                error "odchar: $name: measure $key crosses at $target s, after its window ends at $before s"
            }
        }
        dict set values $key $value
    }
    return $values
}

# ------------------------------------------------------------------------------
#  Worst cases
# ------------------------------------------------------------------------------

# Greatest of several side states' values; an empty list or a non-number fails
proc ::odchar::worst {values} {
    if {$values eq {}} {
        error "odchar: no side state to pick the worst of"
    }
    set result {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "odchar: side state value '$value' is not a number"
        }
        if {$result eq {} || $value > $result} {
            set result $value
        }
    }
    return $result
}

# Least of several values, under the same rules
proc ::odchar::least {values} {
    set negated {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "odchar: value '$value' is not a number"
        }
        lappend negated [expr {-$value}]
    }
    return [expr {-[worst $negated]}]
}

# ==============================================================================
#  tables.tcl    Table indices and bend detection
# ==============================================================================

namespace eval ::odchar {
    # Largest interpolation error at a pilot midpoint that a table may keep
    variable bend_limit 0.02

    # Loads span one to this many of the cell's lightest input
    variable fanout_span 16
}

# ------------------------------------------------------------------------------
#  Indices
# ------------------------------------------------------------------------------

# Value rounded to four significant digits in the given unit, returned in
# SI units, so that the deck simulates exactly the printed index
proc ::odchar::round_to {value unit} {
    if {$value <= 0} {
        error "odchar: index value $value is not positive"
    }
    return [expr {[format %.4g [expr {$value / $unit}]] * $unit}]
}

proc ::odchar::geometric {low high count unit} {
    if {!($low > 0) || !($high > $low)} {
        error "odchar: index range $low to $high is empty or not positive"
    }
    if {$count < 2} {
        error "odchar: an index needs at least 2 points, not $count"
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [round_to [expr {$low * pow($high / $low, double($i) / ($count - 1))}] $unit]
    }
    return $points
}

# ------------------------------------------------------------------------------
#  Bends
# ------------------------------------------------------------------------------

# The pilot sweeps 7 points; the even ones are the base index.  Each curve
# is a list of 7 values.  Returns the odd position whose value linear
# interpolation between its neighbours misses by most, if that miss is
# above the limit, else an empty string
proc ::odchar::bend_point {xs curves} {
    variable bend_limit
    if {[llength $xs] != 7} {
        error "odchar: a pilot sweep has 7 points, not [llength $xs]"
    }
    set worst_error 0
    set worst {}
    foreach curve $curves {
        if {[llength $curve] != 7} {
            error "odchar: a pilot curve has 7 values, not [llength $curve]"
        }
        foreach position {1 3 5} {
            set x0 [lindex $xs [expr {$position - 1}]]
            set x1 [lindex $xs [expr {$position + 1}]]
            set y0 [lindex $curve [expr {$position - 1}]]
            set y1 [lindex $curve [expr {$position + 1}]]
            set x [lindex $xs $position]
            set y [lindex $curve $position]
            set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
            set miss [expr {abs($line - $y) / abs($y)}]
            if {$miss > $worst_error} {
                set worst_error $miss
                set worst $position
            }
        }
    }
    if {$worst_error > $bend_limit} {
        return [list $worst $worst_error]
    }
    return [list {} $worst_error]
}

# Base index of a pilot sweep with the bend point added where there is one
proc ::odchar::axis_from_pilot {xs bend} {
    set axis {}
    foreach position {0 1 2 3 4 5 6} {
        if {$position % 2 == 0 || $position eq $bend} {
            lappend axis [lindex $xs $position]
        }
    }
    return $axis
}

# Position in an axis nearest its geometric middle
proc ::odchar::middle {axis} {
    set target [expr {sqrt([lindex $axis 0] * [lindex $axis end])}]
    set best 0
    for {set i 1} {$i < [llength $axis]} {incr i} {
        if {abs(log([lindex $axis $i] / $target)) < abs(log([lindex $axis $best] / $target))} {
            set best $i
        }
    }
    return $best
}

# ==============================================================================
#  od.tcl    Namespace and shared helpers of the od package
# ==============================================================================

namespace eval od {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

proc od::fail {message} {
    return -code error -errorcode {OD} "od: $message"
}

# ------------------------------------------------------------------------------
#  Grid
# ------------------------------------------------------------------------------

# Snap a length in micrometres to the manufacturing grid (5 nm)
proc od::on_grid {value {grid 0.005}} {
    return [expr {round($value / $grid) * $grid}]
}

proc od::on_grid_up {value {grid 0.005}} {
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

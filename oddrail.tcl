# ==============================================================================
#  oddrail.tcl    Loads the od package into Magic
# ==============================================================================

set od_root [file dirname [file normalize [info script]]]
if {[lsearch -exact $auto_path [file join $od_root tcl]] < 0} {
    lappend auto_path [file join $od_root tcl]
}
package require od

# ------------------------------------------------------------------------------
#  Batch drawing
# ------------------------------------------------------------------------------

# With OD_CELLS set, draw those cells from their recipes, write their views
# and quit.  OD_TECH and OD_DECK redirect the rule files, OD_VIEWS and
# OD_BUILD the output folders.  Every name is checked before anything is
# drawn, and an error of od prints its message alone.
if {[info exists env(OD_CELLS)]} {
    try {
        if {[llength $env(OD_CELLS)] == 0} {
            od::fail "OD_CELLS is empty"
        }
        foreach od_cell $env(OD_CELLS) {
            if {![file exists [file join $od_root cells $od_cell.tcl]]} {
                od::fail "OD_CELLS names $od_cell, but there is no recipe cells/$od_cell.tcl"
            }
        }
        set options {}
        if {[info exists env(OD_TECH)]} { lappend options -tech $env(OD_TECH) }
        if {[info exists env(OD_DECK)]} { lappend options -deck $env(OD_DECK) }
        od::rules load {*}$options
        od::template hv12
        od::write_site [od::view_path lef oddrail_site.lef]
        foreach od_cell $env(OD_CELLS) {
            source [file join $od_root cells $od_cell.tcl]
            od::views $od_cell
            puts "od: drew $od_cell"
        }
    } trap {OD} {message} {
        puts stderr "oddrail.tcl: $message"
        exit 1
    } on error {message} {
        puts stderr "oddrail.tcl: $message"
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

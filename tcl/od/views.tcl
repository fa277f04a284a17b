# ==============================================================================
#  views.tcl    Writing the layout, schematic, LEF and model views
# ==============================================================================

# ------------------------------------------------------------------------------
#  Output folders
# ------------------------------------------------------------------------------

# Views go to OD_VIEWS (default views/), built files to OD_BUILD (default build/)
proc od::folder {variable default args} {
    variable root
    global env
    if {[info exists env($variable)] && $env($variable) ne {}} {
        set base [file normalize $env($variable)]
    } else {
        set base [file join $root $default]
    }
    set path [file join $base {*}$args]
    file mkdir [file dirname $path]
    return $path
}

proc od::view_path {args} {
    return [od::folder OD_VIEWS views {*}$args]
}

proc od::build_path {args} {
    return [od::folder OD_BUILD build {*}$args]
}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

# Magic writes the save time into the header and every use line, so a rebuilt
# .mag would never equal the committed one.  Every timestamp is set to 0.
proc od::zero_timestamps {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

proc od::write_mag {cell} {
    set folder [file dirname [od::view_path mag $cell.mag]]
    set here [pwd]
    load $cell
    set children [cellname list children $cell]
    cd $folder
    try {
        foreach child [concat $children [list $cell]] {
            load $child
            save $child
            od::zero_timestamps [file join $folder $child.mag]
        }
    } finally {
        cd $here
        load $cell
    }
    return [concat $children [list $cell]]
}

proc od::write_gds {cell} {
    od::load_cell $cell
    set file [od::build_path gds $cell.gds]
    gds write $file
    return $file
}

# ------------------------------------------------------------------------------
#  LEF
# ------------------------------------------------------------------------------

proc od::write_lef {cell} {
    load $cell
    set built [od::build_path lef $cell.lef]
    lef write $built
    if {![file exists $built]} {
        od::fail "Magic wrote no LEF for $cell"
    }
    set handle [open $built]
    set text [read $handle]
    close $handle

    set file [od::view_path lef $cell.lef]
    set handle [open $file w]
    puts $handle "# $cell abstract"
    puts $handle "# Written by od::views with Magic lef write"
    puts -nonewline $handle $text
    close $handle
    return $file
}

# ------------------------------------------------------------------------------
#  All views of a cell
# ------------------------------------------------------------------------------

proc od::views {cell} {
    od::write_mag $cell
    od::write_spice $cell [od::view_path spice $cell.spice]
    od::write_verilog $cell [od::view_path verilog $cell.v]
    od::write_lef $cell
    od::write_gds $cell
}

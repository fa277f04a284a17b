# ==============================================================================
#  rebuild.test    Redrawn views equal the committed ones
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set rebuild_dir [od_test::scratch rebuild]
set first [file join $rebuild_dir first]
set second [file join $rebuild_dir second]
od_test::draw {hv_inv_x1 hv_tap hv_fill1} [file join $first views] [file join $first build]
after 2000
od_test::draw {hv_inv_x1 hv_tap hv_fill1} [file join $second views] [file join $second build]

# Relative names of every file under a folder
proc view_files {folder} {
    set names {}
    foreach kind [glob -nocomplain -type d -directory $folder *] {
        foreach file [glob -nocomplain -type f -directory $kind *] {
            lappend names [file join [file tail $kind] [file tail $file]]
        }
    }
    return [lsort $names]
}

proc differing {left right} {
    set names [view_files $left]
    if {$names ne [view_files $right]} {
        return [list file lists differ: $names / [view_files $right]]
    }
    set result {}
    foreach name $names {
        if {[od_test::read_file [file join $left $name]] ne [od_test::read_file [file join $right $name]]} {
            lappend result $name
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Two drawings and the committed views
# ------------------------------------------------------------------------------

test rebuild-1.1 {two drawings 2 s apart give the same views} -body {
    differing [file join $first views] [file join $second views]
} -result {}

# The specify block of a committed model is written by make lib, not by
# the drawing, so it is left out of the comparison
proc without_specify {text} {
    regsub -all {\n\n    specify\n.*?\n    endspecify} $text {} text
    return $text
}

# The SABL gates are redrawn by the rebuilt check of signoff run, so this
# test compares the views of the three cells drawn here only.  The device
# cells beside them are left out: Magic numbers their ports by what the
# session loaded before, and make cells loads the SABL gates too.
proc differing_drawn {committed drawn cells} {
    set result {}
    foreach name [view_files $drawn] {
        if {[file rootname [file tail $name]] ni $cells} continue
        set file [file join $committed $name]
        if {![file exists $file] ||
            [without_specify [od_test::read_file $file]] ne [od_test::read_file [file join $drawn $name]]} {
            lappend result $name
        }
    }
    return $result
}

test rebuild-1.2 {a drawing gives the committed views of its cells} -body {
    differing_drawn [file join $od_test::root views] [file join $first views] \
        {hv_inv_x1 hv_tap hv_fill1 oddrail_site}
} -result {}

test rebuild-1.3 {no timestamp other than 0 stands in a .mag} -body {
    set stamps {}
    foreach file [glob -directory [file join $first views mag] *.mag] {
        foreach {line value} [regexp -all -inline -line {^timestamp (\d+)$} [od_test::read_file $file]] {
            if {$value != 0} { lappend stamps [file tail $file] }
        }
    }
    set stamps
} -result {}

test rebuild-1.4 {a changed view is told apart} -body {
    set copy [file join $rebuild_dir changed]
    file copy [file join $first views] $copy
    set handle [open [file join $copy spice hv_inv_x1.spice] a]
    puts $handle "* one more line"
    close $handle
    differing [file join $first views] $copy
} -result {spice/hv_inv_x1.spice}

cleanupTests

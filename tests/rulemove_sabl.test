# ==============================================================================
#  rulemove_sabl.test    A widened Metal1 space on the SABL gates
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

namespace eval rulemove_sabl {
    variable folder    [od_test::scratch rulemove_sabl]
    variable cells     {sabl_and2_x1 sabl_xor2_x1}
    variable kit_magic [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic]
    variable kit_deck  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc \
        rule_decks sg13g2_tech_default.json]
    variable python    [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Copy the Magic tech files and the KLayout table into FOLDER with M1.b
# widened to WIDTH um in both
proc rulemove_sabl::widen {folder width} {
    variable kit_magic
    variable kit_deck
    file mkdir $folder
    foreach file [glob -directory $kit_magic *.tech] {
        file copy -force $file $folder
    }
    file copy -force $kit_deck $folder

    set drc [file join $folder ihp-sg13g2-drc.tech]
    set text [od_test::read_file $drc]
    regsub {( 180 touching_ok \\\s*\n\s*"Metal1 spacing < %d \(M1\.b\)")} $text {@@\1} text
    if {[regsub {@@ 180 } $text " [expr {round($width * 1000)}] " text] != 1} {
        error "M1.b line not found in $drc"
    }
    set handle [open $drc w]
    puts -nonewline $handle $text
    close $handle

    set deck [file join $folder sg13g2_tech_default.json]
    set text [od_test::read_file $deck]
    if {[regsub {"M1_b": 0.18,} $text "\"M1_b\": $width," text] != 1} {
        error "M1_b not found in $deck"
    }
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return [list [file join $folder ihp-sg13g2.tech] $deck]
}

# Draw every cell of every set, one Magic a cell and JOBS at a time.  Each
# set is a name and a dict of more environment variables; a Magic that
# fails leaves its log for the tests.
proc rulemove_sabl::draw_all {sets} {
    variable folder
    variable cells
    global env
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $od_test::root oddrail.tcl]
    set jobs {}
    foreach {name settings} $sets {
        foreach cell $cells {
            set build [file join $folder $name $cell build]
            file mkdir $build
            set environment [dict merge [dict create OD_CELLS $cell \
                OD_VIEWS [file join $folder $name $cell views] OD_BUILD $build] $settings]
            lappend jobs [list $name/$cell [list magic -dnull -noconsole -rcfile $rc $script </dev/null] \
                [file join $build draw.out] $environment]
        }
    }
    od_test::parallel $jobs
}

proc rulemove_sabl::log {name cell} {
    variable folder
    return [od_test::read_file [file join $folder $name $cell build draw.out]]
}

# Metal1 pin boxes of the rails in the GDS, found by their labels
proc rulemove_sabl::rails {name cell} {
    variable folder
    variable python
    set reader {
import sys
import klayout.db as kdb

layout = kdb.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
pins = [shape.bbox() for shape in top.shapes(layout.layer(8, 2)).each()]
for shape in top.shapes(layout.layer(8, 25)).each():
    if not shape.is_text() or shape.text_string not in ("VDD", "VSS"):
        continue
    spot = shape.text.trans.disp
    for box in pins:
        if box.contains(kdb.Point(spot.x, spot.y)):
            edges = (box.left, box.bottom, box.right, box.top)
            print(shape.text_string, *(f"{edge * layout.dbu:.3f}" for edge in edges))
}
    set text [exec $python -c $reader [file join $folder $name $cell build gds $cell.gds]]
    set boxes [dict create]
    foreach line [split [string trim $text] \n] {
        dict set boxes [lindex $line 0] [lrange $line 1 end]
    }
    return $boxes
}

proc rulemove_sabl::moved {before after pin index} {
    format %.3f [expr {[lindex [dict get $after $pin] $index] - [lindex [dict get $before $pin] $index]}]
}

proc rulemove_sabl::width {name cell} {
    variable folder
    set text [od_test::read_file [file join $folder $name $cell views lef $cell.lef]]
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;} $text -> width]} {
        error "no SIZE in the LEF of $cell"
    }
    return $width
}

# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

lassign [rulemove_sabl::widen [file join $rulemove_sabl::folder rules] 0.23] rulemove_sabl_tech rulemove_sabl_deck
rulemove_sabl::draw_all [list kit {} widened [list OD_TECH $rulemove_sabl_tech OD_DECK $rulemove_sabl_deck]]

# ------------------------------------------------------------------------------
#  Rule held in both files
# ------------------------------------------------------------------------------

test rulemove_sabl-1.1 {both gates draw with the kit rules} -body {
    list [rulemove_sabl::log kit sabl_and2_x1] [rulemove_sabl::log kit sabl_xor2_x1]
} -match glob -result {{*od: drew sabl_and2_x1*} {*od: drew sabl_xor2_x1*}}

test rulemove_sabl-1.2 {sabl_and2_x1 draws at M1.b 0.23 um} -body {
    rulemove_sabl::log widened sabl_and2_x1
} -match glob -result {*od: drew sabl_and2_x1*}

test rulemove_sabl-1.3 {sabl_xor2_x1 draws at M1.b 0.23 um} -body {
    rulemove_sabl::log widened sabl_xor2_x1
} -match glob -result {*od: drew sabl_xor2_x1*}

# Rails are centred on the cell edge, so both of their edges move
test rulemove_sabl-1.4 {rails of sabl_and2_x1 narrow by 0.05 um on each side} -body {
    set before [rulemove_sabl::rails kit sabl_and2_x1]
    set after [rulemove_sabl::rails widened sabl_and2_x1]
    list [rulemove_sabl::moved $before $after VSS 1] [rulemove_sabl::moved $before $after VSS 3] \
        [rulemove_sabl::moved $before $after VDD 1] [rulemove_sabl::moved $before $after VDD 3]
} -result {0.050 -0.050 0.050 -0.050}

test rulemove_sabl-1.5 {rails of sabl_xor2_x1 narrow by 0.05 um on each side} -body {
    set before [rulemove_sabl::rails kit sabl_xor2_x1]
    set after [rulemove_sabl::rails widened sabl_xor2_x1]
    list [rulemove_sabl::moved $before $after VSS 1] [rulemove_sabl::moved $before $after VSS 3] \
        [rulemove_sabl::moved $before $after VDD 1] [rulemove_sabl::moved $before $after VDD 3]
} -result {0.050 -0.050 0.050 -0.050}

# The slot pitch grows with M1.b, so the gates may widen; the rails follow
test rulemove_sabl-1.6 {rails of the widened gates reach both cell sides} -body {
    set found {}
    foreach cell $rulemove_sabl::cells {
        set rails [rulemove_sabl::rails widened $cell]
        set width [rulemove_sabl::width widened $cell]
        foreach pin {VSS VDD} {
            lappend found [lindex [dict get $rails $pin] 0] \
                [format %.3f [expr {[lindex [dict get $rails $pin] 2] - $width}]]
        }
    }
    set found
} -result {0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000}

test rulemove_sabl-1.7 {the widened gates stay an odd number of sites} -body {
    lmap cell $rulemove_sabl::cells {
        set sites [expr {[rulemove_sabl::width widened $cell] / 0.48}]
        expr {abs($sites - round($sites)) < 1e-6 && round($sites) % 2 == 1}
    }
} -result {1 1}

cleanupTests

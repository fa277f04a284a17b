# ==============================================================================
#  fat.test    Pin pair check and the fat LEF
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# In a bare tclsh the package is not loaded
if {[info commands od::fail] eq {}} {
    source [file join $od_test::root tcl od od.tcl]
}
if {[info commands od::read_text] eq {}} {
    source [file join $od_test::root tcl od views.tcl]
}
if {[info commands od::check_pairs] eq {}} {
    source [file join $od_test::root tcl od fat.tcl]
}

set cases [file join $od_test::tests_dir cases]
set fat_dir [od_test::scratch fat]
set pairs {{A A_N} {Y Y_N}}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

namespace eval fat_test {}

proc fat_test::case {name} {
    return [od_test::read_file [file join $::cases fat_$name.lef]]
}

# The sound case with one line replaced
proc fat_test::variant {old new} {
    set text [fat_test::case sound]
    if {[string first $old $text] < 0} {
        error "the sound case holds no \"$old\""
    }
    return [string map [list $old $new] $text]
}

proc fat_test::check {text {pairs {{A A_N} {Y Y_N}}}} {
    return [od::check_pairs $text $pairs 0.48]
}

# ------------------------------------------------------------------------------
#  Reading pins
# ------------------------------------------------------------------------------

test fat-1.1 {every port rectangle of a pin is read with its layer} -body {
    dict get [od::lef_pins [fat_test::case sound]] A
} -result {{Metal1 0.375 1.535 0.585 2.245} {Via1 0.385 1.795 0.575 1.985} {Metal2 0.380 1.535 0.580 2.245}}

test fat-1.2 {obstructions are no pins} -body {
    lsort [dict keys [od::lef_pins [fat_test::case sound]]]
} -result {A A_N VDD VSS Y Y_N}

test fat-1.3 {a garbled RECT fails with its line number} -body {
    od::lef_pins [fat_test::case garbled]
} -returnCodes error -result {od: LEF text line 35: unreadable line in a PORT of pin A_N: "RECT 0.860 1.535 1.060,2.245 ;"}

test fat-1.4 {a RECT with three numbers fails} -body {
    od::lef_pins [fat_test::variant {RECT 1.340 2.840 1.540 4.700 ;} {RECT 1.340 2.840 1.540 ;}]
} -returnCodes error -match glob -result {od: LEF text line 43: unreadable line in a PORT of pin Y: *}

test fat-1.5 {text that stops inside a pin fails} -body {
    set text [fat_test::case sound]
    od::lef_pins [string range $text 0 [string first "  END Y_N" $text]-1]
} -returnCodes error -result {od: LEF text ends inside pin Y_N}

test fat-1.6 {an unknown word in a pin fails} -body {
    od::lef_pins [fat_test::variant {    USE SIGNAL ;} {    USE SIGNAL}]
} -returnCodes error -result {od: LEF text line 14: unreadable line in pin A: "USE SIGNAL"}

# ------------------------------------------------------------------------------
#  Pair check
# ------------------------------------------------------------------------------

test fat-2.1 {the sound pairs raise no problem} -body {
    fat_test::check [fat_test::case sound]
} -result {}

test fat-2.2 {a pair on tracks two apart is reported} -body {
    fat_test::check [fat_test::case tracks]
} -result {{fat_tracks pins A and A_N: on tracks 1 and 3, which are not adjacent}}

test fat-2.3 {a pair on one track is reported} -body {
    fat_test::check [fat_test::variant {RECT 0.860 1.535 1.060 2.245} {RECT 0.380 1.535 0.580 2.245}]
} -result {{fat_sound pins A and A_N: on tracks 1 and 1, which are not adjacent}}

test fat-2.4 {heights 0.001 apart are reported} -body {
    fat_test::check [fat_test::case heights] {{A A_N}}
} -result {{fat_heights pins A and A_N: Metal2 heights 0.7100 and 0.7110 differ}}

test fat-2.5 {heights exactly equal pass} -body {
    fat_test::check [fat_test::case heights] {{Y Y_N}}
} -result {}

test fat-2.6 {widths 0.001 apart are reported} -body {
    fat_test::check [fat_test::variant {RECT 1.820 2.840 2.020 4.700} {RECT 1.8195 2.840 2.0205 4.700}]
} -result {{fat_sound pins Y and Y_N: Metal2 widths 0.2000 and 0.2010 differ}}

test fat-2.7 {equal shapes 0.001 apart in y are reported} -body {
    fat_test::check [fat_test::variant {RECT 1.820 2.840 2.020 4.700} {RECT 1.820 2.841 2.020 4.701}]
} -result {{fat_sound pins Y and Y_N: Metal2 spans y 2.840 to 4.700 and 2.841 to 4.701 differ}}

test fat-2.8 {a pin 0.001 off its track is reported, one 0.0005 off passes} -body {
    fat_test::check [fat_test::case off_track]
} -result {{fat_off_track pin A_N: Metal2 centre x 0.9610 is 0.0010 off track 2 at x 0.9600}}

test fat-2.9 {a missing false pin is reported} -body {
    fat_test::check [fat_test::case missing]
} -result {{fat_missing pin A_N: no such pin}}

test fat-2.10 {a pin with two Metal2 rectangles is reported} -body {
    fat_test::check [fat_test::variant \
        "        RECT 1.340 2.840 1.540 4.700 ;" \
        "        RECT 1.340 2.840 1.540 4.700 ;\n        RECT 1.340 1.000 1.540 1.500 ;"]
} -result {{fat_sound pin Y: 2 Metal2 port rectangles, not one}}

test fat-2.11 {a pin with no Metal2 is reported} -body {
    fat_test::check [fat_test::case sound] {{VDD VSS}}
} -result {{fat_sound pin VDD: 0 Metal2 port rectangles, not one} {fat_sound pin VSS: 0 Metal2 port rectangles, not one}}

test fat-2.12 {a garbled RECT fails the check} -body {
    fat_test::check [fat_test::case garbled]
} -returnCodes error -match glob -result {od: LEF text line 35: *}

test fat-2.13 {empty text fails} -body {
    fat_test::check {}
} -returnCodes error -result {od: LEF text holds 0 macros, not one}

test fat-2.14 {a pitch that is no positive number fails} -body {
    list [catch {od::check_pairs [fat_test::case sound] $pairs 0} zero] $zero \
        [catch {od::check_pairs [fat_test::case sound] $pairs 0.48um} text] $text
} -result {1 {od: track pitch "0" is not a positive number} 1 {od: track pitch "0.48um" is not a positive number}}

test fat-2.15 {a pair of one name fails} -body {
    fat_test::check [fat_test::case sound] {{A A_N} {Y}}
} -returnCodes error -result {od: pin pair "Y" does not hold two names}

test fat-2.16 {a pin in two pairs fails} -body {
    fat_test::check [fat_test::case sound] {{A A_N} {Y A_N}}
} -returnCodes error -result {od: pin A_N stands in more than one pair}

# ------------------------------------------------------------------------------
#  Fat LEF
# ------------------------------------------------------------------------------

test fat-3.1 {the fat LEF of the sound case is the expected text} -body {
    set out [file join $fat_dir fat_sound.lef]
    od::write_fat_lef [file join $cases fat_sound.lef] $out $pairs
    od_test::read_file $out
} -result [fat_test::case expected]

test fat-3.2 {the fat LEF reads back with one Metal2 rectangle per merged pin} -body {
    set pins [od::lef_pins [od_test::read_file [file join $fat_dir fat_sound.lef]]]
    list [lsort [dict keys $pins]] [dict get $pins A] [dict get $pins Y]
} -result {{A VDD VSS Y} {{Metal2 0.380 1.535 1.060 2.245}} {{Metal2 1.340 2.840 2.020 4.700}}}

test fat-3.3 {an unsound pair is refused and leaves the output as it was} -body {
    set out [file join $fat_dir fat_tracks.lef]
    set handle [open $out w]
    puts -nonewline $handle "earlier text"
    close $handle
    set code [catch {od::write_fat_lef [file join $cases fat_tracks.lef] $out $pairs} message]
    list $code [string match "*on tracks 1 and 3, which are not adjacent*" $message] \
        [od_test::read_file $out] [glob -nocomplain -directory $fat_dir *.od_write_*]
} -result {1 1 {earlier text} {}}

test fat-3.4 {a missing input LEF fails} -body {
    od::write_fat_lef [file join $fat_dir none.lef] [file join $fat_dir none_fat.lef] $pairs
} -returnCodes error -match glob -result {od: LEF */none.lef can't be read}

test fat-3.5 {a garbled input LEF fails with its file and line} -body {
    od::write_fat_lef [file join $cases fat_garbled.lef] [file join $fat_dir fat_garbled.lef] $pairs
} -returnCodes error -match glob -result {od: */fat_garbled.lef line 35: unreadable line *}

test fat-3.6 {a LEF of two macros is refused} -body {
    set in [file join $fat_dir two_macros.lef]
    set handle [open $in w]
    puts -nonewline $handle "[fat_test::case sound][fat_test::case tracks]"
    close $handle
    od::write_fat_lef $in [file join $fat_dir two_macros_fat.lef] $pairs
} -returnCodes error -match glob -result {od: */two_macros.lef holds 2 macros, not one}

file delete -force $fat_dir
cleanupTests

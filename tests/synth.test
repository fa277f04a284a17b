# ==============================================================================
#  synth.test    Drawn SABL gates and the synthesiser's helpers
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

od::rules load
od::template hv12

namespace eval synth_test {
    variable folder [od_test::scratch synth]
    variable views  [file join $folder views]
    variable build  [file join $folder build]
    variable cases  [file join $od_test::tests_dir cases mirror_cases.gds.txt]
    variable pairs  {{A A_N} {B B_N} {Y Y_N}}
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
}

# A gate that can't be drawn fails the tests that read it, not the suite
catch {od_test::draw {sabl_and2_x1 sabl_xor2_x1} $synth_test::views $synth_test::build}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

proc synth_test::mirror {gds cell} {
    variable python
    set text [exec $python [file join $od_test::tests_dir gds_mirror.py] $gds $cell]
    set facts {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict set facts $key $value
        } elseif {[string trim $line] ne {}} {
            error "gds_mirror printed an unparsed line: $line"
        }
    }
    return $facts
}

proc synth_test::gds {cell} {
    variable build
    return [file join $build gds $cell.gds]
}

proc synth_test::view {kind cell} {
    variable views
    set name [dict get {spice .spice verilog .v lef .lef lef/fat .lef} $kind]
    return [od_test::read_file [file join $views $kind $cell$name]]
}

proc synth_test::asymmetric {facts} {
    set found {}
    dict for {key value} $facts {
        if {[string match asymmetric_* $key] && $value != 0} {
            lappend found $key $value
        }
    }
    return $found
}

# Each pair of the fat LEF against the two pins of the plain LEF
proc synth_test::fat_problems {cell} {
    variable pairs
    set plain [od::lef_pins [synth_test::view lef $cell]]
    set fat [od::lef_pins [synth_test::view lef/fat $cell]]
    set pitch [od::tpl pitch_x]
    set problems {}
    foreach pair $pairs {
        lassign $pair true false
        set box {}
        set widths {}
        foreach name $pair {
            foreach rect [dict get $plain $name] {
                if {[lindex $rect 0] ne "Metal2"} continue
                set box [od::fat_box $box [lrange $rect 1 end]]
                lappend widths [expr {[lindex $rect 3] - [lindex $rect 1]}]
            }
        }
        if {![dict exists $fat $true]} {
            lappend problems "$cell: no fat pin $true"
            continue
        }
        set rects [dict get $fat $true]
        if {[llength $rects] != 1 || [lindex $rects 0 0] ne "Metal2"} {
            lappend problems "$cell $true: fat ports $rects, not one Metal2 rectangle"
            continue
        }
        set rect [lrange [lindex $rects 0] 1 end]
        foreach edge $rect expected $box {
            if {abs($edge - $expected) > 0.0005} {
                lappend problems "$cell $true: fat rectangle $rect, pins span $box"
                break
            }
        }

        # Two adjacent tracks: centre midway between them, one pitch and
        # one pin wide
        lassign $rect x1 y1 x2 y2
        set half_tracks [expr {($x1 + $x2) / $pitch}]
        if {abs($half_tracks - round($half_tracks)) > 0.001 || round($half_tracks) % 2 != 1} {
            lappend problems "$cell $true: fat centre x [expr {($x1 + $x2) / 2.0}] is not between two tracks"
        }
        if {abs($x2 - $x1 - $pitch - [lindex $widths 0]) > 0.0005} {
            lappend problems "$cell $true: fat width [expr {$x2 - $x1}] spans no two tracks"
        }
    }
    return $problems
}

proc synth_test::sites {cell} {
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;} [synth_test::view lef $cell] -> width height]} {
        error "no SIZE in the LEF of $cell"
    }
    set sites [expr {$width / [od::tpl pitch_x]}]
    list [expr {abs($sites - round($sites)) < 1e-6}] [expr {round($sites) % 2}] $height
}

# Balance runs on stand-ins for the extraction and the dummy wire.  The
# extraction hands out CAPS one dict a call and repeats the last; every
# net that gets a wire is noted in wired.
proc synth_test::stand_in {caps {room 1}} {
    variable queue $caps
    variable wired {}
    variable free $room
    rename ::od::sabl_caps ::synth_test::real_caps
    rename ::od::route::stub ::synth_test::real_stub
    rename ::od::route::draw ::synth_test::real_draw
    proc ::od::sabl_caps {cell} {
        set caps [lindex $::synth_test::queue 0]
        if {[llength $::synth_test::queue] > 1} {
            set ::synth_test::queue [lrange $::synth_test::queue 1 end]
        }
        return $caps
    }
    proc ::od::route::stub {net} {
        lappend ::synth_test::wired $net
        return [expr {$::synth_test::free ? {h m2 0 0} : {}}]
    }
    proc ::od::route::draw {} {}
}

proc synth_test::restore {} {
    rename ::od::sabl_caps {}
    rename ::od::route::stub {}
    rename ::od::route::draw {}
    rename ::synth_test::real_caps ::od::sabl_caps
    rename ::synth_test::real_stub ::od::route::stub
    rename ::synth_test::real_draw ::od::route::draw
    dict unset ::od::sabl synth_probe
}

proc synth_test::balance {args} {
    od::sabl_balance synth_probe {*}$args
    return $synth_test::wired
}

# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

test synth-0.1 {both gates draw} -body {
    od_test::read_file [file join $synth_test::build draw.out]
} -match glob -result {*od: drew sabl_and2_x1*od: drew sabl_xor2_x1*}

# ------------------------------------------------------------------------------
#  Mirrored halves
# ------------------------------------------------------------------------------

test synth-1.1 {the halves of sabl_xor2_x1 mirror each other within 1 nm} -body {
    synth_test::asymmetric [synth_test::mirror [synth_test::gds sabl_xor2_x1] sabl_xor2_x1]
} -result {}

test synth-1.2 {the halves of sabl_and2_x1 mirror each other within 1 nm} -body {
    synth_test::asymmetric [synth_test::mirror [synth_test::gds sabl_and2_x1] sabl_and2_x1]
} -result {}

test synth-1.3 {the halves are split at the middle of the LEF width} -body {
    lmap cell {sabl_xor2_x1 sabl_and2_x1} {
        regexp -line {^\s*SIZE (\S+) BY} [synth_test::view lef $cell] -> width
        format %.3f [expr {[dict get [synth_test::mirror [synth_test::gds $cell] $cell] width] - $width}]
    }
} -result {0.000 0.000}

# The sound case holds its vias in a subcell and an odd NWell, which
# the comparison leaves out
test synth-1.4 {a mirrored cell shows no difference} -body {
    dict get [synth_test::mirror $synth_test::cases mirror_sound] asymmetric_total
} -result 0

test synth-1.5 {a shape 1 nm off its image passes, 2 nm off counts on its layer} -body {
    list [synth_test::asymmetric [synth_test::mirror $synth_test::cases mirror_shift1]] \
        [synth_test::asymmetric [synth_test::mirror $synth_test::cases mirror_shift2]]
} -result {{} {asymmetric_metal1 2 asymmetric_total 2}}

test synth-1.6 {a centre line between two database units still matches} -body {
    set facts [synth_test::mirror $synth_test::cases mirror_odd]
    list [dict get $facts width] [dict get $facts asymmetric_total]
} -result {2.401 0}

test synth-1.7 {a Via2 on one side counts on Via2 alone} -body {
    synth_test::asymmetric [synth_test::mirror $synth_test::cases mirror_via2]
} -result {asymmetric_via2 1 asymmetric_total 1}

test synth-1.8 {a missing GDS fails} -body {
    synth_test::mirror [file join $synth_test::folder no_such.gds] sabl_xor2_x1
} -returnCodes error -match glob -result {*can't read*no_such.gds*}

test synth-1.9 {a garbled GDS fails} -body {
    synth_test::mirror [file join $od_test::tests_dir cases garbled.gds.txt] sabl_xor2_x1
} -returnCodes error -match glob -result {*can't read*garbled.gds.txt*}

test synth-1.10 {a cell the GDS lacks fails} -body {
    synth_test::mirror $synth_test::cases sabl_xor2_x1
} -returnCodes error -match glob -result {*mirror_cases.gds.txt holds no cell sabl_xor2_x1}

test synth-1.11 {a cell with nothing on the compared layers fails} -body {
    synth_test::mirror $synth_test::cases mirror_empty
} -returnCodes error -match glob -result {*cell mirror_empty of *mirror_cases.gds.txt holds no shape*}

test synth-1.12 {a cell without its boundary fails} -body {
    synth_test::mirror $synth_test::cases mirror_unbounded
} -returnCodes error -match glob -result {*cell mirror_unbounded of *has no cell boundary*}

# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

test synth-2.1 {the pin pairs of sabl_xor2_x1 sit on adjacent tracks with equal shapes} -body {
    od::check_pairs [synth_test::view lef sabl_xor2_x1] $synth_test::pairs [od::tpl pitch_x]
} -result {}

test synth-2.2 {the pin pairs of sabl_and2_x1 sit on adjacent tracks with equal shapes} -body {
    od::check_pairs [synth_test::view lef sabl_and2_x1] $synth_test::pairs [od::tpl pitch_x]
} -result {}

test synth-2.3 {each fat pin of sabl_xor2_x1 covers both pins of its pair} -body {
    synth_test::fat_problems sabl_xor2_x1
} -result {}

test synth-2.4 {each fat pin of sabl_and2_x1 covers both pins of its pair} -body {
    synth_test::fat_problems sabl_and2_x1
} -result {}

test synth-2.5 {the false pins are gone from the fat LEF} -body {
    list [lsort [dict keys [od::lef_pins [synth_test::view lef/fat sabl_xor2_x1]]]] \
        [lsort [dict keys [od::lef_pins [synth_test::view lef/fat sabl_and2_x1]]]]
} -result {{A B CLK VDD VSS Y} {A B CLK VDD VSS Y}}

# ------------------------------------------------------------------------------
#  Views
# ------------------------------------------------------------------------------

# Sense 4, precharge 2, bridge 1, footer 2, output inverters 4, DPDN 6 and
# internal precharge 4, the root taking one a side
test synth-3.1 {sabl_xor2_x1 holds 23 devices, four of them internal precharge} -body {
    set text [synth_test::view spice sabl_xor2_x1]
    list [llength [regexp -all -inline -line {^X\S+} $text]] \
        [lsort [regexp -all -inline -line {^XMP_\S+} $text]]
} -result {23 {XMP_D0_0_F XMP_D0_0_T XMP_D1_0 XMP_D1_1}}

test synth-3.2 {sabl_and2_x1 holds 19 devices and no internal precharge} -body {
    set text [synth_test::view spice sabl_and2_x1]
    list [llength [regexp -all -inline -line {^X\S+} $text]] \
        [regexp -all -inline -line {^XMP_\S+} $text]
} -result {19 {}}

test synth-3.3 {the Verilog of sabl_xor2_x1 gates the DPDN paths of each output with CLK} -body {
    regexp -all -inline -line {^ *assign .*$} [synth_test::view verilog sabl_xor2_x1]
} -result {{    assign Y = CLK&(A&B_N|A_N&B);} {    assign Y_N = CLK&(A&B|A_N&B_N);}}

test synth-3.4 {the Verilog of sabl_and2_x1 gates the DPDN paths of each output with CLK} -body {
    regexp -all -inline -line {^ *assign .*$} [synth_test::view verilog sabl_and2_x1]
} -result {{    assign Y = CLK&(A&B);} {    assign Y_N = CLK&(A&B_N|A_N&B|A_N&B_N);}}

# Whole sites, an odd count of them, one row high
test synth-3.5 {the gates are an odd number of whole sites wide} -body {
    list [synth_test::sites sabl_xor2_x1] [synth_test::sites sabl_and2_x1]
} -result {{1 1 5.040} {1 1 5.040}}

# ------------------------------------------------------------------------------
#  Balance measurement
# ------------------------------------------------------------------------------

test synth-4.1 {capacitances in SPICE units read as farads} -body {
    lmap text {1.5f 2e-16 3p 4.0 -1f} {
        format %.3g [od::sabl_value $text]
    }
} -result {1.5e-15 2e-16 3e-12 4 -1e-15}

test synth-4.2 {a garbled capacitance fails} -body {
    lmap text {1.5x abc {} 1..5f f} {
        list [catch {od::sabl_value $text} message] $message
    }
} -result [list \
    {1 {od: capacitance 1.5x of the extraction can't be read}} \
    {1 {od: capacitance abc of the extraction can't be read}} \
    {1 {od: capacitance  of the extraction can't be read}} \
    {1 {od: capacitance 1..5f of the extraction can't be read}} \
    {1 {od: capacitance f of the extraction can't be read}}]

# The extraction of the written cell must agree with the one the balance
# loop saw while drawing
test synth-4.3 {the drawn sabl_xor2_x1 extracts its pairs within 1 %} -body {
    load [file join $synth_test::views mag sabl_xor2_x1]
    set caps [od::sabl_caps sabl_xor2_x1]
    lmap {net mirror} {Y Y_N SEN SEN_N} {
        set c [dict get $caps $net]
        set d [dict get $caps $mirror]
        expr {$c > 0 && $d > 0 && 100.0 * abs($c - $d) / $c <= 1.0}
    }
} -result {1 1}

test synth-4.4 {wire goes to Y_N when Y is heavier} -setup {
    synth_test::stand_in {{Y 12.0 Y_N 10.0 SEN 5.0 SEN_N 5.0} {Y 12.0 Y_N 12.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -result Y_N

test synth-4.5 {wire goes to Y when Y_N is heavier} -setup {
    synth_test::stand_in {{Y 10.0 Y_N 12.0 SEN 5.0 SEN_N 5.0} {Y 12.0 Y_N 12.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -result Y

test synth-4.6 {wire goes to the lighter sense net in either order} -setup {
    synth_test::stand_in {{Y 5.0 Y_N 5.0 SEN 8.0 SEN_N 6.0} {Y 5.0 Y_N 5.0 SEN 6.0 SEN_N 8.0}
        {Y 5.0 Y_N 5.0 SEN 8.0 SEN_N 8.0}}
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -result {SEN_N SEN}

test synth-4.7 {a mismatch of 1.01 % against a 1 % target adds wire} -setup {
    synth_test::stand_in {{Y 100.0 Y_N 101.01 SEN 5.0 SEN_N 5.0} {Y 100.0 Y_N 100.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance 1.0
} -cleanup {
    synth_test::restore
} -result Y

test synth-4.8 {a mismatch of 0.99 % against a 1 % target adds none} -setup {
    synth_test::stand_in {{Y 100.0 Y_N 100.99 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance 1.0
} -cleanup {
    synth_test::restore
} -result {}

test synth-4.9 {a pair that comes right on the last turn passes} -setup {
    synth_test::stand_in {{Y 12.0 Y_N 10.0 SEN 5.0 SEN_N 5.0} {Y 12.0 Y_N 11.0 SEN 5.0 SEN_N 5.0}
        {Y 12.0 Y_N 12.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance 1.0 3
} -cleanup {
    synth_test::restore
} -result {Y_N Y_N}

test synth-4.10 {a pair still apart when the turns run out fails} -setup {
    synth_test::stand_in {{Y 12.0 Y_N 10.0 SEN 5.0 SEN_N 5.0} {Y 12.0 Y_N 11.0 SEN 5.0 SEN_N 5.0}
        {Y 12.0 Y_N 12.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance 1.0 1
} -cleanup {
    synth_test::restore
} -returnCodes error -match glob -result {od: synth_probe: *}

test synth-4.11 {an extraction without Y_N fails} -setup {
    synth_test::stand_in {{Y 12.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -returnCodes error -result {od: synth_probe: the extraction holds no capacitance on Y_N}

test synth-4.12 {a Y of no capacitance fails} -setup {
    synth_test::stand_in {{Y 0.0 Y_N 1.0 SEN 5.0 SEN_N 5.0}}
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -returnCodes error -match glob -result *

test synth-4.13 {a lighter net with no room for wire fails} -setup {
    synth_test::stand_in {{Y 12.0 Y_N 10.0 SEN 5.0 SEN_N 5.0}} 0
} -body {
    synth_test::balance
} -cleanup {
    synth_test::restore
} -returnCodes error -result {od: synth_probe: no room for dummy wire on Y_N, mismatch 16.67 %}

# ------------------------------------------------------------------------------
#  Router helpers
# ------------------------------------------------------------------------------

test synth-5.1 {the gap between two rectangles is the same in both orders} -body {
    list [od::route::distance {0 0 1 1} {3 0 4 1}] [od::route::distance {3 0 4 1} {0 0 1 1}] \
        [od::route::distance {0 0 1 1} {4 5 6 6}] [od::route::distance {4 5 6 6} {0 0 1 1}]
} -result {2.0 2.0 5.0 5.0}

test synth-5.2 {touching and overlapping rectangles are no distance apart} -body {
    list [od::route::distance {0 0 1 1} {1 0 2 1}] [od::route::distance {0 0 1 1} {1 1 2 2}] \
        [od::route::distance {0 0 2 2} {1 1 3 3}] [od::route::distance {0 0 4 4} {1 1 2 2}]
} -result {0.0 0.0 0.0 0.0}

test synth-5.3 {two overlapping rectangles cover 2 + 4 - 1 um2} -body {
    od::route::union_area {{n m1 0 0 2 1 1} {n m1 1 0 3 2 1}}
} -result 5.0

test synth-5.4 {a rectangle inside another adds no area, apart ones add theirs} -body {
    list [od::route::union_area {{n m1 0 0 4 4 1} {n m1 1 1 2 2 1}}] \
        [od::route::union_area {{n m1 0 0 1 1 1} {n m2 2 0 3 2 1}}] \
        [od::route::union_area {}]
} -result {16.0 3.0 0.0}

# A gap one grid step under M1.b (0.18 um) is filled; a gap of M1.b is not
test synth-5.5 {a Metal1 gap just under M1.b of one net is filled} -setup {
    od::route::init {0.5 1.0 1.5} {0.5 1.0 1.5} 2.0 2.0
} -body {
    list [od::route::notches {{n m1 0 0 1 1 1} {n m1 1.175 0 2 1 1}}] \
        [od::route::notches {{n m1 0 0 1 1 1} {n m1 0 1.175 1 2 1}}] \
        [od::route::notches {{n m1 0 0 1 1 1} {n m1 1.18 0 2 1 1}}]
} -result {{{n m1 1 0 1.175 1 1}} {{n m1 0 1 1 1.175 1}} {}}

test synth-5.6 {gaps between nets or layers are not filled} -setup {
    od::route::init {0.5 1.0 1.5} {0.5 1.0 1.5} 2.0 2.0
} -body {
    list [od::route::notches {{n m1 0 0 1 1 1} {p m1 1.1 0 2 1 1}}] \
        [od::route::notches {{n m1 0 0 1 1 1} {n m2 1.1 0 2 1 1}}] \
        [od::route::notches {{n m1 0 0 1 1 1} {n m1 0.5 0 2 1 1}}]
} -result {{} {} {}}

cleanupTests

# ==============================================================================
#  static.test    Static CMOS gates of od::synth static
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

od::rules load
od::template hv12

namespace eval static_test {
    variable folder [od_test::scratch static]
    variable views  [file join $folder views]
    variable build  [file join $folder build]
}

# A gate that can't be drawn fails the tests that read it, not the suite
catch {od_test::draw {hv_nand2_x1 hv_xor2_x1} $static_test::views $static_test::build}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Devices of a network as sorted {name type drain gate source} lines
proc static_test::devices {cell} {
    set lines {}
    dict for {name device} [od::net $cell devices] {
        lappend lines [list $name [dict get $device type] [dict get $device d] \
            [dict get $device g] [dict get $device s]]
    }
    return [lsort -index 0 $lines]
}

proc static_test::network {cell text} {
    set od::approved $cell
    try {
        od::static_network $cell $text [od::expr_check $text] 1.0 2.0
    } finally {
        set od::approved {}
    }
    return [static_test::devices $cell]
}

proc static_test::lef_sites {cell} {
    variable views
    set text [od_test::read_file [file join $views lef $cell.lef]]
    if {![regexp {SIZE\s+(\S+)\s+BY} $text -> width]} {
        error "no SIZE in the LEF of $cell"
    }
    return [expr {round($width / [od::tpl pitch_x])}]
}

# ------------------------------------------------------------------------------
#  Negation normal form
# ------------------------------------------------------------------------------

test static-1.1 {the pull-down function of a NAND is A and B} -body {
    od::static_nnf [od::expr_check {!(A&B)}] 0
} -result {and {lit A 1} {lit B 1}}

test static-1.2 {the pull-down function of a NOR is A or B} -body {
    od::static_nnf [od::expr_check {!(A|B)}] 0
} -result {or {lit A 1} {lit B 1}}

test static-1.3 {the pull-down function of an XOR is its XNOR} -body {
    od::static_nnf [od::expr_check {A^B}] 0
} -result {or {and {lit A 1} {lit B 1}} {and {lit A 0} {lit B 0}}}

test static-1.4 {the pull-down function of an XNOR is its XOR} -body {
    od::static_nnf [od::expr_check {!(A^B)}] 0
} -result {or {and {lit A 1} {lit B 0}} {and {lit A 0} {lit B 1}}}

test static-1.5 {negations are pushed down to the inputs} -body {
    od::static_nnf [od::expr_check {!(A&!B)|C}] 0
} -result {and {and {lit A 1} {lit B 0}} {lit C 0}}

# Value of a form over one input vector
proc static_test::value {form assignment} {
    switch -- [lindex $form 0] {
        lit {
            lassign $form - input positive
            set value [dict get $assignment $input]
            return [expr {$positive ? $value : 1 - $value}]
        }
        and { return [expr {[static_test::value [lindex $form 1] $assignment] & [static_test::value [lindex $form 2] $assignment]}] }
        or  { return [expr {[static_test::value [lindex $form 1] $assignment] | [static_test::value [lindex $form 2] $assignment]}] }
    }
    error "unknown form [lindex $form 0]"
}

test static-1.6 {the form holds the function's values over every vector} -body {
    set wrong {}
    foreach text {{!(A&B)} {A^B} {!((A&B)|C)} {A&(B^C)} {!(A^B^C)}} {
        set tree [od::expr_check $text]
        set inputs [od::expr_inputs $tree]
        foreach positive {1 0} {
            set form [od::static_nnf $tree $positive]
            for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
                set assignment [od::expr_vector $inputs $vector]
                if {[static_test::value $form $assignment] != ($positive ? [od::expr_eval $tree $assignment] : 1 - [od::expr_eval $tree $assignment])} {
                    lappend wrong "$text ($positive) at $vector"
                }
            }
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
#  Networks
# ------------------------------------------------------------------------------

test static-2.1 {a NAND has two NMOS in series and two PMOS in parallel} -body {
    static_test::network static_nand2_x1 {!(A&B)}
} -result {{MN1 nmos Y A n1} {MN2 nmos n1 B VSS} {MP1 pmos Y A VDD} {MP2 pmos Y B VDD}}

test static-2.2 {an XOR has twelve devices, two of them inverters of each input} -body {
    set devices [static_test::network static_xor2_x1 {A^B}]
    list [llength $devices] [lsearch -all -inline -glob $devices {M?I_*}]
} -result {12 {{MNI_A nmos a_n A VSS} {MNI_B nmos b_n B VSS} {MPI_A pmos a_n A VDD} {MPI_B pmos b_n B VDD}}}

test static-2.3 {the XOR's PMOS network is the dual of its NMOS network} -body {
    lsearch -all -inline -glob [static_test::network static_xor2_x1 {A^B}] {MP? *}
} -result {{MP1 pmos Y A p3} {MP2 pmos Y B p3} {MP3 pmos p3 a_n VDD} {MP4 pmos p3 b_n VDD}}

test static-2.4 {an AOI21 has six devices and no inverter} -body {
    static_test::network static_aoi21_x1 {!((A&B)|C)}
} -result {{MN1 nmos Y A n1} {MN2 nmos n1 B VSS} {MN3 nmos Y C VSS} {MP1 pmos Y A p2} {MP2 pmos Y B p2} {MP3 pmos p2 C VDD}}

test static-2.5 {every network passes the switch-level check} -body {
    set problems {}
    foreach {cell text} {static_nand2_x1 {!(A&B)} static_xor2_x1 {A^B} static_aoi21_x1 {!((A&B)|C)}
            static_and3_x1 {A&B&C} static_mux_x1 {(A&!C)|(B&C)}} {
        static_test::network $cell $text
        lappend problems {*}[od::switch_problems [od::net $cell]]
    }
    set problems
} -result {}

test static-2.6 {a network whose PMOS is swapped with its NMOS fails the switch-level check} -body {
    static_test::network static_nand2_x1 {!(A&B)}
    set devices [od::net static_nand2_x1 devices]
    dict set devices MP1 g B
    dict set devices MP2 g A
    dict set devices MN1 g B
    dict set devices MN2 g B
    dict set od::networks static_nand2_x1 devices $devices
    expr {[llength [od::switch_problems [od::net static_nand2_x1]]] > 0}
} -result 1

# ------------------------------------------------------------------------------
#  Options
# ------------------------------------------------------------------------------

test static-3.1 {an empty -fn is named} -body {
    od::synth static -fn {} -name static_nand2_x1
} -returnCodes error -result {od: od::synth static: -fn is empty; give the function, for example -fn {!(A&B)}}

test static-3.2 {an unknown option is named} -body {
    od::synth static -fn {!(A&B)} -name static_nand2_x1 -precharge dual
} -returnCodes error -match glob -result {od: od::synth static: unknown option -precharge, usage: *}

test static-3.3 {a -wn that is no width is named} -body {
    od::synth static -fn {!(A&B)} -name static_nand2_x1 -wn wide
} -returnCodes error -result {od: od::synth static: -wn wide is no positive NMOS width in um}

test static-3.4 {a -wp wider than the PMOS band is named} -body {
    od::synth static -fn {!(A&B)} -name static_nand2_x1 -wp 2.1
} -returnCodes error -match glob -result {od: od::synth static: -wp 2.1 um is wider than the pmos band of 2.050 um}

test static-3.5 {a -wn too narrow for a Via1 names the smallest that draws} -body {
    od::synth static -fn {!(A&B)} -name static_nand2_x1 -wn 0.3
} -returnCodes error -match glob -result {od: od::synth static: -wn 0.3 um is below what the rules allow: * the smallest that draws is 0.425 um}

test static-3.6 {a missing -name is named} -body {
    od::synth static -fn {!(A&B)}
} -returnCodes error -result {od: od::synth static: -name is empty; give the cell name, for example -name hv_nand2_x1}

test static-3.7 {a library name with other options than its recipe is refused} -body {
    od::synth static -fn {!(A&B)} -name hv_nand2_x1 -wn 1.5
} -returnCodes error -match glob -result {od: *hv_nand2_x1*}

test static-3.8 {the recipe's own call is accepted as written} -body {
    od::check_name hv_nand2_x1 0 [od::static_call {-fn {!(A&B)} -name hv_nand2_x1}]
} -result {}

# ------------------------------------------------------------------------------
#  Drawn gates
# ------------------------------------------------------------------------------

test static-4.1 {both peers draw} -body {
    list [file exists [file join $static_test::build gds hv_nand2_x1.gds]] \
        [file exists [file join $static_test::build gds hv_xor2_x1.gds]]
} -result {1 1}

test static-4.2 {hv_nand2_x1 is 13 sites and hv_xor2_x1 27 sites wide} -body {
    list [static_test::lef_sites hv_nand2_x1] [static_test::lef_sites hv_xor2_x1]
} -result {13 27}

test static-4.3 {the peers carry hv_inv_x1's widths} -body {
    set widths {}
    foreach cell {hv_nand2_x1 hv_xor2_x1} {
        set text [od_test::read_file [file join $static_test::views spice $cell.spice]]
        lappend widths [lsort -unique [regexp -all -inline {sg13_hv_\w+ w=\S+} $text]]
    }
    set widths
} -result {{{sg13_hv_nmos w=1u} {sg13_hv_pmos w=2u}} {{sg13_hv_nmos w=1u} {sg13_hv_pmos w=2u}}}

test static-4.4 {the pins are Metal2 on the site tracks} -body {
    set off {}
    foreach cell {hv_nand2_x1 hv_xor2_x1} {
        set text [od_test::read_file [file join $static_test::views lef $cell.lef]]
        foreach {- pin body} [regexp -all -inline {PIN (\w+)\n(.*?)END \1} $text] {
            if {$pin in {VDD VSS}} continue
            if {![regexp {LAYER Metal2 ;\s*RECT\s+(\S+)\s+\S+\s+(\S+)} $body -> x1 x2]} {
                lappend off "$cell $pin: no Metal2"
                continue
            }
            set centre [expr {($x1 + $x2) / 2.0 / [od::tpl pitch_x]}]
            if {abs($centre - round($centre)) > 1e-3} {
                lappend off "$cell $pin at [expr {($x1 + $x2) / 2.0}]"
            }
        }
    }
    set off
} -result {}

test static-4.5 {a three-input gate draws in this session} -body {
    od::synth static -fn {!((A&B)|C)} -name static_aoi21_x1
    expr {"static_aoi21_x1" in $od::drawn}
} -result 1

cleanupTests

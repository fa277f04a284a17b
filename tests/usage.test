# ==============================================================================
#  usage.test    Cell names, bad input and input orders of od::synth
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

od::rules load
od::template hv12
set cases [file join $od_test::tests_dir cases]

namespace eval usage_test {
    variable tried {}
    variable draws {}
}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Error message of SCRIPT, and whether it left the layout and the network
# of CELL as they were
proc usage_test::refused {cell script} {
    set before [list [cellname list exists $cell] [dict exists $od::networks $cell] $od::drawn]
    set code [catch {uplevel 1 $script} message]
    set after [list [cellname list exists $cell] [dict exists $od::networks $cell] $od::drawn]
    list $code $message [expr {$before eq $after ? "untouched" : "changed"}]
}

# od::sabl_layout is replaced by a stand-in that notes each input order
# and draws an empty frame only for the orders in DRAWS
proc usage_test::stand_in {draws} {
    variable tried {}
    variable draws_in $draws
    rename ::od::sabl_layout ::usage_test::real_layout
    proc ::od::sabl_layout {cell diagram precharge} {
        set order [dict get $diagram order]
        lappend ::usage_test::tried $order
        if {$::usage_test::draws_in eq "tcl"} {
            error "stand-in raised a Tcl error"
        }
        if {$order ni $::usage_test::draws_in} {
            od::fail "$cell: 6 nets still clash after 60 rounds"
        }
        od::begin $cell 3
        od::frame
    }
}

proc usage_test::restore {} {
    rename ::od::sabl_layout {}
    rename ::usage_test::real_layout ::od::sabl_layout
}

# Run SCRIPT with info script set to FILE, as a sourced recipe would see it
proc usage_test::as_script {file script} {
    set saved [info script]
    info script $file
    try {
        uplevel 1 $script
    } finally {
        info script $saved
    }
}

# ------------------------------------------------------------------------------
#  Cell names
# ------------------------------------------------------------------------------

test usage-1.1 {a name with a space is refused before anything is drawn} -body {
    usage_test::refused {my or2_x1} {od::synth sabl -fn {A|B} -name {my or2_x1}}
} -result {1 {od: cell name "my or2_x1" is refused: a name starts with a lower-case letter and holds only lower-case letters, digits and underscores} untouched}

test usage-1.2 {a name with a capital is refused} -body {
    usage_test::refused Usage_or2 {od::synth sabl -fn {A|B} -name Usage_or2}
} -match glob -result {1 {od: cell name "Usage_or2" is refused: *} untouched}

test usage-1.3 {a name that starts with a digit is refused} -body {
    usage_test::refused 2or {od::synth sabl -fn {A|B} -name 2or}
} -match glob -result {1 {od: cell name "2or" is refused: *} untouched}

test usage-1.4 {an empty name is refused} -body {
    catch {od::synth sabl -fn {A|B} -name {}} message
    set message
} -result {od: od::synth sabl: -name is empty; give the cell name, for example -name sabl_and2_x1}

test usage-1.5 {a cell name of the kit's standard cell library is refused before anything is drawn} -body {
    usage_test::refused sg13g2_inv_1 {od::synth sabl -fn {A|B} -name sg13g2_inv_1}
} -match glob -result {1 {od: cell name sg13g2_inv_1 is refused: it names a cell of the kit's standard cell library (*sg13g2_stdcell.lef)} untouched}

test usage-1.6 {the name of a library cell is refused for another function} -body {
    usage_test::refused hv_inv_x1 {od::synth sabl -fn {A|B} -name hv_inv_x1}
} -match glob -result {1 {od: cell name hv_inv_x1 is refused: it names a cell of the library (recipe cells/hv_inv_x1.tcl), and this call is not the one its recipe makes; *} untouched}

test usage-1.7 {a call equal to the one of the recipe passes, with -wn written otherwise} -body {
    od::check_name sabl_and2_x1 0 [od::sabl_call {-fn {A&B} -name sabl_and2_x1 -wn 1}]
} -result {}

test usage-1.8 {the recipe's name with another width is refused} -body {
    od::check_name sabl_and2_x1 0 [od::sabl_call {-fn {A&B} -name sabl_and2_x1 -wn 0.9}]
} -returnCodes error -match glob -result {od: cell name sabl_and2_x1 is refused: *}

test usage-1.9 {the recipe's name with another precharge is refused} -body {
    od::check_name sabl_xor2_x1 0 [od::sabl_call {-fn {A^B} -name sabl_xor2_x1}]
} -returnCodes error -match glob -result {od: cell name sabl_xor2_x1 is refused: *}

test usage-1.10 {a library name passes with -replace set} -body {
    od::check_name hv_inv_x1 1
} -result {}

test usage-1.11 {a library name passes inside its own recipe} -body {
    usage_test::as_script [file join $od_test::root cells hv_inv_x1.tcl] {
        od::check_name hv_inv_x1
    }
} -result {}

test usage-1.12 {a library name is refused inside another cell's recipe} -body {
    usage_test::as_script [file join $od_test::root cells hv_tap.tcl] {
        od::check_name hv_inv_x1
    }
} -returnCodes error -match glob -result {od: cell name hv_inv_x1 is refused: *}

test usage-1.13 {od::network refuses a library name too} -body {
    od::network hv_tap -supplies {VDD VSS}
} -returnCodes error -match glob -result {od: cell name hv_tap is refused: *}

test usage-1.14 {the calls of a recipe are read over several lines and beside comments} -body {
    od::recipe_calls [file join $cases usage_recipe.tcl]
} -result {{od::synth sabl -fn A|B -name usage_or2_x1 -wn 1.1 -precharge dual -order {B A} -replace 0}}

test usage-1.15 {a missing standard cell LEF fails and names the file} -setup {
    set saved $env(PDK_ROOT)
    unset -nocomplain od::kit_cells
    set env(PDK_ROOT) [makeDirectory usage_nokit]
} -body {
    od::check_name usage_and2_x1
} -cleanup {
    set env(PDK_ROOT) $saved
    unset -nocomplain od::kit_cells
} -returnCodes error -match glob -result {od: the kit's standard cell LEF *usage_nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef can't be read, so cell names can't be checked}

test usage-1.16 {a standard cell LEF without a MACRO fails} -setup {
    set saved $env(PDK_ROOT)
    unset -nocomplain od::kit_cells
    set kit [makeDirectory usage_emptykit]
    file mkdir [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set handle [open [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] w]
    puts $handle "VERSION 5.7 ;\nEND LIBRARY"
    close $handle
    set env(PDK_ROOT) $kit
} -body {
    od::check_name usage_and2_x1
} -cleanup {
    set env(PDK_ROOT) $saved
    unset -nocomplain od::kit_cells
} -returnCodes error -match glob -result {od: the kit's standard cell LEF *sg13g2_stdcell.lef holds no MACRO}

# ------------------------------------------------------------------------------
#  Styles and options
# ------------------------------------------------------------------------------

test usage-2.1 {the rpfl style is planned and not built} -body {
    od::synth rpfl -name usage_xnor2_x1
} -returnCodes error -result {od: od::synth: the style rpfl is planned but not built yet (built: sabl, static)}

test usage-2.2 {the static style draws a gate} -body {
    od::synth static -fn {!(A&B)} -name usage_nand2_x1
} -result usage_nand2_x1

test usage-2.3 {an unknown style is named} -body {
    od::synth mcml -fn {A&B} -name usage_and2_x1
} -returnCodes error -result {od: od::synth: unknown style mcml (built: sabl, static; planned: rpfl)}

test usage-2.4 {an empty -fn is named} -body {
    od::synth sabl -fn {} -name usage_and2_x1
} -returnCodes error -result {od: od::synth sabl: -fn is empty; give the function, for example -fn {A&B}}

test usage-2.5 {a -fn of spaces is empty too} -body {
    od::synth sabl -fn {  } -name usage_and2_x1
} -returnCodes error -result {od: od::synth sabl: -fn is empty; give the function, for example -fn {A&B}}

test usage-2.6 {a -replace that is no boolean is refused} -body {
    od::synth sabl -fn {A&B} -name usage_and2_x1 -replace maybe
} -returnCodes error -result {od: od::synth sabl: -replace maybe is neither 0 nor 1}

# ------------------------------------------------------------------------------
#  Device widths
# ------------------------------------------------------------------------------

test usage-3.1 {-wn 0.1 is below the rules and the message gives the smallest that draws} -body {
    usage_test::refused usage_and2_x1 {od::synth sabl -fn {A&B} -name usage_and2_x1 -wn 0.1}
} -result {1 {od: od::synth sabl: -wn 0.1 um is below what the rules allow: the dpdn device would be 0.1 um wide, and its source and drain strips can't hold a Via1 with its V1.c1 endcap (0.290 um); the smallest -wn that draws is 0.845 um} untouched}

test usage-3.2 {one grid step below the smallest is refused for the bridge} -body {
    od::sabl_width_check 0.84 single
} -returnCodes error -match glob -result {od: od::synth sabl: -wn 0.84 um is below what the rules allow: the bridge device would be 0.42 um wide, *the smallest -wn that draws is 0.845 um}

test usage-3.3 {the smallest passes the check} -body {
    od::sabl_width_check 0.845 single
} -result {}

test usage-3.4 {with internal precharge the smallest is found for the PMOS too} -body {
    catch {od::sabl_width_check 0.1 dual} message
    regexp -inline {smallest -wn that draws is \S+ um} $message
} -result {{smallest -wn that draws is 0.845 um}}

test usage-3.5 {-wn 5 is above the row and the message gives the largest that fits} -body {
    od::sabl_width_check 5 single
} -returnCodes error -result {od: od::synth sabl: -wn 5 um is above what the row allows: the dpdn device would be 5.0 um wide, and its band is 1.210 um; the largest -wn that fits is 1.025 um}

test usage-3.6 {the largest passes and one grid step above it is refused} -body {
    list [od::sabl_width_check 1.025 single] [catch {od::sabl_width_check 1.03 single}]
} -result {{} 1}

# ------------------------------------------------------------------------------
#  Input orders
# ------------------------------------------------------------------------------

test usage-4.1 {orders are ranked by device count, ties in lexicographic order} -body {
    set tree [od::expr_check {A&B|C}]
    lmap order [od::odd_ranked_orders $tree] {
        list $order [od::odd_count $tree $order]
    }
} -result {{{A B C} 10} {{B A C} 10} {{A C B} 12} {{B C A} 12} {{C A B} 12} {{C B A} 12}}

test usage-4.2 {a router failure moves on to the next order, which draws} -setup {
    usage_test::stand_in {{B A C}}
} -body {
    od::synth sabl -fn {A&B|C} -name usage_ao21_x1
    list $usage_test::tried [expr {"usage_ao21_x1" in $od::drawn}]
} -cleanup {
    usage_test::restore
} -result {{{A B C} {B A C}} 1}

test usage-4.3 {when no order draws, the message names every order tried} -setup {
    usage_test::stand_in {}
} -body {
    catch {od::synth sabl -fn {A&B|C} -name usage_ao21_x1} message
    list [llength $usage_test::tried] [regexp -all {order \{[A-C ]+\}: usage_ao21_x1: 6 nets still clash} $message] \
        [string match {od: od::synth sabl usage_ao21_x1: no input order of A&B|C draws; tried, fewest devices first: *} $message]
} -cleanup {
    usage_test::restore
} -result {6 6 1}

test usage-4.4 {od::views after the failed od::synth says that the cell was not drawn} -body {
    od::views usage_ao21_x1
} -returnCodes error -match glob -result {od: cell usage_ao21_x1 was not drawn: its od::synth failed (od::synth sabl usage_ao21_x1: no input order*); od::views writes none of its views}

test usage-4.5 {an order given with -order is the only one tried} -setup {
    usage_test::stand_in {}
} -body {
    catch {od::synth sabl -fn {A&B|C} -name usage_ao21_x1 -order {C B A}}
    set usage_test::tried
} -cleanup {
    usage_test::restore
} -result {{C B A}}

test usage-4.6 {a Tcl error of the layout is not taken for a router failure} -setup {
    usage_test::stand_in tcl
} -body {
    catch {od::synth sabl -fn {A&B|C} -name usage_ao21_x1} message
    list $message $usage_test::tried
} -cleanup {
    usage_test::restore
} -result {{stand-in raised a Tcl error} {{A B C}}}

proc usage_test::metal3 {} {
    select top cell
    select area metal3
    set found [select bbox]
    select clear
    return $found
}

test usage-4.7 {a second attempt starts from an empty cell} -setup {
    usage_test::stand_in {{A B}}
} -body {
    od::synth sabl -fn {A&B} -name usage_and2_x1
    box values 0 0 1um 1um
    paint metal3
    set painted [usage_test::metal3]
    od::synth sabl -fn {A&B} -name usage_and2_x1
    set again [usage_test::metal3]
    od::synth sabl -fn {A&B} -name usage_nor2_x1
    list [expr {$painted ne $again}] [expr {$again eq [usage_test::metal3]}]
} -cleanup {
    usage_test::restore
} -result {1 1}

test usage-4.8 {od::views after a refused width names the reason} -body {
    catch {od::synth sabl -fn {A&B} -name usage_or2_x1 -wn 0.1}
    od::views usage_or2_x1
} -returnCodes error -match glob -result {od: cell usage_or2_x1 was not drawn: its od::synth failed (od::synth sabl: -wn 0.1 um is below *); od::views writes none of its views}

# ------------------------------------------------------------------------------
#  A gate at the smallest width
# ------------------------------------------------------------------------------

test usage-5.1 {a gate draws at the smallest -wn that the message gives} -body {
    catch {od::sabl_width_check 0.1 single} message
    regexp {smallest -wn that draws is (\S+) um} $message -> smallest
    od::synth sabl -fn A -name usage_buf_x1 -wn $smallest
    list $smallest [expr {"usage_buf_x1" in $od::drawn}]
} -result {0.845 1}

cleanupTests

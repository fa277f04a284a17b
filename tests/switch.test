# ==============================================================================
#  switch.test    Switch-level check of cell networks
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

od::rules load
od::template hv12
set cases [file join $od_test::tests_dir cases]
set views [file join $od_test::root views]

namespace eval switch_test {}

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Network of a SABL gate of FUNCTION, as od::synth builds it before drawing
proc switch_test::sabl {function {precharge single}} {
    set tree [od::expr_check $function]
    od::sabl_network switch_case $function [od::odd_build $tree] 1.0 $precharge
    return [od::net switch_case]
}

proc switch_test::device {type d g s} {
    return [dict create type $type d $d g $g s $s b VSS]
}

proc switch_test::case {name} {
    global cases
    return [od::switch_view [file join $cases $name.spice] [file join $cases char_sabl_and2.v] sabl_and2_x1]
}

# ------------------------------------------------------------------------------
#  Networks of od::synth
# ------------------------------------------------------------------------------

test switch-1.1 {the SABL networks of six functions compute them} -body {
    lmap function {A&B A^B A|B A&B|C (A|B)&C A^B^C} {
        llength [od::switch_problems [switch_test::sabl $function]]
    }
} -result {0 0 0 0 0 0}

test switch-1.2 {with internal precharge they compute them too} -body {
    lmap function {A&B A^B A&B|C A^B^C} {
        llength [od::switch_problems [switch_test::sabl $function dual]]
    }
} -result {0 0 0 0}

test switch-1.3 {a SABL network with Y and Y_N swapped fails in every vector} -body {
    set network [switch_test::sabl A^B]
    set function [dict get $network function]
    dict set network function [list Y [dict get $function Y_N] Y_N [dict get $function Y]]
    set problems [od::switch_problems $network]
    list [llength $problems] [lindex $problems 0]
} -result {8 {A=0 B=0 A_N=1 B_N=1, evaluation: Y is 0, its function gives 1}}

test switch-1.4 {od::switch_check names the cell and the first four problems} -body {
    switch_test::sabl A&B
    set function [od::net switch_case function]
    dict set od::networks switch_case function [list Y [dict get $function Y_N] Y_N [dict get $function Y]]
    od::switch_check switch_case
} -returnCodes error -match glob -result {od: the network of switch_case does not compute its function: A=0 B=0 A_N=1 B_N=1, evaluation: Y is 0, *; 4 more}

test switch-1.5 {an output that another device pulls down with CLK fails where it should rise} -body {
    switch_test::sabl A&B
    od::transistor switch_case MNX nmos Y CLK VSS VSS -w 1.0
    od::switch_problems [od::net switch_case]
} -result {{A=1 B=1 A_N=0 B_N=0, evaluation: Y is X, its function gives 1}}

test switch-1.8 {a function over the true rails alone fails while the pairs are low} -body {
    set network [switch_test::sabl A&B]
    dict set network function {Y CLK&(A&B) Y_N CLK&!(A&B)}
    set problems [od::switch_problems $network]
    list [llength $problems] [lrange $problems 0 1]
} -result {8 {{A=0 B=0 A_N=1 B_N=1, CLK high before A, B: Y_N is 0, its function gives 1} {A=0 B=0 A_N=1 B_N=1, CLK high before B: Y_N is 0, its function gives 1}}}

test switch-1.9 {an output that rises before the last pair arrives fails there} -body {
    set network [switch_test::sabl A^B]
    dict set network function {Y CLK&(A&B_N|A_N&B) Y_N CLK&(A&B|A_N&B_N|A_N&!B&!B_N)}
    od::switch_problems $network
} -result {{A=0 B=0 A_N=1 B_N=1, CLK high before B: Y_N is 0, its function gives 1} {A=0 B=1 A_N=1 B_N=0, CLK high before B: Y_N is 0, its function gives 1}}

test switch-1.6 {an inverter network is checked as a static cell} -body {
    od::network switch_inverter -inputs A -outputs Y -supplies {VDD VSS} -function {Y !A}
    od::transistor switch_inverter MN nmos Y A VSS VSS -w 1.0
    od::transistor switch_inverter MP pmos Y A VDD VDD -w 2.0
    od::switch_problems [od::net switch_inverter]
} -result {}

test switch-1.7 {an inverter with its PMOS gate on the wrong net fails} -body {
    od::network switch_inverter -inputs {A B} -outputs Y -supplies {VDD VSS} -function {Y !A}
    od::transistor switch_inverter MN nmos Y A VSS VSS -w 1.0
    od::transistor switch_inverter MP pmos Y B VDD VDD -w 2.0
    od::switch_problems [od::net switch_inverter]
} -result {{A=0 B=1, evaluation: Y is X, its function gives 1} {A=1 B=0, evaluation: Y is X, its function gives 0}}

# ------------------------------------------------------------------------------
#  Committed views
# ------------------------------------------------------------------------------

test switch-2.1 {the committed schematics compute their models} -body {
    lmap cell {hv_inv_x1 sabl_and2_x1 sabl_xor2_x1} {
        od::switch_problems [od::switch_view [file join $views spice $cell.spice] \
            [file join $views verilog $cell.v] $cell]
    }
} -result {{} {} {}}

test switch-2.2 {the model gives the pairs and the function of its outputs} -body {
    set model [od::switch_read_verilog [file join $cases char_sabl_and2.v] sabl_and2_x1]
    list [dict get $model pairs] [dict get $model function]
} -result {{{A A_N} {B B_N}} {Y CLK&(A&B) Y_N CLK&(A&B_N|A_N&B|A_N&B_N)}}

# ------------------------------------------------------------------------------
#  Faulty schematics
# ------------------------------------------------------------------------------

test switch-3.1 {swapped output inverters fail} -body {
    lindex [od::switch_problems [switch_test::case switch_and2_swapped]] 0
} -result {A=0 B=0 A_N=1 B_N=1, evaluation: Y is 1, its function gives 0}

test switch-3.2 {a missing DPDN device leaves A=1 B=1 undecided} -body {
    od::switch_problems [switch_test::case switch_and2_open]
} -result {{A=1 B=1 A_N=0 B_N=0, evaluation: Y is 0, its function gives 1}}

test switch-3.3 {a bridge as strong as the DPDN leaves the sense pair unsettled} -body {
    lindex [od::switch_problems [switch_test::case switch_and2_strong_bridge]] 0
} -result {A=0 B=0 A_N=1 B_N=1, evaluation: the network does not settle in 200 rounds}

test switch-3.4 {a garbled device line fails with file and line} -body {
    switch_test::case switch_and2_garbled
} -returnCodes error -match glob -result {od: *switch_and2_garbled.spice:17: unexpected line "XMNB TOP VDD"}

test switch-3.5 {a missing schematic fails} -body {
    switch_test::case switch_nosuch
} -returnCodes error -match glob -result {od: schematic *switch_nosuch.spice can't be read}

test switch-3.6 {a schematic without the subcircuit fails} -body {
    od::switch_read_spice [file join $cases hv_inv_x1.spice] sabl_and2_x1
} -returnCodes error -match glob -result {od: *hv_inv_x1.spice holds no complete subcircuit sabl_and2_x1}

test switch-3.7 {a model without the module fails} -body {
    od::switch_read_verilog [file join $cases hv_inv_x1.v] sabl_and2_x1
} -returnCodes error -match glob -result {od: *hv_inv_x1.v holds no complete module sabl_and2_x1}

test switch-3.8 {a model pin that is no port of the schematic fails} -body {
    set text [od_test::read_file [file join $cases char_sabl_and2.v]]
    set model [makeFile [string map {"output Y_N;" "output Y_N;\n    output Z;"} $text] switch_extra.v]
    od::switch_view [file join $views spice sabl_and2_x1.spice] $model sabl_and2_x1
} -returnCodes error -match glob -result {od: pin Z of the model *switch_extra.v is no port of *sabl_and2_x1.spice}

test switch-3.9 {a network without devices fails} -body {
    od::switch_problems {devices {} inputs A outputs Y function {Y !A}}
} -returnCodes error -result {od: the network has no devices}

test switch-3.10 {an output without a function fails} -body {
    od::switch_problems [dict create devices [dict create MN [switch_test::device nmos Y A VSS]] \
        inputs A outputs Y function {}]
} -returnCodes error -result {od: output Y has no function}

# ------------------------------------------------------------------------------
#  Values and settling
# ------------------------------------------------------------------------------

test switch-4.1 {od and Verilog notation give the same values} -body {
    list [od::switch_value {CLK&!(A|B)} {CLK 1 A 0 B 0}] [od::switch_value {CLK&~(A|B)} {CLK 1 A 0 B 0}] \
        [od::switch_value {A^B&C} {A 1 B 1 C 0}] [od::switch_value {A|B^C} {A 0 B 1 C 1}]
} -result {1 1 1 0}

test switch-4.2 {a function naming an unknown pin fails} -body {
    od::switch_value {A&D} {A 1}
} -returnCodes error -result {od: function "A&D" names D, which is no input}

test switch-4.3 {a function with a foreign character fails} -body {
    od::switch_value {A+B} {A 1 B 0}
} -returnCodes error -result {od: function "A+B" holds a character the switch check can't read}

# Node N is pulled to 0 by one device and to 1 by another; the gate of the
# weak one is a supply
test switch-4.4 {a strong pull to 0 beats a weak pull to 1} -body {
    set devices [dict create \
        down [switch_test::device nmos N G VSS] \
        up   [switch_test::device pmos N VSS VDD]]
    dict get [od::switch_settle $devices {VDD 1 VSS 0 G 1} {N X}] N
} -result 0

test switch-4.5 {a strong pull to 1 beats a weak pull to 0} -body {
    set devices [dict create \
        down [switch_test::device nmos N VDD VSS] \
        up   [switch_test::device pmos N G VDD]]
    dict get [od::switch_settle $devices {VDD 1 VSS 0 G 0} {N X}] N
} -result 1

test switch-4.6 {equal pulls both ways leave X} -body {
    set devices [dict create \
        down [switch_test::device nmos N G VSS] \
        up   [switch_test::device pmos N H VDD]]
    dict get [od::switch_settle $devices {VDD 1 VSS 0 G 1 H 0} {N 1}] N
} -result X

test switch-4.7 {a node with no path keeps its charge} -body {
    set devices [dict create down [switch_test::device nmos N G VSS]]
    dict get [od::switch_settle $devices {VDD 1 VSS 0 G 0} {N 1}] N
} -result 1

test switch-4.8 {a path is as strong as its weakest device} -body {
    set devices [dict create \
        first  [switch_test::device nmos M G VSS] \
        second [switch_test::device nmos N VDD M] \
        up     [switch_test::device pmos N H VDD]]
    dict get [od::switch_settle $devices {VDD 1 VSS 0 G 1 H 0} {M X N X}] N
} -result 1

test switch-4.9 {a ring that never settles fails} -body {
    set devices [dict create \
        down [switch_test::device nmos N N VSS] \
        up   [switch_test::device pmos N N VDD]]
    od::switch_settle $devices {VDD 1 VSS 0} {N 1}
} -returnCodes error -result {od: the network does not settle in 200 rounds}

cleanupTests

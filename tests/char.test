# ==============================================================================
#  char.test    Characteriser package odchar
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

lappend auto_path [file join $od_test::root char]
package require odchar

set cases [file join $od_test::tests_dir cases]
set char_dir [od_test::scratch char]

# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------

# Measures of the sound log
namespace eval char_test {
    variable measures {
        {name p1_delay_rise  point 1 quantity delay_rise  before 5e-9}
        {name p1_slew_rise   point 1 quantity slew_rise   before 5e-9}
        {name p1_energy_rise point 1 quantity energy_rise before {}}
    }
    variable values {p1_delay_rise 1.741200e-10 p1_slew_rise 2.051300e-10 p1_energy_rise -4.12000e-13}
    variable deck [file join $::char_dir grid.sp]
}

proc char_test::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The sound log with one piece of text replaced, written to the scratch folder
proc char_test::log {old new} {
    set text [od_test::read_file [file join $::cases char_ngspice_output.txt]]
    if {[string first $old $text] < 0} {
        error "the sound log holds no \"$old\""
    }
    return [write [file join $::char_dir variant.log] [string map [list $old $new] $text]]
}

proc char_test::run {log {status 0} {timed_out 0}} {
    return [dict create status $status timed_out $timed_out limit 1800 log $log seconds 1.0]
}

proc char_test::read {run} {
    variable deck
    variable measures
    return [odchar::results_read $deck $run $measures]
}

proc char_test::fake_ngspice {name body} {
    set path [write [file join $::char_dir $name] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $path
}

# A zombie counts as ended, because only its parent's wait is missing
proc char_test::running {pid} {
    if {[catch {od_test::read_file /proc/$pid/stat} text]} {
        return 0
    }
    return [expr {[regexp {\) (\S)} $text -> state] && $state ne "Z"}]
}

# Arcs in short form
proc char_test::arc_summary {arcs} {
    set summary {}
    foreach arc $arcs {
        lappend summary [list [dict get $arc pin] [dict get $arc output] [dict get $arc kind] \
            [dict get $arc sense] [llength [dict get $arc sides]]]
    }
    return $summary
}

proc char_test::arc {arcs pin output} {
    foreach arc $arcs {
        if {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output} {
            return $arc
        }
    }
    error "no arc $pin to $output"
}

proc char_test::conditions {arc} {
    set terms {}
    foreach side [dict get $arc sides] {
        lappend terms [odchar::when_text [dict get $side levels]]
    }
    return $terms
}

proc char_test::copy {name} {
    set path [file join $::char_dir $name]
    file copy -force [file join $::cases $name] $path
    return $path
}

# ------------------------------------------------------------------------------
#  Reading logs
# ------------------------------------------------------------------------------

test char-1.1 {a log with every measure gives their values} -body {
    char_test::read [char_test::run [file join $cases char_ngspice_output.txt]]
} -result $char_test::values

test char-1.2 {a missing log fails with the deck name} -body {
    char_test::read [char_test::run [file join $char_dir none.log]]
} -returnCodes error -match glob -result {odchar: */grid.sp: no ngspice log at */none.log}

test char-1.3 {a missing measure fails with its name and the deck} -body {
    char_test::read [char_test::run [char_test::log \
        "p1_slew_rise        =  2.051300e-10 targ=  9.520000e-10 trig=  7.468700e-10\n" {}]]
} -returnCodes error -match glob -result {odchar: */grid.sp: measure p1_slew_rise is missing from */variant.log}

test char-1.4 {a garbled value fails} -body {
    char_test::read [char_test::run [char_test::log \
        "p1_delay_rise       =  1.741200e-10 targ=  8.470000e-10 trig=  6.728800e-10" \
        "p1_delay_rise = abc"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: measure p1_delay_rise reads 'abc', not a number}

test char-1.5 {an ngspice error on a measure fails} -body {
    char_test::read [char_test::run [char_test::log \
        "p1_delay_rise       =  1.741200e-10 targ=  8.470000e-10 trig=  6.728800e-10" \
        "Error: measure  p1_delay_rise  trig(TRIG) : out of interval\n meas tran p1_delay_rise trig v(p1_a) val=1.65 rise=1 targ v(p1_y) val=1.65 rise=1 failed!"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice: Error: measure  p1_delay_rise  trig(TRIG) : out of interval}

test char-1.6 {a failed line alone fails} -body {
    char_test::read [char_test::run [char_test::log \
        "p1_delay_rise       =  1.741200e-10 targ=  8.470000e-10 trig=  6.728800e-10" \
        " meas tran p1_delay_rise trig v(p1_a) val=1.65 rise=1 targ v(p1_y) val=1.65 rise=1 failed!"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice: meas tran p1_delay_rise * failed!}

test char-1.7 {an ngspice error line alone fails} -body {
    char_test::read [char_test::run [char_test::log "No. of Data Rows : 1873\n" \
        "No. of Data Rows : 1873\nError: no such vector p1_z\n"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice: Error: no such vector p1_z}

test char-1.8 {a timed-out run fails with the deck name} -body {
    char_test::read [char_test::run [file join $cases char_ngspice_output.txt] -1 1]
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice timed out after 1800 s}

test char-1.9 {a non-zero exit status fails} -body {
    char_test::read [char_test::run [file join $cases char_ngspice_output.txt] 1]
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice exited with 1: *}

test char-1.10 {a crossing at the window end fails} -body {
    char_test::read [char_test::run [char_test::log "targ=  8.470000e-10" "targ=  5.000000e-09"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: measure p1_delay_rise crosses at 5.000000e-09 s, after its window ends at 5e-9 s}

test char-1.11 {a crossing after the window end fails} -body {
    char_test::read [char_test::run [char_test::log "targ=  9.520000e-10" "targ=  6.100000e-09"]]
} -returnCodes error -match glob -result {odchar: */grid.sp: measure p1_slew_rise crosses at 6.100000e-09 s, after its window ends at 5e-9 s}

test char-1.12 {a crossing just inside the window passes} -body {
    char_test::read [char_test::run [char_test::log "targ=  8.470000e-10" "targ=  4.999999e-09"]]
} -result $char_test::values

# ------------------------------------------------------------------------------
#  Worker pool
# ------------------------------------------------------------------------------

# The fake ngspice replaces its shell with the sleep, so that the process
# tree matches a real ngspice run under the pool's sh
test char-2.1 {a run over the time limit is killed and marked} -setup {
    set saved [list $odchar::ngspice $odchar::time_limit]
    set folder [file join $char_dir slow]
    file mkdir $folder
    set deck [char_test::write [file join $folder grid.sp] "* slow run\n.end\n"]
    set odchar::ngspice [char_test::fake_ngspice slow_ngspice {echo $$ > ngspice.pid; exec sleep 30}]
    set odchar::time_limit 1
} -body {
    set char_test::slow_run [dict get [odchar::pool_run [list $deck] 1] $deck]
    set pid [string trim [od_test::read_file [file join $folder ngspice.pid]]]
    list [dict get $char_test::slow_run timed_out] [dict get $char_test::slow_run limit] \
        [expr {[dict get $char_test::slow_run seconds] < 10}] [char_test::running $pid]
} -cleanup {
    lassign $saved ::odchar::ngspice ::odchar::time_limit
    if {[info exists pid] && [string is integer -strict $pid] && [char_test::running $pid]} {
        exec kill -KILL $pid
    }
} -result {1 1 1 0}

test char-2.2 {a timed-out run fails in the reader with the deck name} -body {
    odchar::results_read [file join $char_dir slow grid.sp] $char_test::slow_run $char_test::measures
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice timed out after 1 s}

test char-2.3 {the exit status of ngspice is kept} -setup {
    set saved [list $odchar::ngspice $odchar::time_limit]
    set folder [file join $char_dir exit]
    file mkdir $folder
    set deck [char_test::write [file join $folder grid.sp] "* failing run\n.end\n"]
    set odchar::ngspice [char_test::fake_ngspice exit_ngspice {exit 3}]
    set odchar::time_limit 20
} -body {
    set char_test::exit_run [dict get [odchar::pool_run [list $deck] 1] $deck]
    list [dict get $char_test::exit_run status] [dict get $char_test::exit_run timed_out]
} -cleanup {
    lassign $saved ::odchar::ngspice ::odchar::time_limit
} -result {3 0}

test char-2.4 {a non-zero exit status fails in the reader} -body {
    odchar::results_read [file join $char_dir exit grid.sp] $char_test::exit_run $char_test::measures
} -returnCodes error -match glob -result {odchar: */grid.sp: ngspice exited with 3*}

test char-2.5 {the pool refuses no workers} -body {
    odchar::pool_run [list $char_test::deck] 0
} -returnCodes error -result {odchar: jobs must be a whole number of at least 1, not '0'}

test char-2.6 {the pool refuses a worker count that is no number} -body {
    odchar::pool_run [list $char_test::deck] x
} -returnCodes error -result {odchar: jobs must be a whole number of at least 1, not 'x'}

# ------------------------------------------------------------------------------
#  Worst cases
# ------------------------------------------------------------------------------

test char-3.1 {worst gives the greater value in either order} -body {
    list [odchar::worst {1 2}] [odchar::worst {2 1}] [odchar::worst {1.5e-10 2.5e-10 2e-10}]
} -result {2 2 2.5e-10}

test char-3.2 {least gives the smaller value in either order} -body {
    list [odchar::least {1 2}] [odchar::least {2 1}]
} -result {1 1}

test char-3.3 {negative values are ordered by sign} -body {
    list [odchar::worst {-3 -1 -2}] [odchar::least {-3 -1 -2}] [odchar::worst {-4.1e-13 -3.9e-13}]
} -result {-1 -3 -3.9e-13}

test char-3.4 {worst of no value fails} -body {
    odchar::worst {}
} -returnCodes error -result {odchar: no side state to pick the worst of}

test char-3.5 {least of no value fails} -body {
    odchar::least {}
} -returnCodes error -result {odchar: no side state to pick the worst of}

test char-3.6 {worst of a non-number fails} -body {
    odchar::worst {1 abc}
} -returnCodes error -result {odchar: side state value 'abc' is not a number}

test char-3.7 {least of a non-number fails} -body {
    odchar::least {abc 1}
} -returnCodes error -result {odchar: value 'abc' is not a number}

# ------------------------------------------------------------------------------
#  Indices and bends
# ------------------------------------------------------------------------------

# Both curves are flat but for one odd position, whose miss is measured
# against its own value
namespace eval char_test {
    variable pilot      {1 2 3 4 5 6 7}
    variable straight   {10 12 14 16 18 20 22}
    variable over_limit {0.9799 0.9799 0.9799 0.9799 0.9799 1.0 0.9799}
    variable in_limit   {1.0199 1.0 1.0199 1.0199 1.0199 1.0199 1.0199}
}

test char-4.1 {a straight line has no bend} -body {
    lindex [odchar::bend_point $char_test::pilot [list $char_test::straight]] 0
} -result {}

test char-4.2 {a midpoint 2.01 % off the line is a bend} -body {
    lassign [odchar::bend_point $char_test::pilot [list $char_test::over_limit]] position miss
    list $position [format %.4f $miss]
} -result {5 0.0201}

test char-4.3 {a midpoint 1.99 % off the line is no bend} -body {
    lassign [odchar::bend_point $char_test::pilot [list $char_test::in_limit]] position miss
    list $position [format %.4f $miss]
} -result {{} 0.0199}

test char-4.4 {the worst curve sets the bend} -body {
    lindex [odchar::bend_point $char_test::pilot \
        [list $char_test::straight $char_test::in_limit $char_test::over_limit]] 0
} -result 5

test char-4.5 {a sweep of 6 points fails} -body {
    odchar::bend_point {1 2 3 4 5 6} [list $char_test::straight]
} -returnCodes error -result {odchar: a pilot sweep has 7 points, not 6}

test char-4.6 {a curve of 6 values fails} -body {
    odchar::bend_point $char_test::pilot {{10 12 14 16 18 20}}
} -returnCodes error -result {odchar: a pilot curve has 7 values, not 6}

test char-4.7 {an axis without a bend has 4 points} -body {
    odchar::axis_from_pilot $char_test::pilot {}
} -result {1 3 5 7}

test char-4.8 {an axis with a bend has 5 points} -body {
    odchar::axis_from_pilot $char_test::pilot 3
} -result {1 3 4 5 7}

test char-4.9 {geometric points run from low to high} -body {
    odchar::geometric 1 16 5 1
} -result {1 2 4 8 16}

test char-4.10 {geometric refuses low equal to high} -body {
    odchar::geometric 2 2 4 1
} -returnCodes error -result {odchar: index range 2 to 2 is empty or not positive}

test char-4.11 {geometric refuses low above high} -body {
    odchar::geometric 3 2 4 1
} -returnCodes error -result {odchar: index range 3 to 2 is empty or not positive}

test char-4.12 {geometric refuses a zero or negative low} -body {
    list [catch {odchar::geometric 0 2 4 1} zero] $zero [catch {odchar::geometric -1 2 4 1} negative] $negative
} -result {1 {odchar: index range 0 to 2 is empty or not positive} 1 {odchar: index range -1 to 2 is empty or not positive}}

test char-4.13 {geometric refuses fewer than 2 points} -body {
    odchar::geometric 1 16 1 1
} -returnCodes error -result {odchar: an index needs at least 2 points, not 1}

test char-4.14 {round_to keeps 4 significant digits of the unit} -body {
    list [format %.10g [odchar::round_to 1.23456e-10 1e-9]] [format %.10g [odchar::round_to 3.14159e-14 1e-12]]
} -result {1.235e-10 3.142e-14}

test char-4.15 {round_to refuses zero and negative values} -body {
    list [catch {odchar::round_to 0 1e-9} zero] $zero [catch {odchar::round_to -1e-10 1e-9} negative] $negative
} -result {1 {odchar: index value 0 is not positive} 1 {odchar: index value -1e-10 is not positive}}

test char-4.16 {middle picks the point nearest the geometric centre} -body {
    list [odchar::middle {1e-10 2e-10 4e-10}] [odchar::middle {1 2 4 8 16}] [odchar::middle {1 3 5 7}]
} -result {1 2 1}

# ------------------------------------------------------------------------------
#  Liberty
# ------------------------------------------------------------------------------

# A backslash before a newline inside braces folds into a space, so the
# continuation backslashes of the expected text are written doubled
test char-5.1 {a table group in ns and pF} -body {
    odchar::liberty_table 8 cell_rise delay_hv_inv_x1 {1e-10 4e-10} {1e-15 8e-15} \
        {{1.5e-10 2.5e-10} {3e-10 4.25e-10}} 1e-9
} -result [string map [list "\\\\\n" "\\\n"] {        cell_rise (delay_hv_inv_x1) {
          index_1 ("0.1, 0.4");
          index_2 ("0.001, 0.008");
          values ( \\
            "0.15, 0.25", \\
            "0.3, 0.425" \\
          );
        }}]

test char-5.2 {conditions list the pins in sorted order} -body {
    list [odchar::when_text {B 0 A 1}] [odchar::when_text {CLK 1 B_N 1 B 0 A_N 0 A 1}]
} -result {A&!B A&!A_N&!B&B_N&CLK}

test char-5.3 {a library of one cell has balanced braces} -body {
    set description [odchar::cell_describe hv_inv_x1 [file join $cases hv_inv_x1.v] \
        [file join $cases char_hv_inv_x1.spice]]
    set slews {1e-10 4e-10}
    set loads {1e-15 8e-15}
    set entry [dict create description $description area 5.4432 \
        leakage {{{A 0} 1e-12} {{A 1} 2e-12}} pins {A {rise 2e-15 fall 2.2e-15}} \
        slews $slews loads $loads arcs [odchar::cell_arcs $description] \
        tables [list [dict create \
            delay_rise  {{1.5e-10 2.5e-10} {3e-10 4.25e-10}} \
            slew_rise   {{1.8e-10 3.1e-10} {3.3e-10 4.6e-10}} \
            delay_fall  {{1.3e-10 2.2e-10} {2.7e-10 3.9e-10}} \
            slew_fall   {{1.6e-10 2.8e-10} {3.0e-10 4.2e-10}} \
            energy_rise {{4.1e-14 4.3e-14} {4.6e-14 4.8e-14}} \
            energy_fall {{3.9e-14 4.0e-14} {4.2e-14 4.4e-14}}]]]
    set path [file join $char_dir oddrail_typ.lib]
    odchar::liberty_write $path [odchar::corner typ] [dict create hv_inv_x1 $entry]
    set text [od_test::read_file $path]
    list [expr {[regexp -all {\{} $text] == [regexp -all {\}} $text]}] [regexp -all -line {^library \(oddrail_typ\) \{$} $text] \
        [regexp -all {cell \(hv_inv_x1\)} $text] [regexp -all {timing \(\)} $text] \
        [regexp -line {cell_leakage_power : (\S+);} $text -> leakage] $leakage
} -result {1 1 1 1 1 1.5}

# ------------------------------------------------------------------------------
#  Cell description and arcs
# ------------------------------------------------------------------------------

test char-6.1 {the inverter is a static cell} -body {
    set description [odchar::cell_describe hv_inv_x1 [file join $od_test::root views verilog hv_inv_x1.v] \
        [file join $cases char_hv_inv_x1.spice]]
    dict filter $description key kind data ports
} -result {data A ports {A Y VDD VSS} kind static}

test char-6.2 {the inverter has one negative unate arc} -body {
    odchar::cell_arcs [odchar::cell_describe hv_inv_x1 [file join $od_test::root views verilog hv_inv_x1.v] \
        [file join $cases char_hv_inv_x1.spice]]
} -result {{pin A output Y sense negative_unate kind combinational sides {{levels {} rises 0}}}}

test char-6.3 {the SABL AND is a dynamic cell with pairs A and B} -body {
    set description [odchar::cell_describe sabl_and2_x1 [file join $cases char_sabl_and2.v] \
        [file join $cases char_sabl_and2.spice]]
    dict filter $description key kind data
} -result {data {A B} kind dynamic}

test char-6.4 {the SABL AND has clock and late arcs} -body {
    char_test::arc_summary [odchar::cell_arcs [odchar::cell_describe sabl_and2_x1 \
        [file join $cases char_sabl_and2.v] [file join $cases char_sabl_and2.spice]]]
} -result {{CLK Y clock positive_unate 1} {A Y late positive_unate 1} {B Y late positive_unate 1} {CLK Y_N clock positive_unate 3} {A Y_N late positive_unate 1} {A_N Y_N late positive_unate 2} {B Y_N late positive_unate 1} {B_N Y_N late positive_unate 2}}

test char-6.5 {a late arc holds both rails of its pair low} -body {
    set arcs [odchar::cell_arcs [odchar::cell_describe sabl_and2_x1 \
        [file join $cases char_sabl_and2.v] [file join $cases char_sabl_and2.spice]]]
    list [char_test::conditions [char_test::arc $arcs CLK Y]] \
        [char_test::conditions [char_test::arc $arcs A_N Y_N]]
} -result {A&!A_N&B&!B_N {!A&!A_N&!B&B_N !A&!A_N&B&!B_N}}

test char-6.6 {a garbled model line fails with file and line} -body {
    odchar::cell_describe hv_inv_x1 [file join $cases char_garbled.v] [file join $cases char_hv_inv_x1.spice]
} -returnCodes error -match glob -result {odchar: */char_garbled.v:9: can't parse 'assign Y = ~A'}

test char-6.7 {a clocked input without its _N rail fails} -body {
    odchar::cell_describe sabl_unpaired [file join $cases char_unpaired.v] [file join $cases char_unpaired.spice]
} -returnCodes error -match glob -result {odchar: */char_unpaired.v: input B of a clocked cell has no B_N}

test char-6.8 {a port missing from the netlist fails} -body {
    odchar::cell_describe hv_inv_x1 [file join $cases hv_inv_x1.v] [file join $cases char_no_port.spice]
} -returnCodes error -match glob -result {odchar: */char_no_port.spice: hv_inv_x1 has no port Y}

test char-6.9 {a missing model fails} -body {
    odchar::cell_describe hv_inv_x1 [file join $cases none.v] [file join $cases char_hv_inv_x1.spice]
} -returnCodes error -match glob -result {odchar: */none.v: file not found}

test char-6.10 {a missing netlist fails} -body {
    odchar::cell_describe hv_inv_x1 [file join $cases hv_inv_x1.v] [file join $cases none.spice]
} -returnCodes error -match glob -result {odchar: */none.spice: file not found}

test char-6.11 {a model of another cell fails} -body {
    odchar::cell_describe sabl_and2_x1 [file join $cases hv_inv_x1.v] [file join $cases char_sabl_and2.spice]
} -returnCodes error -match glob -result {odchar: */hv_inv_x1.v: module hv_inv_x1, not sabl_and2_x1}

test char-6.12 {functions follow Verilog over every state} -body {
    set truth {}
    foreach state [odchar::assignments {A B}] {
        lappend truth [odchar::fn_eval {CLK&~(A&B)} [dict replace $state CLK 1]] \
            [odchar::fn_eval {A^B|~A} $state]
    }
    set truth
} -result {1 1 1 1 1 1 0 0}

test char-6.13 {a function naming an unknown input fails} -body {
    odchar::fn_eval {A&C} {A 1 B 0}
} -returnCodes error -result {odchar: function 'A&C' names C, which is not an input}

test char-6.14 {a function with a foreign character fails} -body {
    list [catch {odchar::fn_eval {A+B} {A 1 B 0}} plus] $plus \
        [catch {odchar::fn_eval {A[0]} {A 1}} bracket] $bracket
} -result {1 {odchar: function 'A+B' holds a character the models don't use} 1 {odchar: function 'A[0]' holds a character the models don't use}}

# ------------------------------------------------------------------------------
#  Specify blocks
# ------------------------------------------------------------------------------

# Entries and the expected model
namespace eval char_test {
    variable inverter_entry {
        slews  {1e-10 2e-10 4e-10}
        loads  {1e-15 2e-15 4e-15}
        arcs   {{pin A output Y sense negative_unate kind combinational sides {}}}
        tables {{
            delay_rise {{1.21e-10 1.48e-10 2.05e-10} {1.39e-10 1.74e-10 2.31e-10} {1.86e-10 2.19e-10 2.77e-10}}
            delay_fall {{1.07e-10 1.31e-10 1.83e-10} {1.22e-10 1.54e-10 2.06e-10} {1.64e-10 1.95e-10 2.48e-10}}
        }}
    }
    variable late_entry {
        slews  {1e-10 2e-10 4e-10}
        loads  {1e-15 2e-15 4e-15}
        arcs   {{pin A output Y sense positive_unate kind late sides {}}}
        tables {{
            delay_rise {{1.21e-10 1.48e-10 2.05e-10} {1.39e-10 1.74e-10 2.31e-10} {1.86e-10 2.19e-10 2.77e-10}}
        }}
    }
    variable inverter_specified {// hv_inv_x1 functional model
// Written by od::views from the function of cells/hv_inv_x1.tcl

`timescale 1ns/1ps

module hv_inv_x1 (A, Y);
    input  A;
    output Y;

    assign Y = ~A;

    specify
        (A => Y) = (0.174, 0.154);
    endspecify
endmodule
}
}

test char-7.1 {a block is added before endmodule} -body {
    set path [char_test::copy hv_inv_x1.v]
    odchar::specify_write $path $char_test::inverter_entry
    od_test::read_file $path
} -result $char_test::inverter_specified

test char-7.2 {a second write leaves exactly one block} -body {
    set path [char_test::copy hv_inv_x1.v]
    odchar::specify_write $path $char_test::inverter_entry
    odchar::specify_write $path $char_test::inverter_entry
    set text [od_test::read_file $path]
    list [regexp -all -line {^\s*specify$} $text] [regexp -all -line {^\s*endspecify$} $text] \
        [expr {$text eq $char_test::inverter_specified}]
} -result {1 1 1}

test char-7.3 {an open specify block fails and leaves the model} -body {
    set path [char_test::write [file join $char_dir open_specify.v] [string map \
        [list "    assign Y = ~A;\n" "    assign Y = ~A;\n\n    specify\n        (A => Y) = (0.174, 0.154);\n"] \
        [od_test::read_file [file join $cases hv_inv_x1.v]]]]
    set before [od_test::read_file $path]
    list [catch {odchar::specify_write $path $char_test::inverter_entry} message] \
        [string match {odchar: */open_specify.v: specify has no endspecify} $message] \
        [expr {[od_test::read_file $path] eq $before}]
} -result {1 1 1}

test char-7.4 {a model without endmodule fails} -body {
    set path [char_test::write [file join $char_dir no_end.v] [string map [list "endmodule\n" {}] \
        [od_test::read_file [file join $cases hv_inv_x1.v]]]]
    odchar::specify_write $path $char_test::inverter_entry
} -returnCodes error -match glob -result {odchar: */no_end.v: no endmodule}

test char-7.5 {a model with a rise-only path reads back} -body {
    set path [char_test::copy hv_inv_x1.v]
    odchar::specify_write $path $char_test::late_entry
    list [regexp -line {^\s*\(A => Y\) = 0\.174;$} [od_test::read_file $path]] \
        [dict get [odchar::read_verilog $path] functions]
} -result {1 {Y ~A}}

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

test char-8.1 {the typical corner} -body {
    odchar::corner typ
} -result {section mos_tt vdd 3.3 temp 25 name typ}

test char-8.2 {the slow corner} -body {
    odchar::corner slow
} -result {section mos_ss vdd 3.0 temp 125 name slow}

test char-8.3 {an unknown corner fails} -body {
    odchar::corner fast
} -returnCodes error -result {odchar: unknown corner 'fast' (known: typ slow)}

file delete -force $char_dir
cleanupTests

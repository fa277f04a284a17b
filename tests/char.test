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

test char-2.7 {a run that stops on a time step too small runs again without KLU} -setup {
    set saved [list $odchar::ngspice $odchar::time_limit]
    set folder [file join $char_dir retry]
    file mkdir $folder
    set deck [char_test::write [file join $folder grid.sp] "* retried run\n.option klu method=gear\n.end\n"]
    set odchar::ngspice [char_test::fake_ngspice retry_ngspice {
if grep -q '^\.option klu ' "$2"; then echo 'doAnalyses: TRAN:  Timestep too small'; exit 1; fi
echo 'second run'}]
    set odchar::time_limit 20
} -body {
    set run [dict get [odchar::pool_run [list $deck] 1] $deck]
    list [dict get $run status] [string trim [od_test::read_file [file join $folder grid.log]]] \
        [lindex [split [od_test::read_file $deck] \n] 1]
} -cleanup {
    lassign $saved ::odchar::ngspice ::odchar::time_limit
} -result {0 {second run} {.option method=gear}}

test char-2.8 {a run that stops on another error is not run again} -setup {
    set saved [list $odchar::ngspice $odchar::time_limit]
    set folder [file join $char_dir noretry]
    file mkdir $folder
    set deck [char_test::write [file join $folder grid.sp] "* failing run\n.option klu method=gear\n.end\n"]
    set odchar::ngspice [char_test::fake_ngspice noretry_ngspice {echo 'Error: no such vector'; exit 2}]
    set odchar::time_limit 20
} -body {
    set run [dict get [odchar::pool_run [list $deck] 1] $deck]
    list [dict get $run status] [lindex [split [od_test::read_file $deck] \n] 1]
} -cleanup {
    lassign $saved ::odchar::ngspice ::odchar::time_limit
} -result {2 {.option klu method=gear}}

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

# Liberty read-back
namespace eval char_test {
    variable timing_groups {delay_rise cell_rise slew_rise rise_transition delay_fall cell_fall slew_fall fall_transition}
    variable power_groups  {energy_rise rise_power energy_fall fall_power}
}

# Tables whose digits name their arc, quantity, row and column: 3.201 ns is
# arc 3, the second quantity, row 0, column 1
proc char_test::coded_tables {arcs number} {
    set tables {}
    foreach arc $arcs {
        set quantities {delay_rise slew_rise delay_fall slew_fall energy_rise energy_fall}
        if {[dict get $arc kind] eq "late"} {
            set quantities {delay_rise slew_rise}
        }
        set table [dict create]
        set q 0
        foreach quantity $quantities {
            incr q
            set unit [expr {[string match energy_* $quantity] ? 1e-12 : 1e-9}]
            set rows {}
            foreach i {0 1} {
                set row {}
                foreach j {0 1} {
                    lappend row [expr {($number + $q / 10.0 + $i / 100.0 + $j / 1000.0) * $unit}]
                }
                lappend rows $row
            }
            dict set table $quantity $rows
        }
        lappend tables $table
        incr number
    }
    return $tables
}

# The inverter and the SABL AND, 9 arcs numbered across both cells
proc char_test::readback_cells {} {
    set cells [dict create]
    set number 1
    foreach {name model netlist} {
        hv_inv_x1    hv_inv_x1.v       char_hv_inv_x1.spice
        sabl_and2_x1 char_sabl_and2.v  char_sabl_and2.spice
    } {
        set description [odchar::cell_describe $name [file join $::cases $model] [file join $::cases $netlist]]
        set arcs [odchar::cell_arcs $description]
        set pins [dict create]
        foreach pin [dict get $description inputs] {
            dict set pins $pin {rise 2e-15 fall 2.2e-15}
        }
        dict set cells $name [dict create description $description area 5.4432 \
            leakage {{{A 0} 1e-12} {{A 1} 2e-12}} pins $pins slews {1e-10 4e-10} loads {1e-15 8e-15} \
            arcs $arcs tables [coded_tables $arcs $number]]
        incr number [llength $arcs]
    }
    return $cells
}

proc char_test::readback_text {cells} {
    set path [file join $::char_dir readback.lib]
    odchar::liberty_write $path [odchar::corner typ] $cells
    return [od_test::read_file $path]
}

# Written text with the single match of a pattern replaced
proc char_test::variant {text pattern replacement} {
    if {[regsub -all $pattern $text $replacement text] != 1} {
        error "the library holds no single match of $pattern"
    }
    return $text
}

# Timing and internal_power groups of a library text, each a dict of cell,
# pin, kind, related_pin, timing_sense, timing_type and the rows of its
# tables by group name; a line of any other form fails
proc char_test::liberty_records {text} {
    set records {}
    set stack {}
    set comment 0
    set reading 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$comment || [string match {/\**} $line]} {
            set comment [expr {![string match {*\*/} $line]}]
            continue
        }
        if {$line eq {}} continue

        # Rows of a values attribute
        if {$reading} {
            if {$line eq ");"} {
                set reading 0
            } elseif {[regexp {^"([^"]*)",? \\$} $line -> printed]} {
                set row {}
                foreach value [split $printed ,] {
                    set value [string trim $value]
                    if {![string is double -strict $value]} {
                        error "line $number: '$value' is not a number"
                    }
                    lappend row $value
                }
                lappend rows $row
            } else {
                error "line $number: can't parse '$line' in a values attribute"
            }
            continue
        }

        # Groups
        if {[regexp {^(\w+) \(([^()]*)\) \{$} $line -> kind name]} {
            if {$kind in {timing internal_power}} {
                set record [dict create cell [lindex [lsearch -inline -index 0 $stack cell] 1] \
                    pin [lindex [lsearch -inline -index 0 $stack pin] 1] kind $kind \
                    related_pin {} timing_sense {} timing_type {} tables {}]
            }
            lappend stack [list $kind $name]
            set rows {}
            continue
        }
        if {$line eq "\}"} {
            if {$stack eq {}} {
                error "line $number: a brace closes no group"
            }
            set kind [lindex $stack end 0]
            set stack [lrange $stack 0 end-1]
            if {$kind in {timing internal_power}} {
                lappend records $record
            } elseif {[lindex $stack end 0] in {timing internal_power}} {
                if {[dict exists $record tables $kind]} {
                    error "line $number: a second $kind group"
                }
                dict set record tables $kind $rows
            }
            continue
        }

        # Attributes
        if {[regexp {^values \( \\$} $line]} {
            set reading 1
            continue
        }
        if {[regexp {^(\w+) : (.*);$} $line -> key value]} {
            if {[lindex $stack end 0] in {timing internal_power} && $key in {related_pin timing_sense timing_type}} {
                dict set record $key [string trim $value \"]
            }
            continue
        }
        if {[regexp {^\w+ \(.*\);$} $line]} continue
        error "line $number: can't parse '$line'"
    }
    if {$stack ne {}} {
        error "the library ends inside [llength $stack] groups"
    }
    return $records
}

# The one group of a kind for an arc
proc char_test::arc_record {records cell output pin kind where} {
    set found {}
    foreach record $records {
        if {[dict get $record cell] eq $cell && [dict get $record pin] eq $output &&
                [dict get $record related_pin] eq $pin && [dict get $record kind] eq $kind} {
            lappend found $record
        }
    }
    if {[llength $found] != 1} {
        error "$where: [llength $found] $kind groups, not 1"
    }
    return [lindex $found 0]
}

# Printing keeps five digits, so a value may differ from its table by a
# part in 10^4
proc char_test::compare_tables {where record table pairs unit} {
    foreach group [dict keys [dict get $record tables]] {
        if {$group ni [dict values $pairs]} {
            error "$where: an unknown $group group"
        }
    }
    foreach {quantity group} $pairs {
        set written [dict exists $record tables $group]
        if {![dict exists $table $quantity]} {
            if {$written} {
                error "$where: a $group group without a $quantity table"
            }
            continue
        }
        if {!$written} {
            error "$where: no $group group"
        }
        set rows [dict get $record tables $group]
        set given [dict get $table $quantity]
        if {[llength $rows] != [llength $given]} {
            error "$where: $group has [llength $rows] rows, not [llength $given]"
        }
        set number 0
        foreach row $rows given_row $given {
            incr number
            set expected {}
            foreach value $given_row {
                lappend expected [format %.5g [expr {$value / $unit}]]
            }
            set same [expr {[llength $row] == [llength $expected]}]
            foreach value $row value_expected $expected {
                if {$same && abs($value - $value_expected) > 1e-4 * abs($value_expected)} {
                    set same 0
                }
            }
            if {!$same} {
                error "$where: $group row $number reads $row, not $expected"
            }
        }
    }
}

# Every arc's groups and tables against the entry it was written from; a
# missing, extra or differing group fails.  Returns the arcs in short form
# with the groups read
proc char_test::readback {text cells} {
    variable timing_groups
    variable power_groups
    set records [liberty_records $text]
    set summary {}
    dict for {cell entry} $cells {
        set expected 0
        foreach arc [dict get $entry arcs] table [dict get $entry tables] {
            set pin [dict get $arc pin]
            set output [dict get $arc output]
            set where "$cell $output from $pin"
            set timing [arc_record $records $cell $output $pin timing $where]
            foreach {key value} [list timing_sense [dict get $arc sense] timing_type combinational] {
                if {[dict get $timing $key] ne $value} {
                    error "$where: $key [dict get $timing $key], not $value"
                }
            }
            compare_tables $where $timing $table $timing_groups 1e-9
            incr expected
            set power {}
            if {[dict exists $table energy_rise]} {
                set record [arc_record $records $cell $output $pin internal_power $where]
                compare_tables $where $record $table $power_groups 1e-12
                set power [dict keys [dict get $record tables]]
                incr expected
            }
            lappend summary [list $cell $pin $output [dict get $timing timing_sense] \
                [dict keys [dict get $timing tables]] $power]
        }

        # Groups of no arc
        set related 0
        foreach record $records {
            if {[dict get $record cell] eq $cell && [dict get $record related_pin] ne {}} {
                incr related
            }
        }
        if {$related != $expected} {
            error "$cell: $related groups with a related_pin, not $expected"
        }
    }
    return $summary
}

test char-5.4 {every arc's tables read back from their own groups} -body {
    set cells [char_test::readback_cells]
    char_test::readback [char_test::readback_text $cells] $cells
} -result [list \
    {hv_inv_x1 A Y negative_unate {cell_rise rise_transition cell_fall fall_transition} {rise_power fall_power}} \
    {sabl_and2_x1 CLK Y positive_unate {cell_rise rise_transition cell_fall fall_transition} {rise_power fall_power}} \
    {sabl_and2_x1 A Y positive_unate {cell_rise rise_transition} {}} \
    {sabl_and2_x1 B Y positive_unate {cell_rise rise_transition} {}} \
    {sabl_and2_x1 CLK Y_N positive_unate {cell_rise rise_transition cell_fall fall_transition} {rise_power fall_power}} \
    {sabl_and2_x1 A Y_N positive_unate {cell_rise rise_transition} {}} \
    {sabl_and2_x1 A_N Y_N positive_unate {cell_rise rise_transition} {}} \
    {sabl_and2_x1 B Y_N positive_unate {cell_rise rise_transition} {}} \
    {sabl_and2_x1 B_N Y_N positive_unate {cell_rise rise_transition} {}}]

test char-5.5 {a read-back without one arc's cell_fall group fails} -body {
    set cells [char_test::readback_cells]
    char_test::readback [char_test::variant [char_test::readback_text $cells] \
        {\n *cell_fall \(delay_sabl_and2_x1\) \{[^\}]*"2\.3, 2\.301[^\}]*\}} {}] $cells
} -returnCodes error -result {sabl_and2_x1 Y from CLK: no cell_fall group}

test char-5.6 {a garbled table value fails the read-back} -body {
    set cells [char_test::readback_cells]
    char_test::readback [char_test::variant [char_test::readback_text $cells] \
        {"3\.1, 3\.101"} {"3.1, 3.1x1"}] $cells
} -returnCodes error -match glob -result {line *: '3.1x1' is not a number}

test char-5.7 {a value off by one in its last digit fails the read-back} -body {
    set cells [char_test::readback_cells]
    char_test::readback [char_test::variant [char_test::readback_text $cells] \
        {"3\.1, 3\.101"} {"3.1, 3.102"}] $cells
} -returnCodes error -result {sabl_and2_x1 Y from A: cell_rise row 1 reads 3.1 3.102, not 3.1 3.101}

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

# ------------------------------------------------------------------------------
#  Grid tables
# ------------------------------------------------------------------------------

# Stage values of the CLK to Y_N arc by quantity, slew and side state:
# delays and transitions in ns, supply charges in pC
namespace eval char_test {
    variable grid_slews  {1.2e-10 2.4e-10}
    variable clock_slew  1.8e-10
    variable grid_second {
        delay_rise  {{0.30 0.33 0.31} {0.42 0.40 0.41}}
        slew_rise   {{0.20 0.21 0.22} {0.26 0.25 0.24}}
        delay_fall  {{0.36 0.35 0.37} {0.45 0.47 0.46}}
        slew_fall   {{0.23 0.22 0.21} {0.27 0.28 0.29}}
        energy_rise {{0.10 0.11 0.12} {0.15 0.14 0.13}}
        energy_fall {{0.04 0.05 0.06} {0.09 0.08 0.07}}
    }
    variable grid_first {
        delay_rise  {{0.32 0.34 0.29} {0.39 0.38 0.40}}
        delay_fall  {{0.34 0.33 0.36} {0.48 0.44 0.45}}
    }
}

proc char_test::grid_entry {} {
    variable grid_slews
    set arcs [odchar::cell_arcs [odchar::cell_describe sabl_and2_x1 \
        [file join $::cases char_sabl_and2.v] [file join $::cases char_sabl_and2.spice]]]
    return [dict create corner [odchar::corner typ] slews $grid_slews loads {1e-14} \
        leakage {{{CLK 0} 0.5e-6} {{CLK 1} 1.5e-6}} arcs [list [arc $arcs CLK Y_N]]]
}

# Grid stage results of the entry's arc, one deck a slew
proc char_test::grid_results {entry} {
    variable clock_slew
    variable grid_second
    variable grid_first
    set loads [dict get $entry loads]
    set results [dict create]
    set slew_number 0
    foreach slew [dict get $entry slews] {
        set points [odchar::arc_points [dict get $entry arcs] [list $slew] $loads [lindex $loads 0] $clock_slew]
        set values [dict create]
        foreach point $points {
            set id [dict get $point id]
            set side [expr {($id - 1) / [llength $loads]}]
            foreach {cycle table} [list {} $grid_second { first} $grid_first] {
                dict for {quantity rows} $table {
                    set unit [expr {[string match energy_* $quantity] ? 1e-12 : 1e-9}]
                    dict set values $id $quantity$cycle [expr {[lindex $rows $slew_number $side] * $unit}]
                }
            }
        }
        dict set results [list typ sabl_and2_x1 0 $slew_number] [dict create points $points values $values]
        incr slew_number
    }
    return $results
}

proc char_test::in_unit {rows unit} {
    set printed {}
    foreach row $rows {
        set values {}
        foreach value $row {
            lappend values [format %.4g [expr {$value / $unit}]]
        }
        lappend printed $values
    }
    return $printed
}

# Hand calculation at typ, 3.3 V, with leakage states of 0.5 and 1.5 uW and
# a 10 fF load, whose C V^2 is 0.1089 pJ.  A half period is 6 ns and three
# ramps of the slower of slew and the 0.18 ns clock slew, a ramp being the
# slew over 0.6: 6.9 ns at the 0.12 ns slew, 7.2 ns at 0.24 ns.  The
# charges of the three side states average to their middle one.
#
#   0.12 ns  rise  0.11 pC x 3.3 V - 1 uW x 6.9 ns - 0.1089 pJ  =  0.2472 pJ
#            fall  0.05 pC x 3.3 V - 1 uW x 6.9 ns              =  0.1581 pJ
#   0.24 ns  rise  0.14 pC x 3.3 V - 1 uW x 7.2 ns - 0.1089 pJ  =  0.3459 pJ
#            fall  0.08 pC x 3.3 V - 1 uW x 7.2 ns              =  0.2568 pJ
test char-9.1 {energy is the charge at VDD less leakage and, on a rise, C V^2} -body {
    set entry [char_test::grid_entry]
    set tables [lindex [odchar::grid_tables $entry [char_test::grid_results $entry] typ sabl_and2_x1] 0]
    list [char_test::in_unit [dict get $tables energy_rise] 1e-12] \
        [char_test::in_unit [dict get $tables energy_fall] 1e-12]
} -result {{0.2472 0.3459} {0.1581 0.2568}}

test char-9.2 {delay and transition tables hold the slowest side state and cycle} -body {
    set entry [char_test::grid_entry]
    set tables [lindex [odchar::grid_tables $entry [char_test::grid_results $entry] typ sabl_and2_x1] 0]
    lmap quantity {delay_rise slew_rise delay_fall slew_fall} {
        char_test::in_unit [dict get $tables $quantity] 1e-9
    }
} -result {{0.34 0.42} {0.22 0.26} {0.37 0.48} {0.23 0.29}}

test char-9.3 {a slew without its stage result fails} -body {
    set entry [char_test::grid_entry]
    odchar::grid_tables $entry [dict remove [char_test::grid_results $entry] {typ sabl_and2_x1 0 1}] \
        typ sabl_and2_x1
} -returnCodes error -result {odchar: sabl_and2_x1 at typ: no grid result for arc 0 at slew 1}

test char-9.4 {a cell without a leakage state fails} -body {
    set entry [char_test::grid_entry]
    set results [char_test::grid_results $entry]
    dict set entry leakage {}
    odchar::grid_tables $entry $results typ sabl_and2_x1
} -returnCodes error -result {odchar: sabl_and2_x1 at typ has no leakage state}

file delete -force $char_dir
cleanupTests

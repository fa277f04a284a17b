# ==============================================================================
#  switch.tcl    Switch-level check of a network against its function
# ==============================================================================

namespace eval od {
    # Drive strengths of a conducting device.  A device whose gate is tied
    # to a supply is always on and ratioed against the others, as the SABL
    # bridge is, so it is weak.
    variable switch_strong 2
    variable switch_weak   1
    variable switch_rounds 200
}

# ------------------------------------------------------------------------------
#  Settling
# ------------------------------------------------------------------------------

# Node values are 0, 1 or X.  FIXED holds the supplies and inputs, STATE
# the value every other node held before.  Each round finds, for every
# free node, the strongest conducting path to a node fixed at 0 and at 1;
# a path is as strong as its weakest device.  Only the strongest changes
# of a round are applied, so of two sense nodes that both see a path to
# ground the one with the stronger path falls first and the sense pair
# then holds the other high.  A node with no path keeps its charge.
proc od::switch_settle {devices fixed state} {
    variable switch_strong
    variable switch_weak
    variable switch_rounds

    for {set round 0} {$round < $switch_rounds} {incr round} {
        set value [dict merge $state $fixed]

        # Conducting devices
        set links {}
        dict for {name device} $devices {
            set gate [dict get $device g]
            set level [expr {[dict exists $value $gate] ? [dict get $value $gate] : "X"}]
            set on [expr {[dict get $device type] eq "nmos" ? "1" : "0"}]
            if {$level ne $on} continue
            set strength [expr {$gate in {VDD VSS} ? $switch_weak : $switch_strong}]
            lappend links [list [dict get $device d] [dict get $device s] $strength]
        }

        # Strongest path to each level
        foreach level {0 1} {
            set drive [dict create]
            set changed 1
            while {$changed} {
                set changed 0
                foreach link $links {
                    lassign $link a b strength
                    foreach {from to} [list $a $b $b $a] {
                        if {[dict exists $fixed $to]} continue
                        if {[dict exists $fixed $from]} {
                            set reach [expr {[dict get $fixed $from] eq $level ? $strength : 0}]
                        } elseif {[dict exists $drive $from]} {
                            set reach [expr {min($strength, [dict get $drive $from])}]
                        } else {
                            continue
                        }
                        if {$reach > 0 && (![dict exists $drive $to] || $reach > [dict get $drive $to])} {
                            dict set drive $to $reach
                            set changed 1
                        }
                    }
                }
            }
            set drives($level) $drive
        }

        # Strongest changes only
        set changes {}
        set top 0
        dict for {node old} $state {
            set low [expr {[dict exists $drives(0) $node] ? [dict get $drives(0) $node] : 0}]
            set high [expr {[dict exists $drives(1) $node] ? [dict get $drives(1) $node] : 0}]
            if {$low == 0 && $high == 0} continue
            set new [expr {$low > $high ? "0" : ($high > $low ? "1" : "X")}]
            if {$new eq $old} continue
            set strength [expr {max($low, $high)}]
            lappend changes $node $new $strength
            set top [expr {max($top, $strength)}]
        }
        if {[llength $changes] == 0} {
            return $state
        }
        foreach {node new strength} $changes {
            if {$strength == $top} {
                dict set state $node $new
            }
        }
    }
    od::fail "the network does not settle in $switch_rounds rounds"
}

# ------------------------------------------------------------------------------
#  Function
# ------------------------------------------------------------------------------

# Value of a function text in od or Verilog notation (! or ~, &, ^, |,
# parentheses and pin names) for the pin values of ASSIGNMENT
proc od::switch_value {text assignment} {
    if {![regexp {^[A-Za-z0-9_&|^!~() ]+$} $text]} {
        od::fail "function \"$text\" holds a character the switch check can't read"
    }
    set bare {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $text] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $assignment $token]} {
                od::fail "function \"$text\" names $token, which is no input"
            }
            set token [dict get $assignment $token]
        }
        append bare [string map {~ !} $token]
    }
    if {[catch {expr "($bare) ? 1 : 0"} value]} {
        od::fail "function \"$text\" can't be evaluated: $value"
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Check
# ------------------------------------------------------------------------------

# Every legal input vector is applied to NETWORK (a dict with devices,
# inputs, outputs, pairs and function, as od::net gives) and each output
# is compared with its function.  A clocked network (input CLK) settles
# first in precharge, with CLK and every data input low, then with CLK high
# before any pair is set, then as the pairs are set one after another in
# their order; a static one settles from unknown values.  Returns the list
# of problems, empty when the network computes its function.
proc od::switch_problems {network} {
    foreach key {devices inputs outputs function} {
        if {![dict exists $network $key]} {
            od::fail "the network has no $key"
        }
    }
    set devices [dict get $network devices]
    set inputs [dict get $network inputs]
    set outputs [dict get $network outputs]
    set function [dict get $network function]
    set pairs [expr {[dict exists $network pairs] ? [dict get $network pairs] : {}}]
    if {[dict size $devices] == 0} {
        od::fail "the network has no devices"
    }
    foreach output $outputs {
        if {![dict exists $function $output]} {
            od::fail "output $output has no function"
        }
    }

    # Free inputs: one of each input pair, and CLK apart
    set complements [dict create]
    foreach pair $pairs {
        lassign $pair true false
        if {$true in $inputs && $false in $inputs} {
            dict set complements $false $true
        }
    }
    set clocked [expr {"CLK" in $inputs}]
    set free {}
    foreach input $inputs {
        if {$input ne "CLK" && ![dict exists $complements $input]} {
            lappend free $input
        }
    }

    # Free nodes
    set nodes {}
    dict for {name device} $devices {
        foreach key {d g s} {
            set node [dict get $device $key]
            if {$node ni $inputs && $node ni {VDD VSS}} {
                dict set nodes $node X
            }
        }
    }
    foreach output $outputs {
        if {![dict exists $nodes $output]} {
            od::fail "output $output is on no device"
        }
    }

    set problems {}
    for {set vector 0} {$vector < (1 << [llength $free])} {incr vector} {
        set assignment [od::expr_vector $free $vector]
        dict for {false true} $complements {
            dict set assignment $false [expr {1 - [dict get $assignment $true]}]
        }
        set label [join [lmap {pin level} $assignment {string cat $pin = $level}] " "]
        set phases {}
        if {$clocked} {
            set precharge [dict create CLK 0]
            foreach input $inputs {
                dict set precharge $input 0
            }
            lappend phases precharge $precharge
            dict set assignment CLK 1

            # Pairs that arrive after CLK: no output may rise before the last
            set arriving [dict replace $precharge CLK 1]
            set waiting [dict values $complements]
            dict for {false true} $complements {
                lappend phases "CLK high before [join $waiting {, }]" $arriving
                dict set arriving $true [dict get $assignment $true]
                dict set arriving $false [dict get $assignment $false]
                set waiting [lrange $waiting 1 end]
            }
        }
        lappend phases evaluation $assignment

        set state $nodes
        foreach {phase levels} $phases {
            if {[catch {od::switch_settle $devices [dict merge {VDD 1 VSS 0} $levels] $state} state options]} {
                if {[dict get $options -errorcode] ne "OD"} {
                    return -options $options $state
                }
                lappend problems "$label, $phase: [string range $state 4 end]"
                break
            }
            foreach output $outputs {
                set want [od::switch_value [dict get $function $output] $levels]
                set got [dict get $state $output]
                if {$got ne $want} {
                    lappend problems "$label, $phase: $output is $got, its function gives $want"
                }
            }
        }
    }
    return $problems
}

proc od::switch_check {cell} {
    set net [od::net $cell]
    if {[llength [dict get $net outputs]] == 0} {
        return
    }
    set problems [od::switch_problems $net]
    if {[llength $problems] > 0} {
        set shown [lrange $problems 0 3]
        if {[llength $problems] > 4} {
            lappend shown "[expr {[llength $problems] - 4}] more"
        }
        od::fail "the network of $cell does not compute its function: [join $shown {; }]"
    }
}

# ------------------------------------------------------------------------------
#  Schematic
# ------------------------------------------------------------------------------

# Devices of a subcircuit written by od::write_spice, as a network for
# od::switch_problems; the ports are returned under the key ports
proc od::switch_read_spice {file cell} {
    if {![file readable $file]} {
        od::fail "schematic $file can't be read"
    }
    set models {sg13_hv_nmos nmos sg13_hv_pmos pmos}
    set devices [dict create]
    set ports {}
    set inside 0
    set ended 0
    set number 0
    foreach line [split [od::read_text $file] \n] {
        incr number
        set text [string trim $line]
        if {$text eq {} || [string index $text 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $text]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$key eq ".ends"} {
            if {$inside} {
                set inside 0
                set ended 1
            }
            continue
        }
        if {!$inside} continue
        if {[string index $key 0] ne "x" || [llength $words] < 6 ||
                ![dict exists $models [lindex $words 5]]} {
            od::fail "$file:$number: unexpected line \"$text\""
        }
        lassign $words name d g s b model
        dict set devices $name [dict create type [dict get $models $model] d $d g $g s $s b $b]
    }
    if {!$ended} {
        od::fail "$file holds no complete subcircuit $cell"
    }
    return [dict create devices $devices ports $ports]
}

# Inputs, outputs and assign lines of a model written by od::views, as the
# rest of a network for od::switch_problems; an input X with an input X_N
# makes a pair
proc od::switch_read_verilog {file cell} {
    if {![file readable $file]} {
        od::fail "model $file can't be read"
    }
    set inputs {}
    set outputs {}
    set function {}
    set inside 0
    set ended 0
    set number 0
    foreach line [split [od::read_text $file] \n] {
        incr number
        set text [string trim $line]
        if {[regexp {^module\s+(\S+)\s*\(} $text -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {!$inside} continue
        if {$text eq "endmodule"} {
            set inside 0
            set ended 1
        } elseif {[regexp {^input\s+(\w+);$} $text -> pin]} {
            lappend inputs $pin
        } elseif {[regexp {^output\s+(\w+);$} $text -> pin]} {
            lappend outputs $pin
        } elseif {[regexp {^assign\s+(\w+)\s*=\s*(.+);$} $text -> pin value]} {
            dict set function $pin $value
        } elseif {[regexp {^(assign|input|output)\M} $text]} {
            od::fail "$file:$number: unexpected line \"$text\""
        }
    }
    if {!$ended} {
        od::fail "$file holds no complete module $cell"
    }
    set pairs {}
    foreach pin $inputs {
        if {"${pin}_N" in $inputs} {
            lappend pairs [list $pin ${pin}_N]
        }
    }
    return [dict create inputs $inputs outputs $outputs function $function pairs $pairs]
}

# Network of a cell from its schematic and model views
proc od::switch_view {spice verilog cell} {
    set model [od::switch_read_verilog $verilog $cell]
    set schematic [od::switch_read_spice $spice $cell]
    foreach pin [concat [dict get $model inputs] [dict get $model outputs]] {
        if {$pin ni [dict get $schematic ports]} {
            od::fail "pin $pin of the model $verilog is no port of $spice"
        }
    }
    return [dict merge $model [dict create devices [dict get $schematic devices]]]
}

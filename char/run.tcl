# ==============================================================================
#  run.tcl    Stages of a characterisation run
# ==============================================================================

namespace eval ::odchar {
    # Input ramp of the capacitance, leakage and load pilot runs
    variable pilot_slew 100e-12
    variable ns 1e-9
    variable pf 1e-12
}

# ------------------------------------------------------------------------------
#  Stage runner
# ------------------------------------------------------------------------------

# Writes each job's deck, runs them all in the pool and returns, for each
# job key, its points and the values of their measures by point
proc ::odchar::stage {name jobs workers folder} {
    set decks {}
    set by_deck [dict create]
    foreach {key job} $jobs {
        set corner [dict get $job corner]
        set description [dict get $job description]
        set cell [dict get $description name]
        set tag [string map {" " - / -} $key]
        set run_folder [file join $folder [dict get $corner name] $cell $name-$tag]
        file delete -force $run_folder
        file mkdir $run_folder
        set deck [file join $run_folder $name.sp]
        set measures [deck_write $deck "$cell $name $key at [dict get $corner name]" \
            $corner $description [dict get $job points] [dict get $job netlist]]
        lappend decks $deck
        dict set by_deck $deck [list $key $measures [dict get $job points]]
    }
    set runs [pool_run $decks $workers]

    set results [dict create]
    set seconds 0
    foreach deck $decks {
        lassign [dict get $by_deck $deck] key measures points
        set values [results_read $deck [dict get $runs $deck] $measures]
        set seconds [expr {$seconds + [dict get $runs $deck seconds]}]
        set by_point [dict create]
        foreach measure $measures {
            dict set by_point [dict get $measure point] [dict get $measure quantity] \
                [dict get $values [dict get $measure name]]
        }
        dict set results $key [dict create points $points values $by_point]
    }
    puts [format "odchar: %-6s %3d runs, %6.1f s of ngspice" $name [llength $decks] $seconds]
    return $results
}

# ------------------------------------------------------------------------------
#  Points of each stage
# ------------------------------------------------------------------------------

# Capacitance of every input and leakage of every state
proc ::odchar::setup_points {description} {
    variable pilot_slew
    set points {}
    set id 0
    set light 1e-15
    set inputs [dict get $description inputs]
    switch [dict get $description kind] {
        static {
            foreach pin $inputs {
                set others [lsearch -all -inline -exact -not $inputs $pin]
                foreach side [assignments $others] {
                    lappend points [dict create id [incr id] kind cap pin $pin levels $side \
                        slew $pilot_slew other_load $light]
                }
            }
            foreach state [assignments $inputs] {
                lappend points [dict create id [incr id] kind leak levels $state \
                    slew $pilot_slew other_load $light]
            }
        }
        dynamic {
            set data [dict get $description data]
            foreach input $data {
                foreach state [assignments $data] {
                    lappend points [dict create id [incr id] kind cap pin $input \
                        levels [dict replace [rail_levels $state] CLK 0] slew $pilot_slew other_load $light]
                }
            }
            foreach state [assignments $data] {
                lappend points [dict create id [incr id] kind cap pin CLK \
                    levels [rail_levels $state] slew $pilot_slew other_load $light]
                foreach clock {0 1} {
                    lappend points [dict create id [incr id] kind leak \
                        levels [dict replace [rail_levels $state] CLK $clock] slew $pilot_slew other_load $light]
                }
            }
        }
    }
    return $points
}

# Arcs whose tables the pilots follow: each output's first side state
proc ::odchar::pilot_arcs {arcs} {
    set chosen {}
    foreach arc $arcs {
        if {[dict get $arc kind] in {combinational clock}} {
            lappend chosen [dict replace $arc sides [lrange [dict get $arc sides] 0 0]]
        }
    }
    return $chosen
}

# Points of every side state, slew and load of the arcs; a point's kind is
# its arc's
proc ::odchar::arc_points {arcs slews loads other_load clock_slew} {
    set points {}
    set id 0
    foreach arc $arcs {
        foreach side [dict get $arc sides] {
            foreach slew $slews {
                foreach load $loads {
                    lappend points [dict create id [incr id] kind [dict get $arc kind] pin [dict get $arc pin] \
                        output [dict get $arc output] levels [dict get $side levels] \
                        rises [dict get $side rises] slew $slew load $load \
                        other_load $other_load clock_slew $clock_slew]
                }
            }
        }
    }
    return $points
}

# Points of a clock arc for its release tables, with the set rails falling
# each lag after CLK; the held points are the arc's own
proc ::odchar::release_points {arc slews loads other_load clock_slew} {
    variable release_lags
    set points {}
    foreach lag $release_lags {
        foreach point [arc_points [list $arc] $slews $loads $other_load $clock_slew] {
            lappend points [dict replace $point id [expr {[llength $points] + 1}] kind release lag $lag]
        }
    }
    return $points
}

# One deck's work for a cell at a corner
proc ::odchar::job {entry points} {
    return [dict create corner [dict get $entry corner] description [dict get $entry description] \
        netlist [dict get $entry netlist] points $points]
}

# Delay and transition of each pilot arc along the swept axis
proc ::odchar::pilot_curves {result} {
    set curves [dict create]
    foreach point [dict get $result points] {
        set values [dict get $result values [dict get $point id]]
        foreach quantity {delay_rise delay_fall slew_rise slew_fall} {
            dict lappend curves [list [dict get $point pin] [dict get $point output] $quantity] \
                [dict get $values $quantity]
        }
    }
    return $curves
}

# ------------------------------------------------------------------------------
#  Setup figures
# ------------------------------------------------------------------------------

# Rise and fall capacitance of every input pin, largest over its states,
# input energy of precharged pairs, and leakage power by state
proc ::odchar::setup_figures {description corner result} {
    set vdd [dict get $corner vdd]
    set capacitance [dict create]
    set pin_energy [dict create]
    set leakage {}
    foreach point [dict get $result points] {
        set values [dict get $result values [dict get $point id]]
        set levels [dict get $point levels]
        switch [dict get $point kind] {
            cap {
                dict for {quantity value} $values {
                    if {[lindex $quantity 0] ni {charge1 charge2}} continue
                    set pin [lindex $quantity 1]
                    set first_rises [expr {$pin eq "CLK" || [dict get $description kind] eq "static" ?
                        1 : ![dict get $levels $pin]}]
                    set edge [expr {([lindex $quantity 0] eq "charge1") == $first_rises ? "rise" : "fall"}]
                    dict lappend capacitance $pin $edge [expr {abs($value) / $vdd}]
                }
                if {[dict get $point pin] ne "CLK" && [dict get $description kind] eq "dynamic"} {
                    set pin [dict get $point pin]
                    set rises [expr {![dict get $levels $pin]}]
                    set first [expr {[dict get $values energy1] * $vdd}]
                    set second [expr {[dict get $values energy2] * $vdd}]
                    dict lappend pin_energy $pin [expr {$rises ? $first : $second}] [expr {$rises ? $second : $first}]
                }
            }
            leak {
                lappend leakage [list $levels [expr {[dict get $values leakage] * $vdd}]]
            }
        }
    }

    set pins [dict create]
    dict for {pin list} $capacitance {
        set rise {}
        set fall {}
        foreach {edge value} $list {
            lappend [expr {$edge eq "rise" ? "rise" : "fall"}] $value
        }
        dict set pins $pin [dict create rise [worst $rise] fall [worst $fall]]
    }
    set energies [dict create]
    dict for {pin list} $pin_energy {
        set rise 0
        set fall 0
        foreach {up down} $list {
            set rise [expr {$rise + $up}]
            set fall [expr {$fall + $down}]
        }
        set count [expr {[llength $list] / 2}]
        dict set energies $pin [dict create rise [expr {$rise / $count}] fall [expr {$fall / $count}]]
    }
    return [dict create pins $pins pin_energy $energies leakage $leakage]
}

# ------------------------------------------------------------------------------
#  Characterisation
# ------------------------------------------------------------------------------

# cells is a list of {name verilog netlist area}; returns a dict from corner
# and cell to the cell's description, axes, tables and figures
proc ::odchar::characterise {cells corner_names workers folder} {
    variable pilot_slew
    variable fanout_span
    variable ns
    variable pf

    set library [dict create]
    set setup_jobs {}
    foreach corner_name $corner_names {
        set corner [corner $corner_name]
        foreach entry $cells {
            lassign $entry name verilog netlist area
            set description [cell_describe $name $verilog $netlist]
            set arcs [cell_arcs $description]
            dict set library $corner_name $name [dict create description $description \
                arcs $arcs area $area corner $corner netlist $netlist]
            if {[dict get $description kind] ne "none"} {
                lappend setup_jobs [list $corner_name $name] [dict create corner $corner \
                    description $description netlist $netlist points [setup_points $description]]
            }
        }
    }
    if {$setup_jobs eq {}} {
        return $library
    }

    # Capacitance and leakage
    set results [stage setup $setup_jobs $workers $folder]
    set load_jobs {}
    dict for {key result} $results {
        lassign $key corner_name name
        set entry [dict get $library $corner_name $name]
        set figures [setup_figures [dict get $entry description] [dict get $entry corner] $result]
        set lightest {}
        dict for {pin edges} [dict get $figures pins] {
            lappend lightest [worst [dict values $edges]]
        }
        set low [round_to [least $lightest] $pf]
        set loads [geometric $low [expr {$fanout_span * $low}] 7 $pf]
        dict set library $corner_name $name [dict merge $entry $figures [dict create load_pilot $loads]]
        set arcs [pilot_arcs [dict get $entry arcs]]
        lappend load_jobs $key [job $entry [arc_points $arcs [list $pilot_slew] $loads $low $pilot_slew]]
    }

    # Load pilot: the slew range and the load axis
    set results [stage loads $load_jobs $workers $folder]
    set slew_jobs {}
    dict for {key result} $results {
        lassign $key corner_name name
        set entry [dict get $library $corner_name $name]
        set loads [dict get $entry load_pilot]
        set curves [pilot_curves $result]
        set first {}
        set last {}
        foreach point [dict get $result points] {
            set values [dict get $result values [dict get $point id]]
            set position [lsearch -exact $loads [dict get $point load]]
            if {$position == 0} {
                lappend first [dict get $values slew_rise] [dict get $values slew_fall]
            }
            if {$position == 6} {
                lappend last [dict get $values slew_rise] [dict get $values slew_fall]
            }
        }
        lassign [bend_point $loads [dict values $curves]] bend miss
        set load_axis [axis_from_pilot $loads $bend]
        set slews [geometric [round_to [least $first] $ns] [round_to [worst $last] $ns] 7 $ns]
        dict set library $corner_name $name loads $load_axis
        dict set library $corner_name $name slew_pilot $slews
        dict set library $corner_name $name load_bend [list $bend $miss]
        set middle_load [lindex $loads 3]
        set arcs [pilot_arcs [dict get $entry arcs]]
        lappend slew_jobs $key [job $entry \
            [arc_points $arcs $slews [list $middle_load] [lindex $loads 0] [lindex $slews 3]]]
    }

    # Slew pilot: the slew axis
    set results [stage slews $slew_jobs $workers $folder]
    set grid_jobs {}
    dict for {key result} $results {
        lassign $key corner_name name
        set entry [dict get $library $corner_name $name]
        set slews [dict get $entry slew_pilot]
        lassign [bend_point $slews [dict values [pilot_curves $result]]] bend miss
        set slew_axis [axis_from_pilot $slews $bend]
        dict set library $corner_name $name slews $slew_axis
        dict set library $corner_name $name slew_bend [list $bend $miss]

        # One deck for each arc and slew: instances whose input ramps line up
        # share their busy time steps
        set loads [dict get $entry loads]
        set clock_slew [lindex $slew_axis [middle $slew_axis]]
        set arc_number 0
        foreach arc [dict get $entry arcs] {
            set slew_number 0
            foreach slew $slew_axis {
                lappend grid_jobs [list $corner_name $name $arc_number $slew_number] \
                    [job $entry [arc_points [list $arc] [list $slew] $loads [lindex $loads 0] $clock_slew]]
                if {[dict get $arc kind] eq "clock"} {
                    lappend grid_jobs [list $corner_name $name $arc_number $slew_number release] \
                        [job $entry [release_points $arc [list $slew] $loads [lindex $loads 0] $clock_slew]]
                }
                incr slew_number
            }
            incr arc_number
        }
    }

    # Full tables
    set results [stage grid $grid_jobs $workers $folder]
    dict for {corner_name cells_of_corner} $library {
        dict for {name entry} $cells_of_corner {
            if {[dict get $entry description kind] eq "none"} continue
            dict set library $corner_name $name tables [grid_tables $entry $results $corner_name $name]
        }
    }
    return $library
}

# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

# Delay and slew tables hold the slowest side state at every point, and a
# clock arc's release tables the slowest of its held and release points;
# energy tables the mean over side states, less the load's charge and leakage
proc ::odchar::grid_tables {entry results corner_name name} {
    set vdd [dict get $entry corner vdd]
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    if {[llength [dict get $entry leakage]] == 0} {
        error "odchar: $name at $corner_name has no leakage state"
    }
    set leakage 0
    foreach state [dict get $entry leakage] {
        set leakage [expr {$leakage + [lindex $state 1]}]
    }
    set leakage [expr {$leakage / [llength [dict get $entry leakage]]}]

    set tables {}
    set arc_number 0
    foreach arc [dict get $entry arcs] {
        set quantities [expr {[dict get $arc kind] eq "late" ?
            {delay_rise slew_rise} : {delay_rise slew_rise delay_fall slew_fall energy_rise energy_fall}}]
        set collected [dict create]
        for {set slew_number 0} {$slew_number < [llength $slews]} {incr slew_number} {
            set key [list $corner_name $name $arc_number $slew_number]
            if {![dict exists $results $key]} {
                error "odchar: $name at $corner_name: no grid result for arc $arc_number at slew $slew_number"
            }
            set stage_results [list [dict get $results $key]]
            if {[dict get $arc kind] eq "clock"} {
                set release [concat $key release]
                if {![dict exists $results $release]} {
                    error "odchar: $name at $corner_name: no release result for arc $arc_number at slew $slew_number"
                }
                lappend stage_results [dict get $results $release]
            }
            foreach result $stage_results {
                foreach point [dict get $result points] {
                    set values [dict get $result values [dict get $point id]]
                    set cell_key [list [lsearch -exact $slews [dict get $point slew]] \
                        [lsearch -exact $loads [dict get $point load]]]
                    set point_quantities [expr {[dict get $point kind] eq "release" ?
                        {delay_fall slew_fall} : $quantities}]
                    foreach quantity $point_quantities {
                        if {[dict exists $values "$quantity first"]} {
                            dict lappend collected $quantity $cell_key [dict get $values "$quantity first"]
                        }
                        set value [dict get $values $quantity]
                        if {[string match energy_* $quantity]} {
                            set half [half_period [expr {max([dict get $point slew], [dict get $point clock_slew])}]]
                            set value [expr {$value * $vdd - $leakage * $half}]
                            if {$quantity eq "energy_rise"} {
                                set value [expr {$value - [dict get $point load] * $vdd * $vdd}]
                            }
                        }
                        dict lappend collected $quantity $cell_key $value
                    }
                }
            }
        }
        set arc_tables [dict create]
        foreach quantity $quantities {
            set by_cell [dict create]
            foreach {cell_key value} [dict get $collected $quantity] {
                dict lappend by_cell $cell_key $value
            }
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    set values [dict get $by_cell [list $i $j]]
                    if {[string match energy_* $quantity]} {
                        set sum 0
                        foreach value $values {
                            set sum [expr {$sum + $value}]
                        }
                        lappend row [expr {$sum / [llength $values]}]
                    } else {
                        lappend row [worst $values]
                    }
                }
                lappend rows $row
            }
            dict set arc_tables $quantity $rows
        }
        lappend tables $arc_tables
        incr arc_number
    }
    return $tables
}

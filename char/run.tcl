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

# Slowest release of each point of a clock arc's held result, by side
# levels and load: the delay and the fall transition, each the larger of
# both cycles
proc ::odchar::held_releases {result} {
    set held [dict create]
    foreach point [dict get $result points] {
        set values [dict get $result values [dict get $point id]]
        set release {}
        foreach quantity {delay_fall slew_fall} {
            set found [list [dict get $values $quantity]]
            if {[dict exists $values "$quantity first"]} {
                lappend found [dict get $values "$quantity first"]
            }
            lappend release [worst $found]
        }
        dict set held [list [dict get $point levels] [dict get $point load]] $release
    }
    return $held
}

proc ::odchar::held_of {table point} {
    set where [list [dict get $point levels] [dict get $point load]]
    if {![dict exists $table $where]} {
        error "odchar: no held release for the point of [dict get $point output] at load [dict get $point load], [dict get $point levels]"
    }
    return [dict get $table $where]
}

# The span of a point's release: the set rail falls during the output's
# own fall at lags within it of the held delay, half the sum of the ramp
# and the held fall transition
proc ::odchar::release_span {slew transition} {
    return [expr {0.5 * ([ramp $slew] + $transition)}]
}

# Points of a clock arc at one slew whose set rails fall the held delay
# plus share times the release span after CLK; a lag below zero is left
# out, as lag 0 is a fixed lag
proc ::odchar::window_points {arc slew loads other_load clock_slew held share} {
    set points {}
    foreach point [arc_points [list $arc] [list $slew] $loads $other_load $clock_slew] {
        lassign [held_of $held $point] delay transition
        set lag [expr {$delay + $share * [release_span $slew $transition]}]
        if {$lag < 0} continue
        lappend points [dict replace $point id [expr {[llength $points] + 1}] kind release lag $lag]
    }
    return $points
}

# Every release result of a clock arc at one slew: the fixed lags, the
# window and the refinements, whose keys extend {key release}
proc ::odchar::release_results {results key} {
    set prefix [concat $key release]
    set found {}
    dict for {result_key result} $results {
        if {[lrange $result_key 0 [llength $prefix]-1] eq $prefix} {
            lappend found $result
        }
    }
    return $found
}

# Lags run so far at each point of a clock arc at one slew, by side levels
# and load: a list of {lag delay transition} from every release result
proc ::odchar::release_runs {results key} {
    set runs [dict create]
    foreach result [release_results $results $key] {
        foreach point [dict get $result points] {
            set values [dict get $result values [dict get $point id]]
            dict lappend runs [list [dict get $point levels] [dict get $point load]] \
                [list [dict get $point lag] [dict get $values delay_fall] [dict get $values slew_fall]]
        }
    }
    return $runs
}

# Lags of a refinement at one point: step either side of the lag of the
# slowest delay and of the slowest transition run so far, in that order.
# Lags a step apart bracket the slowest release, and each refinement
# halves the bracket.  A table whose held pairs are at least as slow as
# every lag is not refined; a lag below zero or within half a step of one
# run or chosen is {}.
proc ::odchar::refine_lags {runs step held} {
    set by_lag [lsort -real -index 0 $runs]
    set taken [lmap run $by_lag {lindex $run 0}]
    set lags {}
    foreach column {1 2} held_value $held {
        set values [lmap run $by_lag {lindex $run $column}]
        set index 0
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[lindex $values $i] > [lindex $values $index]} {
                set index $i
            }
        }
        set refine [expr {[lindex $values $index] > $held_value}]
        foreach side {-1 1} {
            set lag [expr {[lindex $by_lag $index 0] + $side * $step}]
            set keep [expr {$refine && $lag >= 0}]
            foreach other $taken {
                if {abs($other - $lag) < 0.5 * $step} {
                    set keep 0
                }
            }
            if {$keep} {
                lappend lags $lag
                lappend taken $lag
            } else {
                lappend lags {}
            }
        }
    }
    return $lags
}

# Points of a refinement of a clock arc at one slew, in four sets by the
# place of their lag in refine_lags; share times each point's release span
# is the step
proc ::odchar::refine_points {arc slew loads other_load clock_slew held runs share} {
    set sets [lrepeat 4 {}]
    foreach point [arc_points [list $arc] [list $slew] $loads $other_load $clock_slew] {
        set where [list [dict get $point levels] [dict get $point load]]
        if {![dict exists $runs $where]} {
            error "odchar: no release run for the point of [dict get $point output] at load [dict get $point load], [dict get $point levels]"
        }
        lassign [held_of $held $point] delay transition
        set index 0
        set step [expr {$share * [release_span $slew $transition]}]
        foreach lag [refine_lags [dict get $runs $where] $step [list $delay $transition]] {
            if {$lag ne {}} {
                set group [lindex $sets $index]
                lappend group [dict replace $point id [expr {[llength $group] + 1}] kind release lag $lag]
                lset sets $index $group
            }
            incr index
        }
    }
    return $sets
}

# Jobs of a release stage for every clock arc and slew of the library: the
# window around the held release, one deck a share, or a refinement of
# step share, one deck a set
proc ::odchar::release_jobs {library results stage {level 0} {share 0}} {
    variable release_window
    set jobs {}
    dict for {corner_name cells_of_corner} $library {
        dict for {name entry} $cells_of_corner {
            if {[dict get $entry description kind] eq "none"} continue
            set slews [dict get $entry slews]
            set loads [dict get $entry loads]
            set clock_slew [lindex $slews [middle $slews]]
            set arc_number -1
            foreach arc [dict get $entry arcs] {
                incr arc_number
                if {[dict get $arc kind] ne "clock"} continue
                for {set slew_number 0} {$slew_number < [llength $slews]} {incr slew_number} {
                    set key [list $corner_name $name $arc_number $slew_number]
                    if {![dict exists $results $key]} {
                        error "odchar: $name at $corner_name: no grid result for arc $arc_number at slew $slew_number"
                    }
                    set held [held_releases [dict get $results $key]]
                    set slew [lindex $slews $slew_number]
                    if {$stage eq "window"} {
                        set index 0
                        foreach window_share $release_window {
                            set points [window_points $arc $slew $loads [lindex $loads 0] $clock_slew $held $window_share]
                            if {[llength $points]} {
                                lappend jobs [concat $key release window $index] [job $entry $points]
                            }
                            incr index
                        }
                    } else {
                        set sets [refine_points $arc $slew $loads [lindex $loads 0] $clock_slew $held \
                            [release_runs $results $key] $share]
                        set index 0
                        foreach points $sets {
                            if {[llength $points]} {
                                lappend jobs [concat $key release refine$level $index] [job $entry $points]
                            }
                            incr index
                        }
                    }
                }
            }
        }
    }
    return $jobs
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
    variable release_refine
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

    # Full tables, then release lags around each point's held release and
    # refinements either side of each table's slowest lag
    set results [stage grid $grid_jobs $workers $folder]
    set results [dict merge $results [stage window [release_jobs $library $results window] $workers $folder]]
    set level 0
    foreach share $release_refine {
        set jobs [release_jobs $library $results refine $level $share]
        if {[llength $jobs]} {
            set results [dict merge $results [stage refine$level $jobs $workers $folder]]
        }
        incr level
    }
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
# clock arc's release tables the slowest of its held points and of every
# release result of its slew;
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
                lappend stage_results {*}[release_results $results $key]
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

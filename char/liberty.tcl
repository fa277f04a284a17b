# ==============================================================================
#  liberty.tcl    Liberty writer
# ==============================================================================

namespace eval ::odchar {
    variable generator "char/char.tcl (make lib)"
}

# ------------------------------------------------------------------------------
#  Groups
# ------------------------------------------------------------------------------

proc ::odchar::number {value} {
    return [format %.5g $value]
}

proc ::odchar::index_text {values unit} {
    set printed {}
    foreach value $values {
        lappend printed [format %.4g [expr {$value / $unit}]]
    }
    return [join $printed {, }]
}

# One table group; rows run over the first index, values in the unit
proc ::odchar::liberty_table {indent kind template first second rows unit} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 (\"[index_text $first 1e-9]\");" \
        "$pad  index_2 (\"[index_text $second 1e-12]\");" \
        "$pad  values ( \\"]
    set count [llength $rows]
    set number 0
    foreach row $rows {
        incr number
        set printed {}
        foreach value $row {
            lappend printed [number [expr {$value / $unit}]]
        }
        lappend lines "$pad    \"[join $printed {, }]\"[expr {$number < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Liberty condition of a state of levels
proc ::odchar::when_text {levels} {
    set terms {}
    foreach name [lsort [dict keys $levels]] {
        lappend terms [expr {[dict get $levels $name] ? $name : "!$name"}]
    }
    return [join $terms &]
}

# ------------------------------------------------------------------------------
#  Cell
# ------------------------------------------------------------------------------

proc ::odchar::liberty_cell {name entry} {
    set description [dict get $entry description]
    set kind [dict get $description kind]
    set lines [list "  cell ($name) \{" "    area : [number [dict get $entry area]];"]
    if {$kind eq "none"} {
        lappend lines "    dont_touch : true;" "    dont_use : true;"
        if {[string match *fill* $name]} {
            lappend lines "    is_filler_cell : true;"
        }
    }
    if {$kind ne "none"} {
        set total 0
        foreach state [dict get $entry leakage] {
            set total [expr {$total + [lindex $state 1]}]
        }
        lappend lines "    cell_leakage_power : [number [expr {$total / [llength [dict get $entry leakage]] / 1e-12}]];"
        foreach state [dict get $entry leakage] {
            lassign $state levels power
            lappend lines "    leakage_power () \{" "      when : \"[when_text $levels]\";" \
                "      value : [number [expr {$power / 1e-12}]];" "    \}"
        }
    }
    lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}"
    if {$kind eq "none"} {
        lappend lines "  \}"
        return [join $lines \n]
    }

    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    set delay_template delay_$name
    set energy_template energy_$name

    # Inputs
    foreach pin [dict get $description inputs] {
        set capacitance [dict get $entry pins $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "    pin ($pin) \{" "      direction : input;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      capacitance : [number [expr {max($rise, $fall) / 1e-12}]];" \
            "      rise_capacitance : [number [expr {$rise / 1e-12}]];" \
            "      fall_capacitance : [number [expr {$fall / 1e-12}]];" \
            "      max_transition : [index_text [lrange $slews end end] 1e-9];"
        if {[dict exists $entry pin_energy $pin]} {
            set energy [dict get $entry pin_energy $pin]
            lappend lines "      internal_power () \{" \
                "        rise_power (scalar) \{" "          values (\"[number [expr {[dict get $energy rise] / 1e-12}]]\");" "        \}" \
                "        fall_power (scalar) \{" "          values (\"[number [expr {[dict get $energy fall] / 1e-12}]]\");" "        \}" \
                "      \}"
        }
        lappend lines "    \}"
    }

    # Outputs
    set arcs [dict get $entry arcs]
    set tables [dict get $entry tables]
    foreach output [dict get $description outputs] {
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
            "      function : \"[fn_liberty [dict get $description functions $output]]\";" \
            "      max_capacitance : [index_text [lrange $loads end end] 1e-12];"
        foreach arc $arcs table $tables {
            if {[dict get $arc output] ne $output} continue
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc pin]\";" \
                "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            foreach {quantity group} {delay_rise cell_rise slew_rise rise_transition delay_fall cell_fall slew_fall fall_transition} {
                if {[dict exists $table $quantity]} {
                    lappend lines [liberty_table 8 $group $delay_template $slews $loads [dict get $table $quantity] 1e-9]
                }
            }
            lappend lines "      \}"
            if {[dict exists $table energy_rise]} {
                lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc pin]\";" \
                    [liberty_table 8 rise_power $energy_template $slews $loads [dict get $table energy_rise] 1e-12] \
                    [liberty_table 8 fall_power $energy_template $slews $loads [dict get $table energy_fall] 1e-12] \
                    "      \}"
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------------------

proc ::odchar::liberty_write {path corner cells} {
    variable generator
    variable delay_share
    variable slew_low
    variable slew_high
    variable pilot_slew
    variable fanout_span
    variable bend_limit
    variable late_lag
    variable release_lags
    variable release_window
    variable release_refine

    set lags [lmap lag $release_lags {format %g [expr {$lag / 1e-9}]}]
    set lags [expr {[llength $lags] == 1 ? "lag $lags ns" :
        "lags [join [lrange $lags 0 end-1] {, }] and [lindex $lags end] ns"}]
    set window "[join [lrange $release_window 0 end-1] {, }] and [lindex $release_window end]"
    set refine "[join [lrange $release_refine 0 end-1] {, then }] and then [lindex $release_refine end]"
    set name oddrail_[dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set percent [expr {int(round(100 * $delay_share))}]
    set low [expr {int(round(100 * $slew_low))}]
    set high [expr {int(round(100 * $slew_high))}]
    set paragraphs [list \
        "Generated by $generator from ngspice runs on the netlists that signoff extract writes; not edited by hand." \
        "Delays run between the $percent % crossings of input and output, and transitions between the $low % and $high % crossings. Every input edge is a straight ramp from rail to rail whose $low-$high % time is the slew index." \
        "Loads run geometrically from the cell's lightest input capacitance to $fanout_span times it, and slews from the cell's fastest output transition at the lightest load to its slowest at the heaviest, both from a pilot run with a [format %g [expr {$pilot_slew / 1e-12}]] ps ramp. Each axis has 4 points, and one more where a pilot midpoint's value lies more than [format %g [expr {100 * $bend_limit}]] % of itself off the straight line between its neighbours." \
        "Delay and transition tables hold the slowest side state, and for clocked cells the slower of the first cycle after a long precharge and the second of two equal cycles. The release tables of a clocked cell (CLK falling) hold the slowest of pairs held through both cycles and pairs whose set rail rises [format %g [expr {$late_lag / 1e-9}]] ns after the CLK rise ends and falls a lag after the CLK fall starts, on the CLK ramp: $lags, the held delay plus $window times the release span, half the sum of the CLK ramp and the held fall transition, and then $refine times the span either side of the slowest lag of each table. Energy tables hold the mean over side states, less leakage and, on a rising output, C V^2 of the load, from the second cycle of clocked cells."]
    set lines [list "/* ==============================================================================" \
        "   $name.lib    oddrail hv cells at [dict get $corner section], $vdd V, $temp C" \
        "   =============================================================================="]
    foreach paragraph $paragraphs {
        lappend lines {} {*}[wrap $paragraph 76 "   "]
    }
    lappend lines "*/" "" \
        "library ($name) \{" \
        "  comment : \"oddrail hv cells, generated by $generator\";" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  capacitive_load_unit (1, pf);" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VSS, 0);" \
        "  input_threshold_pct_rise : $percent;" \
        "  input_threshold_pct_fall : $percent;" \
        "  output_threshold_pct_rise : $percent;" \
        "  output_threshold_pct_fall : $percent;" \
        "  slew_lower_threshold_pct_rise : $low;" \
        "  slew_lower_threshold_pct_fall : $low;" \
        "  slew_upper_threshold_pct_rise : $high;" \
        "  slew_upper_threshold_pct_fall : $high;" \
        "  slew_derate_from_library : 1;" \
        "  default_max_transition : [index_text [list [max_index $cells slews]] 1e-9];" \
        "  operating_conditions ([dict get $corner name]) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : [dict get $corner name];"

    # Templates of each characterised cell
    foreach cell [dict keys $cells] {
        set entry [dict get $cells $cell]
        if {[dict get $entry description kind] eq "none"} continue
        lappend lines "  lu_table_template (delay_$cell) \{" \
            "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[index_text [dict get $entry slews] 1e-9]\");" \
            "    index_2 (\"[index_text [dict get $entry loads] 1e-12]\");" "  \}" \
            "  power_lut_template (energy_$cell) \{" \
            "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[index_text [dict get $entry slews] 1e-9]\");" \
            "    index_2 (\"[index_text [dict get $entry loads] 1e-12]\");" "  \}"
    }
    foreach cell [dict keys $cells] {
        lappend lines [liberty_cell $cell [dict get $cells $cell]]
    }
    lappend lines "\}"

    set temporary $path.tmp
    set handle [open $temporary w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $temporary $path
}

# Words of a paragraph in lines of at most the given width
proc ::odchar::wrap {text width indent} {
    set lines {}
    set line $indent
    foreach word [split $text] {
        if {$line ne $indent && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $indent
        }
        # Not expr: it would read an indented number as a number and drop
        # the indent
        if {$line eq $indent} {
            set line $indent$word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

proc ::odchar::max_index {cells key} {
    set values {}
    dict for {cell entry} $cells {
        if {[dict exists $entry $key]} {
            lappend values [lindex [dict get $entry $key] end]
        }
    }
    return [worst $values]
}

# ==============================================================================
#  deck.tcl    ngspice decks of the characteriser
# ==============================================================================

namespace eval ::odchar {
    # Thresholds, shares of the supply
    variable delay_share  0.5
    variable slew_low     0.2
    variable slew_high    0.8

    # Timeline: first edge, and the late rail's lag behind a settled CLK
    variable first_edge   0.5e-9
    variable late_lag     0.2e-9

    # A release point's set rails fall this long after the CLK fall starts:
    # each fixed lag, and lags placed around the point's release with its
    # pairs held, the held delay plus each share of release_window times
    # the release span, half the sum of the ramp and the held fall
    # transition.  Each refinement then runs its share of the span either
    # side of the slowest lag of each table.
    variable release_lags   {0}
    variable release_window {-0.75 -0.25 0.25 0.75}
    variable release_refine {0.25 0.125}

    # Each half period is this long beyond three ramps of the deck's slowest
    variable settle       6e-9

    # Leakage currents of a few pA need a current tolerance far below the
    # default 1 pA
    variable options      "klu method=gear reltol=1e-4"
    variable leak_options "abstol=1e-15"
    variable largest_step 0.2e-9

    # Supply ramp of a deck that starts without an operating point
    variable supply_ramp  0.2e-9
}

# ------------------------------------------------------------------------------
#  Corners and sources
# ------------------------------------------------------------------------------

proc ::odchar::corner_table {} {
    return {
        typ  {section mos_tt vdd 3.3 temp 25}
        slow {section mos_ss vdd 3.0 temp 125}
    }
}

proc ::odchar::corner {name} {
    set table [corner_table]
    if {![dict exists $table $name]} {
        error "odchar: unknown corner '$name' (known: [dict keys $table])"
    }
    return [dict replace [dict get $table $name] name $name]
}

# A straight ramp from 0 to the full swing takes the slew over the share
# between the slew thresholds
proc ::odchar::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

# Piecewise-linear source from a start level and a list of {time level}
# edges, each a ramp that starts at its time
proc ::odchar::pwl {vdd start edges ramp} {
    set level [expr {$start * $vdd}]
    set points [list 0 $level]
    foreach {time to} $edges {
        set target [expr {$to * $vdd}]
        lappend points [format %.6e $time] $level [format %.6e [expr {$time + $ramp}]] $target
        set level $target
    }
    return "pwl([join $points { }])"
}

# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

# Half period of a deck whose slowest input ramp is given
proc ::odchar::half_period {slowest_slew} {
    variable settle
    return [expr {$settle + 3.0 * [ramp $slowest_slew]}]
}

# Writes one deck of many points and returns its measures, each a dict of
# name, point, quantity, and the time by which its target must cross
proc ::odchar::deck_write {path title corner description points netlist} {
    variable supply_ramp
    variable options
    variable leak_options
    variable largest_step
    variable first_edge

    set vdd [dict get $corner vdd]
    set slowest 0
    foreach point $points {
        set slowest [expr {max($slowest, [dict get $point slew])}]
        if {[dict exists $point clock_slew]} {
            set slowest [expr {max($slowest, [dict get $point clock_slew])}]
        }
    }
    set half [half_period $slowest]
    set deck_options $options
    foreach point $points {
        if {[dict get $point kind] eq "leak"} {
            append deck_options " $leak_options"
            break
        }
    }
    set timing [dict create t0 $first_edge half $half vdd $vdd]

    # A deck of release points starts from zero volts with the supply ramped
    # up, not from an operating point, which took over half its run time;
    # the precharge settles within the first edge's lead, and the releases
    # moved by less than 0.02 percent.  A supply step at zero time stopped
    # on a time step too small.
    set start {}
    set supply $vdd
    if {[lsearch -exact -not [lmap point $points {dict get $point kind}] release] < 0} {
        set start " uic"
        set supply "pwl(0 0 [format %.6e $supply_ramp] $vdd)"
    }

    set lines [list "* $title" \
        ".lib [file join [kit_ngspice] models cornerMOShv.lib] [dict get $corner section]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        ".option $deck_options" \
        "vsupply vdd 0 $supply" {}]
    set measures {}
    set control {}
    set stop 0
    foreach point $points {
        lassign [point_lines $description $point $timing] body point_measures point_stop
        lappend lines {*}$body {}
        foreach measure $point_measures {
            lappend control [dict get $measure line]
            lappend measures [dict remove $measure line]
        }
        set stop [expr {max($stop, $point_stop)}]
    }
    lappend lines ".control" "set numdgt=10" \
        "tran 1e-11 [format %.6e [expr {$stop + $largest_step}]] 0 $largest_step$start" \
        {*}$control "quit" ".endc" ".end"

    set temporary $path.tmp
    set handle [open $temporary w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $temporary $path
    return $measures
}

# ------------------------------------------------------------------------------
#  Points
# ------------------------------------------------------------------------------

# Instance, sources, loads and measures of one point
proc ::odchar::point_lines {description point timing} {
    variable delay_share
    variable slew_low
    variable slew_high
    variable late_lag

    set id [dict get $point id]
    set vdd [dict get $timing vdd]
    set t0 [dict get $timing t0]
    set half [dict get $timing half]
    set kind [dict get $point kind]
    set levels [dict get $point levels]
    set slew [dict get $point slew]
    set ramp [ramp $slew]
    set cell [dict get $description name]

    # Instance with its own supply ammeter
    set nodes {}
    foreach port [dict get $description ports] {
        switch $port {
            VDD     { lappend nodes p${id}_vdd }
            VSS     { lappend nodes 0 }
            default { lappend nodes p${id}_[string tolower $port] }
        }
    }
    set lines [list "vdd$id vdd p${id}_vdd 0" "x$id [join $nodes { }] $cell"]

    # Supply charge meter: a sampled supply current summed over coarse time
    # steps misses part of a heavy load's charge, while this capacitor is
    # integrated by the solver itself
    lappend lines "fq$id 0 q$id vdd$id 1" "cq$id q$id 0 1e-12" "rq$id q$id 0 1e12"

    # Edges of the moving inputs; a clocked point runs two cycles, a release
    # point one
    set two_cycles [list $t0 1 [expr {$t0 + $half}] 0 [expr {$t0 + 2 * $half}] 1 [expr {$t0 + 3 * $half}] 0]
    set edges [dict create]
    set cycles 1
    switch $kind {
        combinational - cap {
            if {[dict get $description kind] eq "dynamic" && [dict get $point pin] ne "CLK"} {
                set pin [dict get $point pin]
                set partner [expr {[string match *_N $pin] ? [string range $pin 0 end-2] : "${pin}_N"}]
                dict set edges $pin [list $t0 [expr {![dict get $levels $pin]}] [expr {$t0 + $half}] [dict get $levels $pin]]
                dict set edges $partner [list $t0 [expr {![dict get $levels $partner]}] [expr {$t0 + $half}] [dict get $levels $partner]]
            } elseif {[dict get $point pin] eq "CLK"} {
                set cycles 2
                dict set edges CLK $two_cycles
            } else {
                set pin [dict get $point pin]
                dict set edges $pin [list $t0 1 [expr {$t0 + $half}] 0]
            }
        }
        clock {
            set cycles 2
            dict set edges CLK $two_cycles
        }
        release {
            # One cycle with the pairs low in precharge: the set rail of
            # every pair arrives late and falls with CLK or after it, as a
            # driving gate releases it.  A second cycle moved the release by
            # less than 0.4 percent in the bench of the release tables, at
            # twice the run time.
            dict set edges CLK [lrange $two_cycles 0 3]
            set lag [dict get $point lag]
            set rail [list [expr {$t0 + $ramp + $late_lag}] 1 [expr {$t0 + $half + $lag}] 0]
            dict for {pin level} $levels {
                if {$pin ne "CLK" && $level} {
                    dict set edges $pin $rail
                }
            }
        }
        late {
            set cycles 2
            dict set edges CLK $two_cycles
            set lag [expr {[ramp [dict get $point clock_slew]] + $late_lag}]
            set lagged {}
            foreach {time level} $two_cycles {
                lappend lagged [expr {$time + $lag}] $level
            }
            dict set edges [dict get $point pin] $lagged
        }
        leak {
            if {[dict exists $levels CLK] && [dict get $levels CLK]} {
                dict set edges CLK [list $t0 1]
                dict set levels CLK 0
            }
        }
        default {
            error "odchar: unknown point kind $kind"
        }
    }
    # A release point ends half a half period after the CLK fall, by which
    # its output must have fallen
    set stop [expr {$t0 + 2 * $cycles * $half}]
    if {$kind eq "leak"} {
        set stop [expr {$t0 + 2 * $half}]
    } elseif {$kind eq "release"} {
        set stop [expr {$t0 + 1.5 * $half}]
    }

    # Sources of every input
    foreach pin [dict get $description inputs] {
        set node p${id}_[string tolower $pin]
        if {[dict exists $edges $pin]} {
            set pin_ramp [expr {$pin eq "CLK" && $kind eq "late" ? [ramp [dict get $point clock_slew]] : $ramp}]
            set start [expr {![lindex [dict get $edges $pin] 1]}]
            lappend lines "v${id}_[string tolower $pin] $node 0 [pwl $vdd $start [dict get $edges $pin] $pin_ramp]"
        } else {
            lappend lines "v${id}_[string tolower $pin] $node 0 [expr {[dict get $levels $pin] * $vdd}]"
        }
    }

    # Loads
    foreach output [dict get $description outputs] {
        set load [expr {[dict exists $point output] && $output eq [dict get $point output] ?
            [dict get $point load] : [dict get $point other_load]}]
        lappend lines "c${id}_[string tolower $output] p${id}_[string tolower $output] 0 [format %.6e $load]"
    }

    # Measures
    set measures {}
    set mid [expr {$delay_share * $vdd}]
    set low [expr {$slew_low * $vdd}]
    set high [expr {$slew_high * $vdd}]
    set supply "i(vdd$id)"
    switch $kind {
        release {
            set output p${id}_[string tolower [dict get $point output]]
            lappend measures {*}[edge_measures $id fall p${id}_clk fall 1 $output $mid $low $high $stop]
        }
        combinational - clock - late {
            set output p${id}_[string tolower [dict get $point output]]
            set pin p${id}_[string tolower [dict get $point pin]]

            # Edge numbers and windows of the output's rise and fall
            if {$kind eq "combinational"} {
                if {[dict get $point rises]} {
                    set rise [list rise 1 [expr {$t0}] [expr {$t0 + $half}]]
                    set fall [list fall 1 [expr {$t0 + $half}] [expr {$t0 + 2 * $half}]]
                } else {
                    set rise [list fall 1 [expr {$t0 + $half}] [expr {$t0 + 2 * $half}]]
                    set fall [list rise 1 [expr {$t0}] [expr {$t0 + $half}]]
                }
            } else {
                set rise [list rise 2 [expr {$t0 + 2 * $half}] [expr {$t0 + 3 * $half}]]
                set fall [list fall 2 [expr {$t0 + 3 * $half}] [expr {$t0 + 4 * $half}]]
            }

            lassign $rise edge count from to
            lappend measures {*}[edge_measures $id rise $pin $edge $count $output $mid $low $high $to]
            if {$kind ne "late"} {
                lappend measures [charge_measure $id energy_rise $from $to]
                lassign $fall edge count from to
                lappend measures {*}[edge_measures $id fall $pin $edge $count $output $mid $low $high $to]
                lappend measures [charge_measure $id energy_fall $from $to]
            }

            # A clocked cell's first cycle follows a long precharge from the
            # operating point, which can be slower than the steady cycle
            if {$kind ne "combinational"} {
                lappend measures {*}[edge_measures $id rise $pin rise 1 $output $mid $low $high \
                    [expr {$t0 + $half}] first]
                if {$kind ne "late"} {
                    lappend measures {*}[edge_measures $id fall $pin fall 1 $output $mid $low $high \
                        [expr {$t0 + 2 * $half}] first]
                }
            }
        }
        cap {
            # Charge into every moving pin over both of its edges, the last
            # cycle where CLK moves
            set base [expr {[dict exists $edges CLK] ? $t0 + 2 * $half : $t0}]
            foreach pin [dict keys $edges] {
                set source "i(v${id}_[string tolower $pin])"
                lappend measures [measure p${id}_charge1_[string tolower $pin] $id [list charge1 $pin] {} \
                    "integ $source from=[format %.6e $base] to=[format %.6e [expr {$base + $half}]]"]
                lappend measures [measure p${id}_charge2_[string tolower $pin] $id [list charge2 $pin] {} \
                    "integ $source from=[format %.6e [expr {$base + $half}]] to=[format %.6e [expr {$base + 2 * $half}]]"]
            }
            lappend measures [charge_measure $id energy1 $base [expr {$base + $half}]]
            lappend measures [charge_measure $id energy2 [expr {$base + $half}] [expr {$base + 2 * $half}]]
        }
        leak {
            lappend measures [measure p${id}_leakage $id leakage {} \
                "avg $supply from=[format %.6e [expr {$stop - 0.25 * $half}]] to=[format %.6e $stop]"]
        }
    }
    return [list $lines $measures $stop]
}

# Delay and transition of one output edge
proc ::odchar::edge_measures {id direction pin edge count output mid low high before {cycle {}}} {
    set suffix [expr {$cycle eq {} ? {} : "_$cycle"}]
    set tag [expr {$cycle eq {} ? {} : " $cycle"}]
    if {$direction eq "rise"} {
        set slew "trig v($output) val=$low rise=$count targ v($output) val=$high rise=$count"
    } else {
        set slew "trig v($output) val=$high fall=$count targ v($output) val=$low fall=$count"
    }
    return [list \
        [measure p${id}_delay_$direction$suffix $id "delay_$direction$tag" $before \
            "trig v($pin) val=$mid $edge=$count targ v($output) val=$mid $direction=$count"] \
        [measure p${id}_slew_$direction$suffix $id "slew_$direction$tag" $before $slew]]
}

# Supply charge over a window, from the charge meter of the point
proc ::odchar::charge_measure {id quantity from to} {
    set name p${id}_$quantity
    set lines [list \
        "meas tran ${name}_from find v(q$id) at=[format %.6e $from]" \
        "meas tran ${name}_to find v(q$id) at=[format %.6e $to]" \
        "let $name = (${name}_to - ${name}_from) * 1e-12" \
        "print $name"]
    return [dict create name $name point $id quantity $quantity before {} line [join $lines \n]]
}

proc ::odchar::measure {name id quantity before body} {
    return [dict create name $name point $id quantity $quantity before $before \
        line "meas tran $name $body"]
}

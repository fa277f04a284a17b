# ==============================================================================
#  synth.tcl    Dual-rail SABL gates from a Boolean function
# ==============================================================================

namespace eval od {
    # Widths as ratios of the DPDN width -wn
    variable sabl_ratios {
        dpdn        1.0
        sense_n     1.0
        sense_p     1.0
        precharge   1.0
        bridge      0.5
        footer      1.0
        inverter_n  1.0
        inverter_p  2.0
        internal    0.5
    }
    variable sabl {}
    variable sabl_defaults {-fn {} -name {} -wn 1.0 -precharge single -order {} -replace 0}
}

# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------

proc od::synth {style args} {
    switch -- $style {
        sabl    { return [od::synth_sabl {*}$args] }
        static  { return [od::synth_static {*}$args] }
        rpfl    { od::fail "od::synth: the style $style is planned but not built yet (built: sabl, static)" }
        default { od::fail "od::synth: unknown style $style (built: sabl, static; planned: rpfl)" }
    }
}

proc od::synth_sabl {args} {
    variable sabl_defaults
    set usage "usage: od::synth sabl -fn EXPR -name CELL ?-wn UM? ?-precharge single|dual?\
        ?-order {X Y ...}? ?-replace 0|1?"
    return [od::synth_run sabl $sabl_defaults $usage sabl_and2_x1 $args]
}

# Options, name check and the record of a failure, shared by the styles.
# A call that fails once the name is taken leaves no drawn cell of that
# name behind, and od::views then names the reason.
proc od::synth_run {style defaults usage example arguments} {
    variable failed
    variable drawn
    set options $defaults
    if {[llength $arguments] % 2 != 0} {
        od::fail $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            od::fail "od::synth $style: unknown option $option, $usage"
        }
        dict set options $option $value
    }
    set name [dict get $options -name]
    if {$name eq {}} {
        od::fail "od::synth $style: -name is empty; give the cell name, for example -name $example"
    }
    set replace [dict get $options -replace]
    if {![string is boolean -strict $replace]} {
        od::fail "od::synth $style: -replace $replace is neither 0 nor 1"
    }
    od::check_name $name $replace [od::${style}_call $options]

    try {
        set od::approved $name
        od::${style}_draw $options
    } trap {OD} {message} {
        set drawn [lsearch -all -inline -exact -not $drawn $name]
        dict set failed $name "its od::synth failed ([string range $message 4 end])"
        od::fail [string range $message 4 end]
    } finally {
        set od::approved {}
    }
    return $name
}

proc od::sabl_draw {options} {
    dict with options {}
    if {[string trim ${-fn}] eq {}} {
        od::fail "od::synth sabl: -fn is empty; give the function, for example -fn {A&B}"
    }
    if {![string is double -strict ${-wn}] || ${-wn} <= 0} {
        od::fail "od::synth sabl: -wn ${-wn} is no positive width in um"
    }
    if {${-precharge} ni {single dual}} {
        od::fail "od::synth sabl: -precharge ${-precharge} is neither single nor dual"
    }
    od::sabl_width_check ${-wn} ${-precharge}

    set started [::tcl::clock::milliseconds]
    set tree [od::expr_check ${-fn}]
    if {[llength ${-order}] > 0} {
        od::odd_order_check $tree ${-order}
        set orders [list ${-order}]
    } else {
        set orders [od::odd_ranked_orders $tree]
    }

    # Each order in turn, until one draws
    set tried {}
    foreach order $orders {
        set diagram [od::odd_build $tree $order]
        set problems [od::odd_check [od::odd_network $diagram]]
        if {[llength $problems] > 0} {
            od::fail "od::synth sabl ${-name}: the DPDN of ${-fn} is unsound: [join $problems {; }]"
        }
        od::sabl_network ${-name} ${-fn} $diagram ${-wn} ${-precharge}
        od::switch_check ${-name}
        try {
            od::sabl_layout ${-name} $diagram ${-precharge}
        } trap {OD} {message} {
            lappend tried "order {$order}: [string range $message 4 end]"
            continue
        }
        set seconds [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
        set note [expr {[llength $tried] > 0 ? ", in order {$order} after [llength $tried] that failed" : ""}]
        puts [format "od: synth sabl %s took %.1f s%s" ${-name} $seconds $note]
        return
    }
    od::fail "od::synth sabl ${-name}: no input order of ${-fn} draws; tried, fewest\
        devices first: [join $tried {; }]"
}

# A call with every option given and -wn as a number, so that two calls
# that draw the same gate compare equal
proc od::sabl_call {options} {
    variable sabl_defaults
    set options [dict merge $sabl_defaults $options]
    set wn [dict get $options -wn]
    if {[string is double -strict $wn]} {
        dict set options -wn [expr {double($wn)}]
    }
    return [list od::synth sabl {*}$options]
}

# ------------------------------------------------------------------------------
#  Device widths
# ------------------------------------------------------------------------------

# Every device of the gate needs a source and drain strip that holds a
# Via1 with its V1.c1 endcap, and must fit its band of the row.  The kit's
# generator draws no device narrower than its own minimum, so the strips
# are measured on generated devices.
proc od::sabl_width_check {wn precharge} {
    variable sabl_ratios
    set groups [dict create nmos {dpdn sense_n bridge footer inverter_n} \
        pmos {sense_p precharge inverter_p}]
    if {$precharge eq "dual"} {
        dict lappend groups pmos internal
    }
    set end [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c1]}]

    # Largest -wn whose every device fits its band
    set largest {}
    set over {}
    dict for {type ratios} $groups {
        set band [expr {$type eq "nmos" ? [od::tpl n_top] - [od::tpl n_bottom] : [od::tpl p_top] - [od::tpl p_bottom]}]
        foreach ratio $ratios {
            set fit [expr {floor($band / [dict get $sabl_ratios $ratio] / 0.005 + 1e-6) * 0.005}]
            while {[od::sabl_width $ratio $fit] > $band + 1e-6} {
                set fit [expr {$fit - 0.005}]
            }
            set largest [expr {$largest eq {} ? $fit : min($largest, $fit)}]
            if {$over eq {} && [od::sabl_width $ratio $wn] > $band + 1e-6} {
                set over [list $ratio [od::sabl_width $ratio $wn] $band]
            }
        }
    }
    if {$over ne {}} {
        lassign $over ratio width band
        od::fail "od::synth sabl: -wn $wn um is above what the row allows: the $ratio device\
            would be $width um wide, and its band is [format %.3f $band] um; the largest -wn\
            that fits is [format %.3f $largest] um"
    }

    # Strips of every device
    set least {}
    dict for {type ratios} $groups {
        foreach ratio $ratios {
            set width [od::sabl_width $ratio $wn]
            if {[od::strip_height $type $width] < 2 * $end - 1e-6} {
                lappend least $type $ratio $width
            }
        }
    }
    if {$least eq {}} {
        return
    }

    # Smallest -wn whose every device holds a via
    set smallest 0.0
    set by_type [dict create]
    foreach {type ratio width} $least {
        if {![dict exists $by_type $type]} {
            dict set by_type $type [od::least_width $type [expr {2 * $end}]]
        }
        set narrowest [dict get $by_type $type]
        # sabl_width rounds to the grid, so the search starts below the quotient
        set candidate [od::on_grid [expr {$narrowest / [dict get $sabl_ratios $ratio] - 0.01}]]
        while {[od::sabl_width $ratio $candidate] < $narrowest - 1e-6} {
            set candidate [od::on_grid [expr {$candidate + 0.005}]]
        }
        set smallest [expr {max($smallest, $candidate)}]
    }
    lassign $least type ratio width
    od::fail "od::synth sabl: -wn $wn um is below what the rules allow: the $ratio device\
        would be $width um wide, and its source and drain strips can't hold a Via1 with\
        its V1.c1 endcap ([format %.3f [expr {2 * $end}]] um); the smallest -wn that draws\
        is [format %.3f $smallest] um"
}

# Height of the source strip of a generated device of width W
proc od::strip_height {type width} {
    lassign [dict get [od::probe [od::gencell $type $width]] S] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Narrowest width on the 5 nm grid whose strip is at least HEIGHT
proc od::least_width {type height} {
    set low 0
    set high 400
    if {[od::strip_height $type [expr {$high * 0.005}]] < $height - 1e-6} {
        od::fail "no $type up to [expr {$high * 0.005}] um holds a strip of $height um"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[od::strip_height $type [expr {$middle * 0.005}]] < $height - 1e-6} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [od::on_grid [expr {$high * 0.005}]]
}

# ------------------------------------------------------------------------------
#  Network
# ------------------------------------------------------------------------------

proc od::sabl_width {ratio wn} {
    variable sabl_ratios
    return [od::on_grid [expr {[dict get $sabl_ratios $ratio] * $wn}]]
}

# Devices of the gate around its DPDN.  The true side holds the sense node
# SEN, which falls when the function is 1, and the top node TOP of the 1
# terminal; Y is the inverse of SEN.  An output rises only once every pair
# has a rail high, so its function is the sum of the DPDN paths to its top
# node, over both rails.
proc od::sabl_network {cell text diagram wn precharge} {
    set pins {}
    set pairs [list {Y Y_N}]
    foreach input [lsort [dict get $diagram order]] {
        lappend pins $input ${input}_N
        lappend pairs [list $input ${input}_N]
    }
    lappend pins CLK
    od::network $cell -inputs $pins -outputs {Y Y_N} -supplies {VDD VSS} -pairs $pairs \
        -function [list Y "CLK&([od::odd_sum $diagram T])" Y_N "CLK&([od::odd_sum $diagram F])"] \
        -about "SABL gate of $text"

    set top [dict create T TOP F TOP_N]
    foreach {side sense other top_node output} {T SEN SEN_N TOP Y  F SEN_N SEN TOP_N Y_N} {
        od::transistor $cell MNI$side nmos $output $sense VSS VSS -w [od::sabl_width inverter_n $wn]
        od::transistor $cell MPI$side pmos $output $sense VDD VDD -w [od::sabl_width inverter_p $wn]
        od::transistor $cell MNS$side nmos $sense $other $top_node VSS -w [od::sabl_width sense_n $wn]
        od::transistor $cell MPS$side pmos $sense $other VDD VDD -w [od::sabl_width sense_p $wn]
        od::transistor $cell MPC$side pmos $sense CLK VDD VDD -w [od::sabl_width precharge $wn]
        od::transistor $cell MNF$side nmos [dict get $diagram root] CLK VSS VSS -w [od::sabl_width footer $wn]
    }
    od::transistor $cell MNB nmos TOP VDD TOP_N VSS -w [od::sabl_width bridge $wn]

    foreach edge [dict get $diagram edges] {
        lassign $edge from to gate
        if {[dict exists $top $to]} {
            set to [dict get $top $to]
        }
        od::transistor $cell MN_${from}_$gate nmos $to $gate $from VSS -w [od::sabl_width dpdn $wn]
    }

    # Internal precharge: the root takes one device on each side
    if {$precharge eq "dual"} {
        foreach level [dict get $diagram levels] {
            foreach node $level {
                if {$node eq [dict get $diagram root]} {
                    foreach side {T F} {
                        od::transistor $cell MP_${node}_$side pmos $node CLK VDD VDD \
                            -w [od::sabl_width internal $wn]
                    }
                } else {
                    od::transistor $cell MP_$node pmos $node CLK VDD VDD \
                        -w [od::sabl_width internal $wn]
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

# Side of every DPDN node: the subtree of the root's then-edge is drawn on
# the true side, the else subtree on the false side; a node both reach
# stays where it was first found.
proc od::sabl_sides {diagram} {
    set root [dict get $diagram root]
    set sides [dict create $root C]
    foreach level [dict get $diagram levels] {
        foreach node $level {
            if {![dict exists [dict get $diagram nodes] $node]} continue
            set info [dict get $diagram nodes $node]
            foreach {branch child} [list then [dict get $info then] else [dict get $info else]] {
                if {[dict exists $sides $child] || $child in {T F}} continue
                if {$node eq $root} {
                    dict set sides $child [expr {$branch eq "then" ? "T" : "F"}]
                } else {
                    dict set sides $child [dict get $sides $node]
                }
            }
        }
    }
    return $sides
}

# Slots of one side, from the cell edge towards the centre line; each slot
# is a column with an NMOS below and a PMOS above, either may be empty
proc od::sabl_slots {cell diagram precharge side} {
    set sides [od::sabl_sides $diagram]
    set root [dict get $diagram root]

    # From the centre line out: sense pair, output inverter, DPDN from
    # its top level down to the root edges, footer
    set nmos [list MNS$side MNI$side]
    set pmos [list MPS$side MPI$side MPC$side]
    set levels [dict get $diagram levels]
    set edges {}
    for {set level [expr {[llength $levels] - 1}]} {$level >= 0} {incr level -1} {
        foreach node [lindex $levels $level] {
            foreach gate [od::sabl_node_gates $diagram $node] {
                if {$node eq $root} {
                    set edge_side [expr {[string match *_N $gate] ? "F" : "T"}]
                } else {
                    set edge_side [dict get $sides $node]
                }
                if {$edge_side eq $side} {
                    lappend edges MN_${node}_$gate
                }
            }
        }
    }
    lappend nmos {*}[lreverse [od::sabl_chain $cell $edges $root]]
    if {$precharge eq "dual"} {
        for {set level [expr {[llength $levels] - 1}]} {$level >= 1} {incr level -1} {
            foreach node [lindex $levels $level] {
                if {[dict get $sides $node] eq $side} {
                    lappend pmos MP_$node
                }
            }
        }
        lappend pmos MP_${root}_$side
    }

    set count [expr {max([llength $nmos] + 1, [llength $pmos])}]
    set slots {}
    for {set index 0} {$index < $count} {incr index} {
        set n [expr {$index < [llength $nmos] ? [lindex $nmos $index] : {}}]
        if {$index == $count - 1} {
            set n MNF$side
        }
        lappend slots [list $n [lindex $pmos $index]]
    }
    return [lreverse $slots]
}

# Order of the DPDN devices of one side from the footer in: each next
# device shares a node with the last where one does, so most neighbours
# meet on one net; the rest keep their order, top level first
proc od::sabl_chain {cell edges root} {
    set devices [od::net $cell devices]
    set left [lreverse $edges]
    set chain {}
    set current $root
    while {[llength $left] > 0} {
        set pick {}
        foreach name $left {
            if {$current in [list [dict get $devices $name d] [dict get $devices $name s]]} {
                set pick $name
                break
            }
        }
        if {$pick eq {}} {
            set pick [lindex $left 0]
            set current [dict get $devices $pick s]
        }
        set drain [dict get $devices $pick d]
        set source [dict get $devices $pick s]
        set current [expr {$current eq $drain ? $source : $drain}]
        lappend chain $pick
        set left [lsearch -all -inline -not -exact $left $pick]
    }
    return $chain
}

# Which devices of one side face their drain towards the centre line.
# Going in from the cell edge, each device turns so that the terminal it
# shows the previous device is on the same net where it can, and else so
# that its inner terminal meets the next device; supplies count for
# nothing, as the rails join them.
proc od::sabl_orient {cell slots bridge_net} {
    set devices [od::net $cell devices]
    set result [lrepeat [llength $slots] {0 0}]
    foreach band {0 1} {
        set previous {}
        for {set index 0} {$index < [llength $slots]} {incr index} {
            set name [lindex $slots $index $band]
            if {$name eq {}} {
                continue
            }
            set next_nets {}
            set next [lindex $slots [expr {$index + 1}] $band]
            if {$next ne {}} {
                lappend next_nets [dict get $devices $next d] [dict get $devices $next s]
            } elseif {$index == [llength $slots] - 1 && $band == 0} {
                lappend next_nets $bridge_net
            }
            set drain [dict get $devices $name d]
            set source [dict get $devices $name s]
            set best 0
            set best_score -1
            foreach inward {0 1} {
                set outer [expr {$inward ? $source : $drain}]
                set inner [expr {$inward ? $drain : $source}]
                set score 0
                if {$outer eq $previous && $outer ni {VDD VSS}} { incr score 2 }
                if {$inner in $next_nets && $inner ni {VDD VSS}} { incr score 1 }
                if {$score > $best_score} {
                    set best $inward
                    set best_score $score
                }
            }
            lset result $index $band $best
            set previous [expr {$best ? $drain : $source}]
        }
    }
    return $result
}

proc od::sabl_node_gates {diagram node} {
    set input [dict get $diagram nodes $node input]
    return [list $input ${input}_N]
}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

proc od::sabl_layout {cell diagram precharge} {
    set left [od::sabl_slots $cell $diagram $precharge T]
    set right [od::sabl_slots $cell $diagram $precharge F]

    # Both sides get the same number of slots, so the halves mirror
    set count [expr {max([llength $left], [llength $right])}]
    foreach name {left right} {
        set slots [set $name]
        while {[llength $slots] < $count} {
            set slots [linsert $slots 1 {{} {}}]
        }
        set $name $slots
    }

    # Geometry of the widest devices decides the slot pitch
    set od::cell $cell
    lassign [od::slot_geometry $cell MNIT MPIT] half offset pitch

    # Pin spots: the output pair on the two tracks beside the centre line,
    # the input pairs and CLK beside it, all in the top rows.  Pins side by
    # side at one height leave every row below them free for the nets that
    # cross the centre line.
    set pairs [list {Y Y_N}]
    foreach input [lsort [dict get $diagram order]] {
        lappend pairs [list $input ${input}_N]
    }
    set top [od::pin_rows]
    set spots {{-0.5 0.5} {-2.5 -1.5} {1.5 2.5} {-4.5 -3.5}}
    set pin_items {}
    foreach pair $pairs spot [lrange $spots 0 [expr {[llength $pairs] - 1}]] {
        lappend pin_items [list $pair $spot $top]
    }
    if {[llength $pairs] > 3} {
        lappend pin_items [list CLK {3.5} $top]
        set spare 5
    } else {
        lappend pin_items [list CLK {3.5} $top]
        set spare 3
    }

    # Free tracks beside the pins let nets change layer there
    set inner [expr {$pitch + $spare * [od::tpl pitch_x]}]
    set spare_tracks {}
    for {set track 1} {$track <= $spare} {incr track} {
        lappend spare_tracks [expr {-$track - 0.5}] [expr {$track + 0.5}]
    }
    lappend spare_tracks -0.5 0.5

    # Width: an odd number of sites puts the centre line between two tracks
    set reach [expr {$inner + ($count - 1) * $pitch + $half + [od::rule Act.b] / 2.0}]
    set sites [expr {int(ceil(2 * $reach / [od::tpl pitch_x] - 1e-6))}]
    if {$sites % 2 == 0} {
        incr sites
    }
    set width [od::sites $sites]
    set axis [expr {$width / 2.0}]
    set height [od::tpl height]

    od::begin $cell $sites
    od::frame

    # Router grid
    set rows [od::sabl_rows]
    set columns {}
    set placements {}
    set left_inward [od::sabl_orient $cell $left TOP]
    set right_inward [od::sabl_orient $cell $right TOP_N]
    for {set index 0} {$index < $count} {incr index} {
        set distance [expr {$inner + ($count - 1 - $index) * $pitch}]
        foreach {slots sign inward} [list $left -1 $left_inward $right 1 $right_inward] {
            set x [od::on_grid [expr {$axis + $sign * $distance}]]
            lappend columns [expr {$x - $offset}] $x [expr {$x + $offset}] \
                [od::on_grid [expr {$x - $pitch / 2.0}]] [od::on_grid [expr {$x + $pitch / 2.0}]]

            # A flipped device has its drain on the right
            set flips {}
            foreach facing [lindex $inward $index] {
                lappend flips [expr {$sign < 0 ? $facing : !$facing}]
            }
            lappend placements [list [lindex $slots $index] $x {*}$flips]
        }
    }
    set bridge_x [od::on_grid $axis]
    lappend columns [expr {$bridge_x - $offset}] $bridge_x [expr {$bridge_x + $offset}]
    set pin_columns {}
    foreach item $pin_items {
        foreach track [lindex $item 1] {
            lappend pin_columns [od::on_grid [expr {$axis + $track * [od::tpl pitch_x]}]]
        }
    }
    lappend columns {*}$pin_columns
    foreach track $spare_tracks {
        lappend columns [od::on_grid [expr {$axis + $track * [od::tpl pitch_x]}]]
    }
    od::route::init $columns $rows $width $height

    # Metal3 stays off the pin zone from one row below the pins up, where
    # the block router reaches the pins
    set zone [expr {($spare + 1) * [od::tpl pitch_x]}]
    set below [od::route::y [expr {[lindex $top 0] - 1}]]
    od::route::forbid m3 [expr {$axis - $zone}] [expr {$axis + $zone}] $below [od::tpl height]

    # Rails
    set rail_half [expr {[od::tpl rail] / 2.0}]
    od::route::fix VSS m1 0 [expr {-$rail_half}] $width $rail_half
    od::route::fix VDD m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]

    # Devices
    foreach placement $placements {
        lassign $placement slot x flip_n flip_p
        od::place_slot $cell $slot $x $flip_n $flip_p $offset
    }
    set bridge [od::sabl_place $cell MNB nmos $bridge_x 0 $offset]
    od::sabl_bridge_gate $cell $bridge_x $bridge

    # Pins
    foreach item $pin_items {
        lassign $item names tracks rows_of_pin
        lassign $rows_of_pin low high
        foreach name $names track $tracks {
            set x [od::on_grid [expr {$axis + $track * [od::tpl pitch_x]}]]
            od::sabl_pin $cell $name $x $low $high
        }
    }

    od::sabl_route $cell
    od::route::draw
    od::sabl_labels {SEN SEN_N}
    od::properties
    od::sabl_balance $cell
    od::sabl_drc $cell
}

# Half diffusion width, via column offset and pitch of the slots, from
# the widest NMOS and PMOS of the cell
proc od::slot_geometry {cell nmos pmos} {
    set n_shape [od::device_shape $nmos]
    set p_shape [od::device_shape $pmos]
    set n_half [lindex [dict get $n_shape hvndiff] 2]
    set p_half [lindex [dict get $p_shape hvpdiff] 2]
    set half [expr {max($n_half, $p_half)}]

    # Via column on the strips: the one furthest from the gate where a via
    # fits both the NMOS and the PMOS strip
    set reach_n [od::sabl_via_reach [dict get $n_shape S]]
    set reach_p [od::sabl_via_reach [dict get $p_shape S]]
    set offset [od::on_grid [expr {min([lindex $reach_n 1], [lindex $reach_p 1])}] ]
    if {$offset < max([lindex $reach_n 0], [lindex $reach_p 0]) - 1e-6} {
        od::fail "$cell: no via column fits both the NMOS and the PMOS strips"
    }

    # Slot pitch: a free column midway between two slots takes a Metal2
    # wire clear of both via columns and a Metal1 wire clear of both strips
    set strip_edge [expr {max([lindex [dict get $n_shape S] 2], [lindex [dict get $p_shape S] 2])}]
    set m2_pitch [expr {[od::rule M2.a] + [od::rule M2.b]}]
    set m1_half [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c]}]
    set free_column [expr {max($offset + $m2_pitch, $strip_edge + [od::rule M1.b] + $m1_half)}]
    set pitch [od::on_grid_up [expr {max(2 * $half + [od::rule Act.b], 2 * $free_column)}]]
    return [list $half $offset $pitch]
}

# The two router rows of the pins: the highest whose pin clears the rail
# by the keep of Metal2, as any Metal2 of the router does, and the one below
proc od::pin_rows {} {
    set rows [od::sabl_rows]
    set keep [expr {[od::rule M2.b] + [od::rule V1.a] / 2.0 + [od::rule V1.c1]}]
    set end [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c1]}]
    set last [expr {[llength $rows] - 2}]
    while {[lindex $rows $last] + $end > [od::tpl height] - $keep + 1e-6} {
        incr last -1
    }
    return [list [expr {$last - 1}] $last]
}

# The NMOS and PMOS of one slot with their gates; a shared gate net runs
# on one poly line
proc od::place_slot {cell slot x flip_n flip_p offset} {
    lassign $slot n p
    set shared [expr {$n ne {} && $p ne {} && [od::sabl_gate $cell $n] eq [od::sabl_gate $cell $p]}]
    set n_geometry {}
    set p_geometry {}
    if {$n ne {}} {
        set n_geometry [od::sabl_place $cell $n nmos $x $flip_n $offset]
    }
    if {$p ne {}} {
        set p_geometry [od::sabl_place $cell $p pmos $x $flip_p $offset]
    }
    od::sabl_gates $cell $x $n $n_geometry $p $p_geometry $shared
}

# Range of via centres x that a strip encloses by V1.c
proc od::sabl_via_reach {strip} {
    lassign $strip x1 y1 x2 y2
    set half [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c]}]
    return [list [expr {$x1 + $half}] [expr {$x2 - $half}]]
}

# Router rows: the rails, and rows one via pitch apart, two of them on the
# middle of the NMOS band.  A via pad with its endcap along y then clears
# any wire of the next row.
proc od::sabl_rows {} {
    set end [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c1]}]
    set pitch [expr {2 * $end + [od::rule M2.b]}]
    set half [expr {[od::rule M2.b] / 2.0}]
    set height [od::tpl height]
    set first [expr {([od::tpl n_bottom] + [od::tpl n_top]) / 2.0 - $pitch / 2.0}]
    while {$first - $pitch - $end >= $half} {
        set first [expr {$first - $pitch}]
    }
    set rows [list 0.0]
    for {set y $first} {$y + $end <= $height - $half + 1e-6} {set y [expr {$y + $pitch}]} {
        lappend rows [od::on_grid $y]
    }
    lappend rows $height
    return $rows
}

proc od::sabl_gate {cell device} {
    return [dict get [od::net $cell devices] $device g]
}

# Place one device; record its strips as fixed shapes and its signal
# terminals for the router
proc od::sabl_place {cell name type x flip offset} {
    set device [dict get [od::net $cell devices] $name]
    set w [dict get $device w]
    if {$type eq "nmos"} {
        set bottom [od::tpl n_bottom]
        set top [od::tpl n_top]
    } else {
        set bottom [od::tpl p_bottom]
        set top [od::tpl p_top]
    }
    if {$w > $top - $bottom + 1e-6} {
        od::fail "$cell: device $name of width $w um does not fit its band of [expr {$top - $bottom}] um"
    }

    # Channel where its strips reach the most router rows; NMOS as low and
    # PMOS as high as that allows, which leaves the channel to the gates
    set shape [od::device_shape $name]
    lassign [dict get $shape D] sx1 sy1 sx2 sy2
    set end [od::route::size end]
    set low [expr {$bottom + $w / 2.0}]
    set high [expr {$top - $w / 2.0}]
    set candidates [list $low $high]
    set previous {}
    foreach row $od::route::rows {
        lappend candidates $row
        if {$previous ne {}} {
            lappend candidates [expr {($row + $previous) / 2.0}]
        }
        set previous $row
    }
    set best {}
    set best_count -1
    foreach centre [lsort -real $candidates] {
        set centre [od::on_grid $centre]
        if {$centre < $low - 1e-6 || $centre > $high + 1e-6} continue
        set count 0
        foreach row $od::route::rows {
            if {$row - $end >= $centre + $sy1 - 1e-6 && $row + $end <= $centre + $sy2 + 1e-6} {
                incr count
            }
        }
        if {$count > $best_count || ($count == $best_count && $type eq "pmos")} {
            set best $centre
            set best_count $count
        }
    }
    set y $best
    set placed [od::device $name $x $y $flip]
    dict set placed y $y

    set height [od::tpl height]
    set end [od::route::size end]
    foreach terminal {D S} net [list [dict get $device d] [dict get $device s]] {
        lassign [dict get $placed $terminal] x1 y1 x2 y2
        if {$net eq "VSS"} {
            od::rect metal1 $x1 0 $x2 $y2
            od::route::fix VSS m1 $x1 0 $x2 $y2
            continue
        }
        if {$net eq "VDD"} {
            od::rect metal1 $x1 $y1 $x2 $height
            od::route::fix VDD m1 $x1 $y1 $x2 $height
            continue
        }
        od::route::fix $net m1 $x1 $y1 $x2 $y2
        set column [expr {($x1 + $x2) / 2.0 < $x ? $x - $offset : $x + $offset}]
        set i [od::route::column_of [od::on_grid $column]]
        set nodes {}
        for {set j 0} {$j < [llength $od::route::rows]} {incr j} {
            set row [od::route::y $j]
            if {$row - $end >= $y1 - 1e-6 && $row + $end <= $y2 + 1e-6} {
                lappend nodes [list $i $j m1]
            }
        }
        if {$nodes eq {}} {
            od::fail "$cell: terminal $terminal of $name ($net) reaches no router row"
        }
        od::route::terminal $net $nodes
    }
    return $placed
}

# Gate poly and contacts of the NMOS and PMOS of one slot.  A shared gate
# runs through the channel with its contact between the bands.
proc od::sabl_gates {cell x n n_geometry p p_geometry shared} {
    set tracks [od::tpl tracks]
    if {$shared} {
        set gate [od::sabl_gate $cell $n]
        set row [od::sabl_pad_row $cell $x $n_geometry $p_geometry]
        lassign [dict get $n_geometry poly] nx1 ny1 nx2 ny2
        lassign [dict get $p_geometry poly] px1 py1 px2 py2
        od::rect poly [expr {max($nx1, $px1)}] $ny2 [expr {min($nx2, $px2)}] $py1
        od::sabl_pad $cell $gate $x $row
        return
    }
    if {$n ne {}} {
        set row [od::sabl_pad_row $cell $x $n_geometry {}]
        lassign [dict get $n_geometry poly] x1 y1 x2 y2
        set top [expr {[od::route::y $row] + [od::rule Cnt.a] / 2.0 + [od::rule Cnt.d]}]
        od::rect poly $x1 $y2 $x2 $top
        od::sabl_pad $cell [od::sabl_gate $cell $n] $x $row
    }
    if {$p ne {}} {
        set row [od::sabl_pad_row $cell $x {} $p_geometry]
        lassign [dict get $p_geometry poly] x1 y1 x2 y2
        set bottom [expr {[od::route::y $row] - [od::rule Cnt.a] / 2.0 - [od::rule Cnt.d]}]
        od::rect poly $x1 $bottom $x2 $y1
        od::sabl_pad $cell [od::sabl_gate $cell $p] $x $row
    }
}

# The bridge gate runs up the centre line in poly to a contact below the
# VDD rail, so it takes no routing track under the pins
proc od::sabl_bridge_gate {cell x geometry} {
    set row [expr {[llength $od::route::rows] - 2}]
    set y [od::route::y $row]
    lassign [dict get $geometry poly] x1 y1 x2 y2
    od::rect poly $x1 $y2 $x2 [expr {$y + [od::rule Cnt.a] / 2.0 + [od::rule Cnt.d]}]
    od::poly_contact $x $y
    lassign [od::sabl_pad_size] half_x half_y
    set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [od::tpl height]]
    od::rect metal1 {*}$pad
    od::route::fix VDD m1 {*}$pad
}

# Size of a gate pad: it holds the contact and a via with their endcaps
# along x, and meets M1.d; kept low so a Metal1 wire passes between an
# NMOS and a PMOS pad
proc od::sabl_pad_size {} {
    set half_y [expr {max([od::rule Cnt.a] / 2.0 + [od::rule M1.c], \
        [od::rule V1.a] / 2.0 + [od::rule V1.c], [od::rule Cnt.a] / 2.0 + [od::rule M1.c1])}]
    set half_x [expr {max([od::rule Cnt.a] / 2.0 + [od::rule M1.c1], \
        [od::rule V1.a] / 2.0 + [od::rule V1.c1], [od::rule M1.d] / (4.0 * $half_y))}]
    return [list [od::on_grid_up $half_x] [od::on_grid_up $half_y]]
}

# Row of the gate pad: clear of the diffusion by Cnt.f and of the device's
# own strips by M1.b; NMOS and shared pads sit as low as they can, PMOS
# pads as high, which leaves the rows between them to Metal1
proc od::sabl_pad_row {cell x n_geometry p_geometry} {
    lassign [od::sabl_pad_size] half_x half_y
    set contact [expr {[od::rule Cnt.a] / 2.0}]
    set gap [expr {[od::rule M1.b] - 1e-6}]
    set candidates {}
    for {set j 1} {$j < [llength $od::route::rows] - 1} {incr j} {
        set y [od::route::y $j]
        set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
        set fits 1
        if {$n_geometry ne {}} {
            set diff_top [lindex [dict get $n_geometry hvndiff] 3]
            if {$y - $contact < $diff_top + [od::rule Cnt.f] - 1e-6} { set fits 0 }
            foreach terminal {D S} {
                if {[od::route::distance $pad [dict get $n_geometry $terminal]] < $gap} { set fits 0 }
            }
        }
        if {$p_geometry ne {}} {
            set diff_bottom [lindex [dict get $p_geometry hvpdiff] 1]
            if {$y + $contact > $diff_bottom - [od::rule Cnt.f] + 1e-6} { set fits 0 }
            foreach terminal {D S} {
                if {[od::route::distance $pad [dict get $p_geometry $terminal]] < $gap} { set fits 0 }
            }
        }
        if {$fits} {
            lappend candidates $j
        }
    }
    if {$candidates eq {}} {
        od::fail "$cell: no row for the gate contact at x $x"
    }
    if {$n_geometry ne {}} {
        return [lindex $candidates 0]
    }
    return [lindex $candidates end]
}

proc od::sabl_pad {cell net x row} {
    lassign [od::sabl_pad_size] half_x half_y
    set y [od::route::y $row]
    od::poly_contact $x $y
    set pad [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
    od::rect metal1 {*}$pad
    od::route::fix $net m1 {*}$pad
    od::route::no_via [od::route::column_of $x] $row
    od::route::terminal $net [list [list [od::route::column_of $x] $row m1]]
}

# A pin is a Metal2 strip over two rows of its track, long enough for M2.d
proc od::sabl_pin {cell name x low high} {
    set half [od::route::size m2_half]
    set y1 [od::route::y $low]
    set y2 [od::route::y $high]
    set length [expr {max($y2 - $y1 + 2 * [od::route::size end], [od::rule M2.d] / (2 * $half))}]
    set extend [od::on_grid_up [expr {($length - ($y2 - $y1)) / 2.0}]]
    set box [list [expr {$x - $half}] [expr {$y1 - $extend}] [expr {$x + $half}] [expr {$y2 + $extend}]]
    od::rect metal2 {*}$box
    set direction [expr {$name in {Y Y_N} ? "output" : "input"}]
    od::pin $name metal2 {*}$box $direction
    od::route::fix $name m2 {*}$box
    set i [od::route::column_of $x]
    od::route::terminal $name [list [list $i $low m2] [list $i $high m2]]
}

# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------

# Nets whose terminals mirror each other are drawn as mirror images where
# the grid allows it; the rest are routed on their own
proc od::sabl_route {cell} {
    set terminals $od::route::terminals
    set last [expr {[llength $od::route::columns] - 1}]
    set signature [dict create]
    dict for {net list} $terminals {
        set mirrored {}
        set plain {}
        foreach terminal $list {
            lappend plain [lsort $terminal]
            lappend mirrored [lsort [lmap node $terminal {
                lassign $node i j layer
                list [expr {$last - $i}] $j $layer
            }]]
        }
        dict set signature $net [list [lsort $plain] [lsort $mirrored]]
    }
    set paired {}
    foreach net [lsort [dict keys $signature]] {
        if {$net in $paired} continue
        dict for {other other_pair} $signature {
            if {$other ne $net && $other ni $paired && \
                    [lindex [dict get $signature $net] 1] eq [lindex $other_pair 0]} {
                od::route::pair $net $other
                lappend paired $net $other
                break
            }
        }
    }

    set order {}
    foreach net {SEN Y TOP CLK} {
        if {[dict exists $terminals $net]} { lappend order $net }
    }
    foreach net [lsort [dict keys $terminals]] {
        if {$net ni $order} { lappend order $net }
    }
    # The output and sense pairs go first, as mirror images, so their
    # capacitances start out equal
    set first {}
    foreach {net mirror} {Y Y_N SEN SEN_N} {
        if {[dict exists $od::route::pairs $net] && [dict get $od::route::pairs $net] eq $mirror} {
            lappend first [list $net $mirror]
            dict unset od::route::pairs $net
        } else {
            lappend first [list $net {}] [list $mirror {}]
        }
    }
    if {[catch {od::route::prelock $first} result]} {
        od::fail "$cell: $result"
    }
    if {[catch {od::route::all $order} result]} {
        od::fail "$cell: $result"
    }
    if {[info exists ::env(OD_ROUTE_TRACE)]} {
        puts "od: $cell routed in $result rounds, mirrored pairs: $od::route::pairs"
    }
}

# ------------------------------------------------------------------------------
#  Rail balance
# ------------------------------------------------------------------------------

# Internal labels on the sense nodes, so that an extraction names them
proc od::sabl_labels {nets} {
    set magic {m1 metal1 m2 metal2 m3 metal3}
    foreach net $nets {
        foreach element [dict get $od::route::used $net] {
            lassign $element kind layer
            if {$kind ni {h v}} continue
            lassign [od::route::rect $element] x1 y1 x2 y2
            set x [od::on_grid [expr {($x1 + $x2) / 2.0}]]
            set y [od::on_grid [expr {($y1 + $y2) / 2.0}]]
            od::set_box $x $y $x $y
            label $net c [dict get $magic $layer]
            break
        }
    }
    select clear
}

# Capacitance of each net of the cell in fF, summed over every capacitor
# that Magic extracts on it, as the balance bench sums them
proc od::sabl_caps {cell} {
    global env
    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $base od_caps_[pid]]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    set caps [dict create]
    try {
        cd $folder
        select top cell
        extract all
        ext2spice hierarchy off
        ext2spice cthresh 0
        ext2spice -o [file join $folder $cell.spice]
        set handle [open [file join $folder $cell.spice]]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} continue
            set farad [od::sabl_value $value]
            foreach net [lsort -unique [list $first $second]] {
                dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $farad * 1e15}]
            }
        }
    } finally {
        cd $here
        file delete -force $folder
    }
    return $caps
}

proc od::sabl_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        if {[string is double -strict $number]} {
            set factor [expr {$unit eq {} ? 1.0 : [dict get $scale [string tolower $unit]]}]
            return [expr {$number * $factor}]
        }
    }
    od::fail "capacitance $text of the extraction can't be read"
}

# Dummy wiring: wire is added to the lighter net of the output and sense
# pairs until the extracted capacitances agree within the target
proc od::sabl_balance {cell {target 1.0} {limit 60}} {
    variable sabl
    set pairs {{Y Y_N} {SEN SEN_N}}
    set added [dict create]
    set balanced 0
    for {set turn 0} {$turn <= $limit} {incr turn} {
        set caps [od::sabl_caps $cell]
        set worst {}
        foreach pair $pairs {
            lassign $pair net mirror
            foreach name $pair {
                if {![dict exists $caps $name] || [dict get $caps $name] <= 0.0} {
                    od::fail "$cell: the extraction holds no capacitance on $name"
                }
            }
            set mismatch [expr {100.0 * abs([dict get $caps $net] - [dict get $caps $mirror]) / [dict get $caps $net]}]
            dict set sabl $cell balance $net $mismatch
            if {$mismatch <= $target} continue
            lappend worst $pair
            if {$turn == $limit} continue
            set lighter [expr {[dict get $caps $net] < [dict get $caps $mirror] ? $net : $mirror}]
            set stub [od::route::stub $lighter]
            if {$stub eq {}} {
                od::fail "$cell: no room for dummy wire on $lighter, mismatch [format %.2f $mismatch] %"
            }
            dict incr added $lighter
        }
        if {$worst eq {}} {
            set balanced 1
            break
        }
        if {$turn < $limit} {
            od::route::draw
        }
    }
    if {!$balanced} {
        od::fail "$cell: after $limit dummy wires the pairs\
            [join [lmap pair $worst {join $pair /}] {, }] still differ by more than $target %"
    }
    if {[info exists ::env(OD_ROUTE_TRACE)]} {
        puts "od: $cell balance [dict get $sabl $cell balance], dummy wires $added"
    }
}

# ------------------------------------------------------------------------------
#  Own DRC
# ------------------------------------------------------------------------------

proc od::sabl_drc {cell} {
    select top cell
    drc check
    set count [drc list count total]
    if {$count > 0} {
        set why [drc listall why]
        set rules {}
        foreach {rule boxes} $why {
            lappend rules "$rule ([llength $boxes])"
        }
        od::fail "$cell: Magic finds $count DRC errors: [join $rules {; }]"
    }
}

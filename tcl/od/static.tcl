# ==============================================================================
#  static.tcl    Complementary static CMOS gates from a Boolean function
# ==============================================================================

namespace eval od {
    variable static_defaults {-fn {} -name {} -wn 1.0 -wp 2.0 -replace 0}
}

# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------

proc od::synth_static {args} {
    variable static_defaults
    set usage "usage: od::synth static -fn EXPR -name CELL ?-wn UM? ?-wp UM? ?-replace 0|1?"
    return [od::synth_run static $static_defaults $usage hv_nand2_x1 $args]
}

proc od::static_call {options} {
    variable static_defaults
    set options [dict merge $static_defaults $options]
    foreach key {-wn -wp} {
        set value [dict get $options $key]
        if {[string is double -strict $value]} {
            dict set options $key [expr {double($value)}]
        }
    }
    return [list od::synth static {*}$options]
}

proc od::static_draw {options} {
    dict with options {}
    if {[string trim ${-fn}] eq {}} {
        od::fail "od::synth static: -fn is empty; give the function, for example -fn {!(A&B)}"
    }
    foreach {key type} {-wn NMOS -wp PMOS} {
        set value [set $key]
        if {![string is double -strict $value] || $value <= 0} {
            od::fail "od::synth static: $key $value is no positive $type width in um"
        }
    }
    od::static_width_check ${-wn} ${-wp}

    set started [::tcl::clock::milliseconds]
    set tree [od::expr_check ${-fn}]
    od::static_network ${-name} ${-fn} $tree ${-wn} ${-wp}
    od::switch_check ${-name}
    od::static_layout ${-name}
    set seconds [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]
    puts [format "od: synth static %s took %.1f s" ${-name} $seconds]
}

# Both widths must fit their bands and give strips that hold a Via1
proc od::static_width_check {wn wp} {
    set end [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c1]}]
    foreach {key type width bottom top} [list -wn nmos $wn [od::tpl n_bottom] [od::tpl n_top] \
            -wp pmos $wp [od::tpl p_bottom] [od::tpl p_top]] {
        set band [expr {$top - $bottom}]
        if {$width > $band + 1e-6} {
            od::fail "od::synth static: $key $width um is wider than the $type band of\
                [format %.3f $band] um"
        }
        if {[od::strip_height $type $width] < 2 * $end - 1e-6} {
            od::fail "od::synth static: $key $width um is below what the rules allow: its\
                source and drain strips can't hold a Via1 with its V1.c1 endcap\
                ([format %.3f [expr {2 * $end}]] um); the smallest that draws is\
                [od::least_width $type [expr {2 * $end}]] um"
        }
    }
}

# ------------------------------------------------------------------------------
#  Network
# ------------------------------------------------------------------------------

# Negation normal form of an expression as an and/or tree over literals
# {lit X 1} and {lit X 0}; POSITIVE 0 gives the form of its complement
proc od::static_nnf {ast positive} {
    set operands [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        var {
            return [list lit [lindex $ast 1] $positive]
        }
        not {
            return [od::static_nnf [lindex $operands 0] [expr {!$positive}]]
        }
        and - or {
            set op [lindex $ast 0]
            if {!$positive} {
                set op [expr {$op eq "and" ? "or" : "and"}]
            }
            return [list $op [od::static_nnf [lindex $operands 0] $positive] \
                [od::static_nnf [lindex $operands 1] $positive]]
        }
        xor {
            lassign $operands left right
            set other [expr {!$positive}]
            return [list or \
                [list and [od::static_nnf $left 1] [od::static_nnf $right $other]] \
                [list and [od::static_nnf $left 0] [od::static_nnf $right $positive]]]
        }
        default {
            od::fail "unknown expression node \"[lindex $ast 0]\""
        }
    }
}

# Y is the complement of the pull-down function, so the pull-down network
# conducts where the function is 0.  A complemented input is made by an
# inverter inside the cell.
proc od::static_network {cell text tree wn wp} {
    variable static_build
    set inputs [od::expr_inputs $tree]
    od::network $cell -inputs $inputs -outputs Y -supplies {VDD VSS} \
        -function [list Y [od::expr_text $tree]] -about "static CMOS gate of $text"

    set pull_down [od::static_nnf $tree 0]
    set static_build [dict create cell $cell wn $wn wp $wp nmos 0 pmos 0 nodes 0 inverted {}]
    od::static_branch nmos $pull_down Y VSS
    od::static_branch pmos $pull_down Y VDD

    foreach input [dict get $static_build inverted] {
        set net [string tolower $input]_n
        od::transistor $cell MNI_$input nmos $net $input VSS VSS -w $wn
        od::transistor $cell MPI_$input pmos $net $input VDD VDD -w $wp
    }
}

# Devices of one network between the nets OUTER (towards Y) and INNER
# (towards the rail).  The PMOS network is the dual: and is parallel and
# or is series.
proc od::static_branch {type ast outer inner} {
    variable static_build
    set cell [dict get $static_build cell]
    switch -- [lindex $ast 0] {
        lit {
            lassign $ast - input positive
            set gate $input
            if {!$positive} {
                set gate [string tolower $input]_n
                if {$input ni [dict get $static_build inverted]} {
                    dict lappend static_build inverted $input
                }
            }
            dict incr static_build $type
            set index [dict get $static_build $type]
            set prefix [expr {$type eq "nmos" ? "MN" : "MP"}]
            set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
            set width [dict get $static_build [expr {$type eq "nmos" ? "wn" : "wp"}]]
            od::transistor $cell $prefix$index $type $outer $gate $inner $rail -w $width
        }
        and - or {
            set series [expr {([lindex $ast 0] eq "and") == ($type eq "nmos")}]
            lassign [lrange $ast 1 end] first second
            if {$series} {
                dict incr static_build nodes
                set middle [expr {$type eq "nmos" ? "n" : "p"}][dict get $static_build nodes]
                od::static_branch $type $first $outer $middle
                od::static_branch $type $second $middle $inner
            } else {
                od::static_branch $type $first $outer $inner
                od::static_branch $type $second $outer $inner
            }
        }
    }
}

# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------

# Slots from left to right, an NMOS and a PMOS on one gate net in each:
# the input inverters first, then the gate's devices by gate net in the
# order the function first names them
proc od::static_slots {cell} {
    set devices [od::net $cell devices]
    set gates {}
    set by_gate [dict create]
    dict for {name device} $devices {
        set gate [dict get $device g]
        if {$gate ni $gates} {
            lappend gates $gate
        }
        dict lappend by_gate [list $gate [dict get $device type]] $name
    }
    set inverters [lsearch -all -inline -glob [dict keys $devices] MNI_*]
    set order {}
    foreach name $inverters {
        lappend order [list $name [string map {MNI_ MPI_} $name]]
    }
    foreach gate $gates {
        set n {}
        set p {}
        if {[dict exists $by_gate [list $gate nmos]]} {
            set n [lsearch -all -inline -not -glob [dict get $by_gate [list $gate nmos]] MNI_*]
        }
        if {[dict exists $by_gate [list $gate pmos]]} {
            set p [lsearch -all -inline -not -glob [dict get $by_gate [list $gate pmos]] MPI_*]
        }
        for {set index 0} {$index < max([llength $n], [llength $p])} {incr index} {
            lappend order [list [lindex $n $index] [lindex $p $index]]
        }
    }
    return $order
}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

proc od::static_layout {cell} {
    set slots [od::static_slots $cell]
    set count [llength $slots]
    set devices [od::net $cell devices]

    # Widest device of each type decides the slot pitch
    set od::cell $cell
    set widest [dict create]
    dict for {name device} $devices {
        set type [dict get $device type]
        if {![dict exists $widest $type] || [dict get $device w] > [dict get $devices [dict get $widest $type] w]} {
            dict set widest $type $name
        }
    }
    lassign [od::slot_geometry $cell [dict get $widest nmos] [dict get $widest pmos]] half offset pitch

    # Slot centres from the left side, diffusion Act.b / 2 in from it
    set first [od::on_grid_up [expr {max($half + [od::rule Act.b] / 2.0, $pitch / 2.0)}]]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [od::on_grid [expr {$first + $index * $pitch}]]
    }

    # Pins on the tracks right of the slots, with a free track on both
    # sides, so nets can change layer beside the pins
    set pins [concat [od::net $cell inputs] [od::net $cell outputs]]
    set start [expr {[lindex $xs end] + $pitch / 2.0}]
    set track 0
    while {[od::track_x $track] < $start + [od::tpl pitch_x] - 1e-6} {
        incr track
    }
    set pin_columns {}
    set spare_columns [list [od::track_x $track]]
    foreach pin $pins {
        incr track
        lappend pin_columns [od::track_x $track]
    }
    incr track
    lappend spare_columns [od::track_x $track]
    set sites [expr {int(ceil(([od::track_x $track] + [od::tpl pitch_x] / 2.0) / [od::tpl pitch_x] - 1e-6))}]
    set width [od::sites $sites]
    set height [od::tpl height]

    od::begin $cell $sites
    od::frame

    # Router grid
    set rows [od::sabl_rows]
    set columns {}
    foreach x $xs {
        lappend columns [expr {$x - $offset}] $x [expr {$x + $offset}] \
            [od::on_grid [expr {$x - $pitch / 2.0}]] [od::on_grid [expr {$x + $pitch / 2.0}]]
    }
    lappend columns {*}$pin_columns {*}$spare_columns
    od::route::init $columns $rows $width $height

    # Metal3 is left to the block router
    od::route::forbid m3 0 $width

    # Rails
    set rail_half [expr {[od::tpl rail] / 2.0}]
    od::route::fix VSS m1 0 [expr {-$rail_half}] $width $rail_half
    od::route::fix VDD m1 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]

    # Devices, each turned so that neighbours meet on one net where they can
    set facing [od::sabl_orient $cell $slots {}]
    foreach slot $slots x $xs turn $facing {
        od::place_slot $cell $slot $x {*}$turn $offset
    }

    # Pins in the top two rows that clear the VDD rail
    lassign [od::pin_rows] low high
    foreach pin $pins x $pin_columns {
        od::sabl_pin $cell $pin $x $low $high
    }

    # Routing
    set order [list Y]
    foreach net [lsort [dict keys $od::route::terminals]] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    if {[catch {od::route::all $order} result]} {
        od::fail "$cell: $result"
    }
    od::route::draw
    od::properties
    od::sabl_drc $cell
}

# ==============================================================================
#  route.tcl    Grid router for Metal1 to Metal3 inside a cell
# ==============================================================================

namespace eval od::route {
    variable columns {}
    variable rows {}
    variable width 0.0
    variable height 0.0
    variable sizes {}
    variable fixed {}
    variable hard {}
    variable occupancy {}
    variable history {}
    variable used {}
    variable terminals {}
    variable rects {}
    variable neighbours {}
    variable pairs {}
    variable locked {}
    # Negotiation: history added to a clashing element each round, and the
    # growth of the price of shared space
    variable history_step 0.1
    variable pressure_growth 1.3
}

# ------------------------------------------------------------------------------
#  Grid and sizes
# ------------------------------------------------------------------------------

# Columns and rows are lists of x and y in um.  Sizes come from the rules:
# a wire is as wide as a via with its side enclosure and ends one endcap
# enclosure past a via, so any wire end can take a via.
proc od::route::init {columns rows width height} {
    variable sizes
    set ::od::route::columns [lsort -real -unique $columns]
    set ::od::route::rows [lsort -real -unique $rows]
    set ::od::route::width $width
    set ::od::route::height $height
    foreach name {fixed hard occupancy history used terminals rects neighbours pairs} {
        set ::od::route::$name [dict create]
    }
    set ::od::route::locked {}
    set ::od::route::fixed {}

    set cut [od::rule V1.a]
    set sizes [dict create \
        cut     $cut \
        cut_gap [od::rule V1.b] \
        m1_half [expr {$cut / 2.0 + [od::rule V1.c]}] \
        m2_half [expr {max([od::rule M2.a] / 2.0, $cut / 2.0 + [od::rule Mn.c])}] \
        m3_half [expr {max([od::rule M3.a] / 2.0, $cut / 2.0 + [od::rule Mn.c])}] \
        end     [expr {$cut / 2.0 + [od::rule V1.c1]}] \
        m1_gap  [od::rule M1.b] \
        m2_gap  [od::rule M2.b] \
        m3_gap  [od::rule M3.b] \
        cut2_gap [od::rule Vn.b] \
        margin  0.0 \
    ]
    od::route::index
}

proc od::route::size {key} {
    variable sizes
    return [dict get $sizes $key]
}

proc od::route::x {index} {
    variable columns
    return [lindex $columns $index]
}

proc od::route::y {index} {
    variable rows
    return [lindex $rows $index]
}

proc od::route::column_of {x} {
    variable columns
    set index 0
    foreach value $columns {
        if {abs($value - $x) < 0.001} {
            return $index
        }
        incr index
    }
    od::fail "x $x is no router column"
}

# ------------------------------------------------------------------------------
#  Elements
# ------------------------------------------------------------------------------

# An element is a node, a wire to the next column (h) or row (v), or the
# pad of a via on one layer, or a via cut.  Wires are drawn as they are;
# a via brings its own pads, with the endcap enclosure along x (padx, the
# cut x) or along y (pady, the cut y).
proc od::route::shape {element} {
    lassign $element kind layer i j
    set x [x $i]
    set y [y $j]
    if {$kind in {x y}} {
        set c [expr {[size cut] / 2.0}]
        return [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]
    }
    set half [size ${layer}_half]
    set end [size end]
    switch -- $kind {
        node {
            return [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]
        }
        h {
            return [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {[x [expr {$i + 1}]] + $half}] [expr {$y + $half}]]
        }
        v {
            return [list [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {[y [expr {$j + 1}]] + $half}]]
        }
        padx {
            return [list [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]]
        }
        pady {
            return [list [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]]
        }
    }
}

proc od::route::rect {element} {
    variable rects
    return [dict get $rects $element]
}

# Euclidean distance between two rectangles, zero when they touch
proc od::route::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}

proc od::route::gap {layer} {
    if {$layer in {cut cut2}} {
        return [expr {[size ${layer}_gap] + [size margin]}]
    }
    return [expr {[size ${layer}_gap] + [size margin]}]
}

# Elements of each layer, their rectangles and the elements within a gap
proc od::route::index {} {
    variable columns
    variable rows
    variable rects
    variable neighbours
    variable hard
    variable width
    variable height
    set ncol [llength $columns]
    set nrow [llength $rows]
    set all {m1 {} m2 {} m3 {} cut {} cut2 {}}
    for {set i 0} {$i < $ncol} {incr i} {
        for {set j 0} {$j < $nrow} {incr j} {
            foreach layer {m1 m2 m3} {
                dict lappend all $layer [list node $layer $i $j] [list pady $layer $i $j]
                if {$i + 1 < $ncol} { dict lappend all $layer [list h $layer $i $j] }
                if {$j + 1 < $nrow} { dict lappend all $layer [list v $layer $i $j] }
            }
            dict lappend all cut [list y cut $i $j]
            dict lappend all cut2 [list y cut2 $i $j]
        }
    }
    dict for {layer elements} $all {
        foreach element $elements {
            dict set rects $element [shape $element]
        }
    }

    # Neighbours by a sweep over x
    dict for {layer elements} $all {
        set gap [gap $layer]
        set sorted [lsort -real -index 0 [lmap element $elements {
            list [lindex [dict get $rects $element] 0] $element
        }]]
        set count [llength $sorted]
        for {set a 0} {$a < $count} {incr a} {
            set first [lindex $sorted $a 1]
            set first_rect [dict get $rects $first]
            set limit [expr {[lindex $first_rect 2] + $gap}]
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                lassign [lindex $sorted $b] bx second
                if {$bx >= $limit} break
                if {[distance $first_rect [dict get $rects $second]] < $gap - 1e-6} {
                    dict lappend neighbours $first $second
                    dict lappend neighbours $second $first
                }
            }
        }
    }

    # Shapes keep half a gap from the cell sides.  Metal2 and Metal3 keep a
    # whole gap and a via pad from the top and bottom edges, where the block
    # drops its supply vias onto the rails.
    dict for {layer elements} $all {
        if {$layer in {cut cut2}} continue
        set side [expr {[size ${layer}_gap] / 2.0}]
        set edge [rail_keep $layer]
        foreach element $elements {
            lassign [dict get $rects $element] x1 y1 x2 y2
            if {$x1 < $side - 1e-6 || $x2 > $width - $side + 1e-6 || \
                    ($layer ne "m1" && ($y1 < $edge - 1e-6 || $y2 > $height - $edge + 1e-6))} {
                dict lappend hard $element -edge
            }
        }
    }
}

# Distance that a layer keeps from the rail lines
proc od::route::rail_keep {layer} {
    if {$layer eq "m1"} {
        return 0.0
    }
    return [expr {[size ${layer}_gap] + [size end]}]
}

# Nets other than NET whose fixed shapes close an element
proc od::route::closed {net element} {
    variable hard
    if {[dict exists $hard $element]} {
        foreach owner [dict get $hard $element] {
            if {$owner ne $net} {
                return 1
            }
        }
    }
    return 0
}

# Whether a locked net other than NET has routed shapes near an element
proc od::route::locked_near {net element} {
    variable occupancy
    variable locked
    if {![dict exists $occupancy $element]} {
        return 0
    }
    dict for {owner times} [dict get $occupancy $element] {
        if {$owner ne $net && $times > 0 && $owner in $locked} {
            return 1
        }
    }
    return 0
}

# Number of other nets whose routed shapes lie near an element
proc od::route::crowd {net element} {
    variable occupancy
    if {![dict exists $occupancy $element]} {
        return 0
    }
    set count 0
    dict for {owner times} [dict get $occupancy $element] {
        if {$owner ne $net && $times > 0} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------------------
#  Fixed shapes and terminals
# ------------------------------------------------------------------------------

proc od::route::fix {net layer x1 y1 x2 y2} {
    variable fixed
    variable rects
    variable hard
    lappend fixed [list $net $layer $x1 $y1 $x2 $y2]
    set rect [list $x1 $y1 $x2 $y2]
    set gap [gap $layer]
    dict for {element element_rect} $rects {
        if {[lindex $element 1] ne $layer} continue
        if {[distance $element_rect $rect] < $gap - 1e-6} {
            dict lappend hard $element $net
        }
    }
}

# Close one layer over a box, where the cell leaves it to the block router
proc od::route::forbid {layer x1 x2 {y1 -1e9} {y2 1e9}} {
    variable rects
    variable hard
    dict for {element rect} $rects {
        if {[lindex $element 1] ne $layer} continue
        lassign $rect ex1 ey1 ex2 ey2
        if {$ex2 > $x1 && $ex1 < $x2 && $ey2 > $y1 && $ey1 < $y2} {
            dict lappend hard $element -block
        }
    }
}

# Close the via at one node.  Magic keeps one contact type a tile, so a via
# drawn on a poly contact replaces it where they overlap.
proc od::route::no_via {i j} {
    variable hard
    dict lappend hard [list y cut $i $j] -contact
}

# A terminal of NET is a list of nodes {i j layer}, any of which connects
proc od::route::terminal {net nodes} {
    variable terminals
    dict lappend terminals $net $nodes
}

# Nets whose routes are drawn as mirror images of each other
proc od::route::pair {net mirror} {
    variable pairs
    dict set pairs $net $mirror
}

# ------------------------------------------------------------------------------
#  Occupancy
# ------------------------------------------------------------------------------

# Elements that a step takes: a wire with its end nodes, or a via cut with
# its pads on both layers
proc od::route::parts {element} {
    lassign $element kind layer i j
    switch -- $kind {
        h    { return [list $element [list node $layer $i $j] [list node $layer [expr {$i + 1}] $j]] }
        v    { return [list $element [list node $layer $i $j] [list node $layer $i [expr {$j + 1}]]] }
        y {
            if {$layer eq "cut2"} {
                return [list $element [list pady m2 $i $j] [list pady m3 $i $j]]
            }
            return [list $element [list pady m1 $i $j] [list pady m2 $i $j]]
        }
        node { return [list $element] }
    }
}

proc od::route::mark {net element step} {
    variable occupancy
    variable neighbours
    set near [list $element]
    if {[dict exists $neighbours $element]} {
        lappend near {*}[dict get $neighbours $element]
    }
    foreach other $near {
        if {[dict exists $occupancy $other $net]} {
            dict set occupancy $other $net [expr {[dict get $occupancy $other $net] + $step}]
        } else {
            dict set occupancy $other $net $step
        }
    }
}

proc od::route::take {net element} {
    variable used
    if {[dict exists $used $net] && $element in [dict get $used $net]} {
        return
    }
    dict lappend used $net $element
    mark $net $element 1
}

proc od::route::rip {net} {
    variable used
    if {![dict exists $used $net]} {
        return
    }
    foreach element [dict get $used $net] {
        mark $net $element -1
    }
    dict unset used $net
}

# ------------------------------------------------------------------------------
#  Search
# ------------------------------------------------------------------------------

proc od::route::mirror_element {element} {
    variable columns
    set last [expr {[llength $columns] - 1}]
    lassign $element kind layer i j
    if {$kind eq "h"} {
        return [list h $layer [expr {$last - $i - 1}] $j]
    }
    return [list $kind $layer [expr {$last - $i}] $j]
}

# Cost of NET taking an element, or -1 where it is closed.  A via cut
# closes on a nearby cut of the same net too.
proc od::route::price {net element base pressure} {
    variable history
    variable occupancy
    variable used
    foreach part [parts $element] {
        if {[closed $net $part] || [locked_near $net $part]} {
            return -1
        }
    }
    # No via stands on another: the Metal2 between them would be too small
    lassign $element kind layer i j
    if {$layer eq "cut" && [dict exists $used $net] && [list y cut2 $i $j] in [dict get $used $net]} {
        return -1
    }
    if {$layer eq "cut2" && [dict exists $used $net] && [list y cut $i $j] in [dict get $used $net]} {
        return -1
    }
    if {[lindex $element 1] in {cut cut2} && [dict exists $occupancy $element $net] && \
            [dict get $occupancy $element $net] > 0 && \
            !([dict exists $used $net] && $element in [dict get $used $net])} {
        return -1
    }
    set crowd 0
    set past 0.0
    foreach part [parts $element] {
        set crowd [expr {max($crowd, [crowd $net $part])}]
        if {$pressure < 0 && $crowd > 0} {
            return -1
        }
        if {[dict exists $history $part]} {
            set past [expr {max($past, [dict get $history $part])}]
        }
    }
    return [expr {$base * (1.0 + $past) * (1.0 + $pressure * $crowd)}]
}

proc od::route::step_length {kind layer i j} {
    switch -- $kind {
        h   { set length [expr {[x [expr {$i + 1}]] - [x $i]}] }
        v   { set length [expr {[y [expr {$j + 1}]] - [y $j]}] }
        x - y { return 0.6 }
    }
    # Metal1 is scarce over the diffusion bands, and Metal3 runs along x
    if {$layer eq "m1"} {
        set length [expr {$length * 1.3}]
    } elseif {$layer eq "m3"} {
        set length [expr {$length * ($kind eq "v" ? 3.0 : 1.1)}]
    }
    return $length
}

# Steps from node {i j layer}: next node, element, cost
# A search state is {i j layer via}, where via tells that the state was
# reached through a via, so no second via stands on it
proc od::route::moves {net mirror node pressure} {
    variable columns
    variable rows
    lassign $node i j layer via
    set result {}
    set steps {}
    foreach {di dj kind ei ej} {1 0 h 0 0  -1 0 h -1 0  0 1 v 0 0  0 -1 v 0 -1} {
        set ni [expr {$i + $di}]
        set nj [expr {$j + $dj}]
        if {$ni < 0 || $nj < 0 || $ni >= [llength $columns] || $nj >= [llength $rows]} continue
        lappend steps [list $ni $nj $layer 0] [list $kind $layer [expr {$i + $ei}] [expr {$j + $ej}]]
    }
    if {!$via} {
        switch -- $layer {
            m1 { lappend steps [list $i $j m2 1] [list y cut $i $j] }
            m2 { lappend steps [list $i $j m1 1] [list y cut $i $j] [list $i $j m3 1] [list y cut2 $i $j] }
            m3 { lappend steps [list $i $j m2 1] [list y cut2 $i $j] }
        }
    }
    foreach {next element} $steps {
        lassign $element kind layer_of ei ej
        set base [step_length $kind $layer_of $ei $ej]
        set cost [price $net $element $base $pressure]
        if {$cost < 0} continue
        if {$mirror ne {}} {
            set twin [price $mirror [mirror_element $element] $base $pressure]
            if {$twin < 0} continue
            set cost [expr {$cost + $twin}]
        }
        lappend result $next $element $cost
    }
    return $result
}

# Binary heap of {cost node} pairs
proc od::route::push {heap_name item} {
    upvar 1 $heap_name heap
    lappend heap $item
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[lindex $heap $parent 0] <= [lindex $heap $child 0]} break
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $child]
        lset heap $child $swap
        set child $parent
    }
}

proc od::route::pop {heap_name} {
    upvar 1 $heap_name heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lreplace $heap end end]
    set count [llength $heap]
    if {$count == 0} {
        return $top
    }
    lset heap 0 $last
    set parent 0
    while {1} {
        set left [expr {2 * $parent + 1}]
        if {$left >= $count} break
        set child $left
        set right [expr {$left + 1}]
        if {$right < $count && [lindex $heap $right 0] < [lindex $heap $left 0]} {
            set child $right
        }
        if {[lindex $heap $parent 0] <= [lindex $heap $child 0]} break
        set swap [lindex $heap $parent]
        lset heap $parent [lindex $heap $child]
        lset heap $child $swap
        set parent $child
    }
    return $top
}

# Cheapest path from the tree to any goal node (A*, Manhattan estimate);
# returns the path and its elements, empty when no goal can be reached
proc od::route::search {net mirror sources goals pressure} {
    set cost [dict create]
    set from [dict create]
    set heap {}
    set goal_set [dict create]
    set targets {}
    foreach node $goals {
        dict set goal_set $node 1
        lassign $node i j
        lappend targets [list [x $i] [y $j]]
    }
    foreach node $sources {
        set node [list {*}[lrange $node 0 2] 0]
        dict set cost $node 0.0
        push heap [list [estimate $node $targets] $node]
    }

    while {[llength $heap] > 0} {
        lassign [pop heap] key node
        set here_cost [dict get $cost $node]
        if {$key > $here_cost + [estimate $node $targets] + 1e-9} continue
        if {[dict exists $goal_set [lrange $node 0 2]]} {
            set elements {}
            set path [list [lrange $node 0 2]]
            while {[dict exists $from $node]} {
                lassign [dict get $from $node] previous taken
                lappend elements $taken
                set node $previous
                lappend path [lrange $node 0 2]
            }
            return [list $path $elements]
        }
        foreach {next taken step} [moves $net $mirror $node $pressure] {
            set total [expr {$here_cost + $step}]
            if {![dict exists $cost $next] || $total < [dict get $cost $next] - 1e-9} {
                dict set cost $next $total
                dict set from $next [list $node $taken]
                push heap [list [expr {$total + [estimate $next $targets]}] $next]
            }
        }
    }
    return {}
}

proc od::route::estimate {node targets} {
    lassign $node i j
    set x [x $i]
    set y [y $j]
    set best 1e9
    foreach target $targets {
        lassign $target tx ty
        set best [expr {min($best, abs($tx - $x) + abs($ty - $y))}]
    }
    return $best
}

# Connect every terminal of NET (and of its mirror, as the mirror image)
proc od::route::connect {net mirror pressure} {
    variable terminals
    set pending [dict get $terminals $net]
    set tree [lindex $pending 0]
    set pending [lrange $pending 1 end]
    set taken {}
    foreach node $tree {
        lassign $node i j layer
        lappend taken [list node $layer $i $j]
    }

    while {[llength $pending] > 0} {
        set goals {}
        foreach terminal $pending {
            lappend goals {*}$terminal
        }
        set found [search $net $mirror $tree $goals $pressure]
        if {$found eq {}} {
            return -code error "router: net $net can't reach [llength $pending] of its terminals"
        }
        lassign $found path elements
        foreach element $elements {
            if {$element ni $taken} {
                lappend taken $element
                take $net $element
                if {$mirror ne {}} {
                    take $mirror [mirror_element $element]
                }
            }
        }
        lappend tree {*}$path
        set reached [lindex $path 0]
        set left {}
        foreach terminal $pending {
            if {$reached in $terminal} {
                lappend tree {*}$terminal
            } else {
                lappend left $terminal
            }
        }
        set pending $left
    }
    foreach element $taken {
        if {[lindex $element 0] eq "node"} {
            take $net $element
            if {$mirror ne {}} {
                take $mirror [mirror_element $element]
            }
        }
    }
}

# Nets in conflict: each holds an element that another net's shape is near
proc od::route::conflicts {} {
    variable used
    variable history
    set found {}
    dict for {net elements} $used {
        set cuts [concat [lsearch -all -inline -index 1 $elements cut] \
            [lsearch -all -inline -index 1 $elements cut2]]
        foreach first $cuts {
            foreach second $cuts {
                if {[lindex $first 1] eq [lindex $second 1] && [lrange $first 2 3] ne [lrange $second 2 3] && \
                        [distance [rect $first] [rect $second]] < [gap cut] - 1e-6} {
                    dict set history $first [expr {([dict exists $history $first] ? [dict get $history $first] : 0.0) + $od::route::history_step}]
                    if {$net ni $found} { lappend found $net }
                }
            }
        }
        foreach element $elements {
            set clash 0
            foreach part [parts $element] {
                if {[crowd $net $part] > 0} {
                    set clash 1
                    dict set history $part [expr {([dict exists $history $part] ? [dict get $history $part] : 0.0) + $od::route::history_step}]
                }
            }
            if {$clash && $net ni $found} {
                lappend found $net
            }
        }
    }
    return $found
}

# A wire one grid step long that NET can add to its own metal, on Metal2
# or Metal3 where one is free, else Metal1; the wire is taken, drawn by
# the caller, and returned
proc od::route::stub {net} {
    variable used
    variable columns
    variable rows
    set nodes {}
    foreach element [dict get $used $net] {
        lassign $element kind layer i j
        switch -- $kind {
            node    { lappend nodes [list $i $j $layer] }
            h       { lappend nodes [list $i $j $layer] [list [expr {$i + 1}] $j $layer] }
            v       { lappend nodes [list $i $j $layer] [list $i [expr {$j + 1}] $layer] }
        }
    }
    foreach wanted {m2 m3 m1} {
        foreach node [lsort -unique $nodes] {
            lassign $node i j layer
            if {$layer ne $wanted} continue
            foreach {kind ei ej} [list h $i $j h [expr {$i - 1}] $j v $i $j v $i [expr {$j - 1}]] {
                if {$ei < 0 || $ej < 0 || $ei >= [llength $columns] || $ej >= [llength $rows]} continue
                if {$kind eq "h" && $ei + 1 >= [llength $columns]} continue
                if {$kind eq "v" && $ej + 1 >= [llength $rows]} continue
                set element [list $kind $layer $ei $ej]
                if {$element in [dict get $used $net]} continue
                if {[price $net $element 1.0 -1] < 0} continue
                take $net $element
                return $element
            }
        }
    }
    return {}
}

# Route pairs of nets first, each as the mirror image of the other where
# the grid allows, and keep them as they are from then on
proc od::route::prelock {pairs} {
    variable locked
    foreach pair $pairs {
        lassign $pair net mirror
        if {[catch {connect $net $mirror -1}]} {
            rip $net
            connect $net {} -1
            if {$mirror ne {}} {
                rip $mirror
                connect $mirror {} -1
            }
        }
        lappend locked $net
        if {$mirror ne {}} {
            lappend locked $mirror
        }
    }
}

# Negotiated routing of every net with a terminal: nets that clash are
# ripped up and routed again at a rising price for shared space, and a
# pair whose mirror image clashes with itself is routed as two nets
proc od::route::all {order {rounds 60}} {
    variable pairs
    variable used
    variable terminals
    set mirrors [dict create]
    dict for {net mirror} $pairs {
        dict set mirrors $mirror $net
    }

    set pressure 0.5
    set pending $order
    set best {}
    for {set round 1} {$round <= $rounds} {incr round} {
        foreach net $pending {
            if {$net in $od::route::locked} continue
            if {[dict exists $mirrors $net] && [dict exists $pairs [dict get $mirrors $net]]} continue
            set mirror [expr {[dict exists $pairs $net] ? [dict get $pairs $net] : {}}]
            rip $net
            if {$mirror ne {}} {
                rip $mirror
            }
            connect $net $mirror $pressure
        }
        set clashes [conflicts]
        if {[info exists ::env(OD_ROUTE_TRACE)]} {
            set count 0
            foreach net $clashes { incr count [llength [clashes_of $net]] }
            puts "round $round: [llength $clashes] nets, $count clashing parts"
        }
        if {$clashes eq {}} {
            return $round
        }
        if {$best eq {} || [llength $clashes] < [llength [lindex $best 0]]} {
            set best [list $clashes $od::route::used $od::route::occupancy $pairs]
        }

        # A pair that clashes only with its own image can't be mirrored
        if {$round >= 6} {
            dict for {net mirror} $pairs {
                if {$net in $clashes && $mirror in $clashes} {
                    dict unset pairs $net
                    dict unset mirrors $mirror
                    lappend clashes $mirror
                }
            }
        }
        # Each round starts one net further down the order
        set shift [expr {$round % [llength $order]}]
        set pending [concat [lrange $order $shift end] [lrange $order 0 [expr {$shift - 1}]]]
        set pressure [expr {$pressure * $od::route::pressure_growth}]
    }
    # Last resort from the best round: a clashing net is routed again
    # around everything else, or else routed at a high price for crossing
    # and the nets it crosses are routed again around everything else
    lassign $best clashes ::od::route::used ::od::route::occupancy
    for {set turn 0} {$turn < 60} {incr turn} {
        set clashes [conflicts]
        if {$clashes eq {}} {
            return [expr {$rounds + $turn}]
        }
        set net [lindex $clashes [expr {$turn % [llength $clashes]}]]
        rip $net
        if {![catch {connect $net {} -1}]} continue
        rip $net
        connect $net {} 1e6
        set crossed {}
        foreach clash [clashes_of $net] {
            foreach other [lindex $clash 2] {
                if {$other ni $crossed} { lappend crossed $other }
            }
        }
        foreach other $crossed {
            rip $other
        }
        foreach other $crossed {
            if {[catch {connect $other {} -1}]} {
                connect $other {} 1e6
            }
        }
    }
    if {[info exists ::env(OD_ROUTE_TRACE)]} {
        foreach net [conflicts] {
            puts "left, $net: [lmap clash [clashes_of $net] {
                lassign $clash element part others
                lassign $element kind layer i j
                format {%s%s@%.3f,%.3f:%s} $kind $layer [x $i] [y $j] $others
            }]"
        }
    }
    return -code error "router: [llength [conflicts]] nets still clash after $rounds rounds: [join [conflicts] {, }]"
}


# ------------------------------------------------------------------------------
#  Drawing
# ------------------------------------------------------------------------------

proc od::route::draw {} {
    set magic {m1 metal1 m2 metal2 m3 metal3 cut via1 cut2 via2}
    set shapes [shapes]
    set shapes [concat $shapes [notches $shapes]]
    set shapes [concat $shapes [areas $shapes]]
    set shapes [concat $shapes [notches $shapes]]
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2 drawn
        if {$drawn} {
            od::rect [dict get $magic $layer] $x1 $y1 $x2 $y2
        }
    }
}

# Every shape as {net layer x1 y1 x2 y2 drawn}: fixed ones, drawn by the
# cell, and the routed wires, vias and pads
proc od::route::shapes {} {
    variable used
    variable fixed
    set result {}
    foreach shape $fixed {
        lappend result [list {*}$shape 0]
    }
    dict for {net elements} $used {
        foreach element $elements {
            lassign $element kind layer
            if {$kind eq "node"} continue
            lassign [rect $element] x1 y1 x2 y2

            # Magic paints a contact as its cut grown by the smallest metal
            # enclosure, and writes no cut into a smaller area
            if {$layer in {cut cut2}} {
                set border [od::rule Mn.c]
                lappend result [list $net $layer [expr {$x1 - $border}] [expr {$y1 - $border}] \
                    [expr {$x2 + $border}] [expr {$y2 + $border}] 1]
                foreach pad [lrange [parts $element] 1 end] {
                    lappend result [list $net [lindex $pad 1] {*}[rect $pad] 1]
                }
                continue
            }
            lappend result [list $net $layer $x1 $y1 $x2 $y2 1]
        }
    }
    return $result
}

# Gaps narrower than the spacing between two shapes of one net, facing
# each other, are filled, so no notch is left
proc od::route::notches {shapes} {
    set fills {}
    set count [llength $shapes]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $shapes $a] net layer ax1 ay1 ax2 ay2
        if {$layer ni {m1 m2 m3}} continue
        set gap [expr {[size ${layer}_gap] - 1e-6}]
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $shapes $b] other other_layer bx1 by1 bx2 by2
            if {$other ne $net || $other_layer ne $layer} continue
            set low_y [expr {max($ay1, $by1)}]
            set high_y [expr {min($ay2, $by2)}]
            set low_x [expr {max($ax1, $bx1)}]
            set high_x [expr {min($ax2, $bx2)}]
            if {$high_y > $low_y + 1e-6} {
                set left [expr {min($ax2, $bx2)}]
                set right [expr {max($ax1, $bx1)}]
                if {$right > $left + 1e-6 && $right - $left < $gap} {
                    lappend fills [list $net $layer $left $low_y $right $high_y 1]
                }
            }
            if {$high_x > $low_x + 1e-6} {
                set bottom [expr {min($ay2, $by2)}]
                set top [expr {max($ay1, $by1)}]
                if {$top > $bottom + 1e-6 && $top - $bottom < $gap} {
                    lappend fills [list $net $layer $low_x $bottom $high_x $top 1]
                }
            }
        }
    }
    return $fills
}

# Pieces of routed metal below the minimum area grow along their longer
# side, where the spacing to other nets allows
proc od::route::areas {shapes} {
    set patches {}
    foreach layer {m1 m2 m3} {
        set minimum [od::rule [string toupper [string index $layer 0]][string index $layer 1].d]
        set gap [expr {[size ${layer}_gap] - 1e-6}]
        set pieces [lsearch -all -inline -index 1 $shapes $layer]
        foreach group [groups $pieces] {
            set area [union_area $group]
            if {$area >= $minimum - 1e-9} continue
            if {[lsearch -index 6 $group 0] >= 0} continue
            set net [lindex $group 0 0]
            lassign [bounds $group] x1 y1 x2 y2
            # Grow along x or y, at one end or half at each, by no less than
            # the layer's width, so no sliver is left
            set width [od::rule [string toupper [string index $layer 0]][string index $layer 1].a]
            set along_x [od::on_grid_up [expr {max($width, ($minimum - $area) / ($y2 - $y1))}]]
            set along_y [od::on_grid_up [expr {max($width, ($minimum - $area) / ($x2 - $x1))}]]
            set half_x [od::on_grid_up [expr {max($width, $along_x / 2.0)}]]
            set half_y [od::on_grid_up [expr {max($width, $along_y / 2.0)}]]
            set options [list \
                [list [list [expr {$x1 - $along_x}] $y1 $x1 $y2]] \
                [list [list $x2 $y1 [expr {$x2 + $along_x}] $y2]] \
                [list [list $x1 [expr {$y1 - $along_y}] $x2 $y1]] \
                [list [list $x1 $y2 $x2 [expr {$y2 + $along_y}]]] \
                [list [list [expr {$x1 - $half_x}] $y1 $x1 $y2] [list $x2 $y1 [expr {$x2 + $half_x}] $y2]] \
                [list [list $x1 [expr {$y1 - $half_y}] $x2 $y1] [list $x1 $y2 $x2 [expr {$y2 + $half_y}]]]]
            if {$x2 - $x1 < $y2 - $y1} {
                set options [concat [lrange $options 2 3] [lrange $options 0 1] [lrange $options 5 5] [lrange $options 4 4]]
            }
            set placed 0
            foreach option $options {
                set clear 1
                foreach patch $option {
                    foreach shape $shapes {
                        lassign $shape other other_layer
                        if {$other_layer ne $layer || $other eq $net} continue
                        if {[distance [lrange $shape 2 5] $patch] < $gap} {
                            set clear 0
                            break
                        }
                    }
                    if {!$clear} break
                }
                if {$clear} {
                    foreach patch $option {
                        lappend patches [list $net $layer {*}$patch 1]
                    }
                    set placed 1
                    break
                }
            }
            if {!$placed} {
                od::fail "router: a $layer piece of net $net at [format %.3f,%.3f $x1 $y1] is below\
                    its minimum area and has no room to grow"
            }
        }
    }
    return $patches
}

# Shapes of one layer grouped by net and touch
proc od::route::groups {shapes} {
    set left $shapes
    set result {}
    while {[llength $left] > 0} {
        set group [list [lindex $left 0]]
        set left [lrange $left 1 end]
        set grown 1
        while {$grown} {
            set grown 0
            set rest {}
            foreach shape $left {
                set joined 0
                foreach member $group {
                    if {[lindex $member 0] eq [lindex $shape 0] && \
                            [distance [lrange $member 2 5] [lrange $shape 2 5]] <= 1e-6} {
                        set joined 1
                        break
                    }
                }
                if {$joined} {
                    lappend group $shape
                    set grown 1
                } else {
                    lappend rest $shape
                }
            }
            set left $rest
        }
        lappend result $group
    }
    return $result
}

proc od::route::bounds {shapes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach shape $shapes {
        lassign $shape net layer sx1 sy1 sx2 sy2
        set x1 [expr {min($x1, $sx1)}]
        set y1 [expr {min($y1, $sy1)}]
        set x2 [expr {max($x2, $sx2)}]
        set y2 [expr {max($y2, $sy2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Area of the union of rectangles, on the grid their edges make
proc od::route::union_area {shapes} {
    set xs {}
    set ys {}
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            foreach shape $shapes {
                lassign $shape net layer x1 y1 x2 y2
                if {$cx > $x1 && $cx < $x2 && $cy > $y1 && $cy < $y2} {
                    set area [expr {$area + ([lindex $xs [expr {$i + 1}]] - [lindex $xs $i]) * \
                        ([lindex $ys [expr {$j + 1}]] - [lindex $ys $j])}]
                    break
                }
            }
        }
    }
    return $area
}

# ------------------------------------------------------------------------------
#  Clashes
# ------------------------------------------------------------------------------

# Clashes of one net: element, the part that clashes and the other nets
proc od::route::clashes_of {net} {
    variable used
    variable occupancy
    set result {}
    foreach element [dict get $used $net] {
        foreach part [parts $element] {
            if {[crowd $net $part] > 0} {
                set others {}
                dict for {owner times} [dict get $occupancy $part] {
                    if {$owner ne $net && $times > 0} { lappend others $owner }
                }
                lappend result [list $element $part $others]
            }
        }
    }
    return $result
}

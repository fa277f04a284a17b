# ==============================================================================
#  odd.tcl    Ordered decision diagrams and their switch-level check
# ==============================================================================

# ------------------------------------------------------------------------------
#  Building a diagram
# ------------------------------------------------------------------------------

# Quasi-reduced: every level is kept, and so is a node whose two edges meet
proc od::odd_build {ast {order {}}} {
    if {[llength $order] == 0} {
        set order [od::odd_best_order $ast]
    }
    od::odd_order_check $ast $order
    set count [llength $order]

    # Sub-functions as truth tables over the inputs below each level
    set tables [dict create D0_0 [od::expr_table $ast $order]]
    set nodes  {}
    set levels [list [list D0_0]]
    set edges  {}
    for {set level 0} {$level < $count} {incr level} {
        set input [lindex $order $level]
        set found {}
        set below {}
        foreach name [lindex $levels $level] {
            set table [dict get $tables $name]
            set half  [expr {[llength $table] / 2}]
            set children {}
            foreach part [list [lrange $table $half end] [lrange $table 0 $half-1]] {
                if {$level == $count - 1} {
                    set child [expr {$part ? "T" : "F"}]
                } elseif {[dict exists $found $part]} {
                    set child [dict get $found $part]
                } else {
                    set child D[expr {$level + 1}]_[llength $below]
                    dict set found $part $child
                    dict set tables $child $part
                    lappend below $child
                }
                lappend children $child
            }
            lassign $children then else
            dict set nodes $name [dict create level $level input $input \
                then $then else $else]
            lappend edges [list $name $then $input] [list $name $else ${input}_N]
        }
        if {$level < $count - 1} {
            lappend levels $below
        }
    }

    return [dict create \
        order    $order \
        root     D0_0 \
        nodes    $nodes \
        levels   $levels \
        edges    $edges \
        devices  [llength $edges] \
        function $ast]
}

proc od::odd_order_check {ast order} {
    set inputs [od::expr_inputs $ast]
    if {[llength $order] != [llength $inputs] || [lsort $order] ne $inputs} {
        od::fail "expression \"[od::expr_text $ast]\": order {$order} is not an\
            ordering of its inputs {$inputs}"
    }
}

# Literals along every path from NODE (the root by default) to TERMINAL,
# then-edges first; each product holds one literal of every input
proc od::odd_products {diagram terminal {node {}} {literals {}}} {
    if {$node eq {}} {
        set node [dict get $diagram root]
    }
    if {$node in {T F}} {
        return [expr {$node eq $terminal ? [list $literals] : {}}]
    }
    set info [dict get $diagram nodes $node]
    set input [dict get $info input]
    return [concat \
        [od::odd_products $diagram $terminal [dict get $info then] [concat $literals $input]] \
        [od::odd_products $diagram $terminal [dict get $info else] [concat $literals ${input}_N]]]
}

# Sum of the path products to TERMINAL, the function of its top node over
# both rails of every pair
proc od::odd_sum {diagram terminal} {
    return [join [lmap product [od::odd_products $diagram $terminal] {join $product &}] |]
}

# ------------------------------------------------------------------------------
#  Choosing the order
# ------------------------------------------------------------------------------

proc od::odd_count {ast order} {
    return [dict get [od::odd_build $ast $order] devices]
}

# Every order of the inputs, fewest devices first; lsort is stable, so
# orders of equal count keep their lexicographic order
proc od::odd_ranked_orders {ast} {
    set ranked {}
    foreach order [od::odd_orders [od::expr_inputs $ast]] {
        lappend ranked [list [od::odd_count $ast $order] $order]
    }
    return [lmap entry [lsort -integer -index 0 $ranked] {lindex $entry 1}]
}

proc od::odd_best_order {ast} {
    return [lindex [od::odd_ranked_orders $ast] 0]
}

proc od::odd_orders {inputs} {
    if {[llength $inputs] <= 1} {
        return [list $inputs]
    }
    set orders {}
    foreach first $inputs {
        set rest [lsearch -all -inline -exact -not $inputs $first]
        foreach tail [od::odd_orders $rest] {
            lappend orders [linsert $tail 0 $first]
        }
    }
    return $orders
}

# ------------------------------------------------------------------------------
#  Switch-level check
# ------------------------------------------------------------------------------

proc od::odd_network {odd} {
    set network [dict create \
        root   [dict get $odd root] \
        tops   {T F} \
        edges  [dict get $odd edges] \
        inputs [dict get $odd order]]
    if {[dict exists $odd function]} {
        dict set network function [dict get $odd function]
    }
    return $network
}

proc od::odd_check {network} {
    foreach key {root tops edges inputs} {
        if {![dict exists $network $key]} {
            od::fail "network has no $key"
        }
    }
    set root   [dict get $network root]
    set tops   [dict get $network tops]
    set edges  [dict get $network edges]
    set inputs [dict get $network inputs]
    set function {}
    if {[dict exists $network function]} {
        set function [dict get $network function]
    }

    # Shape of the network
    if {[llength $tops] != 2 || [lindex $tops 0] eq [lindex $tops 1]} {
        od::fail "network tops {$tops} are not two distinct nodes"
    }
    if {$root in $tops} {
        od::fail "network root $root is also a top node"
    }
    if {[llength $edges] == 0} {
        od::fail "network has no edges"
    }
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        od::fail "network inputs {$inputs} name an input twice"
    }
    set internal {}
    foreach edge $edges {
        if {[llength $edge] != 3} {
            od::fail "network edge {$edge} is not {a b gate}"
        }
        lassign $edge a b gate
        if {[lindex [od::odd_literal $gate] 0] ni $inputs} {
            od::fail "network edge {$edge} has gate $gate, not an input or\
                its complement"
        }
        foreach node [list $a $b] {
            if {$node ne $root && $node ni $tops && $node ni $internal} {
                lappend internal $node
            }
        }
    }
    if {$function ne {}} {
        foreach input [od::expr_inputs $function] {
            if {$input ni $inputs} {
                od::fail "function input $input is not a network input"
            }
        }
    }

    # Every complementary input vector
    lassign $tops high low
    set problems {}
    set count [llength $inputs]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set assignment [od::expr_vector $inputs $vector]
        set label {}
        dict for {input value} $assignment {
            lappend label $input=$value
        }
        set label [join $label " "]

        set groups [od::odd_groups $edges $assignment [concat $root $tops]]
        set reach [dict get $groups $root]
        set to_high [expr {$high in $reach}]
        set to_low  [expr {$low in $reach}]
        if {$to_high && $to_low} {
            lappend problems "$label: root $root reaches both $high and $low"
        } elseif {!$to_high && !$to_low} {
            lappend problems "$label: root $root reaches neither $high nor $low"
        } elseif {$function ne {}} {
            set value [od::expr_eval $function $assignment]
            set expected [expr {$value ? $high : $low}]
            if {$expected ni $reach} {
                set reached [expr {$to_high ? $high : $low}]
                lappend problems "$label: root $root reaches $reached, but the\
                    function is $value"
            }
        }
        if {!($to_high && $to_low) && $low in [dict get $groups $high]} {
            lappend problems "$label: $high and $low are shorted"
        }
        foreach node $internal {
            set group [dict get $groups $node]
            if {$high ni $group && $low ni $group} {
                lappend problems "$label: node $node floats"
            }
        }
    }
    return $problems
}

# Gate literal X or X_N as {X 0} or {X 1}
proc od::odd_literal {gate} {
    if {[string match ?*_N $gate]} {
        return [list [string range $gate 0 end-2] 1]
    }
    return [list $gate 0]
}

# Node -> every node joined to it through conducting switches
proc od::odd_groups {edges assignment {nodes {}}} {
    set neighbours {}
    foreach node $nodes {
        dict set neighbours $node {}
    }
    foreach edge $edges {
        lassign $edge a b gate
        dict lappend neighbours $a
        dict lappend neighbours $b
        lassign [od::odd_literal $gate] input complement
        set value [expr {[dict get $assignment $input] ^ $complement}]
        if {$value} {
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
        }
    }

    # Flood fill
    set groups {}
    dict for {start links} $neighbours {
        if {[dict exists $groups $start]} continue
        set group [list $start]
        for {set i 0} {$i < [llength $group]} {incr i} {
            foreach next [dict get $neighbours [lindex $group $i]] {
                if {$next ni $group} {
                    lappend group $next
                }
            }
        }
        foreach node $group {
            dict set groups $node $group
        }
    }
    return $groups
}

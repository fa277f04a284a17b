# ==============================================================================
#  odd.test    Decision diagrams and their switch-level check
# ==============================================================================

package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Plain tclsh, or a package index that does not list the parts yet
if {[info commands od::expr_parse] eq {}} {
    set od_dir [file join $od_test::root tcl od]
    if {[info commands od::fail] eq {}} {
        source [file join $od_dir od.tcl]
    }
    source [file join $od_dir expr.tcl]
    source [file join $od_dir odd.tcl]
}

proc od_test::odd_of {text {order {}}} {
    return [od::odd_build [od::expr_parse $text] $order]
}

# Level sequence of every path from NODE down to a terminal
proc od_test::odd_paths {odd {node {}}} {
    if {$node eq {}} {
        set node [dict get $odd root]
    }
    if {$node in {T F}} {
        return [list {}]
    }
    set level [dict get $odd nodes $node level]
    set paths {}
    foreach branch {then else} {
        foreach tail [od_test::odd_paths $odd [dict get $odd nodes $node $branch]] {
            lappend paths [linsert $tail 0 $level]
        }
    }
    return $paths
}

# Vectors whose walk from the root ends on the wrong terminal
proc od_test::odd_wrong {text order} {
    set ast [od::expr_parse $text]
    set odd [od::odd_build $ast $order]
    set wrong {}
    for {set vector 0} {$vector < (1 << [llength $order])} {incr vector} {
        set assignment [od::expr_vector $order $vector]
        set node [dict get $odd root]
        while {$node ni {T F}} {
            set input [dict get $odd nodes $node input]
            set branch [expr {[dict get $assignment $input] ? "then" : "else"}]
            set node [dict get $odd nodes $node $branch]
        }
        if {$node ne [expr {[od::expr_eval $ast $assignment] ? "T" : "F"}]} {
            lappend wrong $assignment
        }
    }
    return $wrong
}

# ------------------------------------------------------------------------------
#  Building diagrams
# ------------------------------------------------------------------------------

test odd-1.1 {A&B in order A B has 6 devices} -body {
    od::odd_count [od::expr_parse A&B] {A B}
} -result 6

test odd-1.2 {the A=0 node of A&B is kept with both edges to F} -body {
    dict get [od_test::odd_of A&B {A B}] nodes
} -result {D0_0 {level 0 input A then D1_0 else D1_1} D1_0 {level 1 input B then T else F} D1_1 {level 1 input B then F else F}}

test odd-1.3 {each edge of A&B is one NMOS gated by a literal} -body {
    dict get [od_test::odd_of A&B {A B}] edges
} -result {{D0_0 D1_0 A} {D0_0 D1_1 A_N} {D1_0 T B} {D1_0 F B_N} {D1_1 F B} {D1_1 F B_N}}

test odd-1.4 {A^B in order A B has 6 devices} -body {
    set odd [od_test::odd_of A^B {A B}]
    list [dict get $odd devices] [dict get $odd nodes D1_0] [dict get $odd nodes D1_1]
} -result {6 {level 1 input B then F else T} {level 1 input B then T else F}}

test odd-1.5 {A&B|C in order A B C has 10 devices} -body {
    set odd [od_test::odd_of A&B|C {A B C}]
    list [dict get $odd devices] [dict get $odd levels]
} -result {10 {D0_0 {D1_0 D1_1} {D2_0 D2_1}}}

test odd-1.6 {A&B|C in order C A B has 12 devices} -body {
    set odd [od_test::odd_of A&B|C {C A B}]
    list [dict get $odd devices] [dict get $odd levels]
} -result {12 {D0_0 {D1_0 D1_1} {D2_0 D2_1 D2_2}}}

test odd-1.7 {every path passes each level once, in order} -body {
    set seen {}
    foreach {text order} {A&B {A B} A^B {A B} A&B|C {A B C} A&B|C {C A B}
                          (A|B)&C {A B C} (A|B)&C {C B A} A&!A {A}} {
        set paths [od_test::odd_paths [od_test::odd_of $text $order]]
        lappend seen [llength $paths] [lsort -unique $paths]
    }
    set seen
} -result {4 {{0 1}} 4 {{0 1}} 8 {{0 1 2}} 8 {{0 1 2}} 8 {{0 1 2}} 8 {{0 1 2}} 2 0}

test odd-1.8 {walking the diagram gives the function for every input} -body {
    set wrong {}
    foreach {text order} {A&B {A B} A^B {B A} A&B|C {A B C} A&B|C {C A B}
                          (A|B)&C {B C A} A^B^C {A B C} !A&B|A&!C {C B A}} {
        lappend wrong {*}[od_test::odd_wrong $text $order]
    }
    set wrong
} -result {}

test odd-1.9 {a node of the same sub-function on one level is shared} -body {
    dict get [od_test::odd_of A&B|C {A B C}] nodes D1_1
} -result {level 1 input B then D2_1 else D2_1}

test odd-1.10 {the dictionary names its root, order and device count} -body {
    set odd [od_test::odd_of (A|B)&C {C A B}]
    list [dict get $odd root] [dict get $odd order] [dict get $odd devices] \
        [expr {[dict get $odd devices] == [llength [dict get $odd edges]]}]
} -result {D0_0 {C A B} 12 1}

test odd-1.11 {an order missing an input is refused} -body {
    od::odd_build [od::expr_parse A&B|C] {A C}
} -returnCodes error \
  -result {od: expression "((A&B)|C)": order {A C} is not an ordering of its inputs {A B C}}

test odd-1.12 {an order naming an input twice is refused} -body {
    od::odd_count [od::expr_parse A&B] {A A}
} -returnCodes error -match glob -result {*"(A&B)": order {A A} is not an ordering*}

test odd-1.13 {an order with a foreign input is refused} -body {
    od::odd_build [od::expr_parse A&B] {A B C}
} -returnCodes error -match glob -result {*"(A&B)": order {A B C} is not an ordering*}

# ------------------------------------------------------------------------------
#  Choosing the order
# ------------------------------------------------------------------------------

test odd-2.1 {the two orders of A&B|C cost differently} -body {
    set ast [od::expr_parse A&B|C]
    list [od::odd_count $ast {A B C}] [od::odd_count $ast {C A B}]
} -result {10 12}

test odd-2.2 {the best order of A&B|C is the cheaper one} -body {
    set ast [od::expr_parse A&B|C]
    set best [od::odd_best_order $ast]
    list $best [expr {[od::odd_count $ast $best] < [od::odd_count $ast {C A B}]}]
} -result {{A B C} 1}

test odd-2.3 {without an order the build takes the best one} -body {
    set odd [od::odd_build [od::expr_parse A&B|C]]
    list [dict get $odd order] [dict get $odd devices]
} -result {{A B C} 10}

test odd-2.4 {a tie goes to the alphabetically first order} -body {
    set ast [od::expr_parse A&B]
    list [od::odd_count $ast {A B}] [od::odd_count $ast {B A}] [od::odd_best_order $ast]
} -result {6 6 {A B}}

test odd-2.5 {the best order need not be alphabetical} -body {
    set ast [od::expr_parse C&B|A]
    list [od::odd_count $ast {A B C}] [od::odd_count $ast {B C A}] [od::odd_best_order $ast]
} -result {12 10 {B C A}}

# ------------------------------------------------------------------------------
#  Switch-level check
# ------------------------------------------------------------------------------

test odd-3.1 {built diagrams are sound} -body {
    set problems {}
    foreach text {A&B A^B A&B|C (A|B)&C} {
        lappend problems {*}[od::odd_check [od::odd_network [od_test::odd_of $text]]]
    }
    set problems
} -result {}

test odd-3.2 {the check notices every vector of a negated function} -body {
    set counts {}
    foreach text {A&B A^B A&B|C (A|B)&C} {
        set network [od::odd_network [od_test::odd_of $text]]
        dict set network function [list not [dict get $network function]]
        lappend counts [llength [od::odd_check $network]]
    }
    set counts
} -result {4 4 8 8}

test odd-3.3 {the network of a diagram} -body {
    od::odd_network [od_test::odd_of A&B {A B}]
} -result {root D0_0 tops {T F} edges {{D0_0 D1_0 A} {D0_0 D1_1 A_N} {D1_0 T B} {D1_0 F B_N} {D1_1 F B} {D1_1 F B_N}} inputs {A B} function {and {var A} {var B}}}

test odd-3.4 {a node without its B_N edge floats} -body {
    od::odd_check {
        root   D0_0
        tops   {T F}
        inputs {A B}
        edges  {{D0_0 D1_0 A} {D0_0 D1_1 A_N} {D1_0 T B} {D1_1 F B} {D1_1 F B_N}}
    }
} -result {{A=0 B=0: node D1_0 floats} {A=1 B=0: root D0_0 reaches neither T nor F} {A=1 B=0: node D1_0 floats}}

test odd-3.5 {a root reaching both tops is a short} -body {
    od::odd_check {
        root     D0_0
        tops     {T F}
        inputs   {A B}
        function {var A}
        edges    {{D0_0 T A} {D0_0 F A_N} {D0_0 F B}}
    }
} -result {{A=1 B=1: root D0_0 reaches both T and F}}

test odd-3.6 {a root reaching no top is reported} -body {
    od::odd_check {
        root   D0_0
        tops   {T F}
        inputs {A B}
        edges  {{D0_0 D1_0 A} {D1_0 T B} {D0_0 F A_N}}
    }
} -result {{A=0 B=0: node D1_0 floats} {A=1 B=0: root D0_0 reaches neither T nor F} {A=1 B=0: node D1_0 floats}}

test odd-3.7 {a root reaching the wrong top is reported} -body {
    od::odd_check {
        root     D0_0
        tops     {T F}
        inputs   {A}
        function {not {var A}}
        edges    {{D0_0 T A} {D0_0 F A_N}}
    }
} -result {{A=0: root D0_0 reaches F, but the function is 1} {A=1: root D0_0 reaches T, but the function is 0}}

test odd-3.8 {tops joined away from the root are a short} -body {
    od::odd_check {
        root   D0_0
        tops   {T F}
        inputs {A B}
        edges  {{D0_0 T A} {T F B}}
    }
} -result {{A=0 B=0: root D0_0 reaches neither T nor F} {A=0 B=1: root D0_0 reaches neither T nor F} {A=0 B=1: T and F are shorted} {A=1 B=1: root D0_0 reaches both T and F}}

test odd-3.9 {a short through an internal node} -body {
    od::odd_check {
        root   D0_0
        tops   {T F}
        inputs {A B}
        edges  {{D0_0 T A} {D0_0 F A_N} {T D1_0 B} {D1_0 F B} {D1_0 F B_N}}
    }
} -result {{A=0 B=1: root D0_0 reaches both T and F} {A=1 B=1: root D0_0 reaches both T and F}}

test odd-3.10 {an empty edge list is refused} -body {
    od::odd_check {root D0_0 tops {T F} inputs {A} edges {}}
} -returnCodes error -result {od: network has no edges}

test odd-3.11 {a gate outside the inputs is refused} -body {
    od::odd_check {root D0_0 tops {T F} inputs {A} edges {{D0_0 T B} {D0_0 F A_N}}}
} -returnCodes error -match glob -result {*edge {D0_0 T B} has gate B*}

test odd-3.12 {the tops must be two distinct nodes} -body {
    od::odd_check {root D0_0 tops {T} inputs {A} edges {{D0_0 T A}}}
} -returnCodes error -match glob -result {*tops {T} are not two distinct nodes}
# ------------------------------------------------------------------------------
#  Path products of the top nodes
# ------------------------------------------------------------------------------

test odd-4.1 {the AND's top nodes sum their paths over both rails} -body {
    set odd [od_test::odd_of A&B {A B}]
    list [od::odd_sum $odd T] [od::odd_sum $odd F]
} -result {A&B A&B_N|A_N&B|A_N&B_N}

test odd-4.2 {the XOR's top nodes sum their paths over both rails} -body {
    set odd [od_test::odd_of A^B {A B}]
    list [od::odd_sum $odd T] [od::odd_sum $odd F]
} -result {A&B_N|A_N&B A&B|A_N&B_N}

test odd-4.3 {every product of a three-input diagram holds one rail of each pair} -body {
    set odd [od_test::odd_of (A|B)&C {C A B}]
    set products [concat [od::odd_products $odd T] [od::odd_products $odd F]]
    list [llength $products] [lsort -unique [lmap product $products {llength $product}]] \
        [lsort -unique [lmap product $products {join [lmap literal $product {string index $literal 0}] {}}]]
} -result {8 3 CAB}

# Value of a sum of products of rails
proc od_test::sum_value {sum rails} {
    foreach product [split $sum |] {
        set value 1
        foreach literal [split $product &] {
            set value [expr {$value && [dict get $rails $literal]}]
        }
        if {$value} {
            return 1
        }
    }
    return 0
}

test odd-4.4 {the sums agree with the function on every legal vector} -body {
    set wrong {}
    foreach text {A&B A^B A|B A&B|C (A|B)&C A^B^C} {
        set ast [od::expr_parse $text]
        set odd [od::odd_build $ast]
        set inputs [dict get $odd order]
        for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
            set assignment [od::expr_vector $inputs $vector]
            set rails $assignment
            dict for {input value} $assignment {
                dict set rails ${input}_N [expr {!$value}]
            }
            set want [od::expr_eval $ast $assignment]
            foreach {terminal level} [list T $want F [expr {!$want}]] {
                if {[od_test::sum_value [od::odd_sum $odd $terminal] $rails] != $level} {
                    lappend wrong "$text $terminal $assignment"
                }
            }
        }
    }
    set wrong
} -result {}

cleanupTests

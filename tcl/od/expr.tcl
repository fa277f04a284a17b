# ==============================================================================
#  expr.tcl    Boolean expressions of cell functions
# ==============================================================================

namespace eval od {
    # Largest input count od::synth can build
    variable expr_max_inputs 3
}

# ------------------------------------------------------------------------------
#  Tokens
# ------------------------------------------------------------------------------

# Each token is {kind text position}, kind one of var ! & ^ | ( )
proc od::expr_tokens {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        set position [expr {$i + 1}]
        if {[string is space $char]} {
            incr i
            continue
        }
        if {[string match {[A-Z]} $char]} {
            regexp -start $i {[A-Z]+} $text name
            if {[string length $name] > 1} {
                od::expr_fail $text "input name \"$name\" at position $position\
                    has [string length $name] letters, not one"
            }
            lappend tokens [list var $char $position]
        } elseif {$char in {! & ^ | ( )}} {
            lappend tokens [list $char $char $position]
        } else {
            od::expr_fail $text "unknown character \"$char\" at position $position"
        }
        incr i
    }
    return $tokens
}

proc od::expr_fail {text problem} {
    od::fail "expression \"$text\": $problem"
}

# ------------------------------------------------------------------------------
#  Parser
# ------------------------------------------------------------------------------

proc od::expr_parse {text} {
    if {[string trim $text] eq {}} {
        od::expr_fail $text "empty expression"
    }
    set tokens [od::expr_tokens $text]

    # Parentheses
    set open {}
    foreach token $tokens {
        lassign $token kind symbol position
        if {$kind eq "("} {
            lappend open $position
        } elseif {$kind eq ")"} {
            if {[llength $open] == 0} {
                od::expr_fail $text "unbalanced parenthesis, \")\" at position\
                    $position closes nothing"
            }
            set open [lrange $open 0 end-1]
        }
    }
    if {[llength $open] > 0} {
        od::expr_fail $text "unbalanced parenthesis opened at position\
            [lindex $open end]"
    }

    # Descent from the loosest operator
    set state [dict create text $text tokens $tokens next 0]
    set ast [od::expr_binary state 0]
    set token [od::expr_peek $state]
    if {$token ne {}} {
        od::expr_fail $text "missing operator before \"[lindex $token 1]\"\
            at position [lindex $token 2]"
    }
    return $ast
}

proc od::expr_peek {state} {
    return [lindex [dict get $state tokens] [dict get $state next]]
}

# Binary levels from loosest to tightest, as Verilog ranks | ^ &
proc od::expr_binary {stateName rank} {
    upvar 1 $stateName state
    set levels {{| or} {^ xor} {& and}}
    if {$rank >= [llength $levels]} {
        return [od::expr_unary state]
    }
    lassign [lindex $levels $rank] symbol node
    set left [od::expr_binary state [expr {$rank + 1}]]
    while {[lindex [od::expr_peek $state] 0] eq $symbol} {
        dict incr state next
        set right [od::expr_binary state [expr {$rank + 1}]]
        set left [list $node $left $right]
    }
    return $left
}

proc od::expr_unary {stateName} {
    upvar 1 $stateName state
    set text [dict get $state text]
    set token [od::expr_peek $state]
    lassign $token kind symbol position
    switch -- $kind {
        var {
            dict incr state next
            return [list var $symbol]
        }
        ! {
            dict incr state next
            return [list not [od::expr_unary state]]
        }
        ( {
            dict incr state next
            set inner [od::expr_binary state 0]
            set close [od::expr_peek $state]
            if {[lindex $close 0] ne ")"} {
                od::expr_fail $text "missing operator before\
                    \"[lindex $close 1]\" at position [lindex $close 2]"
            }
            dict incr state next
            return $inner
        }
        {} {
            set before [lindex [dict get $state tokens] end]
            od::expr_fail $text "missing operand after \"[lindex $before 1]\"\
                at position [lindex $before 2]"
        }
        default {
            od::expr_fail $text "missing operand before \"$symbol\" at\
                position $position"
        }
    }
}

# ------------------------------------------------------------------------------
#  Inputs and values
# ------------------------------------------------------------------------------

proc od::expr_inputs {ast} {
    set inputs {}
    od::expr_collect $ast inputs
    return [lsort -unique $inputs]
}

proc od::expr_collect {ast inputsName} {
    upvar 1 $inputsName inputs
    if {[lindex $ast 0] eq "var"} {
        lappend inputs [lindex $ast 1]
        return
    }
    foreach operand [lrange $ast 1 end] {
        od::expr_collect $operand inputs
    }
}

proc od::expr_eval {ast assignment} {
    set operands [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        var {
            set input [lindex $ast 1]
            if {![dict exists $assignment $input]} {
                od::fail "no value for input $input"
            }
            set value [dict get $assignment $input]
            if {$value ni {0 1}} {
                od::fail "input $input has value \"$value\", not 0 or 1"
            }
            return $value
        }
        not {
            return [expr {1 - [od::expr_eval [lindex $operands 0] $assignment]}]
        }
        and - xor - or {
            set left  [od::expr_eval [lindex $operands 0] $assignment]
            set right [od::expr_eval [lindex $operands 1] $assignment]
            switch -- [lindex $ast 0] {
                and { return [expr {$left & $right}] }
                xor { return [expr {$left ^ $right}] }
                or  { return [expr {$left | $right}] }
            }
        }
        default {
            od::fail "unknown expression node \"[lindex $ast 0]\""
        }
    }
}

# Values over all vectors of INPUTS, the first input the most significant bit
proc od::expr_table {ast {inputs {}}} {
    if {[llength $inputs] == 0} {
        set inputs [od::expr_inputs $ast]
    }
    set count [llength $inputs]
    set table {}
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        lappend table [od::expr_eval $ast [od::expr_vector $inputs $vector]]
    }
    return $table
}

proc od::expr_vector {inputs vector} {
    set count [llength $inputs]
    set assignment {}
    for {set i 0} {$i < $count} {incr i} {
        dict set assignment [lindex $inputs $i] \
            [expr {($vector >> ($count - 1 - $i)) & 1}]
    }
    return $assignment
}

# ------------------------------------------------------------------------------
#  Checks and text
# ------------------------------------------------------------------------------

proc od::expr_check {text {max {}}} {
    variable expr_max_inputs
    if {$max eq {}} {
        set max $expr_max_inputs
    }
    if {![string is integer -strict $max] || $max < 1} {
        od::fail "input limit \"$max\" is not a positive integer"
    }
    set ast [od::expr_parse $text]

    # Input count
    set seen {}
    foreach token [od::expr_tokens $text] {
        lassign $token kind symbol position
        if {$kind ne "var" || $symbol in $seen} continue
        lappend seen $symbol
        if {[llength $seen] > $max} {
            od::expr_fail $text "input $symbol at position $position is one\
                more than the $max inputs allowed"
        }
    }

    # Constant function
    set values [lsort -unique [od::expr_table $ast]]
    if {[llength $values] == 1} {
        od::expr_fail $text "constant function, $values for every input vector"
    }
    return $ast
}

proc od::expr_text {ast} {
    set operands [lrange $ast 1 end]
    switch -- [lindex $ast 0] {
        var { return [lindex $ast 1] }
        not { return "![od::expr_text [lindex $operands 0]]" }
        and { set symbol & }
        xor { set symbol ^ }
        or  { set symbol | }
        default {
            od::fail "unknown expression node \"[lindex $ast 0]\""
        }
    }
    return "([od::expr_text [lindex $operands 0]]$symbol[od::expr_text [lindex $operands 1]])"
}

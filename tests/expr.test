# ==============================================================================
#  expr.test    Parsing and checking od expressions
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

# Labels of the vectors where two expressions disagree
proc od_test::expr_differ {first second} {
    set one [od::expr_parse $first]
    set two [od::expr_parse $second]
    set inputs [lsort -unique [concat [od::expr_inputs $one] [od::expr_inputs $two]]]
    set differ {}
    for {set vector 0} {$vector < (1 << [llength $inputs])} {incr vector} {
        set assignment [od::expr_vector $inputs $vector]
        if {[od::expr_eval $one $assignment] != [od::expr_eval $two $assignment]} {
            set label {}
            dict for {input value} $assignment {
                lappend label $input=$value
            }
            lappend differ [join $label " "]
        }
    }
    return $differ
}

# ------------------------------------------------------------------------------
#  Trees and precedence
# ------------------------------------------------------------------------------

test expr-1.1 {a single input is a var node} -body {
    od::expr_parse A
} -result {var A}

test expr-1.2 {& binds tighter than |} -body {
    od::expr_parse A&B|C
} -result {or {and {var A} {var B}} {var C}}

test expr-1.3 {parentheses override the ranking} -body {
    od::expr_parse A&(B|C)
} -result {and {var A} {or {var B} {var C}}}

test expr-1.4 {A&B|C and A&(B|C) have different truth tables} -body {
    list [od::expr_table [od::expr_parse A&B|C]] \
        [od::expr_table [od::expr_parse A&(B|C)]] \
        [od_test::expr_differ A&B|C A&(B|C)]
} -result {{0 1 0 1 0 1 1 1} {0 0 0 0 0 1 1 1} {{A=0 B=0 C=1} {A=0 B=1 C=1}}}

test expr-1.5 {A^B&C is A^(B&C), as in Verilog} -body {
    list [expr {[od::expr_parse A^B&C] eq [od::expr_parse A^(B&C)]}] \
        [od_test::expr_differ A^B&C A^(B&C)]
} -result {1 {}}

test expr-1.6 {A^B&C differs from (A^B)&C} -body {
    od_test::expr_differ A^B&C (A^B)&C
} -result {{A=1 B=0 C=0} {A=1 B=1 C=0}}

test expr-1.7 {A|B^C is A|(B^C), as in Verilog} -body {
    list [od::expr_parse A|B^C] [expr {[od::expr_parse A|B^C] eq [od::expr_parse A|(B^C)]}] \
        [od_test::expr_differ A|B^C A|(B^C)]
} -result {{or {var A} {xor {var B} {var C}}} 1 {}}

test expr-1.8 {A|B^C differs from (A|B)^C} -body {
    od_test::expr_differ A|B^C (A|B)^C
} -result {{A=1 B=0 C=1} {A=1 B=1 C=1}}

test expr-1.9 {A^B|C is (A^B)|C} -body {
    od::expr_parse A^B|C
} -result {or {xor {var A} {var B}} {var C}}

test expr-1.10 {!A&B is (!A)&B, not !(A&B)} -body {
    list [od::expr_parse !A&B] [expr {[od::expr_parse !A&B] eq [od::expr_parse (!A)&B]}] \
        [od_test::expr_differ !A&B !(A&B)]
} -result {{and {not {var A}} {var B}} 1 {{A=0 B=0} {A=1 B=0}}}

test expr-1.11 {binary operators group from the left} -body {
    list [od::expr_parse A&B&C] [od::expr_parse A^B^C] [od::expr_parse A|B|C]
} -result {{and {and {var A} {var B}} {var C}} {xor {xor {var A} {var B}} {var C}} {or {or {var A} {var B}} {var C}}}

test expr-1.12 {spaces between tokens are ignored} -body {
    expr {[od::expr_parse { A & ( B | C ) }] eq [od::expr_parse A&(B|C)]}
} -result 1

test expr-1.13 {! may repeat} -body {
    od::expr_parse !!A
} -result {not {not {var A}}}

# ------------------------------------------------------------------------------
#  Garbled expressions
# ------------------------------------------------------------------------------

test expr-2.1 {an unclosed parenthesis names where it opened} -body {
    od::expr_parse A&(B|C
} -returnCodes error -match glob \
  -result {od: expression "A&(B|C": unbalanced parenthesis opened at position 3}

test expr-2.2 {a stray closing parenthesis names its position} -body {
    od::expr_parse A|B)
} -returnCodes error -match glob -result {*"A|B)": unbalanced parenthesis*")" at position 4*}

test expr-2.3 {an unknown operator is refused} -body {
    od::expr_parse A+B
} -returnCodes error -match glob -result {*"A+B": unknown character "+" at position 2}

test expr-2.4 {lower-case inputs are refused} -body {
    od::expr_parse a&b
} -returnCodes error -match glob -result {*"a&b": unknown character "a" at position 1}

test expr-2.5 {digits are refused} -body {
    od::expr_parse A&1
} -returnCodes error -match glob -result {*"A&1": unknown character "1" at position 3}

test expr-2.6 {a trailing operator lacks its right operand} -body {
    od::expr_parse A&
} -returnCodes error -match glob -result {*"A&": missing operand after "&" at position 2}

test expr-2.7 {a leading operator lacks its left operand} -body {
    od::expr_parse &A
} -returnCodes error -match glob -result {*"&A": missing operand before "&" at position 1}

test expr-2.8 {a doubled operator lacks an operand between} -body {
    od::expr_parse A&&B
} -returnCodes error -match glob -result {*"A&&B": missing operand before "&" at position 3}

test expr-2.9 {empty parentheses lack an operand} -body {
    od::expr_parse ()
} -returnCodes error -match glob -result {*"()": missing operand before ")" at position 2}

test expr-2.10 {a lone ! lacks its operand} -body {
    od::expr_parse !
} -returnCodes error -match glob -result {*"!": missing operand after "!" at position 1}

test expr-2.11 {an empty expression is refused} -body {
    od::expr_parse {}
} -returnCodes error -result {od: expression "": empty expression}

test expr-2.12 {an expression of spaces is empty} -body {
    od::expr_parse {   }
} -returnCodes error -result {od: expression "   ": empty expression}

test expr-2.13 {two letters in a row are not an input name} -body {
    od::expr_parse AB&C
} -returnCodes error -match glob -result {*"AB&C": input name "AB" at position 1 has 2 letters*}

test expr-2.14 {two operands need an operator before a parenthesis} -body {
    od::expr_parse {A (B)}
} -returnCodes error -match glob -result {*"A (B)": missing operator before "(" at position 3}

test expr-2.15 {two operands need an operator before a !} -body {
    od::expr_parse {A !B}
} -returnCodes error -match glob -result {*"A !B": missing operator before "!" at position 3}

test expr-2.16 {two operands need an operator inside parentheses} -body {
    od::expr_parse {(A B)}
} -returnCodes error -match glob -result {*"(A B)": missing operator before "B" at position 4}

test expr-2.17 {parse errors carry the OD error code} -body {
    catch {od::expr_parse A+B} message options
    dict get $options -errorcode
} -result OD

# ------------------------------------------------------------------------------
#  Checks before synthesis
# ------------------------------------------------------------------------------

test expr-3.1 {a function that is always 0 is refused} -body {
    od::expr_check A&!A
} -returnCodes error -result {od: expression "A&!A": constant function, 0 for every input vector}

test expr-3.2 {a function that is always 1 is refused} -body {
    od::expr_check A|!A
} -returnCodes error -result {od: expression "A|!A": constant function, 1 for every input vector}

test expr-3.3 {the input limit is 3} -body {
    set od::expr_max_inputs
} -result 3

test expr-3.4 {a three-input function passes and gives its tree} -body {
    od::expr_check (A|B)&C
} -result {and {or {var A} {var B}} {var C}}

test expr-3.5 {a four-input function is over the limit} -body {
    od::expr_check A&B&C&D
} -returnCodes error -match glob \
  -result {*"A&B&C&D": input D at position 7 is one more than the 3 inputs allowed}

test expr-3.6 {an input named twice counts once} -body {
    od::expr_check A&B|!A&C|B
} -result {or {or {and {var A} {var B}} {and {not {var A}} {var C}}} {var B}}

test expr-3.7 {a given limit replaces the default} -body {
    list [od::expr_check A&B&C&D 4] \
        [catch {od::expr_check A^B^C 2} message] $message
} -result {{and {and {and {var A} {var B}} {var C}} {var D}} 1 {od: expression "A^B^C": input C at position 5 is one more than the 2 inputs allowed}}

test expr-3.8 {parse errors pass through the check} -body {
    od::expr_check {A&(B}
} -returnCodes error -match glob -result {*unbalanced parenthesis opened at position 3}

# ------------------------------------------------------------------------------
#  Inputs, values and text
# ------------------------------------------------------------------------------

test expr-4.1 {inputs come sorted and once each} -body {
    od::expr_inputs [od::expr_parse C&A|A^B]
} -result {A B C}

test expr-4.2 {evaluation under an assignment} -body {
    set ast [od::expr_parse A&(B|C)]
    list [od::expr_eval $ast {A 1 B 0 C 1}] [od::expr_eval $ast {A 1 B 0 C 0}] \
        [od::expr_eval $ast {A 0 B 1 C 1}]
} -result {1 0 0}

test expr-4.3 {evaluation needs every input} -body {
    od::expr_eval [od::expr_parse A&B] {A 1}
} -returnCodes error -result {od: no value for input B}

test expr-4.4 {text carries every parenthesis} -body {
    list [od::expr_text [od::expr_parse A&B|C]] [od::expr_text [od::expr_parse !A^B&!(C|A)]]
} -result {((A&B)|C) (!A^(B&!(C|A)))}

test expr-4.5 {text parses back to the same tree} -body {
    set changed {}
    foreach text {A&B|C A^B&C !A&B !(A|B)&C A|B^C&!A} {
        set ast [od::expr_parse $text]
        if {[od::expr_parse [od::expr_text $ast]] ne $ast} {
            lappend changed $text
        }
    }
    set changed
} -result {}

cleanupTests

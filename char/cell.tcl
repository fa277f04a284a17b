# ==============================================================================
#  cell.tcl    Cell description from the Verilog model and netlist
# ==============================================================================

namespace eval ::odchar {
    variable supplies {VDD VSS}
}

# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------

proc ::odchar::read_file {path} {
    if {![file readable $path]} {
        error "odchar: $path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Ports, directions and functions of the Verilog model; every line that is
# not a comment, a keyword the models use or a blank must parse
proc ::odchar::read_verilog {path} {
    set module {}
    set inputs {}
    set outputs {}
    set functions {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string match //* $line] || [string match `* $line]} continue
        if {[regexp {^module\s+(\w+)\s*\(([^)]*)\)\s*;$} $line -> module ports]} continue
        if {[regexp {^input\s+(\w+)\s*;$} $line -> name]} {
            lappend inputs $name
            continue
        }
        if {[regexp {^output\s+(\w+)\s*;$} $line -> name]} {
            lappend outputs $name
            continue
        }
        if {[regexp {^assign\s+(\w+)\s*=\s*(.+);$} $line -> name body]} {
            dict set functions $name [string trim $body]
            continue
        }
        if {$line in {endmodule specify endspecify}} continue
        if {[regexp {^\([^()]*\)\s*=\s*(\([^()]*\)|[0-9.]+)\s*;$} $line]} continue
        error "odchar: $path:$number: can't parse '$line'"
    }
    if {$module eq {}} {
        error "odchar: $path: no module"
    }
    foreach name $outputs {
        if {![dict exists $functions $name]} {
            error "odchar: $path: output $name has no assign"
        }
    }
    return [dict create module $module inputs $inputs outputs $outputs functions $functions]
}

# Port order of the extracted subcircuit
proc ::odchar::read_ports {path cell} {
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> ports]} {
            return [string trim $ports]
        }
    }
    error "odchar: $path: no .subckt $cell"
}

# ------------------------------------------------------------------------------
#  Functions
# ------------------------------------------------------------------------------

# Value of a Verilog expression of the models (~ ! & | ^ and parentheses)
proc ::odchar::fn_eval {body values} {
    if {![regexp {^[A-Za-z0-9_&|^~!() ]+$} $body]} {
        error "odchar: function '$body' holds a character the models don't use"
    }
    set tcl {}
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9]+|[&|^~!()]|\s+} $body] {
        if {[regexp {^[0-9]} $token]} {
            error "odchar: function '$body' holds the constant $token, which the models don't use"
        }
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                error "odchar: function '$body' names $token, which is not an input"
            }
            append tcl [dict get $values $token]
        } elseif {$token eq "~"} {
            append tcl "!"
        } else {
            append tcl $token
        }
    }
    return [expr "(($tcl) & 1)"]
}

# Liberty spelling of a model function
proc ::odchar::fn_liberty {body} {
    return [string map {~ !} $body]
}

# Every assignment of the names, as dicts
proc ::odchar::assignments {names} {
    set result [list [dict create]]
    foreach name $names {
        set next {}
        foreach partial $result {
            lappend next [dict replace $partial $name 0] [dict replace $partial $name 1]
        }
        set result $next
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Cell description
# ------------------------------------------------------------------------------

# kind is none (no outputs), static, or dynamic: a precharged dual-rail gate
# with CLK, whose inputs come in pairs X and X_N
proc ::odchar::cell_describe {cell verilog_path netlist_path} {
    variable supplies
    set model [read_verilog $verilog_path]
    if {[dict get $model module] ne $cell} {
        error "odchar: $verilog_path: module [dict get $model module], not $cell"
    }
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set description [dict create name $cell inputs $inputs outputs $outputs \
        functions [dict get $model functions] data {} ports {}]
    if {$outputs eq {}} {
        dict set description kind none
        return $description
    }

    set ports [read_ports $netlist_path $cell]
    foreach name [concat $inputs $outputs $supplies] {
        if {[lsearch -exact $ports $name] < 0} {
            error "odchar: $netlist_path: $cell has no port $name"
        }
    }
    dict set description ports $ports

    if {"CLK" in $inputs} {
        set data {}
        foreach name $inputs {
            if {$name eq "CLK" || [string match *_N $name]} continue
            if {"${name}_N" ni $inputs} {
                error "odchar: $verilog_path: input $name of a clocked cell has no ${name}_N"
            }
            lappend data $name
        }
        dict set description kind dynamic
        dict set description data $data
    } else {
        dict set description kind static
        dict set description data $inputs
    }
    return $description
}

# ------------------------------------------------------------------------------
#  Arcs
# ------------------------------------------------------------------------------

# One entry a timing group: pin, output, sense, kind (combinational edges
# both ways, clock, or late: the output's rise only) and its side states,
# each a dict of every input's level
proc ::odchar::cell_arcs {description} {
    set functions [dict get $description functions]
    set arcs {}
    switch [dict get $description kind] {
        none {
            return {}
        }
        static {
            set inputs [dict get $description inputs]
            foreach output [dict get $description outputs] {
                set body [dict get $functions $output]
                foreach pin $inputs {
                    set others [lsearch -all -inline -exact -not $inputs $pin]
                    set positive {}
                    set negative {}
                    foreach side [assignments $others] {
                        set low [fn_eval $body [dict replace $side $pin 0]]
                        set high [fn_eval $body [dict replace $side $pin 1]]
                        if {$low == $high} continue
                        if {$high} {
                            lappend positive $side
                        } else {
                            lappend negative $side
                        }
                    }
                    if {$positive eq {} && $negative eq {}} continue
                    set sense [expr {$negative eq {} ? "positive_unate" :
                        $positive eq {} ? "negative_unate" : "non_unate"}]
                    set sides {}
                    foreach side $positive {
                        lappend sides [dict create levels $side rises 1]
                    }
                    foreach side $negative {
                        lappend sides [dict create levels $side rises 0]
                    }
                    lappend arcs [dict create pin $pin output $output sense $sense \
                        kind combinational sides $sides]
                }
            }
        }
        dynamic {
            set data [dict get $description data]
            foreach output [dict get $description outputs] {
                set body [dict get $functions $output]

                # Evaluation and release from CLK
                set sides {}
                foreach state [assignments $data] {
                    set levels [rail_levels $state]
                    if {[fn_eval $body [dict replace $levels CLK 1]]} {
                        lappend sides [dict create levels $levels rises 1]
                    }
                }
                if {$sides ne {}} {
                    lappend arcs [dict create pin CLK output $output sense positive_unate \
                        kind clock sides $sides]
                }

                # Late rails: the pair stays low until its rail rises, as after
                # a driving gate's precharge
                foreach input $data {
                    set others [lsearch -all -inline -exact -not $data $input]
                    foreach {rail value} [list $input 1 ${input}_N 0] {
                        set sides {}
                        foreach state [assignments $others] {
                            set full [dict replace $state $input $value]
                            if {![fn_eval $body [dict replace [rail_levels $full] CLK 1]]} continue
                            set levels [dict replace [rail_levels $full] $input 0 ${input}_N 0]
                            lappend sides [dict create levels $levels rises 1]
                        }
                        if {$sides ne {}} {
                            lappend arcs [dict create pin $rail output $output \
                                sense positive_unate kind late sides $sides]
                        }
                    }
                }
            }
        }
    }
    return $arcs
}

# Levels of both rails of every pair for one state of the true rails
proc ::odchar::rail_levels {state} {
    set levels [dict create]
    dict for {name value} $state {
        dict set levels $name $value
        dict set levels ${name}_N [expr {!$value}]
    }
    return $levels
}

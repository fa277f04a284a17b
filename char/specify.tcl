# ==============================================================================
#  specify.tcl    Specify blocks of the Verilog models from the tables
# ==============================================================================

namespace eval ::odchar {}

# Path delays in ns at the middle of both axes of the typical tables, so
# each lies inside its table's range
proc ::odchar::specify_lines {entry} {
    set slews [dict get $entry slews]
    set loads [dict get $entry loads]
    set row [middle $slews]
    set column [middle $loads]
    set lines [list "    specify"]
    foreach arc [dict get $entry arcs] table [dict get $entry tables] {
        set rise [lindex [dict get $table delay_rise] $row $column]
        set path "([dict get $arc pin] => [dict get $arc output])"
        if {[dict exists $table delay_fall]} {
            set fall [lindex [dict get $table delay_fall] $row $column]
            lappend lines [format "        %s = (%.3f, %.3f);" $path [expr {$rise / 1e-9}] [expr {$fall / 1e-9}]]
        } else {
            lappend lines [format "        %s = %.3f;" $path [expr {$rise / 1e-9}]]
        }
    }
    lappend lines "    endspecify"
    return $lines
}

# Replaces the specify block of a model, or adds one before endmodule
proc ::odchar::specify_write {path entry} {
    set text [read_file $path]
    set kept {}
    set inside 0
    set placed 0
    foreach line [split [string trimright $text \n] \n] {
        set bare [string trim $line]
        if {$bare eq "specify"} {
            set inside 1
            continue
        }
        if {$inside} {
            if {$bare eq "endspecify"} {
                set inside 0
            }
            continue
        }
        if {$bare eq "endmodule"} {
            if {[lindex $kept end] ne {}} {
                lappend kept {}
            }
            lappend kept {*}[specify_lines $entry]
            set placed 1
        }
        lappend kept $line
    }
    if {$inside} {
        error "odchar: $path: specify has no endspecify"
    }
    if {!$placed} {
        error "odchar: $path: no endmodule"
    }
    set temporary $path.tmp
    set handle [open $temporary w]
    puts $handle [join $kept \n]
    close $handle
    file rename -force $temporary $path
}

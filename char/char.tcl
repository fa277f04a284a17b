#!/usr/bin/env tclsh
# ==============================================================================
#  char.tcl    Characterises the library into Liberty
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root char]
package require odchar

# ------------------------------------------------------------------------------
#  Options
# ------------------------------------------------------------------------------

set options [dict create -cells {} -corners {typ slow} -jobs {} -views views \
    -extracted build/extracted -folder build/char -verilog {}]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: char.tcl ?-cells LIST? ?-corners LIST? ?-jobs N? ?-views DIR? ?-extracted DIR? ?-folder DIR? ?-verilog DIR?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "char.tcl: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
set jobs [dict get $options -jobs]
if {$jobs eq {}} {
    set jobs [exec nproc]
}
set views [dict get $options -views]
set verilog_folder [expr {[dict get $options -verilog] eq {} ? [file join $views verilog] : [dict get $options -verilog]}]

# ------------------------------------------------------------------------------
#  Cells
# ------------------------------------------------------------------------------

# Area from the LEF abstract's SIZE
proc lef_area {path} {
    foreach line [split [odchar::read_file $path] \n] {
        if {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            return [expr {$width * $height}]
        }
    }
    error "char.tcl: $path: no SIZE"
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

set start [::tcl::clock::milliseconds]
if {[catch {
    set cells {}
    foreach cell [dict get $options -cells] {
        lappend cells [list $cell [file join $verilog_folder $cell.v] \
            [file join [dict get $options -extracted] $cell.spice] \
            [lef_area [file join $views lef $cell.lef]]]
    }
    set library [odchar::characterise $cells [dict get $options -corners] $jobs [dict get $options -folder]]
    file mkdir [file join $views lib]
    dict for {corner_name entries} $library {
        set path [file join $views lib oddrail_$corner_name.lib]
        odchar::liberty_write $path [odchar::corner $corner_name] $entries
        puts "odchar: wrote $path"
    }
    if {[dict exists $library typ]} {
        dict for {cell entry} [dict get $library typ] {
            if {[dict get $entry description kind] eq "none"} continue
            odchar::specify_write [file join $verilog_folder $cell.v] $entry
            puts "odchar: specify of [file join $verilog_folder $cell.v] from the typ tables"
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

# CPU time of the ngspice runs, which the pool has reaped, from the
# children's fields of /proc/self/stat
set handle [open /proc/self/stat]
set fields [split [lindex [split [read $handle] )] 1]]
close $handle
set ticks [expr {[lindex $fields 14] + [lindex $fields 15]}]
puts [format "odchar: %.2f CPU-minutes of ngspice, %.2f wall minutes, %d workers" \
    [expr {$ticks / double([exec getconf CLK_TCK]) / 60}] [expr {([::tcl::clock::milliseconds] - $start) / 60000.0}] $jobs]

# ==============================================================================
#  pairs.tcl    Extracts the routed block with OpenRCX
# ==============================================================================

foreach name {BLOCK_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "pairs.tcl: $name is not set"
        exit 1
    }
}
set out    $::env(BLOCK_OUT)
set design oddrail_block
set flow   [expr {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne {} ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set rules  [file join $flow platforms ihp-sg13g2 rcx_patterns.rules]
set odb    [file join $out 6_final.odb]

foreach path [list $rules $odb] {
    if {![file isfile $path]} {
        puts stderr "pairs.tcl: no file $path"
        exit 1
    }
}

# ------------------------------------------------------------------------------
#  Extraction
# ------------------------------------------------------------------------------

# The ODB carries the technology and cell LEFs that block.tcl read
read_db $odb

# Corner and defaults as the platform's final_report.tcl calls them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules

write_spef [file join $out 6_final.spef]

# OpenRCX leaves a total-capacitance dump in the working directory
file delete [file join [pwd] $design.totCap]

puts "rcx: [file tail $rules], corner X, [file join $out 6_final.spef]"
exit 0

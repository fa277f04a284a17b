# ==============================================================================
#  block.tcl    Places and routes the oddrail block in OpenROAD
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] settings.tcl]

set_thread_count $jobs

# ------------------------------------------------------------------------------
#  Libraries and netlist
# ------------------------------------------------------------------------------

read_lef $tech_lef
read_lef [file join $root views lef oddrail_site.lef]
foreach lef [lsort [glob [file join $root views lef *.lef]]] {
    if {[file tail $lef] ne "oddrail_site.lef"} {
        read_lef $lef
    }
}
read_verilog [file join $root block $design.v]
link_design $design

set block [ord::get_db_block]

# ------------------------------------------------------------------------------
#  Floorplan
# ------------------------------------------------------------------------------

set pitch_x [layer_pitch Metal2]

set site_master {}
foreach library [[ord::get_db] getLibs] {
    set found [$library findSite $site]
    if {$found ne "NULL"} {
        set site_master $found
    }
}
if {$site_master eq {}} {
    puts stderr "block.tcl: no site $site in the LEF views"
    exit 1
}
set row_height [um [$site_master getHeight]]

set rows       6
set row_sites  120
set margin_x   [expr {6 * $pitch_x}]
set margin_y   $row_height
set core_w     [expr {$row_sites * [um [$site_master getWidth]]}]
set core_h     [expr {$rows * $row_height}]
set die_w      [expr {$core_w + 2 * $margin_x}]
set die_h      [expr {$core_h + 2 * $margin_y}]

initialize_floorplan -site $site \
    -die_area  [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# ------------------------------------------------------------------------------
#  Tracks from the technology LEF
# ------------------------------------------------------------------------------

block_tracks

# ------------------------------------------------------------------------------
#  Taps and power
# ------------------------------------------------------------------------------

# hv_tap is the end cap as well, so every row starts and ends with a tie
tapcell -tapcell_master $tap_master -endcap_master $tap_master -distance $tap_distance
set bad_rows [tap_rows $block $tap_master $tap_distance]
if {[llength $bad_rows]} {
    puts stderr "block.tcl: tap rows: [join $bad_rows {; }]"
    exit 1
}

source [file join $root block pdn.tcl]

place_pins -hor_layers Metal3 -ver_layers Metal2

# ------------------------------------------------------------------------------
#  Placement and fill
# ------------------------------------------------------------------------------

global_placement -density 0.5 -skip_io
detailed_placement
check_placement -verbose
filler_placement $fill_master
check_placement -verbose

# Every row must be filled end to end, so that the thick-oxide band is whole
foreach row [$block getRows] {
    set box [$row getBBox]
    set used 0
    foreach inst [$block getInsts] {
        set ibox [$inst getBBox]
        if {[$ibox yMin] == [$box yMin] && [$ibox xMin] >= [$box xMin] && [$ibox xMax] <= [$box xMax]} {
            incr used [expr {[$ibox xMax] - [$ibox xMin]}]
        }
    }
    set width [expr {[$box xMax] - [$box xMin]}]
    if {$used != $width} {
        puts stderr "block.tcl: row [$row getName] holds [um $used] um of cells in [um $width] um"
        exit 1
    }
}

# ------------------------------------------------------------------------------
#  Routing
# ------------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal4
global_route -allow_congestion
detailed_route -or_seed 1 -output_drc [file join $out 5_route_drc.rpt] -verbose 0

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    puts stderr "block.tcl: the router left $violations violations"
    exit 1
}

# Every signal pin must offer at least two Via1 access points
set short [access_report $block 2]
if {[llength $short]} {
    puts stderr "block.tcl: pins with fewer than two access points: [join $short {; }]"
    exit 1
}

# ------------------------------------------------------------------------------
#  Outputs
# ------------------------------------------------------------------------------

write_db      [file join $out 6_final.odb]
write_def     [file join $out 6_final.def]
write_verilog [file join $out 6_final.v]
puts "block: [llength [$block getInsts]] instances, [llength [$block getRows]] rows,\
    die [format %.2f $die_w] x [format %.2f $die_h] um, tap distance $tap_distance um"
exit 0

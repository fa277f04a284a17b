# ==============================================================================
#  hv_tap.tcl    Well and substrate tie of the hv rows
# ==============================================================================

# ------------------------------------------------------------------------------
#  Network
# ------------------------------------------------------------------------------

od::network hv_tap -supplies {VDD VSS}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

set size [od::tap_size]
set sites [dict get $size sites]
od::begin hv_tap $sites
od::frame

set height [od::tpl height]
set width [dict get $size width]
set tie [dict get $size tie]
set x1 [expr {($width - $tie) / 2.0}]
set x2 [expr {$x1 + $tie}]

# Substrate tie to VSS
set bottom [od::tpl n_bottom]
lassign [od::tap hvptap hvptapc $x1 $bottom $x2 [expr {$bottom + $tie}]] \
    mx1 my1 mx2 my2
od::rect metal1 $mx1 0 $mx2 $my2

# Well tie to VDD, drawn as plain n+ diffusion: Magic writes nBuLay under any
# NWell that holds an ntap1, and that buried layer meets the one the kit's
# deck derives under the wide well of two flipped rows.
# The tie stays one pSD width and spacing below the cell top, so a band of
# pSD runs along the top edge.  The pSD that Magic grows around the PMOS of
# a cell in the flipped row above reaches across the edge, and merges with
# that band instead of leaving a sliver.
set top [od::on_grid [expr {min([od::tpl p_top], $height - [od::rule pSD.a] - [od::rule pSD.d])}]]
lassign [od::tap hvnsubdiff hvnsubdiffcont $x1 [expr {$top - $tie}] $x2 $top] \
    mx1 my1 mx2 my2
od::rect metal1 $mx1 $my1 $mx2 $height

od::properties {CORE WELLTAP}
od::psd_cut 0 [expr {$top - $tie - [od::rule pSD.d]}] $width [expr {$top + [od::rule pSD.d]}]

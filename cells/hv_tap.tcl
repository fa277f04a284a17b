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

set sites 5
od::begin hv_tap $sites
od::frame

set height [od::tpl height]
set width [od::sites $sites]

# The kit's deck takes a narrower ntap1 for a buried-layer shape (NBL.a)
set size [od::rule NBL.a]
set x1 [expr {($width - $size) / 2.0}]
set x2 [expr {$x1 + $size}]
if {$x1 < [od::rule NW.e1]} {
    od::fail "hv_tap is too narrow for NW.e1 around its well tie"
}

# Substrate tie to VSS
set bottom [od::tpl n_bottom]
lassign [od::tap hvptap hvptapc $x1 $bottom $x2 [expr {$bottom + $size}]] \
    mx1 my1 mx2 my2
od::rect metal1 $mx1 0 $mx2 $my2

# Well tie to VDD
set top [od::tpl p_top]
lassign [od::tap hvntap hvntapc $x1 [expr {$top - $size}] $x2 $top] \
    mx1 my1 mx2 my2
od::rect metal1 $mx1 $my1 $mx2 $height

# pSD is held off the well tie up to the cell top, where the row above takes over
od::properties
od::psd_cut 0 [expr {$top - $size - [od::rule pSD.d]}] $width $height

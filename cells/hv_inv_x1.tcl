# ==============================================================================
#  hv_inv_x1.tcl    Static hv inverter, drive 1
# ==============================================================================

# ------------------------------------------------------------------------------
#  Network
# ------------------------------------------------------------------------------

od::network hv_inv_x1 -inputs A -outputs Y -supplies {VDD VSS} -function {Y !A}
od::transistor hv_inv_x1 MN nmos Y A VSS VSS -w 1.0
od::transistor hv_inv_x1 MP pmos Y A VDD VDD -w 2.0

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

od::begin hv_inv_x1 4
od::frame

set height [od::tpl height]
set gate_x [od::track_x 2]
set wn [dict get [od::net hv_inv_x1 devices] MN w]
set wp [dict get [od::net hv_inv_x1 devices] MP w]

# Devices, drains to the left
set mn [od::device MN $gate_x [expr {[od::tpl n_bottom] + $wn / 2.0}]]
set mp [od::device MP $gate_x [expr {[od::tpl p_top] - $wp / 2.0}]]

# Sources to the rails
lassign [dict get $mn S] x1 y1 x2 y2
od::rect metal1 $x1 0 $x2 $y2
lassign [dict get $mp S] x1 y1 x2 y2
od::rect metal1 $x1 $y1 $x2 $height

# Output strip, wide enough for a via on track 1
set via [expr {[od::rule V1.a] / 2.0 + [od::rule V1.c]}]
lassign [dict get $mn D] nx1 ny1 nx2 ny2
lassign [dict get $mp D] px1 py1 px2 py2
set y_left [expr {min($nx1, [od::track_x 1] - $via)}]
od::rect metal1 $y_left $ny1 $nx2 $py2
od::pin Y metal1 $y_left $ny1 $nx2 $py2 output

# Gate poly across the well edge
lassign [dict get $mn poly] gx1 gy1 gx2 gy2
lassign [dict get $mp poly] hx1 hy1 hx2 hy2
od::rect poly [expr {max($gx1, $hx1)}] $gy2 [expr {min($gx2, $hx2)}] $hy1

# Input strip one Metal1 space from the output, over tracks 4 and 5
set a_left [expr {$nx2 + [od::rule M1.b]}]
set a_right [expr {$a_left + 2 * $via}]
set a_bottom [expr {[od::track_y 4] - [od::rule V1.a] / 2.0 - [od::rule V1.c1]}]
set a_top [expr {[od::track_y 5] + [od::rule V1.a] / 2.0 + [od::rule V1.c1]}]
od::poly_contact [expr {($a_left + $a_right) / 2.0}] [od::track_y 5]
od::rect metal1 $a_left $a_bottom $a_right $a_top
od::pin A metal1 $a_left $a_bottom $a_right $a_top input

od::properties

# ==============================================================================
#  draw.tcl    Drawing cells in Magic on a row template
# ==============================================================================

namespace eval od {
    variable cell {}
    variable drawn {}
    # Cells whose drawing failed, with the reason, and the name that
    # od::synth has already checked for the call in progress
    variable failed {}
    variable approved {}
    variable width 0.0
    variable device_cache {}
    variable generators {
        nmos sg13g2::sg13_hv_nmos
        pmos sg13g2::sg13_hv_pmos
    }
}

# ------------------------------------------------------------------------------
#  Boxes and paint
# ------------------------------------------------------------------------------

proc od::um {value} {
    return [format %.3fum $value]
}

proc od::set_box {x1 y1 x2 y2} {
    if {$x2 < $x1 || $y2 < $y1} {
        od::fail "empty box $x1 $y1 $x2 $y2 in $od::cell"
    }
    box values [od::um $x1] [od::um $y1] [od::um $x2] [od::um $y2]
}

proc od::rect {layer x1 y1 x2 y2} {
    od::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# ------------------------------------------------------------------------------
#  Cell names
# ------------------------------------------------------------------------------

# A name is refused when it is malformed or names a cell of the kit's
# standard cell library.  The name of a library cell (a recipe in cells/ or
# a committed layout view) is taken only from that cell's own recipe, from
# a call equal to the one its recipe makes, or with REPLACE set.  CALL is
# the call as a list with every option given.
proc od::check_name {name {replace 0} {call {}}} {
    variable root
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        od::fail "cell name \"$name\" is refused: a name starts with a lower-case\
            letter and holds only lower-case letters, digits and underscores"
    }
    set kit [od::kit_cells]
    if {$name in [dict get $kit cells]} {
        od::fail "cell name $name is refused: it names a cell of the kit's standard\
            cell library ([dict get $kit file])"
    }

    set recipe [file join $root cells $name.tcl]
    set view [file join $root views mag $name.mag]
    if {![file exists $recipe] && ![file exists $view]} {
        return
    }
    if {$replace} {
        return
    }
    set script [info script]
    if {$script ne {} && [file normalize $script] eq [file normalize $recipe]} {
        return
    }
    if {$call ne {} && [file exists $recipe] && $call in [od::recipe_calls $recipe]} {
        return
    }
    set source [expr {[file exists $recipe] ? "recipe cells/$name.tcl" : "committed view views/mag/$name.mag"}]
    od::fail "cell name $name is refused: it names a cell of the library ($source),\
        and this call is not the one its recipe makes; source the recipe, choose\
        another name, or give -replace 1 to draw another cell under this name"
}

# Names of the cells of the kit's standard cell library, from its LEF
proc od::kit_cells {} {
    variable kit_cells
    if {[info exists kit_cells]} {
        return $kit_cells
    }
    set file [file join [file dirname [od::tech_lef]] sg13g2_stdcell.lef]
    if {![file readable $file]} {
        od::fail "the kit's standard cell LEF $file can't be read, so cell names can't be checked"
    }
    set cells [lmap {line name} [regexp -all -inline -line {^MACRO\s+(\S+)\s*$} [od::read_text $file]] {
        set name
    }]
    if {[llength $cells] == 0} {
        od::fail "the kit's standard cell LEF $file holds no MACRO"
    }
    set kit_cells [dict create file $file cells $cells]
    return $kit_cells
}

# Every od::synth call of a recipe, in the form of od::sabl_call or
# od::static_call
proc od::recipe_calls {recipe} {
    set calls {}
    set command {}
    foreach line [split [od::read_text $recipe] \n] {
        append command $line \n
        if {![info complete $command]} continue
        regsub -all {\\\n\s*} [string trim $command] " " words
        set command {}
        if {[catch {lrange $words 0 end} words] || [lindex $words 0] ne "od::synth"} continue
        if {[lindex $words 1] eq "sabl" && [llength $words] % 2 == 0} {
            lappend calls [od::sabl_call [lrange $words 2 end]]
        } elseif {[lindex $words 1] eq "static" && [llength $words] % 2 == 0} {
            lappend calls [od::static_call [lrange $words 2 end]]
        }
    }
    return $calls
}

# ------------------------------------------------------------------------------
#  Cell frame
# ------------------------------------------------------------------------------

proc od::begin {name sites} {
    variable cell
    variable drawn
    variable failed
    variable width

    set cell $name
    if {$name ni $drawn} {
        lappend drawn $name
    }
    dict unset failed $name
    set width [od::sites $sites]

    # A cell drawn before in this session, or left by a failed attempt,
    # starts empty
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name -noprompt
    }
    cellname create $name
    load $name
    select top cell
    select clear
    box values 0 0 0 0
}

proc od::frame {} {
    variable cell
    variable width
    set height [od::tpl height]
    set rail [od::tpl rail]
    set half [expr {$rail / 2.0}]

    # Supply rails
    od::rect metal1 0 [expr {-$half}] $width $half
    od::rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    od::pin VSS metal1 0 [expr {-$half}] $width $half inout ground
    od::pin VDD metal1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power

    # NWell over the upper band
    od::rect nwell 0 [od::tpl well_y] $width [od::tpl nwell_top]
}

# Set the LEF, boundary and template properties of the cell
proc od::properties {{class CORE}} {
    variable cell
    variable width
    set height [od::tpl height]
    # Magic reads box properties in the current units, micrometres here
    property FIXED_BBOX [od::coordinates [list 0 0 $width $height]]
    property LEFclass $class
    property LEFsite [od::tpl site]
    property LEFsymmetry "X Y"
    property od_template [od::tpl name]
    property od_generator "od::views from cells/$cell.tcl"
    property od_width $width
    property od_psd_cuts none

    # Ports are numbered in the order of the network, which the schematic's
    # subcircuit line and the LEF then share
    set index 1
    foreach name [od::net $cell ports] {
        if {[catch {port $name index $index}]} {
            od::fail "port $name of $cell has no label in the layout"
        }
        incr index
    }
}

# Mask hints live only in the session that sets them, so they are set again
# from the template before every GDS write.
proc od::hints {} {
    set cell [cellname list self]
    set width [property od_width]
    set name [property od_template]
    if {$width eq {} || $name eq {}} {
        od::fail "cell $cell names no od template or width, so od did not draw it"
    }
    if {$name ne [od::tpl name]} {
        od::template $name
    }
    set height [od::tpl height]
    set psd_cuts {}
    foreach {x1 y1 x2 y2} [string map {none {}} [property od_psd_cuts]] {
        lappend psd_cuts [list $x1 $y1 $x2 $y2]
    }

    property MASKHINTS_THKOX [od::hint_boxes [list [list 0 0 $width $height]]]

    set bands [list [list 0 [od::tpl well_y] $width $height]]
    foreach cut $psd_cuts {
        set bands [od::subtract_box $bands $cut]
    }
    property MASKHINTS_PSD [od::hint_boxes $bands]
}

proc od::hint_boxes {boxes} {
    return [od::coordinates [concat {*}$boxes]]
}

proc od::coordinates {values} {
    set result {}
    foreach value $values {
        lappend result [format %.3f $value]
    }
    return [join $result " "]
}

# Load a drawn cell and set its mask hints again
proc od::load_cell {name} {
    load $name
    if {[cellname list self] ne $name} {
        od::fail "cell $name could not be loaded"
    }
    od::hints
}

# Remove one box from a list of boxes, keeping the rest as rectangles
proc od::subtract_box {boxes cut} {
    lassign $cut cx1 cy1 cx2 cy2
    set result {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} {
            lappend result $box
            continue
        }
        if {$cy1 > $y1} { lappend result [list $x1 $y1 $x2 $cy1] }
        if {$cy2 < $y2} { lappend result [list $x1 $cy2 $x2 $y2] }
        set my1 [expr {max($y1, $cy1)}]
        set my2 [expr {min($y2, $cy2)}]
        if {$cx1 > $x1} { lappend result [list $x1 $my1 $cx1 $my2] }
        if {$cx2 < $x2} { lappend result [list $cx2 $my1 $x2 $my2] }
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Pins
# ------------------------------------------------------------------------------

proc od::pin {name layer x1 y1 x2 y2 {direction input} {use signal}} {
    od::set_box $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    port class $direction
    port use $use
    select clear
}

# ------------------------------------------------------------------------------
#  Devices
# ------------------------------------------------------------------------------

# Geometry of a generated device, relative to its own origin
proc od::probe {def} {
    variable device_cache
    if {[dict exists $device_cache $def]} {
        return [dict get $device_cache $def]
    }
    set parent [cellname list self]
    load $def
    select top cell
    set bbox [box values]
    lassign $bbox bx1 by1 bx2 by2
    set geometry [dict create bbox $bbox]
    foreach {terminal x1 x2} [list D $bx1 0 S 0 $bx2] {
        select clear
        box values ${x1}um ${by1}um ${x2}um ${by2}um
        select area metal1
        dict set geometry $terminal [select bbox]
    }
    foreach layer {poly hvndiff hvpdiff} {
        select clear
        box values ${bx1}um ${by1}um ${bx2}um ${by2}um
        select area $layer
        set found [select bbox]
        if {[lindex $found 2] - [lindex $found 0] > 0.01} {
            dict set geometry $layer $found
        }
    }
    select clear
    load $parent
    dict set device_cache $def $geometry
    return $geometry
}

# Generated layout cell of device NAME of the network
proc od::device_cell {name} {
    variable cell
    set device [dict get [od::net $cell devices] $name]
    return [od::gencell [dict get $device type] [dict get $device w] [dict get $device l]]
}

# Layout cell of one device from the kit's generator, at the kit's least
# length unless L is given
proc od::gencell {type width {length {}}} {
    variable generators
    variable length_rules
    if {$length eq {}} {
        set length [od::rule [dict get $length_rules $type]]
    }
    return [magic::gencell_makecell [dict get $generators $type] \
        w $width l $length nf 1 m 1 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
}

# Geometry of device NAME about its channel centre, before it is placed
proc od::device_shape {name} {
    return [od::probe [od::device_cell $name]]
}

# Place device NAME of the network at (x, y), its channel centre.  A flipped
# device has its drain on the right.
proc od::device {name x y {flip 0}} {
    set def [od::device_cell $name]
    set geometry [od::probe $def]

    box values 0 0 0 0
    if {$flip} {
        getcell $def child 0 0 parent [od::um $x] [od::um $y] h
    } else {
        getcell $def child 0 0 parent [od::um $x] [od::um $y]
    }
    identify $name
    select clear

    set placed {}
    dict for {key rect} $geometry {
        lassign $rect x1 y1 x2 y2
        if {$flip} {
            set rect [list [expr {$x - $x2}] [expr {$y + $y1}] \
                [expr {$x - $x1}] [expr {$y + $y2}]]
        } else {
            set rect [list [expr {$x + $x1}] [expr {$y + $y1}] \
                [expr {$x + $x2}] [expr {$y + $y2}]]
        }
        dict set placed $key $rect
    }
    return $placed
}

# ------------------------------------------------------------------------------
#  Contacts
# ------------------------------------------------------------------------------

# Poly contact centred at (x, y) with its poly and Metal1 enclosures
proc od::poly_contact {x y} {
    set half [expr {[od::rule Cnt.a] / 2.0}]
    set poly [expr {$half + [od::rule Cnt.d]}]
    set metal_x [expr {$half + [od::rule M1.c]}]
    set metal_y [expr {$half + [od::rule M1.c1]}]
    od::rect poly [expr {$x - $poly}] [expr {$y - $poly}] \
        [expr {$x + $poly}] [expr {$y + $poly}]
    od::rect polycont [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    od::rect metal1 [expr {$x - $metal_x}] [expr {$y - $metal_y}] \
        [expr {$x + $metal_x}] [expr {$y + $metal_y}]
}

# A tap of diffusion type DIFF with contact type CONTACT over the given box
proc od::tap {diff contact x1 y1 x2 y2} {
    set inset [od::rule Cnt.c]
    set cx1 [expr {$x1 + $inset}]
    set cy1 [expr {$y1 + $inset}]
    set cx2 [expr {$x2 - $inset}]
    set cy2 [expr {$y2 - $inset}]
    set side [od::rule M1.c]
    set end [od::rule M1.c1]
    od::rect $diff $x1 $y1 $x2 $y2
    od::rect $contact $cx1 $cy1 $cx2 $cy2
    od::rect metal1 [expr {$cx1 - $side}] [expr {$cy1 - $end}] \
        [expr {$cx2 + $side}] [expr {$cy2 + $end}]
    return [list [expr {$cx1 - $side}] [expr {$cy1 - $end}] \
        [expr {$cx2 + $side}] [expr {$cy2 + $end}]]
}

# The cut list is a property, so it is saved with the cell and the hints
# can be set again in any later session.
proc od::psd_cut {x1 y1 x2 y2} {
    set cuts [string map {none {}} [property od_psd_cuts]]
    property od_psd_cuts [od::coordinates [concat $cuts $x1 $y1 $x2 $y2]]
}

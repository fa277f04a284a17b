# ==============================================================================
#  procs.tcl    Tracks, tap rows and pin access of the block
# ==============================================================================

# ------------------------------------------------------------------------------
#  Units and layers
# ------------------------------------------------------------------------------

proc um {value} {
    return [expr {$value / double([[[ord::get_db] getTech] getDbUnitsPerMicron])}]
}

proc layer_pitch {name} {
    set layer [[[ord::get_db] getTech] findLayer $name]
    if {$layer eq "NULL"} {
        error "procs.tcl: the technology LEF has no layer $name"
    }
    return [um [$layer getPitch]]
}

# ------------------------------------------------------------------------------
#  Tracks from the technology LEF
# ------------------------------------------------------------------------------

# A layer's own pitch and offset set its preferred tracks; the other
# direction takes the nearest layer that runs that way, so Via1 lands where
# Metal1 and Metal2 tracks cross.  The ORFS platform's make_tracks swaps the
# pitches of Metal1 and Metal2.
proc nearest_across {routing index} {
    set direction [[lindex $routing $index] getDirection]
    for {set step 1} {$step < [llength $routing]} {incr step} {
        foreach other [list [expr {$index - $step}] [expr {$index + $step}]] {
            if {$other < 0 || $other >= [llength $routing]} continue
            set layer [lindex $routing $other]
            if {[$layer getDirection] ne $direction} {
                return $layer
            }
        }
    }
    return [lindex $routing $index]
}

proc block_tracks {} {
    set routing {}
    foreach layer [[[ord::get_db] getTech] getLayers] {
        if {[$layer getType] eq "ROUTING"} {
            lappend routing $layer
        }
    }
    for {set index 0} {$index < [llength $routing]} {incr index} {
        set layer [lindex $routing $index]
        set across [nearest_across $routing $index]
        set own          [um [$layer getPitch]]
        set own_offset   [um [$layer getOffset]]
        set other        [um [$across getPitch]]
        set other_offset [um [$across getOffset]]
        if {[$layer getDirection] eq "HORIZONTAL"} {
            make_tracks [$layer getName] -y_pitch $own -y_offset $own_offset \
                -x_pitch $other -x_offset $other_offset
        } else {
            make_tracks [$layer getName] -x_pitch $own -x_offset $own_offset \
                -y_pitch $other -y_offset $other_offset
        }
    }
}

# ------------------------------------------------------------------------------
#  Tap rows
# ------------------------------------------------------------------------------

# Rows that do not start and end with a tap, or hold two taps more than
# twice the tap distance apart (left edges), as one line each
proc tap_rows {block tap_master distance} {
    set dbu [[[ord::get_db] getTech] getDbUnitsPerMicron]
    set limit [expr {round(2 * $distance * $dbu)}]
    set lines {}
    foreach row [$block getRows] {
        set box [$row getBBox]
        set taps {}
        foreach inst [$block getInsts] {
            set ibox [$inst getBBox]
            if {[[$inst getMaster] getName] eq $tap_master && [$ibox yMin] == [$box yMin]
                    && [$ibox xMin] >= [$box xMin] && [$ibox xMax] <= [$box xMax]} {
                lappend taps [list [$ibox xMin] [$ibox xMax]]
            }
        }
        set taps [lsort -integer -index 0 $taps]
        set name [$row getName]
        if {[llength $taps] == 0} {
            lappend lines "$name holds no tap"
            continue
        }
        if {[lindex $taps 0 0] != [$box xMin]} {
            lappend lines "$name does not start with a tap"
        }
        if {[lindex $taps end 1] != [$box xMax]} {
            lappend lines "$name does not end with a tap"
        }
        for {set index 1} {$index < [llength $taps]} {incr index} {
            set gap [expr {[lindex $taps $index 0] - [lindex $taps [expr {$index - 1}] 0]}]
            if {$gap > $limit} {
                lappend lines [format "%s holds taps %.3f um apart, over %.3f um" \
                    $name [expr {$gap / double($dbu)}] [expr {2 * $distance}]]
            }
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
#  Pin access
# ------------------------------------------------------------------------------

# Sourced in OpenROAD after pin_access or detailed_route.  access_report
# prints one line a master, signal pin and orientation, and returns the
# lines that hold fewer than least access points with a via up from the
# pin's layer (Via1 from Metal1, Via2 from Metal2).

# ------------------------------------------------------------------------------
#  Orientation
# ------------------------------------------------------------------------------

# A point of the master in the frame of an instance of orientation orient,
# origin at the instance's lower left corner
proc access_transform {orient width height x y} {
    switch -- $orient {
        R0   { return [list $x $y] }
        MX   { return [list $x [expr {$height - $y}]] }
        MY   { return [list [expr {$width - $x}] $y] }
        R180 { return [list [expr {$width - $x}] [expr {$height - $y}]] }
        default {
            error "checks.tcl: orientation $orient is not one of a row's"
        }
    }
}

proc access_inside {point boxes} {
    lassign $point x y
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
#  Count
# ------------------------------------------------------------------------------

proc access_report {block least} {
    # Access points with a via up from the pin's layer, by master, pin and layer
    set points {}
    foreach point [$block getAccessPoints] {
        set mpin [$point getMPin]
        if {$mpin eq "NULL"} continue
        if {[llength [$point getVias]] == 0} continue
        set mterm [$mpin getMTerm]
        dict lappend points "[[$mterm getMaster] getName] [$mterm getName] [[$point getLayer] getName]" \
            [$point getPoint]
    }
    set vias {Metal1 Via1 Metal2 Via2 Metal3 Via3}

    # Orientations in which each master is placed
    set orients {}
    foreach inst [$block getInsts] {
        set name [[$inst getMaster] getName]
        if {![dict exists $orients $name] || [$inst getOrient] ni [dict get $orients $name]} {
            dict lappend orients $name [$inst getOrient]
        }
    }

    set lines {}
    set short {}
    dict for {name orient_list} $orients {
        set master [[ord::get_db] findMaster $name]
        set width [$master getWidth]
        set height [$master getHeight]
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ne "SIGNAL"} continue
            set pin [$mterm getName]
            set boxes {}
            set layer {}
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    if {[$box getTechLayer] eq "NULL"} continue
                    set name_of_layer [[$box getTechLayer] getName]
                    if {$layer eq {}} {
                        set layer $name_of_layer
                    }
                    if {$name_of_layer eq $layer} {
                        lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                    }
                }
            }
            set via [expr {[dict exists $vias $layer] ? [dict get $vias $layer] : "via"}]
            foreach orient [lsort $orient_list] {
                set oriented {}
                foreach box $boxes {
                    lassign $box x1 y1 x2 y2
                    lassign [access_transform $orient $width $height $x1 $y1] ax ay
                    lassign [access_transform $orient $width $height $x2 $y2] bx by
                    lappend oriented [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
                }
                set found {}
                if {[dict exists $points "$name $pin $layer"]} {
                    foreach point [dict get $points "$name $pin $layer"] {
                        if {[access_inside $point $oriented] && $point ni $found} {
                            lappend found $point
                        }
                    }
                }
                set line "$name $pin $orient: [llength $found] $via access points"
                lappend lines $line
                if {[llength $found] < $least} {
                    lappend short $line
                }
            }
        }
    }
    foreach line $lines {
        puts "access: $line"
    }
    return $short
}

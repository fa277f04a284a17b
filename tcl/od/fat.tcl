# ==============================================================================
#  fat.tcl    Pin pairs and the fat LEF for block routing
# ==============================================================================

namespace eval od {
    variable pair_layer         Metal2
    variable pair_tolerance     0.0005
    variable fat_pitch          0.48
    variable lef_number         {-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)}
}

# ------------------------------------------------------------------------------
#  Reading pins
# ------------------------------------------------------------------------------

# Pin name to the rectangles of its ports, each {layer x1 y1 x2 y2} with the
# numbers as written.  SOURCE names the text in messages.
proc od::lef_pins {text {source {LEF text}}} {
    variable lef_number

    set rect_pattern "^RECT ($lef_number) ($lef_number) ($lef_number) ($lef_number) ;\$"
    set pins [dict create]
    set state outside
    set pin {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$source line $number"
        set words [regexp -all -inline {\S+} $line]
        set statement [join $words]
        if {$statement eq {}} continue

        switch -- $state {
            outside {
                if {[lindex $words 0] ne "PIN"} continue
                if {[llength $words] != 2} {
                    od::fail "$where: unreadable pin line \"$statement\""
                }
                set pin [lindex $words 1]
                if {[dict exists $pins $pin]} {
                    od::fail "$where: pin $pin stands twice"
                }
                dict set pins $pin {}
                set state pin
            }
            pin {
                if {$statement eq "PORT"} {
                    set state port
                    set layer {}
                } elseif {$statement eq "END $pin"} {
                    set state outside
                } elseif {![regexp {^[A-Z][A-Z0-9_]*( \S+)* ;$} $statement]
                        || [lindex $words 0] in {PIN END RECT LAYER}} {
                    od::fail "$where: unreadable line in pin $pin: \"$statement\""
                }
            }
            port {
                if {[regexp {^LAYER (\S+) ;$} $statement -> layer]} {
                    continue
                }
                if {$statement eq "END"} {
                    set state pin
                    continue
                }
                if {![regexp $rect_pattern $statement -> x1 y1 x2 y2]} {
                    od::fail "$where: unreadable line in a PORT of pin $pin: \"$statement\""
                }
                if {$layer eq {}} {
                    od::fail "$where: RECT before any LAYER in a PORT of pin $pin"
                }

                # Corners may be written in either order
                if {$x1 > $x2} {
                    lassign [list $x2 $x1] x1 x2
                }
                if {$y1 > $y2} {
                    lassign [list $y2 $y1] y1 y2
                }
                if {$x1 == $x2 || $y1 == $y2} {
                    od::fail "$where: RECT of pin $pin encloses no area"
                }
                dict lappend pins $pin [list $layer $x1 $y1 $x2 $y2]
            }
        }
    }
    if {$state ne "outside"} {
        od::fail "$source ends inside pin $pin"
    }
    return $pins
}

proc od::lef_macro {text {source {LEF text}}} {
    set names [regexp -all -inline -line {^\s*MACRO\s+(\S+)\s*$} $text]
    set count [expr {[llength $names] / 2}]
    if {$count != 1} {
        od::fail "$source holds $count macros, not one"
    }
    return [lindex $names 1]
}

# ------------------------------------------------------------------------------
#  Pair check
# ------------------------------------------------------------------------------

proc od::check_pairs {text pairs pitch} {
    set macro [od::lef_macro $text]
    set pins  [od::lef_pins $text]
    return [od::pair_problems $macro $pins $pairs $pitch]
}

proc od::pair_arguments {pairs pitch} {
    if {![string is double -strict $pitch] || $pitch <= 0} {
        od::fail "track pitch \"$pitch\" is not a positive number"
    }
    if {[catch {llength $pairs}]} {
        od::fail "pin pairs \"$pairs\" are not a Tcl list"
    }
    set seen {}
    foreach pair $pairs {
        if {[catch {llength $pair} size] || $size != 2} {
            od::fail "pin pair \"$pair\" does not hold two names"
        }
        lassign $pair true false
        if {$true eq $false} {
            od::fail "pin pair \"$pair\" names one pin twice"
        }
        foreach name $pair {
            if {$name in $seen} {
                od::fail "pin $name stands in more than one pair"
            }
            lappend seen $name
        }
    }
}

proc od::pair_problems {macro pins pairs pitch} {
    variable pair_layer
    variable pair_tolerance

    od::pair_arguments $pairs $pitch
    set limit [expr {$pair_tolerance + 1e-9}]
    set problems {}
    foreach pair $pairs {
        lassign $pair true false

        # One pin shape each
        set shapes {}
        foreach name $pair {
            if {![dict exists $pins $name]} {
                lappend problems "$macro pin $name: no such pin"
                continue
            }
            set found {}
            foreach rect [dict get $pins $name] {
                if {[lindex $rect 0] eq $pair_layer} {
                    lappend found [lrange $rect 1 end]
                }
            }
            if {[llength $found] != 1} {
                lappend problems "$macro pin $name: [llength $found] $pair_layer\
                    port rectangles, not one"
                continue
            }
            dict set shapes $name [lindex $found 0]
        }
        if {[dict size $shapes] != 2} continue

        # Equal shapes at one height
        lassign [dict get $shapes $true] true_x1 true_y1 true_x2 true_y2
        lassign [dict get $shapes $false] false_x1 false_y1 false_x2 false_y2
        set both "$macro pins $true and $false"
        set true_width   [expr {$true_x2 - $true_x1}]
        set false_width  [expr {$false_x2 - $false_x1}]
        set true_height  [expr {$true_y2 - $true_y1}]
        set false_height [expr {$false_y2 - $false_y1}]
        if {abs($true_width - $false_width) > $limit} {
            lappend problems [format "%s: %s widths %.4f and %.4f differ" \
                $both $pair_layer $true_width $false_width]
        }
        if {abs($true_height - $false_height) > $limit} {
            lappend problems [format "%s: %s heights %.4f and %.4f differ" \
                $both $pair_layer $true_height $false_height]
        } elseif {abs($true_y1 - $false_y1) > $limit || abs($true_y2 - $false_y2) > $limit} {
            lappend problems "$both: $pair_layer spans y $true_y1 to $true_y2 and\
                $false_y1 to $false_y2 differ"
        }

        # Centres on adjacent tracks
        set tracks {}
        foreach name $pair {
            lassign [dict get $shapes $name] x1 y1 x2 y2
            set centre [expr {($x1 + $x2) / 2.0}]
            set track  [expr {int(round($centre / $pitch))}]
            set off    [expr {$centre - $track * $pitch}]
            if {abs($off) > $limit} {
                lappend problems [format "%s pin %s: %s centre x %.4f is %.4f off track %d at x %.4f" \
                    $macro $name $pair_layer $centre $off $track [expr {$track * $pitch}]]
            }
            lappend tracks $track
        }
        lassign $tracks true_track false_track
        if {abs($true_track - $false_track) != 1} {
            lappend problems "$both: on tracks $true_track and $false_track, which are not adjacent"
        }
    }
    return $problems
}

# ------------------------------------------------------------------------------
#  Fat LEF
# ------------------------------------------------------------------------------

# The router sees each pair as one pin on the true name.  The other layers of
# both ports become obstructions, so no route lands on the Metal1 of a pin.
# The merged pin keeps only DIRECTION and USE, because the antenna figures
# name a port layer it no longer has.
proc od::write_fat_lef {in out pairs {pitch {}}} {
    variable pair_layer
    variable fat_pitch

    if {$pitch eq {}} {
        set pitch $fat_pitch
    }
    if {![file readable $in]} {
        od::fail "LEF $in can't be read"
    }
    set text [od::read_text $in]
    set macro [od::lef_macro $text $in]
    set pins [od::lef_pins $text $in]
    set problems [od::pair_problems $macro $pins $pairs $pitch]
    if {[llength $problems] > 0} {
        od::fail "$in: no fat LEF from unsound pin pairs: [join $problems {; }]"
    }

    # Merged ports and the shapes that move to OBS
    set merged  [dict create]
    set removed [dict create]
    set moved   [dict create]
    foreach pair $pairs {
        lassign $pair true false
        set box {}
        foreach name $pair {
            foreach rect [dict get $pins $name] {
                set layer [lindex $rect 0]
                if {$layer ne $pair_layer} {
                    dict lappend moved $layer [lrange $rect 1 end]
                    continue
                }
                set box [od::fat_box $box [lrange $rect 1 end]]
            }
        }
        dict set merged $true $box
        dict set removed $false 1
    }

    set result [list "# Written by od::write_fat_lef from [file tail $in]"]
    set state outside
    set header 1
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$header && [string index $key 0] eq "#"} continue
        set header 0

        switch -- $state {
            outside {
                if {$key eq "PIN" && [dict exists $merged [lindex $words 1]]} {
                    set pin [lindex $words 1]
                    set state merged
                    lappend result $line
                    continue
                }
                if {$key eq "PIN" && [dict exists $removed [lindex $words 1]]} {
                    set pin [lindex $words 1]
                    set state removed
                    continue
                }
                if {$key eq "OBS"} {
                    set state obs
                } elseif {$key eq "END" && [lindex $words 1] eq $macro} {
                    if {[dict size $moved] > 0} {
                        lappend result "  OBS" {*}[od::fat_obs_lines $moved] "  END"
                    }
                }
                lappend result $line
            }
            obs {
                if {$words eq "END"} {
                    lappend result {*}[od::fat_obs_lines $moved]
                    set moved {}
                    set state outside
                }
                lappend result $line
            }
            merged {
                if {$key in {DIRECTION USE}} {
                    lappend result $line
                } elseif {$words eq [list END $pin]} {
                    lassign [dict get $merged $pin] x1 y1 x2 y2
                    lappend result \
                        "    PORT" \
                        "      LAYER $pair_layer ;" \
                        "        RECT $x1 $y1 $x2 $y2 ;" \
                        "    END" \
                        $line
                    set state outside
                }
            }
            removed {
                if {$words eq [list END $pin]} {
                    set state outside
                }
            }
        }
    }

    # Written through a temporary file, so a failed run leaves OUT as it was
    set temporary "[file rootname $out].od_write_[pid].lef"
    try {
        set handle [open $temporary w]
        try {
            puts -nonewline $handle [join $result \n]
        } finally {
            close $handle
        }
        file rename -force $temporary $out
    } on error {message options} {
        file delete $temporary
        return -options $options $message
    }
    return $out
}

# Bounding box of BOX and RECT, keeping the numbers as written
proc od::fat_box {box rect} {
    if {$box eq {}} {
        return $rect
    }
    foreach index {0 1} {
        if {[lindex $rect $index] < [lindex $box $index]} {
            lset box $index [lindex $rect $index]
        }
    }
    foreach index {2 3} {
        if {[lindex $rect $index] > [lindex $box $index]} {
            lset box $index [lindex $rect $index]
        }
    }
    return $box
}

proc od::fat_obs_lines {moved} {
    set lines {}
    dict for {layer rects} $moved {
        lappend lines "      LAYER $layer ;"
        foreach rect $rects {
            lappend lines "        RECT [join $rect] ;"
        }
    }
    return $lines
}

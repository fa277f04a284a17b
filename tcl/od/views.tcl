# ==============================================================================
#  views.tcl    Writing the layout, schematic, LEF and model views
# ==============================================================================

namespace eval od {
    # LEF layers, by where they may stand in a written abstract
    variable lef_port_layers    {Metal1 Metal2}
    variable lef_obs_layers     {Metal1 Via1 Metal2 Via2 Metal3}
    variable view_kinds         {mag spice verilog lef}

    # Lines od::check_lef accepts as they stand, by block
    variable lef_plain_lines {
        top {
            {^#}
            {^VERSION 5\.7 ;$}
            {^DIVIDERCHAR "/" ;$}
            {^BUSBITCHARS "\[\]" ;$}
        }
        macro {
            {^CLASS [A-Z]+( [A-Z]+)? ;$}
            {^FOREIGN \S+( NUMBER NUMBER)? ;$}
            {^ORIGIN NUMBER NUMBER ;$}
            {^SIZE NUMBER BY NUMBER ;$}
            {^SYMMETRY( (X|Y|R90))+ ;$}
            {^SITE \S+ ;$}
        }
        pin {
            {^DIRECTION (INPUT|OUTPUT|INOUT|FEEDTHRU|OUTPUT TRISTATE) ;$}
            {^USE (SIGNAL|POWER|GROUND|CLOCK|ANALOG) ;$}
            {^SHAPE (ABUTMENT|RING|FEEDTHRU) ;$}
        }
    }
}

# ------------------------------------------------------------------------------
#  Output folders
# ------------------------------------------------------------------------------

# Built files go to OD_BUILD (default build/) and views to OD_VIEWS (default
# build/views), so a session never writes over the committed views unless
# OD_VIEWS names them; make views renews them
proc od::folder {variable default args} {
    variable root
    global env
    if {[info exists env($variable)] && $env($variable) ne {}} {
        set base [file normalize $env($variable)]
    } else {
        set base [file join $root $default]
    }
    set path [file join $base {*}$args]
    file mkdir [file dirname $path]
    return $path
}

proc od::view_path {args} {
    global env
    if {![info exists env(OD_VIEWS)] || $env(OD_VIEWS) eq {}} {
        return [od::build_path views {*}$args]
    }
    return [od::folder OD_VIEWS views {*}$args]
}

proc od::build_path {args} {
    return [od::folder OD_BUILD build {*}$args]
}

proc od::read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

# Magic writes the save time into the header and every use line, so a rebuilt
# .mag would never equal the committed one.  Every timestamp is set to 0.
proc od::zero_timestamps {text} {
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    return $text
}

# The checkpaint of a cell and the port numbers of a generated device
# depend on what the session drew and extracted before (the generator
# counts ports across the session), so a device saved after a SABL gate
# differed from one saved after hv_inv_x1 alone.  The checkpaint is kept
# as its bounding box, and the ports of a device are numbered in the
# order of its labels.
proc od::settle_mag {file text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "<< checkpaint >>"]
    if {$start >= 0} {
        set end [expr {$start + 1}]
        set box {}
        while {$end < [llength $lines] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} \
                [lindex $lines $end] -> x1 y1 x2 y2]} {
            if {$box eq {}} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box bx1 by1 bx2 by2
                set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                    [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
            incr end
        }
        if {$box eq {}} {
            od::fail "$file: the checkpaint section holds no rect"
        }
        set lines [lreplace $lines [expr {$start + 1}] [expr {$end - 1}] "rect [join $box]"]
    }
    if {[regexp -line {^string gencell } $text]} {
        set number 0
        set lines [lmap line $lines {
            if {[regexp {^port \d+ (.*)$} $line -> rest]} {
                set line "port [incr number] $rest"
            }
            set line
        }]
    }
    return [join $lines \n]
}

# Magic 8.3 saves a mask hint as a bare name without its boxes, and that reads
# back as an empty hint.  The hints are removed from the edit cell before each
# save, and od::write_gds sets them again from the template.
proc od::drop_hints {} {
    foreach entry [property] {
        set key [lindex $entry 0]
        if {[string match MASKHINTS_* $key]} {
            property $key ""
        }
    }
}

# Save CELL and its device subcells into FOLDER
proc od::write_mag {cell folder} {
    set here [pwd]
    load $cell
    set cells [concat [cellname list children $cell] [list $cell]]

    # A cell saved under a path is renamed to that path, so every cell is
    # saved by its bare name from inside the folder.
    cd $folder
    try {
        foreach name $cells {
            load $name
            od::drop_hints
            save $name
            set file [file join $folder $name.mag]
            if {![file exists $file]} {
                od::fail "Magic saved no $name.mag in $folder"
            }
            set text [od::settle_mag $file [od::zero_timestamps [od::read_text $file]]]
            if {[regexp -line {^string MASKHINTS_} $text]} {
                od::fail "$file still holds a MASKHINTS property after od::drop_hints"
            }
            set handle [open $file w]
            puts -nonewline $handle $text
            close $handle
        }
    } finally {
        cd $here
        load $cell
    }
    return $cells
}

proc od::write_gds {cell file} {
    od::load_cell $cell
    file delete $file
    gds write $file
    if {![file exists $file] || [file size $file] == 0} {
        od::fail "Magic wrote no GDS for $cell to $file"
    }
    return $file
}

# ------------------------------------------------------------------------------
#  Model
# ------------------------------------------------------------------------------

# make lib adds a specify block to each model.  A model written again keeps
# the block of the model it replaces where the two are the same without it,
# and drops it where the function or the pins changed, since the delays
# then belong to another cell.
proc od::keep_specify {old new} {
    if {![file exists $old]} {
        return
    }
    set lines [split [od::read_text $old] \n]
    set first [lsearch -regexp $lines {^\s*specify\s*$}]
    if {$first < 0} {
        return
    }
    set last [lsearch -start $first -regexp $lines {^\s*endspecify\s*$}]
    if {$last < 0} {
        od::fail "$old: specify has no endspecify"
    }
    set block [lrange $lines $first $last]
    set rest [lreplace $lines $first $last]
    if {[string trim [lindex $rest $first-1]] eq {}} {
        set rest [lreplace $rest $first-1 $first-1]
    }
    set text [od::read_text $new]
    if {[join $rest \n] ne $text} {
        puts "od: the model $new differs from $old, so the specify block of\
            $old is not kept; make lib writes it again"
        return
    }
    set lines [split $text \n]
    set end [lsearch -regexp $lines {^endmodule\s*$}]
    if {$end < 0} {
        od::fail "$new: no endmodule"
    }
    set handle [open $new w]
    puts -nonewline $handle [join [linsert $lines $end {} {*}$block] \n]
    close $handle
}

# ------------------------------------------------------------------------------
#  LEF
# ------------------------------------------------------------------------------

proc od::write_lef {cell file} {
    set raw "[file rootname $file].magic.lef"
    file delete $raw
    load $cell

    # Magic falls back to the working folder when it can't open the path it is
    # given, so the output is looked for where it was asked for.  -nomaster
    # keeps the gate poly, which Magic reaches through the gate contact, out
    # of the input pins.  -pinonly keeps a pin to the metal under its label
    # and puts the rest of its net into OBS, so a Metal2 pin of a SABL gate
    # carries one port layer.  -toplayer is not used because it drops the
    # Metal1 of any pin that also reaches Metal2.
    lef write $raw -nomaster -pinonly
    if {![file exists $raw]} {
        od::fail "Magic wrote no LEF for $cell to $raw"
    }
    set text [od::read_text $raw]
    file delete $raw

    set handle [open $file w]
    puts $handle "# $cell abstract"
    puts $handle "# Written by od::views with Magic lef write"
    puts -nonewline $handle [od::lef_filter $cell $text]
    close $handle

    od::check_lef $file $cell
    return $file
}

# Magic writes a wire-extension line the kit's cells don't carry, and antenna
# figures without their layer
proc od::lef_filter {cell text} {
    set result {}
    set pin {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "NOWIREEXTENSIONATPIN"} continue

        # Pins are held until their END, when the port layers are known
        if {$pin eq {} && $key eq "PIN"} {
            set pin [lindex $words 1]
            set pin_lines {}
            set port_layers {}
        }
        if {$pin eq {}} {
            lappend result $line
            continue
        }
        lappend pin_lines $line
        if {$key eq "LAYER"} {
            lappend port_layers [lindex $words 1]
        } elseif {$key eq "END" && [lindex $words 1] eq $pin} {
            lappend result {*}[od::lef_antenna_layers $cell $pin $pin_lines $port_layers]
            set pin {}
        }
    }
    if {$pin ne {}} {
        od::fail "Magic's LEF of $cell ends inside pin $pin"
    }
    return [join $result \n]
}

# Name the port layer in every antenna line of one pin
proc od::lef_antenna_layers {cell pin lines layers} {
    set layers [lsort -unique $layers]
    set result {}
    foreach line $lines {
        if {![regexp {^(\s*)(ANTENNA(?:GATE|DIFF)AREA)\s+(\S+)\s*;\s*$} $line -> indent key value]} {
            lappend result $line
            continue
        }
        if {[llength $layers] == 0} {
            od::fail "pin $pin of $cell has an antenna figure ($key) but no port layer"
        }
        if {[llength $layers] > 1} {
            od::fail "pin $pin of $cell has ports on [join $layers {, }],\
                so the layer of its $key is not known"
        }
        lappend result "$indent$key $value LAYER [lindex $layers 0] ;"
    }
    return $result
}

# Read a written abstract back and refuse any line the kit's cells would not
# hold.  With CELL given, the macro must carry that name.
proc od::check_lef {file {cell {}}} {
    variable lef_port_layers
    variable lef_obs_layers

    if {![file readable $file]} {
        od::fail "LEF $file can't be read"
    }
    set state top
    set macro {}
    set pin {}
    set layer {}
    set number 0
    set last 0
    foreach line [split [od::read_text $file] \n] {
        incr number
        set where "$file:$number"
        set text [join [regexp -all -inline {\S+} $line]]
        if {$text eq {}} continue
        set last $number
        if {[od::lef_plain $state $text]} continue

        set known 1
        switch -- $state {
            top {
                if {[regexp {^MACRO (\S+)$} $text -> macro]} {
                    if {$cell ne {} && $macro ne $cell} {
                        od::fail "$where: macro $macro, not $cell"
                    }
                    set state macro
                } else {
                    set known 0
                }
            }
            macro {
                if {[regexp {^PIN (\S+)$} $text -> pin]} {
                    set state pin
                    set port_layers {}
                    set antenna {}
                } elseif {$text eq "OBS"} {
                    set state obs
                    set layer {}
                } elseif {$text eq "END $macro"} {
                    set state library
                } else {
                    set known 0
                }
            }
            pin {
                if {[regexp {^ANTENNA(?:GATE|DIFF)AREA \S+ LAYER (\S+) ;$} $text -> name]} {
                    lappend antenna $name $number
                } elseif {[regexp {^ANTENNA(?:GATE|DIFF)AREA \S+ ;$} $text]} {
                    od::fail "$where: antenna figure of pin $pin names no layer"
                } elseif {$text eq "PORT"} {
                    set state port
                    set layer {}
                } elseif {$text eq "END $pin"} {
                    if {[llength $port_layers] == 0} {
                        od::fail "$where: pin $pin has no port"
                    }
                    foreach {name at} $antenna {
                        if {$name ni $port_layers} {
                            od::fail "$file:$at: antenna layer $name is no port layer of pin $pin"
                        }
                    }
                    set state macro
                } else {
                    set known 0
                }
            }
            port - obs {
                if {$state eq "port"} {
                    set allowed $lef_port_layers
                    set block "a PORT of pin $pin"
                } else {
                    set allowed $lef_obs_layers
                    set block OBS
                }
                if {[regexp {^LAYER (\S+) ;$} $text -> layer]} {
                    if {$layer ni $allowed} {
                        od::fail "$where: layer $layer in $block,\
                            where only [join $allowed {, }] may stand"
                    }
                    if {$state eq "port"} {
                        lappend port_layers $layer
                    }
                } elseif {[od::lef_match {^RECT NUMBER NUMBER NUMBER NUMBER ;$} $text]} {
                    if {$layer eq {}} {
                        od::fail "$where: RECT before any LAYER"
                    }
                } elseif {$text eq "END"} {
                    set state [expr {$state eq "port" ? "pin" : "macro"}]
                } else {
                    set known 0
                }
            }
            library {
                if {$text eq "END LIBRARY"} {
                    set state done
                } else {
                    set known 0
                }
            }
            default {
                set known 0
            }
        }
        if {!$known} {
            od::fail "$where: unexpected line \"$text\""
        }
    }
    if {$last == 0} {
        od::fail "LEF $file is empty"
    }
    if {$state ne "done"} {
        od::fail "$file:$last: the file ends here, before END LIBRARY"
    }
    return $file
}

# Lines that may stand in a state of od::check_lef and change nothing
proc od::lef_plain {state text} {
    variable lef_plain_lines
    if {![dict exists $lef_plain_lines $state]} {
        return 0
    }
    foreach pattern [dict get $lef_plain_lines $state] {
        if {[od::lef_match $pattern $text]} {
            return 1
        }
    }
    return 0
}

proc od::lef_match {pattern text} {
    set number {-?[0-9]+(?:\.[0-9]+)?}
    return [regexp [string map [list NUMBER $number] $pattern] $text]
}

# ------------------------------------------------------------------------------
#  All views of a cell
# ------------------------------------------------------------------------------

# Every view is written into a folder beside the committed ones and renamed
# into place only when all of them were written, so a failure part-way
# leaves the committed files as they were.  The GDS takes the same path
# through a temporary file in its own folder.
proc od::views {cell} {
    variable drawn
    variable failed
    variable view_kinds

    if {[dict exists $failed $cell]} {
        od::fail "cell $cell was not drawn: [dict get $failed $cell]; od::views\
            writes none of its views"
    }
    if {$cell ni $drawn} {
        od::fail "cell $cell was not drawn in this session (od::begin never ran\
            for it), so od::views writes none of its views"
    }
    od::switch_check $cell

    set root [od::view_path]
    file mkdir $root
    set stage [file join $root .od_write_[pid]]
    set gds [od::build_path gds .od_write_[pid]_$cell.gds]
    file delete -force $stage $gds
    try {
        foreach kind $view_kinds {
            file mkdir [file join $stage $kind]
        }

        # Writing
        od::write_mag $cell [file join $stage mag]
        od::write_spice $cell [file join $stage spice $cell.spice]
        od::write_verilog $cell [file join $stage verilog $cell.v]
        od::keep_specify [od::view_path verilog $cell.v] [file join $stage verilog $cell.v]
        od::write_lef $cell [file join $stage lef $cell.lef]
        # The fat LEF refuses pin pairs off two adjacent Metal2 tracks
        set pairs [dict get [od::net $cell] pairs]
        if {[llength $pairs] > 0} {
            file mkdir [file join $stage lef fat]
            od::write_fat_lef [file join $stage lef $cell.lef] [file join $stage lef fat $cell.lef] \
                $pairs [od::tpl pitch_x]
        }
        od::write_gds $cell $gds

        # Renaming into place
        set written {}
        foreach kind [concat $view_kinds lef/fat] {
            foreach file [lsort [glob -nocomplain -type f -directory [file join $stage $kind] *]] {
                file mkdir [od::view_path $kind]
                set target [od::view_path $kind [file tail $file]]
                file rename -force $file $target
                lappend written $target
            }
        }
        set target [od::build_path gds $cell.gds]
        file rename -force $gds $target
        lappend written $target
    } finally {
        file delete -force $stage $gds
    }
    return $written
}

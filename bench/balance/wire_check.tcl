# ==============================================================================
#  wire_check.tcl    Extracted Metal1 wire capacitance against the hand figure
# ==============================================================================

set wire_work ""

proc wire_fail {message} {
    global wire_work
    puts stderr "wire_check: $message"
    if {$wire_work ne ""} { file delete -force $wire_work }
    exit 1
}

# ------------------------------------------------------------------------------
#  Tech file reading
# ------------------------------------------------------------------------------

# Lines of a tech file with its includes in place, as {file line text}
proc wire_tech_lines {path} {
    if {![file isfile $path]} { wire_fail "no tech file $path" }
    if {[catch {open $path r} handle]} { wire_fail "can't read the tech file $path: $handle" }
    set raw [split [read $handle] "\n"]
    close $handle

    set lines {}
    set number 0
    set pending ""
    set start 0
    foreach text $raw {
        incr number
        if {$pending eq ""} { set start $number }
        if {[string index $text end] eq "\\"} {
            append pending [string range $text 0 end-1] " "
            continue
        }
        set text [string trim "$pending$text"]
        set pending ""
        if {$text eq "" || [string index $text 0] eq "#"} { continue }

        set fields [regexp -inline -all {\S+} $text]
        if {[lindex $fields 0] eq "include"} {
            set name [lindex $fields 1]
            set folder [file dirname $path]
            set found ""
            foreach candidate [list [file join $folder $name] [file join $folder $name.tech]] {
                if {[file isfile $candidate]} { set found $candidate; break }
            }
            if {$found eq ""} { wire_fail "$path:$start: the included file $name is missing" }
            lappend lines {*}[wire_tech_lines $found]
            continue
        }
        lappend lines [list $path $start $text]
    }
    return $lines
}

# Metal1 to substrate coefficients of the default extract style, which is the
# first style and its first variant, as signoff extract sets none
proc wire_coefficients {lines} {
    set inside 0
    set style ""
    set active ""
    set applies 1
    set found [dict create]
    foreach entry $lines {
        lassign $entry path number text
        set fields [regexp -inline -all {\S+} $text]
        set keyword [lindex $fields 0]
        if {!$inside} {
            if {$text eq "extract"} { set inside 1 }
            continue
        }
        if {$keyword eq "end"} { break }

        if {$keyword eq "style"} {
            if {$style ne ""} { break }
            set style [lindex $fields 1]
            if {[lindex $fields 2] eq "variants"} {
                set active [lindex [split [lindex $fields 3] ","] 0]
                append style $active
            }
            continue
        }
        if {$keyword eq "variants"} {
            set listed [split [lindex $fields 1] ","]
            set applies [expr {[lindex $fields 1] eq "*" || $active in $listed}]
            continue
        }
        if {!$applies} { continue }

        set key ""
        switch -- $keyword {
            units   { set key units }
            cscale  { set key cscale }
            defaultareacap -
            defaultperimeter {
                # Only the three-field form is to substrate; longer ones name a layer below
                if {[llength $fields] == 4 && [lindex $fields 2] eq "metal1"} { set key $keyword }
            }
        }
        if {$key eq ""} { continue }
        if {[dict exists $found $key]} {
            wire_fail "$path:$number: a second $key line in style $style"
        }
        dict set found $key [list [lindex $fields end] "$path:$number: $text"]
    }

    if {!$inside} { wire_fail "the tech file has no extract section" }
    foreach key {units cscale defaultareacap defaultperimeter} {
        if {![dict exists $found $key]} {
            wire_fail "extract style $style has no $key line for metal1 to substrate"
        }
    }

    # Coefficients are in aF/um^2 and aF/um only under units microns with
    # cscale 1, so any other set-up is refused rather than rescaled by guess
    lassign [dict get $found units] units where
    if {$units ne "microns"} { wire_fail "$where: units $units, where the check needs microns" }
    lassign [dict get $found cscale] cscale where
    if {![string is double -strict $cscale] || $cscale != 1} {
        wire_fail "$where: cscale $cscale, where the check needs 1"
    }
    foreach key {defaultareacap defaultperimeter} {
        lassign [dict get $found $key] value where
        if {![string is double -strict $value] || $value <= 0} {
            wire_fail "$where: unreadable coefficient $value"
        }
    }
    return [dict create style $style \
        areacap   [lindex [dict get $found defaultareacap] 0] \
        perimeter [lindex [dict get $found defaultperimeter] 0] \
        sources   [list [lindex [dict get $found defaultareacap] 1] \
                        [lindex [dict get $found defaultperimeter] 1]]]
}

# ------------------------------------------------------------------------------
#  Extraction
# ------------------------------------------------------------------------------

proc wire_farads {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+)([afpnum]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        return ""
    }
    if {$suffix eq ""} { return $number }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Draws one labelled wire alone in its cell, so nothing within the style's
# sidehalo shields its fringe, and returns W's capacitance to substrate in F
proc wire_extract {cell length width style} {
    global wire_work
    load $cell -silent
    box values 0um 0um ${length}um ${width}um
    paint metal1
    label W c metal1

    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    set netlist [file join $wire_work $cell.spice]
    ext2spice -o $netlist

    set ext_file [file join $wire_work $cell.ext]
    if {[catch {open $ext_file r} handle]} { wire_fail "Magic wrote no $ext_file" }
    set ext_text [read $handle]
    close $handle
    if {![regexp -line {^style (\S+)} $ext_text -> used]} { wire_fail "$ext_file names no style" }
    if {$used ne $style} { wire_fail "Magic extracted with style $used, the tech file's default is $style" }
    if {![regexp -line {^substrate "([^"]+)"} $ext_text -> substrate]} {
        wire_fail "$ext_file names no substrate node"
    }
    set substrate [string trimright $substrate "!"]

    if {[catch {open $netlist r} handle]} { wire_fail "Magic wrote no $netlist" }
    set lines [split [read $handle] "\n"]
    close $handle
    set farads 0.0
    set found 0
    set number 0
    foreach text $lines {
        incr number
        if {![string match -nocase {c*} $text]} { continue }
        set fields [regexp -inline -all {\S+} $text]
        set first  [string trimright [lindex $fields 1] "!"]
        set second [string trimright [lindex $fields 2] "!"]
        if {"W" ni [list $first $second]} { continue }
        if {[list $first $second] ni [list [list W $substrate] [list $substrate W]]} {
            wire_fail "$netlist:$number: W couples to something other than the substrate: $text"
        }
        set value [wire_farads [lindex $fields 3]]
        if {$value eq ""} { wire_fail "$netlist:$number: unreadable capacitance in $text" }
        set farads [expr {$farads + $value}]
        incr found
    }
    if {!$found} { wire_fail "$netlist holds no capacitance from W to $substrate" }
    return $farads
}

# ------------------------------------------------------------------------------
#  Check
# ------------------------------------------------------------------------------

if {[catch {
    if {[info exists env(OD_TECH_FILE)]} {
        set tech_file $env(OD_TECH_FILE)
    } else {
        set tech_file [tech filename]
    }
    set model [wire_coefficients [wire_tech_lines $tech_file]]
    set areacap   [dict get $model areacap]
    set perimeter [dict get $model perimeter]
    foreach source [dict get $model sources] { puts "wire_check: $source" }

    set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set wire_work [file join $base wire_check.[pid]]
    file delete -force $wire_work
    file mkdir $wire_work
    cd $wire_work

    set failures {}
    foreach {prefix length width} {wire 10 0.5 wide_wire 5 1} {
        set extracted [wire_extract wire_check_$prefix $length $width [dict get $model style]]
        set hand_aF [expr {$length * $width * $areacap + 2 * ($length + $width) * $perimeter}]
        set ratio [expr {$extracted * 1e18 / $hand_aF}]
        puts [format "%s_hand_fF = %.5f" $prefix [expr {$hand_aF / 1000.0}]]
        puts [format "%s_extracted_fF = %.5f" $prefix [expr {$extracted * 1e15}]]
        puts [format "%s_ratio = %.4f" $prefix $ratio]
        if {$ratio < 0.9 || $ratio > 1.1} {
            lappend failures [format "%s ratio %.4f lies outside 0.9 to 1.1" $prefix $ratio]
        }
    }
    file delete -force $wire_work
    set wire_work ""
} problem]} {
    wire_fail $problem
}

if {[llength $failures]} { wire_fail [join $failures "; "] }
quit -noprompt

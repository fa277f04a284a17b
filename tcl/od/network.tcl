# ==============================================================================
#  network.tcl    Transistor networks and the views drawn from them
# ==============================================================================

namespace eval od {
    variable networks {}
    variable device_models {
        nmos sg13_hv_nmos
        pmos sg13_hv_pmos
    }
    # Kit minimum channel length of each hv device, by layout rule
    variable length_rules {
        nmos Gat.a3
        pmos Gat.a4
    }
}

# ------------------------------------------------------------------------------
#  Building a network
# ------------------------------------------------------------------------------

proc od::network {cell args} {
    variable networks
    variable approved
    if {$cell ne $approved} {
        od::check_name $cell
    }
    set net [dict create ports {} inputs {} outputs {} supplies {} \
        function {} devices {} about {} pairs {}]
    foreach {option value} $args {
        switch -- $option {
            -pairs    { dict set net pairs $value }
            -inputs   { dict set net inputs $value }
            -outputs  { dict set net outputs $value }
            -supplies { dict set net supplies $value }
            -function { dict set net function $value }
            -about    { dict set net about $value }
            default   { od::fail "od::network: unknown option $option" }
        }
    }
    dict set net ports [concat [dict get $net inputs] [dict get $net outputs] \
        [dict get $net supplies]]
    dict set networks $cell $net
    return $cell
}

proc od::transistor {cell name type drain gate source bulk args} {
    variable networks
    variable device_models
    variable length_rules

    if {![dict exists $networks $cell]} {
        od::fail "no network $cell"
    }
    if {![dict exists $device_models $type]} {
        od::fail "unknown device type $type in $cell"
    }
    set width {}
    set length [od::rule [dict get $length_rules $type]]
    foreach {option value} $args {
        switch -- $option {
            -w      { set width $value }
            -l      { set length $value }
            default { od::fail "od::transistor: unknown option $option" }
        }
    }
    if {$width eq {}} {
        od::fail "device $name of $cell has no width"
    }
    set devices [dict get $networks $cell devices]
    if {[dict exists $devices $name]} {
        od::fail "device $name is defined twice in $cell"
    }
    dict set devices $name [dict create type $type model \
        [dict get $device_models $type] d $drain g $gate s $source b $bulk \
        w $width l $length]
    dict set networks $cell devices $devices
    return $name
}

proc od::net {cell {key {}}} {
    variable networks
    if {![dict exists $networks $cell]} {
        od::fail "no network $cell"
    }
    if {$key eq {}} {
        return [dict get $networks $cell]
    }
    return [dict get $networks $cell $key]
}

# ------------------------------------------------------------------------------
#  SPICE schematic
# ------------------------------------------------------------------------------

proc od::write_spice {cell file} {
    set net [od::net $cell]
    set handle [open $file w]
    puts $handle "* $cell schematic"
    puts $handle "* Written by od::views from the transistor network of cells/$cell.tcl"
    puts $handle ""
    puts $handle ".subckt $cell [dict get $net ports]"
    dict for {name device} [dict get $net devices] {
        dict with device {
            puts $handle [format "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1" \
                $name $d $g $s $b $model $w $l]
        }
    }
    puts $handle ".ends $cell"
    close $handle
}

# ------------------------------------------------------------------------------
#  Verilog model
# ------------------------------------------------------------------------------

# Translate an od expression (& | ^ ! and parentheses) to Verilog
proc od::verilog_expr {expr} {
    if {![regexp {^[A-Za-z0-9_&|^!() ]*$} $expr]} {
        od::fail "expression $expr holds a character od can't translate"
    }
    return [string map {! ~} $expr]
}

proc od::write_verilog {cell file} {
    set net [od::net $cell]
    set inputs  [dict get $net inputs]
    set outputs [dict get $net outputs]
    set handle [open $file w]
    puts $handle "// $cell functional model"
    puts $handle "// Written by od::views from the function of cells/$cell.tcl"
    puts $handle ""
    puts $handle "`timescale 1ns/1ps"
    puts $handle ""
    puts $handle "module $cell ([join [concat $inputs $outputs] {, }]);"
    foreach pin $inputs {
        puts $handle "    input  $pin;"
    }
    foreach pin $outputs {
        puts $handle "    output $pin;"
    }
    if {[llength $inputs] + [llength $outputs] > 0} {
        puts $handle ""
    }
    foreach {output expr} [dict get $net function] {
        puts $handle "    assign $output = [od::verilog_expr $expr];"
    }
    puts $handle "endmodule"
    close $handle
}

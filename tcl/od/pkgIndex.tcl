# ==============================================================================
#  pkgIndex.tcl    Package index of the od layout synthesiser
# ==============================================================================

package ifneeded od 0.1 [list apply {{dir} {
    foreach part {od rules template taps network switch draw views expr odd route synth static fat} {
        source [file join $dir $part.tcl]
    }
    package provide od 0.1
}} $dir]

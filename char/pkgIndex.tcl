# ==============================================================================
#  pkgIndex.tcl    Package index of the oddrail characteriser
# ==============================================================================

package ifneeded odchar 0.1 [list apply {{dir} {
    foreach part {cell deck pool results tables liberty specify run} {
        source [file join $dir $part.tcl]
    }
    package provide odchar 0.1
}} $dir]

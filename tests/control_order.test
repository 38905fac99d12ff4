# ----------------------------------------------------------------------------
# control_order.test    stack order of the phase decodes
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Instance lines of a cell's schematic as lists of words, by instance name
proc instances {cell} {
    global root
    set channel [open [file join $root cells $cell.spice]]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[Xx]*} [lindex $words 0]]} {
            dict set found [lindex $words 0] $words
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# NAND3 pins
# ----------------------------------------------------------------------------

test control-1.0 {the NAND3's A input is next to the output and C next to VSS} -body {
    set gate [instances gate_nand3]
    list [lrange [dict get $gate XNA] 1 3] [lrange [dict get $gate XNC] 1 3]
} -result {{Y A NAB} {NBC C VSS}}

# ----------------------------------------------------------------------------
# Phase decodes
# ----------------------------------------------------------------------------

# A, B and C of each decode: the other phase's inverted input on top, EN in
# the middle, the phase's own input at the bottom
test control-2.0 {the anodic decode takes ANODIC next to VSS} -body {
    lrange [dict get [instances control] XANA] 1 5
} -result {CATHODIC_B EN ANODIC PHASE_A_B VDD}

test control-2.1 {the cathodic decode takes CATHODIC next to VSS} -body {
    lrange [dict get [instances control] XANC] 1 5
} -result {ANODIC_B EN CATHODIC PHASE_C_B VDD}

cleanupTests

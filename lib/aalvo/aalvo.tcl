# ----------------------------------------------------------------------------
# aalvo.tcl    thick-oxide layout primitives for Magic
# ----------------------------------------------------------------------------

if {[info commands tech] eq ""} {
    error "aalvo: load this package inside Magic"
}

set aalvo_folder [file dirname [file normalize [info script]]]
foreach part {core device guard_ring mirror_array matched_pair switch_array capacitor gate logic_block assembly block} {
    source [file join $aalvo_folder $part.tcl]
}
unset aalvo_folder part

package provide aalvo 0.1

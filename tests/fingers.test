# ----------------------------------------------------------------------------
# fingers.test    merging of extracted fingers into devices
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root channel fingers.py]
set cases   [file join $root tests cases fingers]
set work    [file join $root build tests fingers [pid]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs fingers.py on a case; returns its exit status and the last line it
# printed.
proc merge {case} {
    global script cases work
    set status 0
    set input [file join $cases $case.spice]
    if {![file exists $input]} {
        set input [file join $work $case.spice]
    }
    if {[catch {exec python3 $script $input [file join $work $case.spice] 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run fingers.py: $text"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $text {} text
    }
    return [list $status [lindex [split [string trim $text] \n] end]]
}

proc merged_lines {case} {
    global work
    set channel [open [file join $work $case.spice]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# Merged devices of a case as lists of words
proc devices {case} {
    set status [lindex [merge $case] 0]
    if {$status != 0} {
        return -code error "fingers.py stopped on $case with exit $status"
    }
    set found {}
    foreach line [merged_lines $case] {
        if {[string match XF* $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# One parameter of a merged device, as a number
proc parameter {device key} {
    foreach word [lrange $device 6 end] {
        lassign [split $word =] name value
        if {$name eq $key} {
            return [expr {double($value)}]
        }
    }
    return -code error "no $key in '$device'"
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

file delete -force $work
file mkdir $work

# ----------------------------------------------------------------------------
# Comparison with the unmerged netlist
# ----------------------------------------------------------------------------

# The fullscale bench at tt on one extraction of the channel with
# resistance, before and after the merge. Step 1 is the bench's own, 0.1 us
# and at most 1 us. The step moves neither figure in its last digit, so the
# merge lowers the source current by 0.035 uA and the sink current by
# 0.35 uA.
#
#   Netlist         Devices  Step  source_ua  sink_ua
#   single fingers  1282     1     96.328     97.194
#   single fingers  1282     0.7   96.328     97.194
#   merged          261      1     96.293     96.847
#   merged          261      0.7   96.293     96.847

# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

test fingers-1.0 {two fingers on joined nodes merge into one device} -body {
    list [merge basic] [llength [devices basic]]
} -result {{0 {fingers.py: 2 fingers merged into 1 devices}} 1}

test fingers-1.1 {the merged device sums widths, areas and perimeters} -body {
    set device [lindex [devices basic] 0]
    list [lrange $device 5 5] [near [parameter $device w] 2e-6] \
        [near [parameter $device ad] 0.4e-12] [near [parameter $device ps] 2.8e-6] \
        [parameter $device ng] [lindex $device end]
} -result {sg13_hv_nmos 1 1 1 2.0 pre_layout=0}

test fingers-1.2 {resistors and capacitors stay, fingers go, devices end the subcircuit} -body {
    devices basic
    set lines [merged_lines basic]
    list [llength [lsearch -all -regexp $lines {^R[0-5] }]] [llength [lsearch -all -regexp $lines {^C0 }]] \
        [llength [lsearch -all -regexp $lines {^X[01] }]] [lrange $lines end-1 end]
} -match glob -result {6 1 0 {{XF0 *} .ends}}

# Fingers that differ in one key stay apart
test fingers-1.3 {fingers that differ in length alone stay apart} -body {
    lmap device [devices length] {lindex [regexp -inline {l=\S+} $device] 0}
} -result {l=0.45u l=0.5u}

test fingers-1.4 {fingers that differ in gate net alone stay apart} -body {
    lmap device [devices gate] {lindex $device 2}
} -result {g1 h1}

# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

# Gates at g_a, g_c and g_b in a chain of 1 and 5 ohm, listed and wired in
# both orders. The middle node g_c sums 6 ohm to the others, g_a 7 or 11
# and g_b 11 or 7, and it sorts last of the three.
test fingers-2.0 {the gate lands on the chain's middle node} -body {
    lindex [devices medoid_forward] 0 2
} -result g_c

test fingers-2.1 {the same middle node in the reverse order} -body {
    lindex [devices medoid_reverse] 0 2
} -result g_c

# Three fingers on D nodes d1 to d3 and S nodes s1 to s3, each a chain;
# the middle finger is turned round. The merged drain takes the first
# finger's net, at that chain's middle node.
test fingers-2.2 {alternating fingers merge with the first finger's drain on D} -body {
    lrange [lindex [devices alternate_d] 0] 1 4
} -result {d2 g2 s2 VSS}

test fingers-2.3 {alternating fingers merge with the first finger's drain on S} -body {
    lrange [lindex [devices alternate_s] 0] 1 4
} -result {s2 g2 d2 VSS}

# The turned finger's source lies on D. Its drain holds 4 um2 and 4 um,
# its source 8 um2 and 8 um, and each other finger 1 on D and 2 on S, so
# the merged drain holds 10 and the source 8.
test fingers-2.4 {diffusion areas and perimeters follow the merged terminals} -body {
    set device [lindex [devices alternate_d] 0]
    lmap key {ad as pd ps} {format %.3g [parameter $device $key]}
} -result {1e-11 8e-12 1e-05 8e-06}

# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

test fingers-3.0 {a missing netlist fails} -body {
    merge nowhere
} -match glob -result {1 {fingers.py: cannot read */nowhere.spice: *}}

test fingers-3.1 {a netlist without .subckt fails} -body {
    merge no_subckt
} -match glob -result {1 {fingers.py: */no_subckt.spice holds no .subckt}}

test fingers-3.2 {a finger without its width fails} -body {
    merge no_width
} -result {1 {fingers.py: line 7: the device has no w}}

test fingers-3.3 {a resistor value that is no number fails} -body {
    merge resistor_text
} -result {1 {fingers.py: line 7: 'ten' is not a number}}

test fingers-3.4 {a finger line short of its bulk fails} -body {
    lindex [merge short_device] 0
} -result 1

# Nodes of the same name in two subcircuits are different nodes
test fingers-3.5 {a netlist of two subcircuits fails} -body {
    lindex [merge two_subckts] 0
} -result 1

test fingers-3.6 {a continuation line fails} -setup {
    set channel [open [file join $work continued.spice] w]
    puts $channel ".subckt continued D G S VSS\nX0 D G S VSS sg13_hv_nmos w=1u l=0.45u\n+ pre_layout=0\n.ends"
    close $channel
} -body {
    merge continued
} -result {1 {fingers.py: line 3: continuation lines are not read}}

cleanupTests

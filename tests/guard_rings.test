# ----------------------------------------------------------------------------
# guard_rings.test    tests of the guard-ring check on synthetic cases
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set check   [file join $root checks guard_rings.py]
set drawer  [file join $root tests cases guard_ring_cases.py]
set cases   [file join $root build tests guard_rings [pid]]
set python  python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs the check on a case; returns its exit status and merged output.
proc run_check {case args} {
    global python check cases
    set status 0
    if {[catch {exec $python $check [file join $cases $case.gds] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run the check: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

# Verdict printed on the device line of the net given
proc verdict {output net} {
    set found [regexp -all -inline -line "^\\S+ +\[np\]mos +\\S+ +\\S+ +\\S+ +$net +(.*)\$" $output]
    if {[llength $found] != 2} {
        return -code error "no single device line on net $net in the output:\n$output"
    }
    return [lindex $found 1]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test guard_rings-1.0 {the cases are drawn} -body {
    file delete -force $cases
    exec $python $drawer $cases 2>@1
    lsort [lmap path [glob -directory $cases *.gds] {file rootname [file tail $path]}]
} -result {first_bare garbled nmos_bare_side nmos_double nmos_gap nmos_no_contacts nmos_single nmos_swapped nmos_wrong_rail pmos_double second_bare}

# ----------------------------------------------------------------------------
# Rings that hold
# ----------------------------------------------------------------------------

test guard_rings-2.0 {an NMOS in a closed substrate-tie ring inside an NWell-tie ring passes} -body {
    lassign [run_check nmos_double --double E1] status output
    list $status [last_line $output] [verdict $output E1]
} -result {0 {GUARD RINGS PASS} pass}

test guard_rings-2.1 {a PMOS in a closed NWell-tie ring inside a substrate-tie ring passes} -body {
    lassign [run_check pmos_double --double E1] status output
    list $status [last_line $output] [verdict $output E1]
} -result {0 {GUARD RINGS PASS} pass}

test guard_rings-2.2 {a single substrate-tie ring holds an NMOS picked by its gate} -body {
    lassign [run_check nmos_single --single nmos:G] status output
    list $status [last_line $output] [verdict $output G]
} -result {0 {GUARD RINGS PASS} pass}

test guard_rings-2.3 {the device count is printed} -body {
    lassign [run_check pmos_double --double E1] status output
    regexp -line {^cell case: 1 devices checked, 2 closed rings$} $output
} -result 1

# ----------------------------------------------------------------------------
# Rings that miss
# ----------------------------------------------------------------------------

# The inner ring's left side stops one 5 nm grid step short of the bottom
# side, so the diffusion no longer closes and only the outer ring is left.
test guard_rings-3.0 {a ring one grid step short of closing fails} -body {
    lassign [run_check nmos_gap --double E1] status output
    list $status [last_line $output] [string match "*inner ring is ntap; ptap is required*single ring*" [verdict $output E1]]
} -result {1 {GUARD RINGS FAIL} 1}

test guard_rings-3.1 {a single ring where a double is required fails} -body {
    lassign [run_check nmos_single --double E1] status output
    list $status [last_line $output] [verdict $output E1]
} -result {1 {GUARD RINGS FAIL} {MISS: single ring, where a double ring with an outer ntap ring is required}}

test guard_rings-3.2 {inner and outer rings swapped fail} -body {
    lassign [run_check nmos_swapped --double E1] status output
    set text [verdict $output E1]
    list $status [last_line $output] \
        [string match "*inner ring is ntap; ptap is required*" $text] \
        [string match "*outer ring is ptap; ntap is required*" $text]
} -result {1 {GUARD RINGS FAIL} 1 1}

test guard_rings-3.3 {a ring without contacts fails} -body {
    lassign [run_check nmos_no_contacts --double E1] status output
    set text [verdict $output E1]
    list $status [last_line $output] \
        [string match "*no contact on its left and right and bottom and top side*" $text] \
        [string match "*not tied to VSS*" $text]
} -result {1 {GUARD RINGS FAIL} 1 1}

test guard_rings-3.4 {a ring with one side bare of contacts fails} -body {
    lassign [run_check nmos_bare_side --double E1] status output
    list $status [last_line $output] [verdict $output E1]
} -result {1 {GUARD RINGS FAIL} {MISS: inner ring has no contact on its left side}}

test guard_rings-3.5 {a substrate-tie ring tied to VDD fails} -body {
    lassign [run_check nmos_wrong_rail --double E1] status output
    list $status [last_line $output] [verdict $output E1]
} -result {1 {GUARD RINGS FAIL} {MISS: inner ring is not tied to VSS through its contacts and metal}}

test guard_rings-3.6 {a single ring of the other tie fails a single rule} -body {
    lassign [run_check nmos_swapped --single nmos:G] status output
    list $status [last_line $output] [string match "*inner ring is ntap; ptap is required*" [verdict $output G]]
} -result {1 {GUARD RINGS FAIL} 1}

# ----------------------------------------------------------------------------
# Two devices, one without a ring
# ----------------------------------------------------------------------------

test guard_rings-4.0 {the second of two devices misses its ring} -body {
    lassign [run_check second_bare --double E1 --double E2] status output
    list $status [last_line $output] [verdict $output E1] \
        [string match "MISS: no inner ring*" [verdict $output E2]] \
        [regexp -line {^devices_missed = 1$} $output]
} -result {1 {GUARD RINGS FAIL} pass 1 1}

test guard_rings-4.1 {the first of two devices misses its ring} -body {
    lassign [run_check first_bare --double E1 --double E2] status output
    list $status [last_line $output] [verdict $output E2] \
        [string match "MISS: no inner ring*" [verdict $output E1]] \
        [regexp -line {^devices_missed = 1$} $output]
} -result {1 {GUARD RINGS FAIL} pass 1 1}

# ----------------------------------------------------------------------------
# Input that cannot be judged
# ----------------------------------------------------------------------------

test guard_rings-5.0 {a missing GDS file fails} -body {
    lassign [run_check no_such_case --double E1] status output
    list $status [string match "*error: no such file*" $output]
} -result {2 1}

test guard_rings-5.1 {a garbled GDS file fails} -body {
    lassign [run_check garbled --double E1] status output
    list $status [string match "*error: not a GDS file*" $output]
} -result {2 1}

test guard_rings-5.2 {a net label that is not drawn fails} -body {
    lassign [run_check nmos_double --double E9] status output
    list $status [string match "*error: no label 'E9'*" $output]
} -result {2 1}

test guard_rings-5.3 {a rule that picks no device fails} -body {
    lassign [run_check nmos_double --single pmos:G] status output
    list $status [string match "*error: no PMOS device has its gate on 'G'*" $output]
} -result {2 1}

test guard_rings-5.4 {a garbled rule is refused} -body {
    lassign [run_check nmos_double --single G] status output
    list $status [string match "*is not TYPE:LABEL*" $output]
} -result {2 1}

test guard_rings-5.5 {a call without rules is refused} -body {
    lassign [run_check nmos_double] status output
    list $status [string match "*give at least one --double or --single rule*" $output]
} -result {2 1}

file delete -force $cases
cleanupTests

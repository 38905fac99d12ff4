# ----------------------------------------------------------------------------
# centroid.test    tests of the common-centroid check
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set check   [file join $root checks centroid.py]
set drawer  [file join $root tests cases centroid_cases.py]
set cases   [file join $root build tests centroid [pid]]
set python  python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# Pitch of the synthetic arrays in um, as centroid_cases.py draws them
set pitch 2.0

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

proc worst_offset {output} {
    if {![regexp -line {^worst_offset_um = ([0-9.]+)$} $output -> worst]} {
        return -code error "no worst offset in the output:\n$output"
    }
    return $worst
}

# Offset printed on the group's own line
proc group_offset {output group} {
    if {![regexp -line "^$group +\[0-9\]+ +\[-0-9.\]+ +\[-0-9.\]+ +(\[0-9.\]+)" $output -> offset]} {
        return -code error "no line for group $group in the output:\n$output"
    }
    return $offset
}

proc group_devices {output group} {
    if {![regexp -line "^$group +(\[0-9\]+) " $output -> count]} {
        return -code error "no line for group $group in the output:\n$output"
    }
    return $count
}

# Gate count and both ends from the row's own line
proc row_ends {output y} {
    if {![regexp -line "^ +$y +(\[0-9\]+) +(\[a-z\]+) +(\[a-z\]+)$" $output -> gates left right]} {
        return -code error "no line for the row at $y um in the output:\n$output"
    }
    return [list $gates $left $right]
}

# True when two lengths in um agree to 1 nm
proc near {value expected} {
    return [expr {abs($value - $expected) <= 0.001}]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test centroid-1.0 {the cases are drawn} -body {
    file delete -force $cases
    exec $python $drawer $cases 2>@1
    lsort [lmap path [glob -directory $cases *.gds] {file rootname [file tail $path]}]
} -result {a_worse b_worse centred garbled inner_dummy moved no_gate no_left no_rail no_right no_units one_group}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

test centroid-2.0 {a centred array passes} -body {
    lassign [run_check centred --cell array --gate G --rail VSS] status output
    list $status [last_line $output] [near [worst_offset $output] 0.0]
} -result {0 {CENTROID PASS} 1}

test centroid-2.1 {each group counts its own units, not the dummies} -body {
    lassign [run_check centred --gate G --rail VSS] status output
    list [group_devices $output A] [group_devices $output B] [regexp {2 dummies on 'VSS'} $output]
} -result {2 4 1}

# Moving one of the six units by a pitch moves the centre by pitch/6; A
# stays where it was, so A is off by pitch/6 and B by pitch/4 - pitch/6.
test centroid-3.0 {a unit moved by one pitch fails} -body {
    lassign [run_check moved --gate G --rail VSS] status output
    list $status [last_line $output] \
        [near [worst_offset $output] [expr {$pitch / 6}]] \
        [near [group_offset $output B] [expr {$pitch / 4 - $pitch / 6}]]
} -result {1 {CENTROID FAIL} 1 1}

test centroid-3.1 {a wider tolerance lets the moved unit pass} -body {
    lassign [run_check moved --gate G --rail VSS --tolerance 0.4] status output
    list $status [last_line $output] [near [worst_offset $output] [expr {$pitch / 6}]]
} -result {0 {CENTROID PASS} 1}

# The pair of two sits 3 pitches from the mean of the four; the centre splits
# that 2 : 1, so the pair is 2 pitches off and the four 1 pitch.
test centroid-4.0 {the worst group is the larger offset when it comes first} -body {
    lassign [run_check a_worse --gate G --rail VSS] status output
    list $status [last_line $output] \
        [near [group_offset $output A] [expr {2 * $pitch}]] \
        [near [group_offset $output B] $pitch] \
        [near [worst_offset $output] [expr {2 * $pitch}]]
} -result {1 {CENTROID FAIL} 1 1 1}

test centroid-4.1 {the worst group is the larger offset when it comes last} -body {
    lassign [run_check b_worse --gate G --rail VSS] status output
    list $status [last_line $output] \
        [near [group_offset $output A] $pitch] \
        [near [group_offset $output B] [expr {2 * $pitch}]] \
        [near [worst_offset $output] [expr {2 * $pitch}]]
} -result {1 {CENTROID FAIL} 1 1 1}

# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

# Exit status 2 sets a check that cannot run apart from a failing array.
proc refusal {case args} {
    lassign [run_check $case {*}$args] status output
    list $status [string match "*CENTROID PASS*" $output] [last_line $output]
}

test centroid-5.0 {a missing file fails} -body {
    refusal missing --gate G --rail VSS
} -match glob -result {2 0 {*error: no such file: *missing.gds}}

test centroid-5.1 {a text file named .gds fails} -body {
    refusal garbled --gate G --rail VSS
} -match glob -result {2 0 {*error: not a GDS file: *garbled.gds}}

test centroid-5.2 {a missing cell fails} -body {
    refusal centred --cell nocell --gate G --rail VSS
} -match glob -result {2 0 {*error: cell 'nocell' is not in the layout}}

test centroid-5.3 {a layout without the gate label fails} -body {
    refusal no_gate --gate G --rail VSS
} -match glob -result {2 0 {*error: no label 'G' for the gate *}}

test centroid-5.4 {a layout without the rail label fails} -body {
    refusal no_rail --gate G --rail VSS
} -match glob -result {2 0 {*error: no label 'VSS' for the rail *}}

test centroid-5.5 {a gate label on no gate fails} -body {
    refusal no_units --gate G --rail VSS
} -match glob -result {2 0 {*error: no MOS device has its gate on net 'G'}}

test centroid-5.6 {a single group fails} -body {
    refusal one_group --gate G --rail VSS
} -match glob -result {2 0 {*error: the 4 unit devices form 1 group*}}

test centroid-5.7 {an unknown argument fails} -body {
    refusal centred --gate G --rail VSS --sloppy
} -match glob -result {2 0 {*error: unrecognized arguments: --sloppy}}

test centroid-5.8 {a missing rail option fails} -body {
    refusal centred --gate G
} -match glob -result {2 0 {*error: the following arguments are required: --rail}}

test centroid-5.9 {a dummy count without its value fails} -body {
    refusal centred --gate G --rail VSS --dummies
} -match glob -result {2 0 {*error: argument --dummies: expected one argument}}

test centroid-5.10 {a negative dummy count fails} -body {
    refusal centred --gate G --rail VSS --dummies -1
} -match glob -result {2 0 {*error: argument --dummies: '-1' is not a whole number*}}

test centroid-5.11 {a dummy count that is not a number fails} -body {
    refusal centred --gate G --rail VSS --dummies two
} -match glob -result {2 0 {*error: argument --dummies: 'two' is not a whole number*}}

test centroid-5.12 {a fractional dummy count fails} -body {
    refusal centred --gate G --rail VSS --dummies 2.5
} -match glob -result {2 0 {*error: argument --dummies: '2.5' is not a whole number*}}

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

# Each array is a single row at y = 0.5 um. The units stay centred, so only
# the dummies can fail these cases.
test centroid-6.0 {a row without its left end dummy fails} -body {
    lassign [run_check no_left --gate G --rail VSS] status output
    list $status [last_line $output] [row_ends $output 0.5000] \
        [regexp -line {^row at y = 0.5000 um has no dummy at its left end$} $output] \
        [regexp {right end} $output] [near [worst_offset $output] 0.0]
} -result {1 {CENTROID FAIL} {7 missing dummy} 1 0 1}

test centroid-6.1 {a row without its right end dummy fails} -body {
    lassign [run_check no_right --gate G --rail VSS] status output
    list $status [last_line $output] [row_ends $output 0.5000] \
        [regexp -line {^row at y = 0.5000 um has no dummy at its right end$} $output] \
        [regexp {left end} $output] [near [worst_offset $output] 0.0]
} -result {1 {CENTROID FAIL} {7 dummy missing} 1 0 1}

test centroid-6.2 {a row with both end dummies passes} -body {
    lassign [run_check centred --gate G --rail VSS] status output
    list $status [last_line $output] [row_ends $output 0.5000] [regexp {expected} $output]
} -result {0 {CENTROID PASS} {8 dummy dummy} 0}

test centroid-6.3 {the centred array passes with its own dummy count} -body {
    lassign [run_check centred --gate G --rail VSS --dummies 2] status output
    list $status [last_line $output] [regexp -line {^dummies = 2, expected 2$} $output]
} -result {0 {CENTROID PASS} 1}

test centroid-6.4 {a spare slot's dummy counts with the end dummies} -body {
    lassign [run_check inner_dummy --gate G --rail VSS --dummies 3] status output
    list $status [last_line $output] [row_ends $output 0.5000]
} -result {0 {CENTROID PASS} {9 dummy dummy}}

# The centred array is inner_dummy without the dummy in its spare slot.
test centroid-6.5 {one dummy fewer than expected fails} -body {
    lassign [run_check centred --gate G --rail VSS --dummies 3] status output
    list $status [last_line $output] [row_ends $output 0.5000] \
        [regexp -line {^2 dummies on 'VSS' where 3 are expected$} $output]
} -result {1 {CENTROID FAIL} {8 dummy dummy} 1}

test centroid-6.6 {one dummy more than expected fails} -body {
    lassign [run_check inner_dummy --gate G --rail VSS --dummies 2] status output
    list $status [last_line $output] \
        [regexp -line {^3 dummies on 'VSS' where 2 are expected$} $output]
} -result {1 {CENTROID FAIL} 1}

test centroid-6.7 {a missing end dummy fails with the count given too} -body {
    lassign [run_check no_left --gate G --rail VSS --dummies 1] status output
    list $status [last_line $output] [regexp {where 1 are expected} $output] \
        [regexp -line {^row at y = 0.5000 um has no dummy at its left end$} $output]
} -result {1 {CENTROID FAIL} 0 1}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    puts "kept the cases in $cases"
    exit 1
}
file delete -force $cases

# ----------------------------------------------------------------------------
# calibrate.test    tests of the charge-balance trim search
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set routine [file join $root calibrate calibrate.tcl]
set cases   [file join $root tests cases calibrate]
set work    [file join $root build tests calibrate [pid]]

set env(PDK) ihp-sg13g2

# The routine's last block runs main only when it is the script itself.
source $routine

# The search and reach run on synthetic measure commands here. One run of
# the real routine on the channel netlist takes minutes of ngspice, so it is
# left to the signoff bench calibrate and not repeated in these tests.

# Anodic charge at trim code 16, in C, and the trim step as a fraction of it
set middle    9.6e-9
set unit_step [expr {1.0 / 160}]

# Half a trim step as a mismatch where it is smallest, at the top of the
# range: half of middle / 160 over a mean charge of middle (1 + 14.75 / 160).
set half_step [expr {100.0 * 0.5 / (160 + 14.75)}]

# Minimum of the rows trim_down and trim_up, in percent
set reach_minimum 8.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Anodic charge of the linear model at a code, which may be fractional
proc anodic {code {step ""}} {
    global middle unit_step
    if {$step eq ""} {
        set step $unit_step
    }
    return [expr {$middle * (1 + ($code - 16) * $step)}]
}

# Measure command: the linear model against a fixed cathodic charge. Counts
# the calls for each code in the global dict calls. The tests name measure
# commands in full, because the search calls them from inside the calibrate
# namespace, where pulse is the routine's own.
proc linear_pulse {step cathodic code} {
    global calls
    dict incr calls $code
    return [list [anodic $code $step] $cathodic]
}

# Search against the cathodic charge that the model gives at a position
proc search_at {position {step ""}} {
    global calls unit_step
    if {$step eq ""} {
        set step $unit_step
    }
    set calls [dict create]
    return [calibrate::search [list ::linear_pulse $step [anodic $position $step]]]
}

# Search against a fixed cathodic charge
proc search_against {cathodic} {
    global calls unit_step
    set calls [dict create]
    return [calibrate::search [list ::linear_pulse $unit_step $cathodic]]
}

# Number of measurements and the largest count for any one code
proc call_counts {} {
    global calls
    set total 0
    set most 0
    dict for {code count} $calls {
        incr total $count
        set most [expr {max($most, $count)}]
    }
    return [list $total $most]
}

# "ok" when a value is within a tolerance of the expected one, else the value
proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return $value
}

proc figure_of {name figure} {
    global cases
    return [calibrate::figure [read_text [file join $cases $name.txt]] $figure]
}

# Runs main in a child tclsh with only the given variables set; returns its
# exit code and its output.
proc main_with {assignments} {
    global env routine
    set command [list timeout 60 env -i PATH=$env(PATH) PDK=ihp-sg13g2]
    dict for {name value} $assignments {
        lappend command $name=$value
    }
    lappend command [info nameofexecutable] $routine
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -code error "the child tclsh did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Variables of a run that would pass main's checks, without the named ones
proc signoff_without {args} {
    global cases work
    set assignments [dict create \
        SIGNOFF_HEADER  [file join $cases header.lib] \
        SIGNOFF_NETLIST [file join $cases netlist.spice] \
        SIGNOFF_DIR     $work \
        SIGNOFF_VDD     3.3]
    foreach name $args {
        dict unset assignments $name
    }
    return $assignments
}

# ----------------------------------------------------------------------------
# Sourcing
# ----------------------------------------------------------------------------

test calibrate-0.0 {sourcing the routine defines it and runs nothing} -body {
    list [info procs calibrate::main] $calibrate::transients $calibrate::pipe
} -result {::calibrate::main 0 {}}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# 100 x |9.6 - 9.4| / ((9.6 + 9.4) / 2) = 100 x 0.2 / 9.5 = 2.105263 %
test calibrate-1.0 {a hand-calculated mismatch} -body {
    format %.6f [calibrate::mismatch 9.6e-9 9.4e-9]
} -result 2.105263

test calibrate-1.1 {both orders of the charges give the same mismatch} -body {
    expr {[calibrate::mismatch 9.6e-9 9.4e-9] == [calibrate::mismatch 9.4e-9 9.6e-9]}
} -result 1

test calibrate-1.2 {equal charges have no mismatch} -body {
    calibrate::mismatch 9.6e-9 9.6e-9
} -result 0.0

test calibrate-1.3 {a zero anodic charge fails} -body {
    calibrate::mismatch 0 9.4e-9
} -returnCodes error -result {calibrate: phase charge '0' is not a positive number}

test calibrate-1.4 {a zero cathodic charge fails} -body {
    calibrate::mismatch 9.6e-9 0.0
} -returnCodes error -result {calibrate: phase charge '0.0' is not a positive number}

test calibrate-1.5 {a negative cathodic charge fails} -body {
    calibrate::mismatch 9.6e-9 -9.4e-9
} -returnCodes error -result {calibrate: phase charge '-9.4e-9' is not a positive number}

test calibrate-1.6 {a charge with a unit fails} -body {
    calibrate::mismatch 9.6nC 9.4e-9
} -returnCodes error -result {calibrate: phase charge '9.6nC' is not a positive number}

test calibrate-1.7 {an empty charge fails} -body {
    calibrate::mismatch 9.6e-9 {}
} -returnCodes error -result {calibrate: phase charge '' is not a positive number}

test calibrate-1.8 {a charge of nan fails} -body {
    calibrate::mismatch nan 9.4e-9
} -returnCodes error -match glob -result *

# ----------------------------------------------------------------------------
# Figures from ngspice's output
# ----------------------------------------------------------------------------

test calibrate-2.0 {one anodic and one cathodic line are read} -body {
    list [expr {[figure_of good anodic] == 9.6e-9}] [expr {[figure_of good cathodic] == 9.4e-9}]
} -result {1 1}

test calibrate-2.1 {a missing anodic line fails} -body {
    figure_of anodic_missing anodic
} -returnCodes error -result {calibrate: ngspice printed 0 values of anodic, not one}

test calibrate-2.2 {two anodic lines fail} -body {
    figure_of anodic_twice anodic
} -returnCodes error -result {calibrate: ngspice printed 2 values of anodic, not one}

test calibrate-2.3 {an anodic value of 1.2.3 fails} -body {
    figure_of anodic_malformed anodic
} -returnCodes error -result {calibrate: ngspice printed '1.2.3' for anodic, not a number}

# ngspice prints an empty value when the measure behind it failed.
test calibrate-2.4 {an empty anodic value fails} -body {
    figure_of anodic_empty anodic
} -returnCodes error -result {calibrate: ngspice printed 0 values of anodic, not one}

# Tcl's string is double accepts nan and inf, so the figure needs its own
# check for them.
test calibrate-2.5 {an anodic value of nan fails} -body {
    figure_of anodic_nan anodic
} -returnCodes error -match glob -result {calibrate: *anodic*}

test calibrate-2.6 {the cathodic line of the failing cases is still read} -body {
    lmap name {anodic_missing anodic_twice anodic_malformed anodic_empty anodic_nan} {
        expr {[figure_of $name cathodic] == 9.4e-9}
    }
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Search at the balance point
# ----------------------------------------------------------------------------

set number 0
foreach {position expected} {0 0  5 5  16 16  17.4 17  30 30  31 31} {
    test calibrate-3.$number "balance at code $position finds code $expected" -body {
        set found [search_at $position]
        list [dict get $found code] [expr {[dict get $found mismatch] < $half_step}]
    } -result [list $expected 1]
    incr number
}

# Balance between two codes, nearer the upper one and nearer the lower one
set number 10
foreach {position expected} {17.6 18  17.4 17  0.6 1  0.4 0  30.6 31  30.4 30} {
    test calibrate-3.$number "balance at $position picks the nearer code $expected" -body {
        set found [search_at $position]
        list [dict get $found code] [expr {[dict get $found mismatch] < $half_step}]
    } -result [list $expected 1]
    incr number
}

test calibrate-3.20 {every position across the range finds the nearest code} -body {
    set wrong {}
    for {set quarter -8} {$quarter <= 132} {incr quarter} {
        if {$quarter % 4 == 2} {
            continue
        }
        set position [expr {$quarter / 4.0}]
        set expected [expr {min(31, max(0, round($position)))}]
        set code [dict get [search_at $position] code]
        if {$code != $expected} {
            lappend wrong "$position: $code, not $expected"
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Search at and past the ends of the range
# ----------------------------------------------------------------------------

# Cathodic 1 % above code 31's anodic: 100 x 0.01 / 1.005 = 0.995025 %
test calibrate-4.0 {balance just past the top gives code 31, not converged} -body {
    set found [search_against [expr {1.01 * [anodic 31]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {31 0 0.995025}

# Cathodic 1 % below code 0's anodic: 100 x 0.01 / 0.995 = 1.005025 %
test calibrate-4.1 {balance just past the bottom gives code 0, not converged} -body {
    set found [search_against [expr {0.99 * [anodic 0]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {0 0 1.005025}

test calibrate-4.2 {balance far past the top reports its mismatch} -body {
    set found [search_against [expr {1.2 * [anodic 31]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {31 0 18.181818}

test calibrate-4.3 {balance inside the range converges} -body {
    lmap position {16.25 5 17.4 17.6} {
        dict get [search_at $position] converged
    }
} -result {1 1 1 1}

test calibrate-4.4 {balance inside the end codes converges} -body {
    lmap position {0.25 0.75 30.25 30.75} {
        dict get [search_at $position] converged
    }
} -result {1 1 1 1}

test calibrate-4.5 {balance exactly at code 0 converges} -body {
    set found [search_at 0]
    list [dict get $found code] [dict get $found converged]
} -result {0 1}

# Code 31 balances exactly, so anodic - cathodic is zero there and negative
# at every other code tried: the sign changed and the trim reached balance.
test calibrate-4.6 {balance exactly at code 31 converges} -body {
    set found [search_at 31]
    list [dict get $found code] [dict get $found converged] [dict get $found mismatch]
} -result {31 1 0.0}

# ----------------------------------------------------------------------------
# Search cost and failures
# ----------------------------------------------------------------------------

test calibrate-5.0 {a search measures at most 7 codes, each once} -body {
    set over {}
    for {set quarter -8} {$quarter <= 132} {incr quarter} {
        set position [expr {$quarter / 4.0}]
        search_at $position
        lassign [call_counts] total most
        if {$total > 7 || $most > 1} {
            lappend over "$position: $total calls, $most at one code"
        }
    }
    set over
} -result {}

test calibrate-5.1 {the charges returned are those measured} -body {
    set found [search_at 17.4]
    expr {[lsort -integer [dict keys [dict get $found charges]]] eq [lsort -integer [dict keys $calls]]}
} -result 1

proc failing_pulse {code} {
    if {$code == 8} {
        error "calibrate: ngspice stopped at code 8"
    }
    return [list [anodic $code] [anodic 5]]
}

test calibrate-5.2 {a failed measurement fails the search} -body {
    calibrate::search ::failing_pulse
} -returnCodes error -result {calibrate: ngspice stopped at code 8}

test calibrate-5.3 {a negative cathodic charge fails the search} -body {
    search_against [expr {-[anodic 16]}]
} -returnCodes error -match glob -result {calibrate: phase charge '-*' is not a positive number}

# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

# Linear model: 16 / 160 = 10 % down from code 16, 15 / 160 = 9.375 % up
test calibrate-6.0 {the reach of a linear trim} -body {
    set calls [dict create]
    lassign [calibrate::reach [list ::linear_pulse $unit_step [anodic 16]] {}] down up
    list [near $down 10.0] [near $up 9.375]
} -result {ok ok}

test calibrate-6.1 {reach measures only the codes the search did not} -body {
    set found [search_at 17.4]
    set searched [dict keys $calls]
    set calls [dict create]
    lassign [calibrate::reach [list ::linear_pulse $unit_step [anodic 17.4]] [dict get $found charges]] down up charges
    list [lsort -integer [dict keys $calls]] \
        [expr {[lsort -integer [dict keys $charges]] eq [lsort -integer -unique [concat $searched 0 31]]}]
} -result {{0 31} 1}

# A step of 0.5 %: 16 x 0.5 = 8.0 % down and 15 x 0.5 = 7.5 % up. The up
# reach is short of the rows' 8 %, which the routine reports and the row
# trim_up judges.
test calibrate-6.2 {a short reach is reported, not refused} -body {
    lassign [calibrate::reach [list ::linear_pulse 0.005 [anodic 16 0.005]] {}] down up
    list [near $down 8.0] [near $up 7.5] [expr {$up < $reach_minimum}]
} -result {ok ok 1}

# ----------------------------------------------------------------------------
# Main's environment
# ----------------------------------------------------------------------------

file mkdir $work

set number 0
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    test calibrate-7.$number "main without $name fails and names it" -body {
        main_with [signoff_without $name]
    } -result [list 1 "calibrate: $name is not set; the routine runs as a signoff command bench"]
    incr number
}

test calibrate-7.4 {main without any variable names SIGNOFF_HEADER} -body {
    main_with {}
} -result {1 {calibrate: SIGNOFF_HEADER is not set; the routine runs as a signoff command bench}}

test calibrate-7.5 {main with an empty SIGNOFF_HEADER fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_HEADER {}]
} -result {1 {calibrate: SIGNOFF_HEADER is not set; the routine runs as a signoff command bench}}

test calibrate-7.6 {main with a SIGNOFF_VDD that is not a number fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_VDD 3.3V]
} -result {1 {calibrate: SIGNOFF_VDD is '3.3V', not a number}}

test calibrate-7.7 {main with a header that does not exist fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_HEADER [file join $cases none.lib]]
} -result [list 1 "calibrate: cannot read [file join $cases none.lib]"]

test calibrate-7.8 {main with a netlist that does not exist fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_NETLIST [file join $cases none.spice]]
} -result [list 1 "calibrate: cannot read [file join $cases none.spice]"]

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Read the count before cleanupTests, which resets it to zero.
set failed $tcltest::numTests(Failed)
cleanupTests
file delete -force $work
if {$failed > 0} {
    exit 1
}

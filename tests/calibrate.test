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

# The search and reach run on synthetic measure commands here, and the pipe
# and main on a stand-in ngspice. One run of the real routine on the channel
# netlist takes minutes of ngspice, so it is left to the signoff bench
# calibrate and not repeated in these tests.

# The deck's include files are found from the project's root.
cd $root
set fake [file join $cases fake]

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
# the calls for each code in the global dict calls and keeps their order in
# the global list order. The tests name measure commands in full, because
# the search calls them from inside the calibrate namespace, where pulse is
# the routine's own.
proc linear_pulse {step cathodic code} {
    counted $code
    return [list [anodic $code $step] $cathodic]
}

proc counted {code} {
    global calls order
    dict incr calls $code
    lappend order $code
}

proc uncounted {} {
    global calls order
    set calls [dict create]
    set order {}
}

# Search against the cathodic charge that the model gives at a position
proc search_at {position {step ""}} {
    global unit_step
    if {$step eq ""} {
        set step $unit_step
    }
    uncounted
    return [calibrate::search [list ::linear_pulse $step [anodic $position $step]]]
}

# Search against a fixed cathodic charge
proc search_against {cathodic} {
    global unit_step
    uncounted
    return [calibrate::search [list ::linear_pulse $unit_step $cathodic]]
}

# Measure command: the linear model, but with the charges of the codes in
# a dict of code and {anodic cathodic}
proc table_pulse {cathodic table code} {
    counted $code
    if {[dict exists $table $code]} {
        return [dict get $table $code]
    }
    return [list [anodic $code] $cathodic]
}

proc search_table {position table} {
    uncounted
    return [calibrate::search [list ::table_pulse [anodic $position] $table]]
}

# Measure command: the linear model with every trim bit inverted, so that
# code c gives the charge of code 31 - c
proc inverted_pulse {cathodic code} {
    counted $code
    return [list [anodic [expr {31 - $code}]] $cathodic]
}

# Anodic charge with a quadratic term of a given weight
proc curved {code weight} {
    global middle unit_step
    set offset [expr {($code - 16) * $unit_step}]
    return [expr {$middle * (1 + $offset + $weight * $offset * $offset)}]
}

proc curved_pulse {weight cathodic code} {
    counted $code
    return [list [curved $code $weight] $cathodic]
}

# Code of least mismatch over the whole range
proc best_code {weight cathodic} {
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {[calibrate::mismatch [curved $code $weight] $cathodic] < [calibrate::mismatch [curved $best $weight] $cathodic]} {
            set best $code
        }
    }
    return $best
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
foreach {position expected} {0 0  1 1  5 5  16 16  17.4 17  30 30  31 31} {
    test calibrate-3.$number "balance at code $position finds code $expected" -body {
        set found [search_at $position]
        list [dict get $found code] [expr {[dict get $found mismatch] < $half_step}]
    } -result [list $expected 1]
    incr number
}

# Balance between two codes, nearer the upper one and nearer the lower one
set number 10
foreach {position expected} {17.6 18  17.4 17  0.6 1  0.4 0  1.4 1  29.6 30  30.6 31  30.4 30} {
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

# Anodic below cathodic at code 16 sends the estimate up, and above it
# down. At 20.3 the excess at code 16 is -0.258 nC, 4.3 nominal steps of
# 0.06 nC, so the estimate is code 20, whose excess of -0.018 nC is inside
# half the measured step of 0.06 nC.
test calibrate-3.21 {an anodic charge short at code 16 searches upward} -body {
    set found [search_at 20.3]
    list [dict get $found code] [dict get $found converged] $order
} -result {20 1 {16 20}}

test calibrate-3.22 {an anodic charge over at code 16 searches downward} -body {
    set found [search_at 11.7]
    list [dict get $found code] [dict get $found converged] $order
} -result {12 1 {16 12}}

# A trim step 5 % above or below nominal moves the first estimate by 5 %
# of its distance from code 16, and the secant corrects it.
test calibrate-3.23 {a trim step 5 % off nominal finds the nearest code} -body {
    set wrong {}
    foreach scale {1.05 0.95} {
        set step [expr {$scale * $unit_step}]
        for {set quarter -8} {$quarter <= 132} {incr quarter} {
            if {$quarter % 4 == 2} {
                continue
            }
            set position [expr {$quarter / 4.0}]
            set expected [expr {min(31, max(0, round($position)))}]
            set found    [search_at $position $step]
            set total    [lindex [call_counts] 0]
            if {[dict get $found code] != $expected || $total > 3} {
                lappend wrong "$scale at $position: [dict get $found code], not $expected, $total calls"
            }
        }
    }
    set wrong
} -result {}

# Step 5 % steep. At 27 the estimate is 16 + 1.05 x 11 = 27.55, so code 28,
# one step over; at 5 it is 16 - 1.05 x 11 = 4.45, so code 4, one step
# under; at 20.3 it is 20.515, so code 21, 0.7 of a step over. The secant
# through code 16 and the estimate is exact on a linear trim.
set number 24
foreach {position expected order_expected} {27 27 {16 28 27}  5 5 {16 4 5}  20.3 20 {16 21 20}} {
    test calibrate-3.$number "a steep trim step at $position needs a secant to code $expected" -body {
        set found [search_at $position [expr {1.05 * $unit_step}]]
        list [dict get $found code] [dict get $found converged] $order
    } -result [list $expected 1 $order_expected]
    incr number
}

# ----------------------------------------------------------------------------
# Choice between measured codes
# ----------------------------------------------------------------------------

# Codes 20 and 21 are set to unequal mismatches. The first estimate is
# code 20 for a balance at 20.3 and code 21 for one at 20.7, more than half
# the step measured from code 16 off balance, so that the secant goes on to
# the other code.
set first_worse_low   {20 {9.76e-9 9.80e-9} 21 {9.83e-9 9.80e-9}}
set first_worse_high  {20 {9.77e-9 9.80e-9} 21 {9.84e-9 9.80e-9}}
set first_better_low  {20 {9.76e-9 9.80e-9} 21 {9.85e-9 9.80e-9}}
set first_better_high {20 {9.75e-9 9.80e-9} 21 {9.84e-9 9.80e-9}}

set number 0
foreach {table position measured expected} [list \
    $first_worse_low   20.3 {16 20 21} 21 \
    $first_worse_high  20.7 {16 21 20} 20 \
    $first_better_low  20.3 {16 20 21} 20 \
    $first_better_high 20.7 {16 21 20} 21] {
    test calibrate-4.$number "code [lindex $measured 1] measured first, code $expected has less mismatch" -body {
        set found [search_table $position $table]
        list $order [dict get $found code]
    } -result [list $measured $expected]
    incr number
}

# Swapped charges give exactly equal mismatches, so the tie goes to the code
# nearer 16 on either side of it and in either order. Each code of a pair
# is 0.05 nC off, so that the secant from the first goes to the second.
set high_tie {20 {9.80e-9 9.85e-9} 21 {9.85e-9 9.80e-9}}
set low_tie  {11 {9.30e-9 9.35e-9} 12 {9.35e-9 9.30e-9}}

set number 4
foreach {table position measured expected} [list \
    $high_tie 20.3 {16 20 21} 20 \
    $high_tie 20.7 {16 21 20} 20 \
    $low_tie  11.3 {16 11 12} 12 \
    $low_tie  11.7 {16 12 11} 12] {
    test calibrate-4.$number "equal mismatch with code [lindex $measured 1] measured first picks $expected" -body {
        set found [search_table $position $table]
        list $order [dict get $found code] [dict get $found converged]
    } -result [list $measured $expected 1]
    incr number
}

test calibrate-4.8 {an exact balance at code 16 ends the search there} -body {
    set found [search_at 16]
    list [dict get $found code] [dict get $found mismatch] [dict get $found converged] $order
} -result {16 0.0 1 16}

test calibrate-4.9 {an exact balance at the estimated code ends the search} -body {
    set found [search_table 23.2 {23 {9.9e-9 9.9e-9}}]
    list [dict get $found code] [dict get $found mismatch] [dict get $found converged] $order
} -result {23 0.0 1 {16 23}}

# Quadratic weights of 3 bend the trim by up to 0.03 of the charge at the
# ends, several codes against the linear model.
test calibrate-4.10 {a quadratic trim ends within one code of the best} -body {
    set wrong {}
    foreach weight {-3 3} {
        for {set quarter 1} {$quarter < 124} {incr quarter} {
            set cathodic [curved [expr {$quarter / 4.0}] $weight]
            uncounted
            set found [calibrate::search [list ::curved_pulse $weight $cathodic]]
            set best  [best_code $weight $cathodic]
            set total [lindex [call_counts] 0]
            if {abs([dict get $found code] - $best) > 1 || ![dict get $found converged] || $total > 5} {
                lappend wrong "$weight at $quarter/4: code [dict get $found code], best $best, $total calls"
            }
        }
    }
    set wrong
} -result {}

test calibrate-4.11 {the quadratic trim moves the first estimate off the best} -body {
    set off 0
    foreach weight {-3 3} {
        for {set quarter 1} {$quarter < 124} {incr quarter} {
            set cathodic [curved [expr {$quarter / 4.0}] $weight]
            uncounted
            calibrate::search [list ::curved_pulse $weight $cathodic]
            if {[llength $order] > 1 && [lindex $order 1] != [best_code $weight $cathodic]} {
                incr off
            }
        }
    }
    expr {$off > 0}
} -result 1

# ----------------------------------------------------------------------------
# Search at and past the ends of the range
# ----------------------------------------------------------------------------

# Cathodic 1 % above code 31's anodic: 100 x 0.01 / 1.005 = 0.995025 %
test calibrate-5.0 {balance just past the top gives code 31, not converged} -body {
    set found [search_against [expr {1.01 * [anodic 31]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {31 0 0.995025}

# Cathodic 1 % below code 0's anodic: 100 x 0.01 / 0.995 = 1.005025 %
test calibrate-5.1 {balance just past the bottom gives code 0, not converged} -body {
    set found [search_against [expr {0.99 * [anodic 0]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {0 0 1.005025}

test calibrate-5.2 {balance far past the top reports its mismatch} -body {
    set found [search_against [expr {1.2 * [anodic 31]}]]
    list [dict get $found code] [dict get $found converged] \
        [format %.6f [dict get $found mismatch]]
} -result {31 0 18.181818}

test calibrate-5.3 {balance inside the range converges} -body {
    lmap position {16.25 5 17.4 17.6} {
        dict get [search_at $position] converged
    }
} -result {1 1 1 1}

test calibrate-5.4 {balance inside the end codes converges} -body {
    lmap position {0.25 0.75 30.25 30.75} {
        dict get [search_at $position] converged
    }
} -result {1 1 1 1}

test calibrate-5.5 {balance exactly at code 0 converges} -body {
    set found [search_at 0]
    list [dict get $found code] [dict get $found converged]
} -result {0 1}

# Code 31 balances exactly, so anodic - cathodic is zero there and negative
# at code 16: the sign changed and the trim reached balance.
test calibrate-5.6 {balance exactly at code 31 converges} -body {
    set found [search_at 31]
    list [dict get $found code] [dict get $found converged] [dict get $found mismatch]
} -result {31 1 0.0}

# A tenth of a step past either end is already out of reach.
test calibrate-5.7 {balance a tenth of a step past either end does not converge} -body {
    lmap position {31.1 -0.1} {
        set found [search_at $position]
        list [dict get $found code] [dict get $found converged] $order
    }
} -result {{31 0 {16 31}} {0 0 {16 0}}}

# A falling trim with the balance over half a step from code 16 leaves the
# secant with a falling slope, so the search measures the end toward balance
# by the nominal slope and finds the same sign there.
test calibrate-5.8 {a falling trim ends at an end code, not converged} -body {
    set wrong {}
    for {set quarter -8} {$quarter <= 132} {incr quarter} {
        set position [expr {$quarter / 4.0}]
        if {abs($position - 16) <= 0.5} {
            continue
        }
        set expected [expr {$position > 16 ? 0 : 31}]
        set found    [search_at $position [expr {-$unit_step}]]
        set total    [lindex [call_counts] 0]
        if {[dict get $found code] != $expected || [dict get $found converged] || $total > 3} {
            lappend wrong "$position: [dict get $found code], not $expected, $total calls"
        }
    }
    set wrong
} -result {}

# Inverted trim bits with the balance at 17.1, as the channel at tt. Code 16
# gives the charge of code 15, 2.1 steps short, so the estimate is code 18,
# which gives that of code 13, 4.1 steps short. Code 31 gives that of code
# 0, 8.64 nC against 9.666 nC: 100 x 1.026 / 9.153 = 11.2094 %.
test calibrate-5.9 {inverted trim bits end at code 31, not converged} -body {
    uncounted
    set found [calibrate::search [list ::inverted_pulse [anodic 17.1]]]
    list [dict get $found code] [dict get $found converged] \
        [format %.4f [dict get $found mismatch]] $order
} -result {31 0 11.2094 {16 18 31}}

# A flat trim gives a secant slope of zero. At 20.3: 100 x 0.258 / 9.729
# = 2.651866 %, at 11.7: 100 x 0.258 / 9.471 = 2.724105 %, and at 40, whose
# estimate is code 31 itself: 100 x 1.44 / 10.32 = 13.953488 %.
set number 10
foreach {position expected measured mismatch} {
    20.3 31 {16 20 31} 2.651866
    11.7  0 {16 12 0}  2.724105
    40   31 {16 31}    13.953488
} {
    test calibrate-5.$number "a flat trim against a balance at $position ends at code $expected" -body {
        uncounted
        set found [calibrate::search [list ::linear_pulse 0 [anodic $position]]]
        list [dict get $found code] [dict get $found converged] \
            [format %.6f [dict get $found mismatch]] $order
    } -result [list $expected 0 $mismatch $measured]
    incr number
}

test calibrate-5.13 {a flat trim within half a step of balance ends at code 16} -body {
    uncounted
    set found [calibrate::search [list ::linear_pulse 0 [anodic 16.4]]]
    list [dict get $found code] [dict get $found converged] $order
} -result {16 1 16}

# ----------------------------------------------------------------------------
# Search cost and failures
# ----------------------------------------------------------------------------

test calibrate-6.0 {a search measures at most 5 codes, each once} -body {
    set over {}
    for {set quarter -8} {$quarter <= 132} {incr quarter} {
        set position [expr {$quarter / 4.0}]
        search_at $position
        lassign [call_counts] total most
        if {$total > 5 || $most > 1} {
            lappend over "$position: $total calls, $most at one code"
        }
    }
    set over
} -result {}

# Code 16 and the estimate, code 17
test calibrate-6.1 {a typical search measures 2 codes} -body {
    search_at 17.4
    call_counts
} -result {2 1}

# Step 5 % steep: code 16, the estimate 28 and the secant's code 27
test calibrate-6.2 {a search whose estimate is a step off measures 3 codes} -body {
    search_at 27 [expr {1.05 * $unit_step}]
    call_counts
} -result {3 1}

# A balance exactly between two codes puts the estimated code half a step
# off, where rounding of the charges can fail the test by a few ulp and
# take a third code.
test calibrate-6.3 {a trim of nominal step measures at most 2 codes} -body {
    set over {}
    for {set quarter -8} {$quarter <= 132} {incr quarter} {
        set position [expr {$quarter / 4.0}]
        set most     [expr {$quarter % 4 == 2 ? 3 : 2}]
        search_at $position
        set total [lindex [call_counts] 0]
        if {$total > $most} {
            lappend over "$position: $total calls"
        }
    }
    set over
} -result {}

# A trim step is 0.06 nC of anodic charge. At a balance of 17.6 the
# cathodic charge is 9.696 nC and code 16's excess is -0.096 nC, so the
# estimate is code 18, set e nC over. Half the step measured between 16
# and 18 is (e + 0.096) / 4, so code 18 is within half a step up to e =
# 0.032 nC. Code 18 is set 0.031 nC over, just inside, and then 0.033 nC
# over, just past, where the secant through 16 and 18 gives 18 - 0.033 /
# 0.0645 = 17.49, so code 17.
test calibrate-6.4 {the estimated code just inside half a step ends the search} -body {
    set found [search_table 17.6 {18 {9.727e-9 9.696e-9}}]
    list [dict get $found code] $order
} -result {18 {16 18}}

test calibrate-6.5 {the estimated code just past half a step goes on to the secant's} -body {
    set found [search_table 17.6 {18 {9.729e-9 9.696e-9}}]
    list [dict get $found code] $order
} -result {18 {16 18 17}}

# A quadratic weight of 5 flattens the trim toward code 0, where the secant
# from above creeps down a code or two at a time. With the balance at code
# 1 the excess at code 2 is still 0.0056 nC over, and code 1 would be the
# sixth code measured. No code past balance was measured, so the search
# does not count as converged.
test calibrate-6.6 {a search stops after 5 codes} -body {
    uncounted
    set found [calibrate::search [list ::curved_pulse 5 [curved 1 5]]]
    list [dict get $found code] [dict get $found converged] $order
} -result {2 0 {16 8 5 3 2}}

test calibrate-6.7 {one more code allowed is the sixth, code 1} -setup {
    set calibrate::probes 6
} -body {
    uncounted
    set found [calibrate::search [list ::curved_pulse 5 [curved 1 5]]]
    list [dict get $found code] [dict get $found converged] $order
} -cleanup {
    set calibrate::probes 5
} -result {1 1 {16 8 5 3 2 1}}

test calibrate-6.8 {the charges returned are those measured} -body {
    set found [search_at 17.4]
    expr {[lsort -integer [dict keys [dict get $found charges]]] eq [lsort -integer [dict keys $calls]]}
} -result 1

# Balance at code 5, which is the first estimate
proc failing_pulse {code} {
    if {$code == 5} {
        error "calibrate: ngspice stopped at code 5"
    }
    return [list [anodic $code] [anodic 5]]
}

test calibrate-6.9 {a failed measurement fails the search} -body {
    calibrate::search ::failing_pulse
} -returnCodes error -result {calibrate: ngspice stopped at code 5}

test calibrate-6.10 {a negative cathodic charge fails the search} -body {
    search_against [expr {-[anodic 16]}]
} -returnCodes error -match glob -result {calibrate: phase charge '-*' is not a positive number}

proc short_pulse {code} {
    return [list [anodic $code]]
}

proc short_later_pulse {code} {
    if {$code == 5} {
        return [list [anodic $code]]
    }
    return [list [anodic $code] [anodic 5]]
}

proc garbled_pulse {code} {
    return [list [anodic $code] 9.4e-0x]
}

test calibrate-6.11 {a measurement of one charge fails the search} -body {
    calibrate::search ::short_pulse
} -returnCodes error -result {calibrate: trim code 16 gave '9.6e-9', not two charges}

test calibrate-6.12 {one charge at the estimated code fails the search} -body {
    calibrate::search ::short_later_pulse
} -returnCodes error -match glob -result {calibrate: trim code 5 gave '*', not two charges}

test calibrate-6.13 {a garbled charge fails the search} -body {
    calibrate::search ::garbled_pulse
} -returnCodes error -result {calibrate: phase charge '9.4e-0x' is not a positive number}

# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------

# Linear model: 16 / 160 = 10 % down from code 16, 15 / 160 = 9.375 % up
test calibrate-7.0 {the reach of a linear trim} -body {
    uncounted
    lassign [calibrate::reach [list ::linear_pulse $unit_step [anodic 16]] {}] down up
    list [near $down 10.0] [near $up 9.375]
} -result {ok ok}

# The search at 30.6 measures codes 16 and 31, and the one at 17.4 codes 16
# and 17.
set number 1
foreach {position expected} {30.6 0  17.4 {0 31}} {
    test calibrate-7.$number "reach after a search at $position measures codes $expected only" -body {
        set found [search_at $position]
        set searched [dict keys $calls]
        uncounted
        lassign [calibrate::reach [list ::linear_pulse $unit_step [anodic $position]] [dict get $found charges]] down up charges
        list [lsort -integer [dict keys $calls]] \
            [expr {[lsort -integer [dict keys $charges]] eq [lsort -integer -unique [concat $searched 0 31]]}]
    } -result [list $expected 1]
    incr number
}

# A step of 0.5 %: 16 x 0.5 = 8.0 % down and 15 x 0.5 = 7.5 % up. The up
# reach is short of the rows' 8 %, which the routine reports and the row
# trim_up judges.
test calibrate-7.3 {a short reach is reported, not refused} -body {
    lassign [calibrate::reach [list ::linear_pulse 0.005 [anodic 16 0.005]] {}] down up
    list [near $down 8.0] [near $up 7.5] [expr {$up < $reach_minimum}]
} -result {ok ok 1}

test calibrate-7.4 {a garbled charge fails the reach} -body {
    calibrate::reach ::garbled_pulse {}
} -returnCodes error -result {calibrate: phase charge '9.4e-0x' is not a positive number}

# ----------------------------------------------------------------------------
# Main's environment
# ----------------------------------------------------------------------------

file mkdir $work

set number 0
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    test calibrate-8.$number "main without $name fails and names it" -body {
        main_with [signoff_without $name]
    } -result [list 1 "calibrate: $name is not set; the routine runs as a signoff command bench"]
    incr number
}

test calibrate-8.4 {main without any variable names SIGNOFF_HEADER} -body {
    main_with {}
} -result {1 {calibrate: SIGNOFF_HEADER is not set; the routine runs as a signoff command bench}}

test calibrate-8.5 {main with an empty SIGNOFF_HEADER fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_HEADER {}]
} -result {1 {calibrate: SIGNOFF_HEADER is not set; the routine runs as a signoff command bench}}

test calibrate-8.6 {main with a SIGNOFF_VDD that is not a number fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_VDD 3.3V]
} -result {1 {calibrate: SIGNOFF_VDD is '3.3V', not a number}}

test calibrate-8.7 {main with a header that does not exist fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_HEADER [file join $cases none.lib]]
} -result [list 1 "calibrate: cannot read [file join $cases none.lib]"]

test calibrate-8.8 {main with a netlist that does not exist fails} -body {
    main_with [dict replace [signoff_without] SIGNOFF_NETLIST [file join $cases none.spice]]
} -result [list 1 "calibrate: cannot read [file join $cases none.spice]"]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test calibrate-9.0 {the deck includes the shared hook-up by absolute paths} -body {
    set path [file join $work deck.sp]
    calibrate::deck $path /models/header.spice /cells/netlist.spice
    split [string trimright [read_text $path] \n] \n
} -result [list \
    "calibrate: one biphasic full-scale pulse" \
    {.include "/models/header.spice"} \
    {.include "/cells/netlist.spice"} \
    ".include \"[file join $root benches hookup.spice]\"" \
    ".include \"[file join $root benches pulse_train.spice]\"" \
    ".param hold = 100u" \
    ".csparam cap = {cap}" \
    ".end"]

test calibrate-9.1 {a root without benches/hookup.spice fails} -setup {
    file mkdir [file join $work bare]
    cd [file join $work bare]
} -body {
    calibrate::deck [file join $work deck.sp] header.spice netlist.spice
} -cleanup {
    cd $root
} -returnCodes error -result "calibrate: cannot read [file join $work bare benches hookup.spice]; the routine runs from the project's root"

test calibrate-9.2 {a root without benches/pulse_train.spice fails} -setup {
    file mkdir [file join $work half benches]
    close [open [file join $work half benches hookup.spice] w]
    cd [file join $work half]
} -body {
    calibrate::deck [file join $work deck.sp] header.spice netlist.spice
} -cleanup {
    cd $root
} -returnCodes error -result "calibrate: cannot read [file join $work half benches pulse_train.spice]; the routine runs from the project's root"

# ----------------------------------------------------------------------------
# Pipe to a stand-in ngspice
# ----------------------------------------------------------------------------

# The stand-in answers as ngspice does, from a linear trim balanced at the
# position CALIBRATE_BALANCE, and fails in the way CALIBRATE_FAKE names.
set env(PATH) $fake:$env(PATH)
set fake_log  [file join $work fake.log]
set fake_deck [file join $work calibrate.sp]
calibrate::deck $fake_deck [file join $cases header.lib] [file join $cases netlist.spice]

proc fake_start {mode {balance 20.3}} {
    global env fake_log fake_deck
    set env(CALIBRATE_FAKE)    $mode
    set env(CALIBRATE_BALANCE) $balance
    set env(CALIBRATE_LOG)     $fake_log
    file delete $fake_log
    set calibrate::transients 0
    calibrate::start $fake_deck
}

# Lines the stand-in read, and the steps of its transients
proc fake_lines {} {
    global fake_log
    return [split [string trimright [read_text $fake_log] \n] \n]
}

proc fake_trims {} {
    lmap line [fake_lines] {
        if {![string match "alterparam trim = *" $line]} {
            continue
        }
        lindex $line end
    }
}

proc fake_steps {} {
    lmap line [fake_lines] {
        if {![string match "tran *" $line]} {
            continue
        }
        lindex $line end
    }
}

proc fake_orders {} {
    lmap line [fake_lines] {
        if {![regexp {^option method=(\S+) maxord=(\d+)$} $line -> method order]} {
            continue
        }
        list $method $order
    }
}

test calibrate-10.0 {a pulse sets the codes by alterparam and reset} -setup {
    fake_start normal
} -body {
    calibrate::simulate 15 20
    fake_lines
} -cleanup {
    calibrate::stop
} -result [list \
    "start $fake_deck" \
    "echo CALIBRATE ready 1" \
    "echo CALIBRATE_END" \
    "alterparam code = 15" \
    "alterparam trim = 20" \
    "reset" \
    "option method=trap maxord=2" \
    "tran 0.1u 225u 0 1u" \
    "meas tran start_ec find v(ec) at=10u" \
    "meas tran start_e2 find v(e2) at=10u" \
    "meas tran middle_ec find v(ec) at=115u" \
    "meas tran middle_e2 find v(e2) at=115u" \
    "meas tran end_ec find v(ec) at=225u" \
    "meas tran end_e2 find v(e2) at=225u" \
    {let cathodic = cap * ((middle_ec - middle_e2) - (start_ec - start_e2))} \
    {let anodic = cap * ((end_ec - end_e2) - (middle_ec - middle_e2))} \
    {let negative = -cathodic} \
    {echo CALIBRATE anodic $&anodic} \
    {echo CALIBRATE cathodic $&negative} \
    "destroy all" \
    "echo CALIBRATE_END"]

# 9.6 nC x (1 + 4 / 160) = 9.84 nC, and 9.6 nC x (1 + 4.3 / 160) = 9.858 nC
test calibrate-10.1 {a pulse returns the charges ngspice printed} -setup {
    fake_start normal
} -body {
    lassign [calibrate::simulate 15 20] anodic cathodic
    list [expr {$anodic == 9.84e-9}] [expr {$cathodic == 9.858e-9}] $calibrate::transients
} -cleanup {
    calibrate::stop
} -result {1 1 1}

test calibrate-10.2 {too small a step is run again at 0.7u in a fresh ngspice} -setup {
    fake_start timestep
} -body {
    lassign [calibrate::simulate 15 20] anodic
    list [expr {$anodic == 9.84e-9}] [fake_steps] [fake_orders] \
        [llength [lsearch -all [fake_lines] "start *"]] $calibrate::transients
} -cleanup {
    calibrate::stop
} -output "calibrate: trim code 20, DAC code 15 stopped by trap at order 2 and a 1u step; run again\n" \
  -result {1 {1u 0.7u} {{trap 2} {trap 2}} 2 1}

test calibrate-10.3 {a stop at every attempt fails, backward Euler last} -setup {
    fake_start stuck
} -body {
    list [catch {calibrate::simulate 15 20} message] [string match "*Timestep too small*" $message] \
        [fake_steps] [fake_orders]
} -cleanup {
    calibrate::stop
} -match glob -output "*trap at order 2 and a 1u step*trap at order 2 and a 0.7u step*gear at order 1 and a 1u step*" \
  -result {1 1 {1u 0.7u 1u 0.7u} {{trap 2} {trap 2} {gear 1} {gear 1}}}

test calibrate-10.4 {a garbled figure fails the pulse} -setup {
    fake_start garbled
} -body {
    calibrate::simulate 15 20
} -cleanup {
    calibrate::stop
} -returnCodes error -result {calibrate: ngspice printed '9.84000E-0x' for anodic, not a number}

test calibrate-10.5 {a missing figure fails the pulse} -setup {
    fake_start missing
} -body {
    calibrate::simulate 15 20
} -cleanup {
    calibrate::stop
} -returnCodes error -result {calibrate: ngspice printed 0 values of cathodic, not one}

test calibrate-10.6 {an ngspice error fails the pulse} -setup {
    fake_start error
} -body {
    calibrate::simulate 15 20
} -cleanup {
    calibrate::stop
} -returnCodes error -match glob -result {calibrate: ngspice said 'Error: no such vector i(VE1)'*}

test calibrate-10.7 {an ngspice that exits during the transient fails the pulse} -setup {
    fake_start crash
} -body {
    calibrate::simulate 15 20
} -cleanup {
    calibrate::stop
} -returnCodes error -match glob -result {calibrate: ngspice stopped before the end of its commands*}

test calibrate-10.8 {an ngspice that cannot read its deck fails the start} -body {
    calibrate::start [file join $work none.sp]
} -cleanup {
    calibrate::stop
} -returnCodes error -match glob -result {calibrate: ngspice stopped before the end of its commands*}

# Five searched codes, codes 0 and 31 for the reach and code 1
test calibrate-10.9 {the eighth transient runs and the ninth is refused} -setup {
    fake_start normal
} -body {
    set calibrate::transients 7
    calibrate::simulate 15 20
    list [catch {calibrate::simulate 15 21} message] $message [fake_steps]
} -cleanup {
    calibrate::stop
} -result {1 {calibrate: more than 8 transients asked for} 1u}

# ----------------------------------------------------------------------------
# Main on a stand-in ngspice
# ----------------------------------------------------------------------------

proc main_at {balance args} {
    global fake_log work
    file delete $fake_log [file join $work trim_code.txt]
    return [main_with [dict merge [signoff_without] \
        [dict create SIGNOFF_CORNER tt CALIBRATE_BALANCE $balance CALIBRATE_LOG $fake_log] $args]]
}

# Balance at 20.3. At code 20, 100 x 0.018 / 9.849 = 0.182760 %, and the
# same at DAC code 1. At code 16, 100 x 0.258 / 9.729 = 2.651866 %.
test calibrate-11.0 {main at a corner prints every figure} -body {
    main_at 20.3
} -result [list 0 [join {
    "mismatch_pct = 0.1828"
    "trim_code = 20"
    "trim_down_pct = 10.0000"
    "trim_up_pct = 9.3750"
    "mismatch_code1_pct = 0.1828"
    "untrimmed_pct = 2.6519"
    "converged = 1"} \n]]

# Codes 16 and 20, then codes 0 and 31 for the reach and code 1 at 20
test calibrate-11.1 {main at a corner runs 5 transients and writes the code} -body {
    main_at 20.3
    list [llength [fake_steps]] [fake_trims] [read_text [file join $work trim_code.txt]]
} -result [list 5 {16 20 0 31 20} "corner tt sample none trim_code 20\n"]

test calibrate-11.2 {main on a sample leaves out the reach and code 1} -body {
    list [main_at 20.3 SIGNOFF_SEED 3] [llength [fake_steps]] [fake_trims] [read_text [file join $work trim_code.txt]]
} -result [list [list 0 [join {
    "mismatch_pct = 0.1828"
    "trim_code = 20"
    "untrimmed_pct = 2.6519"
    "converged = 1"} \n]] 2 {16 20} "corner tt sample 3 trim_code 20\n"]

# Balance at 33. At code 31, 100 x 0.12 / 10.56 = 1.136364 %, and the same
# at DAC code 1. At code 16, 100 x 1.02 / 10.11 = 10.089021 %.
test calibrate-11.3 {main past the top of the range reports no convergence} -body {
    main_at 33
} -result [list 0 [join {
    "calibrate: the search did not converge; the trim cannot reach balance, the mismatch reached is printed"
    "mismatch_pct = 1.1364"
    "trim_code = 31"
    "trim_down_pct = 10.0000"
    "trim_up_pct = 9.3750"
    "mismatch_code1_pct = 1.1364"
    "untrimmed_pct = 10.0890"
    "converged = 0"} \n]]

# Codes 16 and 31, code 0 for the reach and code 1 at 31
test calibrate-11.5 {main past the top of the range runs 4 transients} -body {
    main_at 33
    list [llength [fake_steps]] [fake_trims] [read_text [file join $work trim_code.txt]]
} -result [list 4 {16 31 0 31} "corner tt sample none trim_code 31\n"]

test calibrate-11.4 {main fails on a garbled reply and writes no code} -body {
    set result [main_at 20.3 CALIBRATE_FAKE garbled]
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0] [file exists [file join $work trim_code.txt]]
} -result {1 {calibrate: ngspice printed '9.60000E-0x' for anodic, not a number} 0}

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

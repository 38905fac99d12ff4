# ----------------------------------------------------------------------------
# landings.test    via-stack landings found in small cells
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root channel landings.py]
set drawer  [file join $root tests cases landings cells.py]
set cases   [file join $root build tests landings [pid]]
set python  python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs landings.py on cells of the cases; returns its exit status and the
# last line it printed.
proc run_landings {output args} {
    global python script cases
    set status 0
    if {[catch {exec $python $script $cases [file join $cases $output.tcl] {*}$args 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "cannot run landings.py: $text"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $text {} text
    }
    return [list $status [lindex [split [string trim $text] \n] end]]
}

# Landings of one case, read as Tcl the way aalvo::block reads them
proc landings {case} {
    global cases
    set status [lindex [run_landings $case $case] 0]
    if {$status != 0} {
        return -code error "landings.py stopped on $case with exit $status"
    }
    set reader [interp create -safe]
    set channel [open [file join $cases $case.tcl]]
    $reader eval [read $channel]
    close $channel
    set found [$reader eval {set landings}]
    interp delete $reader
    return [dict get $found $case]
}

# Up and down landings of one port
proc sides {case port} {
    set entry [dict get [landings $case] $port]
    list [dict get $entry up] [dict get $entry down]
}

file delete -force $cases
exec $python $drawer $cases 2>@1

# ----------------------------------------------------------------------------
# Spacing limits
# ----------------------------------------------------------------------------

# A 210 nm strip between walls of another net lands only on its centre
# line, at the metal's spacing from both walls. Up takes the top of the
# strip and down its bottom. One nanometre closer, nothing lands.
test landings-1.0 {Metal1 walls at the spacing leave the centre line} -body {
    sides m1_space P
} -result {{105 1500 0} {105 0 0}}

test landings-1.1 {Metal1 walls 1 nm inside the spacing leave nothing} -body {
    sides m1_inside P
} -result {none none}

test landings-1.2 {Metal3 walls at the spacing leave the centre line} -body {
    sides m3_space P
} -result {{105 1500 0} {105 0 0}}

test landings-1.3 {Metal3 walls 1 nm inside the spacing leave nothing} -body {
    sides m3_inside P
} -result {none none}

test landings-1.4 {the port's metal is named} -body {
    list [dict get [landings m1_space] P layer] [dict get [landings m3_space] P layer]
} -result {m1 m3}

# The Metal2 bar of an upward stack reaches 540 nm above its cut, so with
# another net's Metal2 at 2500 nm the highest cut on the 50 nm grid is at
# 1750, 210 nm clear. At 2499 it drops to 1700. The downward bar points
# away and takes the bottom.
test landings-1.5 {a bar at the spacing from another net} -body {
    sides bar_space P
} -result {{105 1750 0} {105 0 0}}

test landings-1.6 {a bar 1 nm inside the spacing steps down the grid} -body {
    sides bar_inside P
} -result {{105 1700 0} {105 0 0}}

# A Metal5 window 630 nm wide holds one track at 210 nm from both edges
test landings-1.7 {a track at the spacing in its window} -body {
    sides track_space P
} -result {{1000 300 0} {1000 0 0}}

test landings-1.8 {a window 1 nm too narrow leaves nothing} -body {
    sides track_inside P
} -result {none none}

# ----------------------------------------------------------------------------
# Candidate order
# ----------------------------------------------------------------------------

# Windows centred at 1000 and 3000 nm. From a label at 1800 the left one is
# nearer, from 2200 the right one.
test landings-2.0 {the window nearer a label on the left wins} -body {
    sides nearest_left P
} -result {{1000 300 0} {1000 0 0}}

test landings-2.1 {the window nearer a label on the right wins} -body {
    sides nearest_right P
} -result {{3000 300 0} {3000 0 0}}

# Two ports share one window; the port on the smaller polygon lands first
# and the other finds the track taken. The names swap between the cases.
test landings-2.2 {the smaller port B takes the window} -body {
    list [sides smaller_b A] [sides smaller_b B]
} -result {{none none} {{1500 1300 0} {1500 1000 0}}}

test landings-2.3 {the smaller port A takes the window} -body {
    list [sides smaller_a A] [sides smaller_a B]
} -result {{{1500 1300 0} {1500 1000 0}} {none none}}

# A port on Metal5 needs no stack, only its track
test landings-2.4 {a port on Metal5 lands} -body {
    sides metal5_port P
} -result {{105 1000 0} {105 0 0}}

# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------

test landings-3.0 {a missing layout fails} -body {
    run_landings absent m3_space absent
} -match glob -result {1 {landings.py: cannot read */absent.gds: *}}

test landings-3.1 {a file that is no GDS fails} -body {
    run_landings garbled garbled
} -match glob -result {1 {landings.py: cannot read */garbled.gds: *}}

test landings-3.2 {a layout without port labels fails} -body {
    run_landings no_labels no_labels
} -result {1 {landings.py: no_labels has no port labels}}

test landings-3.3 {a label on no metal fails} -body {
    run_landings off_metal off_metal
} -result {1 {landings.py: off_metal: label Q lies on no Metal3}}

test landings-3.4 {a layout of two top cells fails} -body {
    run_landings two_tops two_tops
} -match glob -result {1 {landings.py: */two_tops.gds holds 2 top cells}}

test landings-3.5 {a failing cell writes no landings} -setup {
    file delete [file join $cases partial.tcl]
} -body {
    list [lindex [run_landings partial m3_space no_labels] 0] [file exists [file join $cases partial.tcl]]
} -result {1 0}

cleanupTests

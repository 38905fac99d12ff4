# ----------------------------------------------------------------------------
# floorplan.test    channel placement sketch and its area
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root doc floorplan.py]
set boxes   [file join $root tests cases floorplan boxes.py]
set work    [file join $root build tests floorplan [pid]]

# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

# Every cell is a 10 um square of 100 um2, and the ring pair grows a side
# by 1 um.
set drawn {
    source_mirror hbridge_gate sink_mirror dac_array switch_dac switch_steer
    polarity_mirror hbridge_pmos hbridge_nmos park_source park_sink amp_source
    amp_sink bias switch_trim control
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fixture {folder {core 4} {single 6}} {
    global boxes drawn
    set items [list ring_nmos_core:$core:$core ring_nmos_single:$single:$single]
    set figures {}
    foreach name $drawn {
        lappend items $name:10:10
        lappend figures "\"$name.area_um2\": 100.0"
    }
    exec klayout -zz -r $boxes -rd folder=[file join $folder gds] -rd cells=[join $items ,]
    write [file join $folder report.json] "{\"figures\": {[join $figures {, }]}}"
}

proc plan {folder {report ""}} {
    global script
    if {$report eq ""} {
        set report [file join $folder report.json]
    }
    set status [catch {exec klayout -zz -r $script -rd gds=[file join $folder gds] -rd report=$report \
        -rd png=[file join $folder plan.png] -rd table=[file join $folder plan.rst] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

file delete -force $work
fixture [file join $work good]

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test floorplan-1.0 {klayout is on the path} -body {
    expr {[auto_execok klayout] ne ""}
} -result 1

# By hand: the left column holds the ringed source mirror (12 high), the
# two amplifiers and the bias (10 each), the ringed sink mirror beside the
# DAC (12 + 5 + 10 = 27 wide, 12 high) and the four small switches and the
# ringed polarity mirror (10 + 5 + 10 + 5 + 12 + 5 + 10 = 57 wide, 12 high),
# so 57 wide and 12 + 10 + 10 + 10 + 12 + 12 + 5 x 12 = 126 high. The right
# column holds hbridge_gate, the four edge switches side by side (55 wide)
# and the control, so 55 wide. The channel is 57 + 12 + 55 = 124 by 126,
# and the 16 cells hold 1600 um2.
test floorplan-2.0 {the channel's size matches the hand sum} -body {
    plan [file join $work good]
} -match glob -result {0 {floorplan.py: channel 124.0 x 126.0 um, 15624 um2, cells 1600 um2; *}}

test floorplan-2.1 {the table gives the ringed cells and the channel} -body {
    set channel [open [file join $work good plan.rst]]
    set text [read $channel]
    close $channel
    list [regexp -all {single ring added} $text] [regexp {channel\n     - 124.0 x 126.0\n     - 15624} $text]
} -result {3 1}

test floorplan-2.2 {the picture is written} -body {
    expr {[file size [file join $work good plan.png]] > 1000}
} -result 1

test floorplan-3.0 {a missing report fails} -body {
    plan [file join $work good] [file join $work good nothing.json]
} -match glob -result {1 {floorplan.py: cannot read the figures of *}}

test floorplan-3.1 {a garbled report fails} -setup {
    write [file join $work good garbled.json] "\{\"figures\": \{\"source_mirror.area_um2\": 1"
} -body {
    plan [file join $work good] [file join $work good garbled.json]
} -match glob -result {1 {floorplan.py: cannot read the figures of *}}

test floorplan-3.2 {a drawn cell without an area in the report fails} -setup {
    write [file join $work good short.json] "{\"figures\": {\"source_mirror.area_um2\": 100.0}}"
} -body {
    plan [file join $work good] [file join $work good short.json]
} -match glob -result {1 {floorplan.py: * gives no area for amp_source}}

test floorplan-3.3 {a missing layout folder fails} -body {
    plan [file join $work nowhere]
} -match glob -result {1 {floorplan.py: no folder *}}

test floorplan-3.4 {a cell whose layout is missing fails} -setup {
    fixture [file join $work partial]
    file delete [file join $work partial gds park_sink.gds]
} -body {
    plan [file join $work partial]
} -match glob -result {1 {floorplan.py: no layout */park_sink.gds}}

test floorplan-3.5 {a single ring no larger than its core fails} -setup {
    fixture [file join $work flat] 6 6
} -body {
    plan [file join $work flat]
} -match glob -result {1 {floorplan.py: ring_nmos_single is no larger than ring_nmos_core *}}

cleanupTests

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

# Every cell is a 10 um square of 100 um2
set drawn {
    source_mirror_ring hbridge_gate sink_mirror_ring dac_array switch_dac
    switch_steer polarity_mirror_ring hbridge_pmos hbridge_nmos park_source
    park_sink amp_source amp_sink bias switch_trim control
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc fixture {folder} {
    global boxes drawn
    set items {}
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

# Expected outline: the left column holds the source mirror's ring, the two
# amplifiers and the bias (10 high each), the sink mirror's ring beside the
# DAC (10 + 5 + 10 = 25 wide) and the four small cells (4 x 10 + 3 x 5 = 55
# wide), so 55 wide and 6 x 10 + 5 x 12 = 120 high. The right column holds
# hbridge_gate, the four edge switches side by side (55 wide) and the
# control. The channel is 55 + 12 + 55 = 122 by 120, and the 16 cells hold
# 1600 um2.
test floorplan-2.0 {the channel's size matches the hand sum} -body {
    plan [file join $work good]
} -match glob -result {0 {floorplan.py: channel 122.0 x 120.0 um, 14640 um2, cells 1600 um2; *}}

test floorplan-2.1 {the table gives every cell and the channel} -body {
    set channel [open [file join $work good plan.rst]]
    set text [read $channel]
    close $channel
    list [regexp -all {\n     - [a-z]} $text] [regexp {channel\n     - 122.0 x 120.0\n     - 14640} $text]
} -result {17 1}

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
    write [file join $work good short.json] "{\"figures\": {\"source_mirror_ring.area_um2\": 100.0}}"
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

cleanupTests

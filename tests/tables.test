# ----------------------------------------------------------------------------
# tables.test    datasheet tables from sign-off reports
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root doc tables.py]
set cases   [file join $root tests cases tables]
set work    [file join $root build tests tables [pid]]

# ----------------------------------------------------------------------------
# Project of the cases
# ----------------------------------------------------------------------------

# A small project of its own, so that the expected tables do not follow the
# real cell list while cells are added.
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

file delete -force $work
write [file join $work signoff cases.toml] {include = "signoff/cases.limits.toml"
name    = "cases"

[library]
cells     = ["unit_n", "unit_p", "ring_n"]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
}
write [file join $work signoff cases.limits.toml] {kind = "analog"

[[spec]]
name   = "ratio"
figure = "bench.error_lsb"
max    = 0.05
unit   = "LSB"
cell   = "unit_n"
about  = "largest |I(group) / I(unit) - ratio| at 1.0 V"

[[spec]]
name   = "swing"
figure = "bench.swing_v"
min    = 1.2
unit   = "V"
cell   = "unit_p"
about  = "output swing"
}
write [file join $work lib aalvo generators.tcl] {proc aalvo::device {name args} {
    set command aalvo::device
    set options [parse_options $command {
        {type    choice:nmos|pmos -}
        {width   length -}
        {length  length -}
        {fingers count  1}
    } $args]
}

proc aalvo::guard_ring {name args} {
    set command aalvo::guard_ring
    set specification {
        {type   choice:ptap|ntap -}
        {around text             {}}
        {width  length           0.42}
        {rings  count            1}
    }
    set options [parse_options $command $specification $args]
}
}
write [file join $work cells build.tcl] {if {[catch {
    if {[info commands aalvo::device] eq ""} {
        error "no aalvo"
    }
    aalvo::kit $env(PDK)
    aalvo::device unit_n -type nmos -width 2 -length 0.45 -fingers 2
    aalvo::device unit_p -type pmos -width 4 \
        -length 1
    aalvo::device core_n -type nmos -width 1 -length 1
    aalvo::guard_ring ring_n -type ptap -around core_n -rings 2
} message]} {
    exit 1
}
}
write [file join $work cells braced.tcl] {aalvo::device unit_n -type nmos -width 2 -length 0.45 -fingers 2
aalvo::device unit_p -type pmos -width 4 \
    -length 1
aalvo::guard_ring ring_n -type ptap -around {
    unit_n
} -rings 2
}
write [file join $work cells open_brace.tcl] "aalvo::device unit_n -type nmos -width 2 -length 0.45 -fingers 2
aalvo::device unit_p -type pmos -width 4 -length 1
aalvo::guard_ring ring_n -type ptap -around \{
    unit_n
"
write [file join $work cells substituted.tcl] {aalvo::device unit_n -type nmos -width $width -length 0.45
aalvo::device unit_p -type pmos -width 4 -length 1
aalvo::guard_ring ring_n -type ptap -around unit_n
}
write [file join $work cells missing.tcl] {aalvo::device unit_n -type nmos -width 2 -length 0.45
aalvo::guard_ring ring_n -type ptap -around unit_n
}
write [file join $work cells unknown_option.tcl] {aalvo::device unit_n -type nmos -width 2 -length 0.45 -fingers 2
aalvo::device unit_p -type pmos -width 4 -length 1 -rows 2
aalvo::guard_ring ring_n -type ptap -around unit_n
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs tables.py on a case; returns its exit code and its output.
proc tables {case table args} {
    global script cases work
    set report [expr {[file pathtype $case] eq "absolute" ? $case : [file join $cases $case.json]}]
    set command [list python3 $script $report $table --root $work --config signoff/cases.toml {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return -code error "tables.py did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# Lines of a table after the generated-file comment.
proc body {output} {
    return [lrange [split $output \n] 1 end]
}

set digest fa30569d213e
set run "signoff 1.6c run of cases, verdict PASS, input digest $digest"

# ----------------------------------------------------------------------------
# Good report
# ----------------------------------------------------------------------------

test tables-1.0 {the cells table of a good report, line by line} -body {
    lassign [tables good cells] code output
    list $code [body $output]
} -result [list 0 [list \
    "" \
    "From the $run." \
    "" \
    "======  ==========  ====  ==========  ===========  =======  ==========  =============" \
    "Cell    Generator   Type  Width (µm)  Length (µm)  Fingers  Area (µm²)  Other options" \
    "======  ==========  ====  ==========  ===========  =======  ==========  =============" \
    "unit_n  device      nmos           2         0.45        2        4.50" \
    "unit_p  device      pmos           4            1        1        8.25" \
    "ring_n  guard_ring  ptap        0.42                             60.13  ``-around core_n -rings 2``" \
    "======  ==========  ====  ==========  ===========  =======  ==========  =============" \
    "" \
    "The cells above enclose the cells below, which are drawn by the same script and not signed off on their own." \
    "" \
    "======  =========  ====  ==========  ===========  =======  =============" \
    "Cell    Generator  Type  Width (µm)  Length (µm)  Fingers  Other options" \
    "======  =========  ====  ==========  ===========  =======  =============" \
    "core_n  device     nmos           1            1        1" \
    "======  =========  ====  ==========  ===========  =======  =============" \
]]

test tables-1.1 {the spec table of a good report, line by line} -body {
    lassign [tables good spec] code output
    list $code [body $output]
} -result [list 0 [list \
    "" \
    "From the $run." \
    "" \
    "=====  ======  ================  ==========  =======  ========" \
    "Row    Cell    Limit             Worst       At       Measures" \
    "=====  ======  ================  ==========  =======  ========" \
    "ratio  unit_n  at most 0.05 LSB  0.0042 LSB  ff_cold  largest \\|I(group) / I(unit) - ratio\\| at 1.0 V" \
    "swing  unit_p  at least 1.2 V    1.31 V      ss_hot   output swing" \
    "=====  ======  ================  ==========  =======  ========" \
]]

test tables-1.2 {the first line names the generator, the report and the run} -body {
    set report [file join $cases good.json]
    lassign [tables good cells] code output
    lindex [split $output \n] 0
} -result ".. Generated by doc/tables.py from [file join $cases good.json], $run."

test tables-1.3 {the input digest is a SHA-256 over the report's input list} -body {
    set lines "build/gds/unit_n.gds [string repeat 1 64]\nbuild/gds/unit_p.gds [string repeat 2 64]\n"
    set file [file join $work inputs.txt]
    write $file $lines
    string range [lindex [exec sha256sum $file] 0] 0 11
} -result $digest

test tables-1.4 {an output file holds what standard output shows} -body {
    set file [file join $work cells.rst]
    lassign [tables good cells --output $file] code output
    set channel [open $file]
    set text [read $channel]
    close $channel
    list $code $output [string equal $text "[lindex [tables good cells] 1]\n"]
} -result {0 {} 1}

# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

# The worst is the report's figure: the highest value of a row with a
# maximum, the lowest of a row with a minimum, in either order of items.
test tables-2.0 {the worst of a maximum row is the high end, of a minimum row the low end} -body {
    lassign [tables good spec] code output
    set rows [lrange [body $output] 6 7]
    list $code [lmap line $rows {lrange $line 0 0}] [lmap line $rows {regexp -inline {0\.0042 LSB|1\.31 V} $line}]
} -result {0 {ratio swing} {{{0.0042 LSB}} {{1.31 V}}}}

test tables-2.1 {with items, corners and spreads the other way round the rows keep their order} -body {
    lassign [tables reordered spec] code output
    list $code [lrange [body $output] 6 7]
} -result [list 0 [list \
    "ratio  unit_n  at most 0.05 LSB  0.0011 LSB  ss_hot   largest \\|I(group) / I(unit) - ratio\\| at 1.0 V" \
    "swing  unit_p  at least 1.2 V    1.77 V      ff_cold  output swing" \
]]

test tables-2.2 {a figure that its item contradicts fails} -body {
    tables figure_disagrees spec
} -result {1 {tables.py: the report /*/figure_disagrees.json gives spec.ratio = 0.0024 but its item says 0.0042}} -match glob

# ----------------------------------------------------------------------------
# Reports that fail
# ----------------------------------------------------------------------------

test tables-3.0 {a missing report fails} -body {
    tables [file join $cases no_such_report.json] cells
} -result {1 {tables.py: no report /*/no_such_report.json; run signoff first}} -match glob

test tables-3.1 {a garbled report fails} -body {
    tables garbled cells
} -result {1 {tables.py: cannot read the report /*/garbled.json: *}} -match glob

test tables-3.2 {a cell without an area figure fails} -body {
    tables no_area cells
} -result {1 {tables.py: the report /*/no_area.json has no area figure unit_p.area_um2}} -match glob

test tables-3.3 {a report that is not PASS fails, for either table} -body {
    list [tables open cells] [tables open spec]
} -result {{1 {tables.py: the report /*/open.json has the verdict OPEN, not PASS; *}} {1 {tables.py: the report /*/open.json has the verdict OPEN, *}}} -match glob

test tables-3.4 {an area that is not a number fails} -body {
    tables area_text cells
} -result {1 {tables.py: the report /*/area_text.json holds unit_n.area_um2 = '4.5', not a number}} -match glob

test tables-3.5 {a report of another configuration fails} -body {
    tables other_name cells
} -result {1 {tables.py: the report /*/other_name.json is of primitives, not of cases (signoff/cases.toml)}} -match glob

test tables-3.6 {a limit that the configuration does not give fails} -body {
    tables other_limit spec
} -result {1 {tables.py: the spec item ratio of /*/other_limit.json has the limits 'at most 0.1', *}} -match glob

test tables-3.7 {a spec row without an item fails} -body {
    tables no_spec_item spec
} -result {1 {tables.py: the report /*/no_spec_item.json has no spec item swing}} -match glob

# ----------------------------------------------------------------------------
# Build scripts that fail
# ----------------------------------------------------------------------------

test tables-4.0 {a generator line with a substitution fails} -body {
    tables good cells --build cells/substituted.tcl
} -result {1 {tables.py: cells/substituted.tcl:1: cannot read the generator line 'aalvo::device unit_n -type nmos -width $width -length 0.45': '$width -leng' is not a plain word}}

test tables-4.1 {a listed cell without a generator line fails} -body {
    tables good cells --build cells/missing.tcl
} -result {1 {tables.py: cell unit_p of signoff/cases.toml has no generator line in cells/missing.tcl}}

test tables-4.2 {an option that the generator does not take fails} -body {
    tables good cells --build cells/unknown_option.tcl
} -result {1 {tables.py: cells/unknown_option.tcl:2: cannot read the generator line 'aalvo::device unit_p -type pmos -width 4 -length 1 -rows 2': aalvo::device has no option -rows}}

test tables-4.4 {a generator call whose braces span lines is read as one} -body {
    lassign [tables good cells --build cells/braced.tcl] code output
    list $code [llength [lsearch -all -glob [split $output \n] "ring_n *guard_ring*unit_n*-rings 2*"]]
} -result {0 1}

test tables-4.5 {a generator call whose brace never closes fails} -body {
    tables good cells --build cells/open_brace.tcl
} -result [list 1 "tables.py: cells/open_brace.tcl:3: cannot read the generator line 'aalvo::guard_ring ring_n -type ptap -around \{ unit_n': unbalanced braces"]

test tables-4.3 {a missing build script fails} -body {
    tables good cells --build cells/none.tcl
} -result {1 {tables.py: cannot read the build script cells/none.tcl: *}} -match glob

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

file delete -force $work

# Read the counts before cleanupTests, which resets them to zero.
set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}

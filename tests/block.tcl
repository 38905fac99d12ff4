# ----------------------------------------------------------------------------
# block.tcl    option limits and drawing of aalvo::block
# ----------------------------------------------------------------------------

# Runs inside Magic with the kit's magicrc. Magic goes on to its console
# after a script error and then exits 0, so the whole file is caught.
if {[catch {
    package require tcltest
    namespace import ::tcltest::*
    configure -verbose {error}

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require aalvo
    set output [file join $root build tests block]
    file delete -force $output
    aalvo::kit ihp-sg13g2
    aalvo::output $output

    source [file join $root tests lib generator_checks.tcl]

    set cases  [file join $root tests cases block]
    set blocks [file join $cases blocks.spice]
    set block  aalvo::block
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    proc drc_errors {name} {
        load $name -silent
        select top cell
        drc check
        drc catchup
        set broken {}
        foreach {why boxes} [drc listall why] {
            lappend broken "$why ([llength $boxes])"
        }
        return $broken
    }

    proc read_file {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # Landings of the test cells, changed and written to a file of their own
    proc landings_variant {name script} {
        global output landing_file
        set reader [interp create -safe]
        $reader eval [read_file $landing_file]
        set data [$reader eval {set landings}]
        interp delete $reader
        eval $script
        set path [file join $output $name.tcl]
        set channel [open $path w]
        puts $channel [list set landings $data]
        close $channel
        return $path
    }

    # ------------------------------------------------------------------------
    # Cells to place
    # ------------------------------------------------------------------------

    aalvo::device block_nmos -type nmos -width 1 -length 0.45 -fingers 2
    aalvo::device block_pmos -type pmos -width 2 -length 0.4  -fingers 2
    set landing_file [file join $output landings.tcl]
    exec $python [file join $root channel landings.py] [file join $output gds] $landing_file \
        block_nmos block_pmos 2>@1

    set common [list -schematic $blocks -library $cases -subcircuit pair -landings $landing_file]
    set rows   {-below {XN1 XN2} -above {XP}}

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    # The gap between cells runs from 1 to 100 um, a trunk from 0.21 to 20 um
    limit_tests block block $block {legal range} [list \
        gap-low             refused  b_g1  [list {*}$common {*}$rows -gap 0.995] \
        gap-low-inside      built    b_g2  [list {*}$common {*}$rows -gap 1] \
        gap-high            refused  b_g3  [list {*}$common {*}$rows -gap 100.005] \
        gap-high-inside     built    b_g4  [list {*}$common {*}$rows -gap 100] \
        gap-off-grid        refused  b_g5  [list {*}$common {*}$rows -gap 2.001] \
        widths-low          refused  b_w1  [list {*}$common {*}$rows -widths {A 0.205}] \
        widths-low-inside   built    b_w2  [list {*}$common {*}$rows -widths {A 0.21}] \
        widths-high         refused  b_w3  [list {*}$common {*}$rows -widths {A 20.005}] \
        widths-high-inside  built    b_w4  [list {*}$common {*}$rows -widths {A 20}] \
    ]

    # ------------------------------------------------------------------------
    # Refusals
    # ------------------------------------------------------------------------

    test block-option-unknown {an unknown option is refused} -body {
        refused b_x1 {unknown option '-rows'} $block {*}$common {*}$rows -rows 2
    } -result refused

    test block-rows-neither {an instance in neither row is named} -body {
        refused b_x2 {instance XN2 of pair is placed in neither -below nor -above} $block \
            {*}$common -below {XN1} -above {XP}
    } -result refused

    test block-rows-unknown {a row that names no instance is refused} -body {
        refused b_x3 {names XQ, which pair does not hold} $block \
            {*}$common -below {XN1 XN2} -above {XP XQ}
    } -result refused

    test block-rows-both {an instance in both rows is refused} -body {
        refused b_x4 {XP} $block {*}$common -below {XN1 XN2 XP} -above {XP}
    } -result refused

    test block-widths-net {a -widths net that does not exist is named} -body {
        refused b_x5 {option -widths names 'NOPE', which is no net of pair} $block \
            {*}$common {*}$rows -widths {A 0.5 NOPE 1}
    } -result refused

    test block-widths-odd {a -widths list without its width names the option} -body {
        refused b_x6 {-widths} $block {*}$common {*}$rows -widths {A}
    } -result refused

    test block-right-unknown {a -right name that is no pin is refused} -body {
        refused b_x6r {option -right names 'NOPIN'} $block {*}$common {*}$rows -right {NOPIN}
    } -result refused

    test block-right-end {a -right pin is labelled further right than without it, the others where they were} -body {
        builds b_left $block {*}$common {*}$rows
        builds b_right $block {*}$common {*}$rows -right {VSS}
        set moved {}
        foreach pin {VSS VDD} {
            set left [lindex [lsearch -inline -index 0 [aalvo::cell_ports b_left] $pin] 2]
            set right [lindex [lsearch -inline -index 0 [aalvo::cell_ports b_right] $pin] 2]
            lappend moved [expr {$right > $left ? "right" : $right == $left ? "same" : "left"}]
        }
        set moved
    } -result {right same}

    test block-landings-missing {a missing landings file is named} -body {
        refused b_x7 {cannot read the landings file .*nowhere\.tcl} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows \
            -landings [file join $cases nowhere.tcl]
    } -result refused

    test block-landings-cell {a landings file without a placed cell is refused} -body {
        set path [landings_variant no_cell {dict unset data block_pmos}]
        refused b_x8 {the landings file has no cell block_pmos} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows -landings $path
    } -result refused

    test block-landings-port {a landings file without a port is refused} -body {
        set path [landings_variant no_port {dict unset data block_pmos G}]
        refused b_x9 {the landings file has no port G of block_pmos} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows -landings $path
    } -result refused

    # XP stands in the upper row, so its tracks go down
    test block-landings-none {a port without a landing on its side is refused} -body {
        set path [landings_variant none {dict set data block_pmos G down none}]
        refused b_x10 {port G of XP \(block_pmos\) has no clear landing down} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows -landings $path
    } -result refused

    test block-landings-empty {a landings file that sets no landings is refused} -body {
        refused b_x12 {empty\.tcl sets no landings} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows \
            -landings [file join $cases empty.tcl]
    } -result refused

    test block-landings-garbled {a landings file that is no Tcl is refused} -body {
        refused b_x11 {garbled\.tcl does not read as Tcl} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows \
            -landings [file join $cases garbled.tcl]
    } -result refused

    # The garbled file sets its landings before it fails
    test block-landings-after-garbled {landings of a failed read are not kept} -body {
        catch {$block b_x13 -schematic $blocks -library $cases -subcircuit pair {*}$rows \
            -landings [file join $cases garbled.tcl]}
        refused b_x14 {empty\.tcl sets no landings} $block \
            -schematic $blocks -library $cases -subcircuit pair {*}$rows \
            -landings [file join $cases empty.tcl]
    } -result refused

    # A caller's global named landings must not catch the file's dict
    test block-landings-global {a global variable named landings leaves the file's landings alone} -setup {
        set ::landings $landing_file
    } -body {
        builds b_global $block {*}$common {*}$rows
    } -cleanup {
        unset -nocomplain ::landings
    } -result built

    test block-pin-unused {a pin that reaches no cell is refused before drawing} -body {
        refused b_x15 {pin EXTRA of unused_pin} $block \
            -schematic $blocks -library $cases -subcircuit unused_pin -landings $landing_file \
            -below {XN} -above {XP} -widths {VSS 0.5}
    } -result refused

    # ------------------------------------------------------------------------
    # Drawn block
    # ------------------------------------------------------------------------

    test block-written {the block is written} -body {
        builds b_pair $block {*}$common {*}$rows
    } -result built

    test block-pins {every pin is a port on Metal4} -body {
        lmap entry [aalvo::cell_ports b_pair] {lrange $entry 0 1}
    } -result {{A m4} {B m4} {Y m4} {VDD m4} {VSS m4}}

    test block-labels {the pins are labelled ports of the saved cell} -body {
        set text [read_file [file join $output mag b_pair.mag]]
        lmap {- layer name} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)\nport \d+} $text] {list $layer $name}
    } -result {{metal4 A} {metal4 B} {metal4 Y} {metal4 VDD} {metal4 VSS}}

    test block-trunks {every pin's label lies on a Metal4 trunk} -body {
        load b_pair -silent
        set bare {}
        foreach entry [aalvo::cell_ports b_pair] {
            lassign $entry pin layer x1 y1 x2 y2
            box values [aalvo::microns $x1] [aalvo::microns $y1] [aalvo::microns $x2] [aalvo::microns $y2]
            select clear
            select area metal4
            if {"metal4" ni [lindex [what -list] 0]} {
                lappend bare $pin
            }
            select clear
        }
        set bare
    } -result {}

    test block-rows {the upper row stands above the lower} -body {
        set text [read_file [file join $output mag b_pair.mag]]
        set places {}
        foreach {- cell instance y} [regexp -all -inline -line {^use (\S+)\s+(\S+)\n.*\ntransform 1 0 -?\d+ 0 1 (-?\d+)} $text] {
            dict set places $instance $y
        }
        list [lsort [dict keys $places]] \
            [expr {[dict get $places XP] > [dict get $places XN1] && [dict get $places XN1] == [dict get $places XN2]}]
    } -result {{XN1 XN2 XP} 1}

    test block-drc {the block is clean in Magic's rules} -body {
        drc_errors b_pair
    } -result {}

    # Internal nets take Magic's names, so MID is found through XN2's drain
    test block-extracted {the extracted block joins the schematic's nets} -body {
        set folder [file join $output extracted]
        file mkdir $folder
        load b_pair -silent
        select top cell
        extract path $folder
        extract all
        ext2spice lvs
        ext2spice -p $folder -o [file join $folder b_pair.spice]
        set calls [regexp -all -inline -line {^X\S+ .*$} [read_file [file join $folder b_pair.spice]]]
        set calls [lsearch -all -inline -glob $calls {X*block_*}]
        set middle [lindex [lsearch -inline -glob $calls XXN2*] 1]
        lsort [lmap call $calls {string map [list $middle MID] $call}]
    } -result {{XXN1 Y A MID VSS block_nmos} {XXN2 MID B VSS VSS block_nmos} {XXP Y A VDD VDD block_pmos}}

    # The lower row's last trunk and the upper row's first lie one trunk
    # space apart, and the Metal5 pads on them reach 45 nm past each trunk.
    # In the inverter the two tracks share x.
    test block-halves {tracks of both rows at one x clear each other between the halves} -body {
        builds b_inverter $block -schematic $blocks -library $cases -subcircuit inverter \
            -landings $landing_file -below {XN} -above {XP}
    } -result built

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "block.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

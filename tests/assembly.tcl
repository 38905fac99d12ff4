# ----------------------------------------------------------------------------
# assembly.tcl    option limits and drawing of aalvo::assembly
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
    set output [file join $root build tests assembly]
    file delete -force $output
    aalvo::kit ihp-sg13g2
    aalvo::output $output

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    source [file join $root tests lib generator_checks.tcl]

    # Magic's own rule check of a drawn cell; returns the rules it breaks.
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

    # ------------------------------------------------------------------------
    # Cells to place
    # ------------------------------------------------------------------------

    aalvo::device a_nmos -type nmos -width 1 -length 0.45 -fingers 1
    aalvo::device a_pmos -type pmos -width 2 -length 0.4  -fingers 1
    aalvo::capacitor a_mim -width 5 -length 5
    aalvo::begin_cell a_metal4
    aalvo::rect m4 0 0 1000 1000
    aalvo::port a_metal4 A m4 0 0 1000 1000
    aalvo::end_cell a_metal4

    # An inverter with its capacitive load: the same wiring as the
    # amplifiers, a body on each side and a TopMetal1 plate.
    set instances {n a_nmos p a_pmos c a_mim}
    set nets {
        VSS {{n S down} {n VSS down bottom} {c MINUS down}}
        VDD {{p S down} {p VDD down bottom}}
        A   {{n G up top} {p G up top}}
        Y   {{n D up} {p D up} {c PLUS up}}
    }
    set pins {VSS VDD A Y}
    set assembly aalvo::assembly

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    # The gap between cell outlines runs from 1 um, clear of the wells'
    # spacing, to 100 um.
    limit_tests assembly assembly $assembly {legal range} [list \
        gap-low          refused  s_g1  [list -instances $instances -nets $nets -pins $pins -gap 0.995] \
        gap-low-inside   built    s_g2  [list -instances $instances -nets $nets -pins $pins -gap 1] \
        gap-high         refused  s_g3  [list -instances $instances -nets $nets -pins $pins -gap 100.005] \
        gap-high-inside  built    s_g4  [list -instances $instances -nets $nets -pins $pins -gap 100] \
        gap-off-grid     refused  s_g5  [list -instances $instances -nets $nets -pins $pins -gap 2.001] \
    ]

    test assembly-instances-missing {a missing option is named} -body {
        refused s_x1 {option -instances is missing} $assembly -nets $nets
    } -result refused

    test assembly-nets-missing {a missing net list is named} -body {
        refused s_x2 {option -nets is missing} $assembly -instances $instances
    } -result refused

    test assembly-gap-garbled {a garbled number is refused} -body {
        refused s_x3 {option -gap is '2\.0x', not a number} $assembly \
            -instances $instances -nets $nets -gap 2.0x
    } -result refused

    test assembly-instances-garbled {a garbled list is refused} -body {
        refused s_x4 {option -instances is .*not a Tcl list} $assembly \
            -instances "n \{a_nmos" -nets $nets
    } -result refused

    test assembly-nets-garbled {a garbled member is refused} -body {
        refused s_x5 {option -nets has member 'n' in net VSS} $assembly \
            -instances $instances -nets {VSS {{n S down} n}}
    } -result refused

    test assembly-instances-odd {an instance needs its cell} -body {
        refused s_x6 {option -instances is .*give pairs} $assembly \
            -instances {n a_nmos p} -nets $nets
    } -result refused

    test assembly-instances-twice {an instance name is used once} -body {
        refused s_x7 {option -instances names 'n' twice} $assembly \
            -instances {n a_nmos n a_pmos} -nets $nets
    } -result refused

    test assembly-instances-foreign {a cell aalvo did not draw is refused} -body {
        refused s_x8 {places 'nowhere' as q; that cell was not drawn} $assembly \
            -instances {q nowhere} -nets {A {{q G up}}} -pins A
    } -result refused

    test assembly-instances-metal4 {a cell holding Metal4 is refused} -body {
        refused s_x9 {places 'a_metal4' as m; it holds Metal4} $assembly \
            -instances {m a_metal4} -nets {A {{m A up}}} -pins A
    } -result refused

    test assembly-nets-instance {an unknown instance is named} -body {
        refused s_x10 {option -nets names instance 'q' in net A} $assembly \
            -instances $instances -nets {A {{n G up top} {q G up}}}
    } -result refused

    test assembly-nets-port {an unknown port is named with the cell's ports} -body {
        refused s_x11 {names port 'B' of n in net A; a_nmos has ports D, G, S, VSS} $assembly \
            -instances $instances -nets {A {{n G up top} {n B up}}}
    } -result refused

    test assembly-nets-side {a side is up or down} -body {
        refused s_x12 {gives n G the side 'left'; legal values: up, down} $assembly \
            -instances $instances -nets {A {{n G left} {p G up}}}
    } -result refused

    test assembly-nets-landing {a landing is centre, top or bottom} -body {
        refused s_x13 {lands n G at 'middle'; legal values: centre, top, bottom} $assembly \
            -instances $instances -nets {A {{n G up middle} {p G up}}}
    } -result refused

    test assembly-nets-shared {a port sits in one net} -body {
        refused s_x14 {puts n G in nets A and B} $assembly \
            -instances $instances -nets {A {{n G up top} {p G up top}} B {{n G up} {p D up}}}
    } -result refused

    test assembly-nets-single {a net of one port must be a pin} -body {
        refused s_x15 {gives net A 1 members} $assembly \
            -instances $instances -nets {A {{n G up top}}}
    } -result refused

    test assembly-pins-unknown {a pin must be a net} -body {
        refused s_x16 {option -pins names 'Z', which is no net} $assembly \
            -instances $instances -nets $nets -pins {Z}
    } -result refused

    test assembly-option-unknown {an unknown option is refused} -body {
        refused s_x17 {unknown option '-rows'} $assembly \
            -instances $instances -nets $nets -rows 2
    } -result refused

    # The gate lands at its pad's centre and falls past the body's climb,
    # which sits at the same x.
    test assembly-clash {tracks of two nets that would touch are refused} -body {
        refused s_x18 {nets A and VSS come closer than 0.210 um on m[234]} $assembly \
            -instances {n a_nmos} -nets {A {{n G down}} VSS {{n VSS down bottom}}} -pins {A VSS}
    } -result refused

    test assembly-name-bad {a bad cell name writes nothing} -body {
        list [catch {$assembly 9bad -instances $instances -nets $nets -pins $pins} message] \
            [cellname list exists 9bad] [file exists [file join $output gds 9bad.gds]]
    } -result {1 0 0}

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    test assembly-pins {every pin is a port on a Metal3 trunk} -body {
        $assembly s_d1 -instances $instances -nets $nets -pins $pins
        lmap entry [aalvo::cell_ports s_d1] {lrange $entry 0 1}
    } -result {{VSS m3} {VDD m3} {A m3} {Y m3}}

    test assembly-instances {the instances keep their names} -body {
        set channel [open [file join $output mag s_d1.mag]]
        set text [read $channel]
        close $channel
        lsort [lmap {- cell instance} [regexp -all -inline -line {^use (\S+)\s+(\S+)} $text] {list $cell $instance}]
    } -result {{a_mim c} {a_nmos n} {a_pmos p}}

    test assembly-drc {the inverter is clean in Magic's rules} -body {
        drc_errors s_d1
    } -result {}

    # Only the output has trunks on both sides, so one riser joins them.
    test assembly-riser {a net on both sides is clean in Magic's rules} -body {
        $assembly s_d2 -instances $instances -pins $pins -nets {
            VSS {{n S down} {n VSS down bottom} {c MINUS down}}
            VDD {{p S down} {p VDD down bottom}}
            A   {{n G up top} {p G up top}}
            Y   {{n D up} {p D down} {c PLUS up}}
        }
        drc_errors s_d2
    } -result {}

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "assembly.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

# ----------------------------------------------------------------------------
# switches.tcl    option limits and drawing of aalvo::switch_array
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
    set output [file join $root build tests switch_array]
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
    # Limits
    # ------------------------------------------------------------------------

    set switches aalvo::switch_array
    limit_tests switch {switch array} $switches {legal range|legal values|legal value|give 1 to 16} {
        type-wrong                  refused  s_t1  {-type cmos -width 1 -length 1 -weights {1}}
        width-low                   refused  s_w1  {-type nmos -width 0.295 -length 1 -weights {1}}
        width-low-inside            built    s_w2  {-type nmos -width 0.3 -length 1 -weights {1}}
        width-high                  refused  s_w3  {-type pmos -width 20.01 -length 1 -fingers 2 -weights {1}}
        width-high-inside           built    s_w4  {-type pmos -width 20 -length 1 -fingers 2 -weights {1}}
        width-off-grid              refused  s_w5  {-type nmos -width 1.0025 -length 1 -weights {1}}
        length-nmos-low             refused  s_l1  {-type nmos -width 1 -length 0.445 -weights {1}}
        length-nmos-inside          built    s_l2  {-type nmos -width 1 -length 0.45 -weights {1}}
        length-pmos-low             refused  s_l3  {-type pmos -width 1 -length 0.395 -weights {1}}
        length-pmos-inside          built    s_l4  {-type pmos -width 1 -length 0.4 -weights {1}}
        length-gate-low             refused  s_l5  {-type gate -width 1 -length 0.445 -weights {1}}
        length-high                 refused  s_l6  {-type nmos -width 1 -length 10.005 -weights {1}}
        length-high-inside          built    s_l7  {-type gate -width 1 -length 10 -weights {1}}
        length-off-grid             refused  s_l8  {-type nmos -width 1 -length 0.4512 -weights {1}}
        fingers-low                 refused  s_f1  {-type nmos -width 1 -length 1 -fingers 0 -weights {1}}
        fingers-high                refused  s_f2  {-type nmos -width 20 -length 1 -fingers 65 -weights {1}}
        fingers-inside              built    s_f3  {-type nmos -width 19.2 -length 0.45 -fingers 64 -weights {1}}
        weights-low                 refused  s_g1  {-type nmos -width 1 -length 1 -weights {1 0}}
        weights-high                refused  s_g2  {-type nmos -width 1 -length 1 -weights {65}}
        weights-high-inside         built    s_g3  {-type pmos -width 0.3 -length 0.4 -weights {64 1}}
        weights-fingers             refused  s_g4  {-type nmos -width 2.4 -length 1 -fingers 8 -weights {33}}
        weights-fingers-in          built    s_g5  {-type nmos -width 2.4 -length 0.45 -fingers 8 -weights {32}}
        weights-none                refused  s_g6  {-type nmos -width 1 -length 1 -weights {}}
        weights-many                refused  s_g7  {-type nmos -width 1 -length 1 -weights {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}
        weights-many-inside         built    s_g8  {-type gate -width 0.3 -length 0.45 -weights {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}
        pmos_width-low              refused  s_p1  {-type gate -width 1 -length 1 -pmos_width 0.295 -weights {1}}
        pmos_width-low-in           built    s_p2  {-type gate -width 1 -length 1 -pmos_width 0.3 -weights {1}}
        pmos_width-high             refused  s_p3  {-type gate -width 1 -length 1 -pmos_width 10.005 -weights {1}}
        pmos_width-high-in          built    s_p4  {-type gate -width 1 -length 1 -pmos_width 10 -weights {1}}
        pmos_width-type             refused  s_p5  {-type nmos -width 1 -length 1 -pmos_width 2 -weights {1}}
        pmos_length-low             refused  s_p6  {-type gate -width 1 -length 1 -pmos_length 0.395 -weights {1}}
        pmos_length-low-in          built    s_p7  {-type gate -width 1 -length 1 -pmos_length 0.4 -weights {1}}
        pmos_length-high            refused  s_p8  {-type gate -width 1 -length 1 -pmos_length 10.005 -weights {1}}
        pmos_length-type            refused  s_p9  {-type pmos -width 1 -length 1 -pmos_length 1 -weights {1}}
        driver_width-low            refused  s_v1  {-type gate -width 1 -length 1 -weights {1} -driver_width 0.295}
        driver_width-low-in         built    s_v2  {-type gate -width 1 -length 1 -weights {1} -driver_width 0.3}
        driver_width-high           refused  s_v3  {-type nmos -width 1 -length 1 -weights {1} -driver_width 10.005 -driver_pmos_width 10}
        driver_width-high-in        built    s_v4  {-type nmos -width 1 -length 1 -weights {1} -driver_width 10 -driver_pmos_width 10}
        driver_width-off-grid       refused  s_v5  {-type pmos -width 1 -length 1 -weights {1} -driver_width 1.0025}
        driver_pmos_width-twice     refused  s_v6  {-type gate -width 1 -length 1 -weights {1} -driver_width 5.005}
        driver_pmos_width-twice-in  built    s_v7  {-type gate -width 1 -length 1 -weights {1} -driver_width 5}
        driver_pmos_width-low       refused  s_v8  {-type gate -width 1 -length 1 -weights {1} -driver_pmos_width 0.295}
        driver_pmos_width-high      refused  s_v9  {-type gate -width 1 -length 1 -weights {1} -driver_pmos_width 10.005}
        ring-low                    refused  s_r1  {-type nmos -width 1 -length 1 -weights {1} -ring -1}
        ring-high                   refused  s_r2  {-type nmos -width 1 -length 1 -weights {1} -ring 3}
        ring-high-inside            built    s_r3  {-type pmos -width 1 -length 1 -weights {1 2} -ring 2}
    }

    test switch-weights-missing {a missing option is named} -body {
        refused s_x1 {option -weights is missing} $switches -type nmos -width 1 -length 1
    } -result refused

    test switch-type-missing {a missing type is named} -body {
        refused s_x2 {option -type is missing} $switches -width 1 -length 1 -weights {1}
    } -result refused

    test switch-width-garbled {a garbled number is refused} -body {
        refused s_x3 {option -width is '1\.0x', not a number} $switches -type nmos -width 1.0x -length 1 -weights {1}
    } -result refused

    test switch-ring-garbled {a garbled count is refused} -body {
        refused s_x4 {option -ring is 'two', not a whole number} $switches -type nmos -width 1 -length 1 -weights {1} -ring two
    } -result refused

    test switch-weights-garbled {a garbled weight is refused} -body {
        refused s_x5 {option -weights holds 'two', not a whole number} $switches -type nmos -width 1 -length 1 -weights {1 two}
    } -result refused

    test switch-option-unknown {an unknown option is refused} -body {
        refused s_x6 {unknown option '-weight'} $switches -type nmos -width 1 -length 1 -weight {1}
    } -result refused

    test switch-name-bad {a bad cell name writes nothing} -body {
        list [catch {$switches 9bad -type nmos -width 1 -length 1 -weights {1}} message] \
            [cellname list exists 9bad] [cellname list exists 9bad_switches]
    } -result {1 0 0}

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    test switch-ports {each switch has its three ports, and the rails} -body {
        $switches s_d1 -type gate -width 1 -length 0.45 -weights {1 2}
        lsort [lmap entry [aalvo::cell_ports s_d1] {lindex $entry 0}]
    } -result {A0 A1 B0 B1 C0 C1 VDD VSS}

    # Magic's rules do not hold the kit's KLayout deck; signoff does that
    # for the signed-off cells. These catch spacing slips in the other
    # shapes.
    foreach {case options} {
        nmos-ring1  {-type nmos -width 3 -length 0.5 -fingers 3 -weights {1 2} -ring 1}
        pmos-ring0  {-type pmos -width 2 -length 2 -fingers 2 -weights {2 1}}
        pmos-ring1  {-type pmos -width 2 -length 0.4 -fingers 1 -weights {1 3} -ring 1}
        gate-ring1  {-type gate -width 2 -length 0.45 -pmos_width 6 -fingers 2 -weights {1 2} -ring 1}
        gate-long   {-type gate -width 10 -length 10 -pmos_width 20 -pmos_length 5 -fingers 2 -weights {1}}
        gate-driven {-type gate -width 8 -length 0.45 -pmos_width 20 -fingers 2 -weights {1 1} -driver_width 2.4 -ring 2}
        pmos-driven {-type pmos -width 10 -length 0.4 -fingers 2 -weights {1} -driver_width 10 -driver_pmos_width 10}
    } {
        set name s_drc_[string map {- _} $case]
        test switch-drc-$case "switch array $case is clean in Magic's rules" -body {
            $switches $name {*}$options
            drc_errors $name
        } -result {}
    }

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "switches.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

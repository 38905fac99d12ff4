# ----------------------------------------------------------------------------
# capacitor.tcl    option limits and drawing of aalvo::capacitor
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
    set output [file join $root build tests capacitor]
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

    # Outline of a drawn cell in um.
    proc outline {name} {
        load $name -silent
        select top cell
        return [lmap value [box values] {format %.3f $value}]
    }

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    # A plate side stops at 1.64 um (TM1.a) and a plate at 5625 um2 (MIM.g),
    # so at the least width the longest side is 3429.875 um. The units stop
    # at 64 and at 174800 um2 of MIM in all (MIM.gR).
    set capacitor aalvo::capacitor
    limit_tests capacitor capacitor $capacitor {legal range|legal values} {
        width-low            refused  c_w1  {-width 1.635 -length 2}
        width-low-inside     built    c_w2  {-width 1.64 -length 1.64}
        width-high           refused  c_w3  {-width 3429.88 -length 1.64}
        width-high-inside    built    c_w4  {-width 3429.875 -length 1.64}
        width-off-grid       refused  c_w5  {-width 10.0025 -length 10}
        length-low           refused  c_l1  {-width 2 -length 1.635}
        length-low-inside    built    c_l2  {-width 2 -length 1.64}
        length-high          refused  c_l3  {-width 75 -length 75.005}
        length-high-inside   built    c_l4  {-width 75 -length 75}
        length-area          refused  c_l5  {-width 10 -length 562.505}
        length-area-inside   built    c_l6  {-width 10 -length 562.5}
        length-off-grid      refused  c_l7  {-width 10 -length 10.001}
        units-low            refused  c_u1  {-width 2 -length 2 -units 0}
        units-low-inside     built    c_u2  {-width 2 -length 2 -units 1}
        units-high           refused  c_u3  {-width 2 -length 2 -units 65}
        units-high-inside    built    c_u4  {-width 2 -length 2 -units 64}
        units-area           refused  c_u5  {-width 60 -length 60 -units 49}
        units-area-inside    built    c_u6  {-width 60 -length 60 -units 48}
        columns-low          refused  c_c1  {-width 2 -length 2 -units 6 -columns -1}
        columns-high         refused  c_c2  {-width 2 -length 2 -units 6 -columns 7}
        columns-partial      refused  c_c3  {-width 2 -length 2 -units 6 -columns 4}
        columns-inside       built    c_c4  {-width 2 -length 2 -units 6 -columns 6}
    }

    test capacitor-length-missing {a missing option is named} -body {
        refused c_x1 {option -length is missing} $capacitor -width 10 -units 3
    } -result refused

    test capacitor-width-garbled {a garbled number is refused} -body {
        refused c_x2 {option -width is '1\.0x', not a number} $capacitor -width 1.0x -length 10
    } -result refused

    test capacitor-units-garbled {a garbled count is refused} -body {
        refused c_x3 {option -units is 'three', not a whole number} $capacitor -width 10 -length 10 -units three
    } -result refused

    test capacitor-option-unknown {an unknown option is refused} -body {
        refused c_x4 {unknown option '-plates'} $capacitor -width 10 -length 10 -plates 3
    } -result refused

    test capacitor-name-bad {a bad cell name writes nothing} -body {
        list [catch {$capacitor 9bad -width 10 -length 10} message] \
            [cellname list exists 9bad] [file exists [file join $output gds 9bad.gds]]
    } -result {1 0 0}

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    test capacitor-ports {the top plate is PLUS and the bottom plate MINUS} -body {
        $capacitor c_d1 -width 10 -length 10 -units 3
        lmap entry [aalvo::cell_ports c_d1] {lrange $entry 0 1}
    } -result {{PLUS m6} {MINUS m5}}

    # Metal5 reaches 0.6 um past the plates and 1.6 um below them.
    test capacitor-row {three plates fall in one row} -body {
        outline c_d1
    } -result {-0.600 -1.600 31.800 10.600}

    test capacitor-square {eight plates fall in four columns of two rows} -body {
        $capacitor c_d2 -width 5 -length 4 -units 8
        outline c_d2
    } -result {-0.600 -1.600 22.400 9.200}

    test capacitor-plates {each plate is one cap_cmim of the plate's size} -body {
        $capacitor c_d3 -width 6 -length 3 -units 4 -columns 2
        load c_d3 -silent
        set here [pwd]
        cd $output
        extract all
        ext2spice lvs
        ext2spice
        cd $here
        set channel [open [file join $output c_d3.spice]]
        set text [read $channel]
        close $channel
        lsort [regexp -all -inline {cap_cmim l=\S+ w=\S+} $text]
    } -result [lrepeat 4 {cap_cmim l=3u w=6u}]

    # Magic's fast rules, as loaded. Its full rules apply Slt.c to a
    # TopMetal1 sheet more than 30 um across both ways, which the kit's
    # KLayout deck exempts over MIM.
    foreach {case options} {
        least    {-width 1.64 -length 1.64}
        row      {-width 10 -length 10 -units 3}
        grid     {-width 5 -length 4 -units 8}
        narrow   {-width 2 -length 20 -units 6 -columns 2}
        wide     {-width 40 -length 40 -units 2}
    } {
        set name c_drc_$case
        test capacitor-drc-$case "capacitor $case is clean in Magic's rules" -body {
            $capacitor $name {*}$options
            drc_errors $name
        } -result {}
    }

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "capacitor.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

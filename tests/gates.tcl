# ----------------------------------------------------------------------------
# gates.tcl    option limits and drawing of aalvo::gate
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
    set output [file join $root build tests gate]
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

    # Box of one port of an aalvo cell, in nm.
    proc port_box {cell port} {
        foreach entry [aalvo::cell_ports $cell] {
            if {[lindex $entry 0] eq $port} {
                return [lrange $entry 2 5]
            }
        }
        return {}
    }

    # Bounding box of a drawn cell, in nm.
    proc cell_box {cell} {
        load $cell -silent
        select top cell
        return [lmap value [box values] {aalvo::nanometres $value}]
    }

    # Cells placed left to right with touching boxes; an entry ending in
    # "flipped" is mirrored left to right. The row's edges and junctions
    # are kept in junctions.
    proc abut {name cells} {
        global junctions
        aalvo::begin_cell $name
        set x 0
        set junctions($name) [list 0]
        foreach entry $cells {
            lassign $entry cell flipped
            set width [lindex [cell_box $cell] 2]
            load $name -silent
            box values 0 0 0 0
            if {$flipped eq "flipped"} {
                getcell $cell child 0 0 parent [aalvo::microns [expr {$x + $width}]] 0 h
            } else {
                getcell $cell child 0 0 parent [aalvo::microns $x] 0
            }
            incr x $width
            lappend junctions($name) $x
        }
        return [aalvo::end_cell $name]
    }

    # ------------------------------------------------------------------------
    # Limits
    # ------------------------------------------------------------------------

    set gate aalvo::gate
    limit_tests gate {gate} $gate {legal range|legal values|not legal} {
        function-wrong               refused  g_t1  {-function xor2}
        nmos_width-low               refused  g_n1  {-function inverter -nmos_width 0.295}
        nmos_width-low-inside        built    g_n2  {-function inverter -nmos_width 0.3}
        nmos_width-high              refused  g_n3  {-function nand2 -nmos_width 2.505}
        nmos_width-high-inside       built    g_n4  {-function nand2 -nmos_width 2.5}
        nmos_width-off-grid          refused  g_n5  {-function inverter -nmos_width 0.6025}
        pmos_width-low               refused  g_p1  {-function nor2 -pmos_width 0.295}
        pmos_width-low-inside        built    g_p2  {-function nor2 -pmos_width 0.3}
        pmos_width-high              refused  g_p3  {-function nand3 -pmos_width 5.005}
        pmos_width-high-inside       built    g_p4  {-function nand3 -pmos_width 5}
        pmos_width-off-grid          refused  g_p5  {-function inverter -pmos_width 1.2012}
        length-low                   refused  g_l1  {-function inverter -length 0.445}
        length-low-inside            built    g_l2  {-function inverter -length 0.45}
        length-pmos-low              refused  g_l3  {-function inverter -length 0.4}
        length-high                  refused  g_l4  {-function nor2 -length 10.005}
        length-high-inside           built    g_l5  {-function nor2 -length 10}
        length-off-grid              refused  g_l6  {-function inverter -length 0.4512}
        pmos_length-low              refused  g_q1  {-function nand2 -pmos_length 0.395}
        pmos_length-low-inside       built    g_q2  {-function nand2 -pmos_length 0.4}
        pmos_length-high             refused  g_q3  {-function inverter -pmos_length 10.005}
        pmos_length-high-inside      built    g_q4  {-function inverter -pmos_length 10}
        stage_width-low              refused  g_s1  {-function delay -stage_width 0.295}
        stage_width-low-inside       built    g_s2  {-function delay -stage_width 0.3 -load_width 2.5}
        stage_width-high             refused  g_s3  {-function delay -stage_width 2.505}
        stage_width-high-inside      built    g_s4  {-function delay -stage_width 2.5 -load_width 2.5}
        stage_width-function         refused  g_s5  {-function inverter -stage_width 0.3}
        stage_pmos_width-low         refused  g_s6  {-function delay -stage_pmos_width 0.295}
        stage_pmos_width-high        refused  g_s7  {-function delay -stage_pmos_width 5.005}
        stage_pmos_width-high-inside built    g_s8  {-function delay -stage_pmos_width 5 -load_width 2.5}
        stage_length-low             refused  g_s9  {-function delay -stage_length 0.445}
        stage_length-high            refused  g_sa  {-function delay -stage_length 10.005}
        stage_length-high-inside     built    g_sb  {-function delay -stage_length 10 -load_width 2.5}
        stage_pmos_length-low        refused  g_sc  {-function delay -stage_pmos_length 0.395}
        stage_pmos_length-high       refused  g_sd  {-function delay -stage_pmos_length 10.005}
        stage_pmos_length-function   refused  g_se  {-function nand3 -stage_pmos_length 0.4}
        load_width-low               refused  g_w1  {-function delay -load_width 0.295}
        load_width-low-inside        built    g_w2  {-function delay -load_width 0.3 -load_length 0.45}
        load_width-high              refused  g_w3  {-function delay -load_width 20.005}
        load_width-high-inside       built    g_w4  {-function delay -load_width 20 -load_length 0.45}
        load_width-fingers-off-grid  refused  g_w5  {-function delay -load_width 2.505}
        load_width-fingers-inside    built    g_w6  {-function delay -load_width 2.51 -load_length 0.45}
        load_width-function          refused  g_w7  {-function nor2 -load_width 10}
        load_length-low              refused  g_g1  {-function delay -load_length 0.445}
        load_length-pmos-low         refused  g_g2  {-function delay -load_length 0.4}
        load_length-low-inside       built    g_g3  {-function delay -load_length 0.45}
        load_length-high             refused  g_g4  {-function delay -load_length 10.005}
        load_length-high-inside      built    g_g5  {-function delay -load_length 10 -load_width 2.5}
        load_length-function         refused  g_g6  {-function nand2 -load_length 10}
    }

    test gate-function-missing {a missing function is named} -body {
        refused g_x1 {option -function is missing} $gate -nmos_width 0.6
    } -result refused

    test gate-function-unknown {an unknown function is named with the legal ones} -body {
        refused g_x2 {option -function is 'nand4'; legal values: inverter, nand2, nand3, nor2, delay} $gate -function nand4
    } -result refused

    test gate-width-garbled {a garbled number is refused} -body {
        refused g_x3 {option -nmos_width is '0\.6x', not a number} $gate -function inverter -nmos_width 0.6x
    } -result refused

    test gate-option-unknown {an unknown option is refused} -body {
        refused g_x4 {unknown option '-width'} $gate -function inverter -width 0.6
    } -result refused

    test gate-options-odd {an option without its value is refused} -body {
        refused g_x5 {options come in pairs} $gate -function
    } -result refused

    test gate-name-bad {a bad cell name writes nothing} -body {
        list [catch {$gate 9bad -function nand2} message] [cellname list exists 9bad] \
            [file exists [file join $output gds 9bad.gds]]
    } -result {1 0 0}

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    set functions {inverter nand2 nand3 nor2 delay}
    foreach function $functions ports {{A VDD VSS Y} {A B VDD VSS Y} {A B C VDD VSS Y} {A B VDD VSS Y} {A VDD VSS Y}} {
        test gate-ports-$function "the $function has its ports and rails" -body {
            $gate g_port_$function -function $function
            lsort [lmap entry [aalvo::cell_ports g_port_$function] {lindex $entry 0}]
        } -result $ports
    }

    # Every function and size must give the same rails, heights and edges,
    # so that any two cells abut.
    set sized {
        inverter  {}
        inverter  {-nmos_width 2.5 -pmos_width 5}
        nand2     {-length 1}
        nand3     {-nmos_width 0.3 -pmos_width 0.3}
        nor2      {-pmos_length 0.4}
        delay     {-load_width 5 -load_length 2}
    }
    test gate-rails-equal {rails and height are the same for every function and size} -body {
        set heights {}
        foreach {function options} $sized {
            set name g_rail_[llength $heights]
            $gate $name -function $function {*}$options
            lassign [cell_box $name] x1 y1 x2 y2
            lassign [port_box $name VSS] - vss_bottom - vss_top
            lassign [port_box $name VDD] - vdd_bottom - vdd_top
            lappend heights [list $y1 $y2 $vss_bottom $vss_top $vdd_bottom $vdd_top]
        }
        llength [lsort -unique $heights]
    } -result 1

    test gate-rails-whole {the rails run along the whole cell} -body {
        set short {}
        foreach {function options} $sized index [lsearch -all $sized *] {
            if {$index % 2} continue
            set name g_rail_[expr {$index / 2}]
            lassign [cell_box $name] x1 - x2
            foreach rail {VSS VDD} {
                lassign [port_box $name $rail] left - right
                if {$left != $x1 || $right != $x2} {
                    lappend short "$name $rail"
                }
            }
        }
        set short
    } -result {}

    test gate-pitch {every cell is a whole number of placement pitches wide} -body {
        set pitch [aalvo::gate_value pitch]
        set off {}
        for {set index 0} {$index < [llength $sized] / 2} {incr index} {
            lassign [cell_box g_rail_$index] x1 - x2
            if {$x1 != 0 || ($x2 - $x1) % $pitch} {
                lappend off "g_rail_$index [expr {$x2 - $x1}]"
            }
        }
        set off
    } -result {}

    # Magic's rules do not hold the kit's KLayout deck; signoff does that
    # for the signed-off cells. These catch spacing slips in the other
    # shapes.
    foreach {case function options} {
        inverter       inverter {}
        inverter-wide  inverter {-nmos_width 2.5 -pmos_width 5}
        inverter-long  inverter {-length 10 -pmos_length 0.4}
        nand2          nand2    {}
        nand2-long     nand2    {-length 2 -pmos_length 5}
        nand3          nand3    {}
        nand3-narrow   nand3    {-nmos_width 0.3 -pmos_width 0.3}
        nor2           nor2     {}
        nor2-wide      nor2     {-nmos_width 2.5 -pmos_width 5 -pmos_length 0.4}
        delay          delay    {}
        delay-short    delay    {-load_width 2.51 -load_length 0.45 -stage_length 1}
    } {
        set name g_drc_[string map {- _} $case]
        test gate-drc-$case "gate $case is clean in Magic's rules" -body {
            $gate $name -function $function {*}$options
            drc_errors $name
        } -result {}
    }

    # Abutted rows: every function beside another, and flipped
    test gate-drc-abutted-pair {two abutted gates are clean in Magic's rules} -body {
        abut g_row_pair {g_drc_nand2 g_drc_inverter}
        drc_errors g_row_pair
    } -result {}

    test gate-drc-abutted-row {a row of every function, some flipped, is clean in Magic's rules} -body {
        abut g_row_all {
            g_drc_inverter g_drc_nand3_narrow {g_drc_nor2 flipped} g_drc_delay
            {g_drc_nand2_long flipped} g_drc_inverter_wide {g_drc_delay_short flipped}
            g_drc_nor2_wide
        }
        drc_errors g_row_all
    } -result {}

    test gate-abutted-rails {the rails' Metal1 runs across every junction of a row} -body {
        load g_row_all -silent
        flatten g_row_flat
        load g_row_flat -silent
        set rows [aalvo::gate_rows]
        set gaps {}
        foreach x $junctions(g_row_all) {
            foreach {net y} [list VSS [dict get $rows vss_top] VDD [dict get $rows vdd_top]] {
                box values [aalvo::microns [expr {$x - 5}]] [aalvo::microns [expr {$y - 160}]] \
                    [aalvo::microns [expr {$x + 5}]] [aalvo::microns [expr {$y - 140}]]
                select clear
                select area m1
                if {[lindex [what -list] 0] ne "metal1"} {
                    lappend gaps "$net at $x"
                }
            }
        }
        select clear
        set gaps
    } -result {}

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "gates.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

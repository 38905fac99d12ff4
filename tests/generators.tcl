# ----------------------------------------------------------------------------
# generators.tcl    option limits of every aalvo generator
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
    set output [file join $root build tests generators]
    file delete -force $output

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    source [file join $root tests lib generator_checks.tcl]

    # ------------------------------------------------------------------------
    # Kit
    # ------------------------------------------------------------------------

    test kit-unknown {a made-up kit is refused} -body {
        list [catch {aalvo::kit nokit} message] $message
    } -match glob -result {1 {*kit 'nokit' is not known*}}

    test kit-none-chosen {no generator runs before a kit is chosen} -body {
        list [catch {aalvo::device nokit_cell -type nmos -width 1 -length 1} message] $message
    } -match glob -result {1 {*no kit chosen*}}

    aalvo::kit ihp-sg13g2
    aalvo::output $output

    # ------------------------------------------------------------------------
    # aalvo::device
    # ------------------------------------------------------------------------

    set device aalvo::device
    limit_tests device {device} $device {legal range|legal values} {
        length-nmos-low    refused   d_l1  {-type nmos -width 1 -length 0.445}
        length-nmos-inside built     d_l2  {-type nmos -width 1 -length 0.45}
        length-pmos-low    refused   d_l3  {-type pmos -width 1 -length 0.395}
        length-pmos-inside built     d_l4  {-type pmos -width 1 -length 0.4}
        length-high        refused   d_l5  {-type nmos -width 1 -length 10.005}
        length-high-inside built     d_l6  {-type nmos -width 1 -length 10}
        length-off-grid    refused   d_l7  {-type nmos -width 1 -length 0.4512}
        width-low          refused   d_w1  {-type nmos -width 0.295 -length 1}
        width-low-inside   built     d_w2  {-type nmos -width 0.3 -length 1}
        width-high         refused   d_w3  {-type pmos -width 20.01 -length 1 -fingers 2}
        width-high-inside  built     d_w4  {-type pmos -width 20 -length 1 -fingers 2}
        fingers-low        refused   d_f1  {-type nmos -width 1 -length 1 -fingers 0}
        fingers-high       refused   d_f2  {-type nmos -width 20 -length 1 -fingers 65}
        fingers-inside     built     d_f3  {-type nmos -width 19.2 -length 0.45 -fingers 64}
        type-wrong         refused   d_t1  {-type cmos -width 1 -length 1}
    }

    test device-width-missing {a missing option is named} -body {
        refused d_m1 {option -width is missing} $device -type nmos -length 1
    } -result refused

    test device-width-garbled {a garbled number is refused} -body {
        refused d_g1 {option -width is '1\.0x', not a number} $device -type nmos -width 1.0x -length 1
    } -result refused

    test device-fingers-garbled {a garbled count is refused} -body {
        refused d_g2 {option -fingers is '2a', not a whole number} $device -type nmos -width 1 -length 1 -fingers 2a
    } -result refused

    test device-option-unknown {an unknown option is refused} -body {
        refused d_u1 {unknown option '-wdth'} $device -type nmos -wdth 1 -length 1
    } -result refused

    # ------------------------------------------------------------------------
    # aalvo::guard_ring
    # ------------------------------------------------------------------------

    aalvo::device ring_core -type nmos -width 2 -length 1 -fingers 2
    set ring aalvo::guard_ring
    limit_tests ring {guard ring} $ring {legal range|legal values|must be 1 to 1000} {
        width-low        refused  r_w1  {-type ptap -box {0 0 5 5} -width 0.295}
        width-low-inside built    r_w2  {-type ptap -box {0 0 5 5} -width 0.3}
        width-high       refused  r_w3  {-type ntap -box {0 0 5 5} -width 2.005}
        width-high-in    built    r_w4  {-type ntap -box {0 0 5 5} -width 2}
        rings-low        refused  r_r1  {-type ptap -box {0 0 5 5} -rings 0}
        rings-high       refused  r_r2  {-type ptap -box {0 0 5 5} -rings 3}
        rings-inside     built    r_r3  {-type ptap -around ring_core -rings 2}
        box-small        refused  r_b1  {-type ptap -box {0 0 0.995 5}}
        box-small-inside built    r_b2  {-type ptap -box {0 0 1 1}}
        box-large        refused  r_b3  {-type ptap -box {0 0 1000.005 5}}
        type-wrong       refused  r_t1  {-type ntub -box {0 0 5 5}}
    }

    test ring-type-missing {a missing type is named} -body {
        refused r_m1 {option -type is missing} $ring -box {0 0 5 5}
    } -result refused

    test ring-box-garbled {a garbled box is refused} -body {
        refused r_g1 {option -box is '0 0 5 five'; 'five' is not a number} $ring -type ptap -box {0 0 5 five}
    } -result refused

    test ring-box-short {a box of three numbers is refused} -body {
        refused r_g2 {option -box is '0 0 5'; give four numbers} $ring -type ptap -box {0 0 5}
    } -result refused

    test ring-both {box and cell together are refused} -body {
        refused r_g3 {exactly one of -box and -around} $ring -type ptap -box {0 0 5 5} -around ring_core
    } -result refused

    test ring-ntap-around-nmos {an NWell-tie ring directly around an NMOS is refused} -body {
        refused r_g5 {option -type is ntap around the NMOS cell ring_core} $ring -type ntap -around ring_core
    } -result refused

    test ring-around-unknown {a cell not drawn here is refused} -body {
        refused r_g4 {cell 'no_such_cell' was not drawn by aalvo} $ring -type ptap -around no_such_cell
    } -result refused

    # ------------------------------------------------------------------------
    # aalvo::mirror_array
    # ------------------------------------------------------------------------

    set mirror aalvo::mirror_array
    limit_tests mirror {mirror array} $mirror {legal range|legal values|give 2 to 8 groups|must be odd} {
        length-low        refused  m_l1  {-type nmos -width 1 -length 0.445 -ratios {1 2}}
        length-inside     built    m_l2  {-type nmos -width 1 -length 0.45 -ratios {1 2}}
        length-high       refused  m_l3  {-type pmos -width 1 -length 10.005 -ratios {1 2}}
        width-low         refused  m_w1  {-type nmos -width 0.595 -length 1 -ratios {1 2}}
        width-low-inside  built    m_w2  {-type nmos -width 0.6 -length 1 -ratios {1 2}}
        width-high        refused  m_w3  {-type nmos -width 20.01 -length 1 -ratios {1 2}}
        width-high-inside built    m_w4  {-type nmos -width 20 -length 1 -ratios {1 2}}
        fingers-low       refused  m_f1  {-type nmos -width 1 -length 1 -fingers 0 -ratios {1 2}}
        fingers-odd       refused  m_f2  {-type nmos -width 3 -length 1 -fingers 3 -ratios {1 2}}
        fingers-high      refused  m_f3  {-type nmos -width 9 -length 1 -fingers 18 -ratios {1 2}}
        fingers-inside    built    m_f4  {-type nmos -width 8 -length 1 -fingers 16 -ratios {1 2}}
        ratios-low        refused  m_r1  {-type nmos -width 1 -length 1 -ratios {0 2}}
        ratios-high       refused  m_r2  {-type nmos -width 1 -length 1 -ratios {257 2}}
        ratios-high-in    built    m_r3  {-type nmos -width 0.6 -length 0.45 -ratios {256 2}}
        ratios-total      refused  m_r4  {-type nmos -width 1 -length 1 -ratios {256 256 2}}
        ratios-one-group  refused  m_r5  {-type nmos -width 1 -length 1 -ratios {4}}
        ratios-nine       refused  m_r6  {-type nmos -width 1 -length 1 -ratios {2 2 2 2 2 2 2 2 2}}
        rows-low          refused  m_o1  {-type nmos -width 1 -length 1 -ratios {2 4} -rows -1}
        rows-high         refused  m_o2  {-type nmos -width 1 -length 1 -ratios {2 4} -rows 7}
        rows-high-inside  built    m_o3  {-type nmos -width 1 -length 1 -ratios {2 4} -rows 3}
        rows-even-odd     refused  m_o4  {-type nmos -width 1 -length 1 -ratios {1 4} -rows 2}
        cascode_length-low refused m_c1  {-type nmos -width 1 -length 1 -ratios {1 2} -cascode_length 0.445}
        cascode_length-in  built   m_c2  {-type nmos -width 1 -length 1 -ratios {1 2} -cascode_length 0.45}
        cascode_length-hi  refused m_c3  {-type pmos -width 1 -length 1 -ratios {1 2} -cascode_length 10.005}
        type-wrong        refused  m_t1  {-type bjt -width 1 -length 1 -ratios {1 2}}
    }

    test mirror-two-odd {two odd groups cannot share one centre} -body {
        refused m_x1 {groups D1 and D2 have odd ratios and cannot all be placed about one centre} $mirror -type nmos -width 1 -length 1 -ratios {1 3}
    } -result refused

    test mirror-ratios-missing {a missing option is named} -body {
        refused m_x2 {option -ratios is missing} $mirror -type nmos -width 1 -length 1
    } -result refused

    test mirror-ratios-garbled {a garbled ratio is refused} -body {
        refused m_x3 {option -ratios holds 'two', not a whole number} $mirror -type nmos -width 1 -length 1 -ratios {1 two}
    } -result refused

    test mirror-length-garbled {a garbled number is refused} -body {
        refused m_x4 {option -length is '1,5', not a number} $mirror -type nmos -width 1 -length 1,5 -ratios {1 2}
    } -result refused

    test mirror-names-count {names must match the groups} -body {
        refused m_x5 {option -names has 1 names for 2 groups} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -names {A}
    } -result refused

    test mirror-names-twice {a name given twice is refused} -body {
        refused m_x6 {option -names holds a name twice} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -names {A A}
    } -result refused

    test mirror-names-reserved {a port name of the array is refused} -body {
        refused m_x7 {option -names holds 'G'} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -names {A G}
    } -result refused

    test mirror-cascoded-unknown {a cascoded group must be a group} -body {
        refused m_x8 {option -cascoded holds 'C'; legal values: the group names A B} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -names {A B} -cascode_length 1 -cascoded {C}
    } -result refused

    test mirror-cascoded-without-length {cascoded groups need a cascode length} -body {
        refused m_x9 {option -cascoded is 'A' but -cascode_length is 0} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -names {A B} -cascoded {A}
    } -result refused

    test mirror-inner-without-cascode {inner ports need a cascode} -body {
        refused m_x10 {option -inner_ports is 1 but no group has a cascode} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -inner_ports 1
    } -result refused

    test mirror-inner-garbled {a garbled flag is refused} -body {
        refused m_x11 {option -inner_ports is 'maybe', not 0 or 1} $mirror -type nmos -width 1 -length 1 -ratios {1 2} -cascode_length 1 -inner_ports maybe
    } -result refused

    test mirror-inner-builds {one cascoded group with its inner port builds} -body {
        builds m_x12 $mirror -type pmos -width 1 -length 1 -ratios {2 4} -names {A B} -cascode_length 0.4 -cascoded {B} -inner_ports 1
    } -result built

    # ------------------------------------------------------------------------
    # aalvo::matched_pair
    # ------------------------------------------------------------------------

    set pair aalvo::matched_pair
    limit_tests pair {matched pair} $pair {legal range|legal values} {
        length-low        refused  p_l1  {-type nmos -width 2 -length 0.445}
        length-inside     built    p_l2  {-type nmos -width 2 -length 0.45}
        length-pmos-low   refused  p_l3  {-type pmos -width 2 -length 0.395}
        length-high       refused  p_l4  {-type pmos -width 2 -length 10.005}
        length-hi-inside  built    p_l5  {-type pmos -width 2 -length 10}
        width-low         refused  p_w1  {-type nmos -width 1.195 -length 1}
        width-low-inside  built    p_w2  {-type nmos -width 1.2 -length 1}
        width-high        refused  p_w3  {-type nmos -width 40.02 -length 1}
        width-high-inside built    p_w4  {-type nmos -width 40 -length 1}
        units-low         refused  p_u1  {-type nmos -width 4 -length 1 -units 0}
        units-odd         refused  p_u2  {-type nmos -width 3 -length 1 -units 3}
        units-high        refused  p_u3  {-type nmos -width 34 -length 1 -units 34}
        units-inside      built    p_u4  {-type nmos -width 32 -length 1 -units 32 -pattern cross_quad}
        fingers-low       refused  p_f1  {-type nmos -width 4 -length 1 -fingers 0}
        fingers-odd       refused  p_f2  {-type nmos -width 6 -length 1 -fingers 3}
        fingers-high      refused  p_f3  {-type nmos -width 36 -length 1 -fingers 18}
        fingers-inside    built    p_f4  {-type nmos -width 32 -length 1 -fingers 16}
        ring-low          refused  p_r1  {-type nmos -width 4 -length 1 -ring -1}
        ring-high         refused  p_r2  {-type nmos -width 4 -length 1 -ring 3}
        ring-inside       built    p_r3  {-type pmos -width 4 -length 1 -ring 2}
        pattern-wrong     refused  p_p1  {-type nmos -width 4 -length 1 -pattern abab}
        type-wrong        refused  p_t1  {-type npn -width 4 -length 1}
    }

    test pair-width-missing {a missing option is named} -body {
        refused p_m1 {option -width is missing} $pair -type nmos -length 1
    } -result refused

    test pair-length-garbled {a garbled number is refused} -body {
        refused p_g1 {option -length is '2um', not a number} $pair -type nmos -width 4 -length 2um
    } -result refused

    test pair-units-garbled {a garbled count is refused} -body {
        refused p_g2 {option -units is 'two', not a whole number} $pair -type nmos -width 4 -length 1 -units two
    } -result refused

    test pair-layout-abba {ABBA keeps both devices about one centre in a row} -body {
        aalvo::pair_layout abba 4
    } -result {{0 1 1 0 0 1 1 0}}

    test pair-layout-quad {the cross-quad crosses the devices over two rows} -body {
        aalvo::pair_layout cross_quad 2
    } -result {{0 1} {1 0}}

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    # Each group's slots, mirrored through the centre, are its own slots.
    proc point_symmetric {layout} {
        set rows [llength $layout]
        set columns [llength [lindex $layout 0]]
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                set here [lindex $layout $row $column]
                set twin [lindex $layout [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
                if {$here != $twin} {
                    return "slot $row $column holds $here, its twin $twin"
                }
            }
        }
        return symmetric
    }

    proc counts {layout groups} {
        set found [lrepeat $groups 0]
        foreach slot [concat {*}$layout] {
            if {$slot >= 0} {
                lset found $slot [expr {[lindex $found $slot] + 1}]
            }
        }
        return $found
    }

    test place-dac {the DAC groups sit about one centre} -body {
        set layout [aalvo::place_units 7 3 {4 1 2 4 8} 1]
        list [point_symmetric $layout] [counts $layout 5] [lindex $layout 3 1]
    } -result {symmetric {4 1 2 4 8} 1}

    test place-source-mirror {the source mirror's groups sit about one centre} -body {
        set layout [aalvo::place_units 9 23 {16 144 1 2 4 8 16} 2]
        list [point_symmetric $layout] [counts $layout 7]
    } -result {symmetric {16 144 1 2 4 8 16}}

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "generators.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

# ----------------------------------------------------------------------------
# build.tcl    draws every signed-off primitive cell
# ----------------------------------------------------------------------------

# Magic goes on to its console after a script error and then exits 0, so
# every error is caught here and turned into a non-zero exit.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    lappend auto_path [file join $root lib]
    package require aalvo
    aalvo::kit $env(PDK)
    aalvo::output [file join $root build]

    # ------------------------------------------------------------------------
    # Device rows
    # ------------------------------------------------------------------------

    aalvo::device device_nmos_min  -type nmos -width 0.3  -length 0.45 -fingers 1
    aalvo::device device_nmos_wide -type nmos -width 20   -length 1    -fingers 4
    aalvo::device device_pmos_min  -type pmos -width 0.6  -length 0.4  -fingers 2
    aalvo::device device_pmos_long -type pmos -width 10   -length 10   -fingers 1

    # ------------------------------------------------------------------------
    # Guard rings
    # ------------------------------------------------------------------------

    aalvo::device ring_nmos_core -type nmos -width 4 -length 1   -fingers 2
    aalvo::device ring_pmos_core -type pmos -width 3 -length 0.5 -fingers 3
    aalvo::guard_ring ring_nmos_single -type ptap -around ring_nmos_core
    aalvo::guard_ring ring_nmos_double -type ptap -around ring_nmos_core -rings 2
    aalvo::guard_ring ring_pmos_double -type ntap -around ring_pmos_core -rings 2 -width 0.6

    # ------------------------------------------------------------------------
    # Mirror arrays
    # ------------------------------------------------------------------------

    aalvo::mirror_array dac_array -type nmos -width 2 -length 8 \
        -ratios {4 1 2 4 8} -names {REF B0 B1 B2 B3} -cascode_length 1
    aalvo::mirror_array mirror_min -type nmos -width 0.6 -length 0.45 \
        -ratios {1 2 4}
    aalvo::mirror_array mirror_long -type pmos -width 2 -length 10 \
        -ratios {1 2}
    aalvo::mirror_array mirror_pmos_cascode -type pmos -width 1 -length 2 \
        -ratios {2 4} -cascode_length 0.5

    # ------------------------------------------------------------------------
    # Matched pairs
    # ------------------------------------------------------------------------

    # The source half's amplifier has an NMOS input pair, the sink half's a
    # PMOS pair, each device 8/2 in two units.
    aalvo::matched_pair pair_nmos_abba -type nmos -width 8 -length 2 -pattern abba
    aalvo::matched_pair pair_nmos_quad -type nmos -width 8 -length 2 -pattern cross_quad
    aalvo::matched_pair pair_pmos_abba -type pmos -width 8 -length 2 -pattern abba
    aalvo::matched_pair pair_pmos_quad -type pmos -width 8 -length 2 -pattern cross_quad
    aalvo::matched_pair pair_nmos_ring -type nmos -width 1.2 -length 0.45 -units 2 -ring 2

    # ------------------------------------------------------------------------
    # H-bridge and shorting switches, in double rings
    # ------------------------------------------------------------------------

    aalvo::switch_array hbridge_gate -type gate -width 32 -length 0.45 -fingers 8 \
        -pmos_width 80 -pmos_length 0.4 -weights {1 1 1} -driver_width 3.6 -ring 2
    aalvo::switch_array hbridge_pmos -type pmos -width 50 -length 0.4  -fingers 5 \
        -weights {1} -ring 2
    aalvo::switch_array hbridge_nmos -type nmos -width 16 -length 0.45 -fingers 4 \
        -weights {1} -ring 2

    # ------------------------------------------------------------------------
    # DAC, trim and steering switches
    # ------------------------------------------------------------------------

    aalvo::switch_array switch_dac  -type gate -width 0.6 -length 0.45 -fingers 1 \
        -pmos_width 1.2 -pmos_length 0.4 -weights {1 2 4 8}
    aalvo::switch_array switch_trim -type pmos -width 1   -length 0.4  -fingers 1 \
        -weights {1 2 4 8 16}
    aalvo::switch_array switch_steer -type gate -width 0.6 -length 0.45 -fingers 1 \
        -pmos_width 1.2 -pmos_length 0.4 -weights {1 1}

    # ------------------------------------------------------------------------
    # Parking switches
    # ------------------------------------------------------------------------

    aalvo::switch_array park_source -type nmos -width 8  -length 0.45 -fingers 4 -weights {1}
    aalvo::switch_array park_sink   -type pmos -width 20 -length 0.4  -fingers 4 -weights {1}

    # ------------------------------------------------------------------------
    # Conveyor mirrors at channel size
    # ------------------------------------------------------------------------

    aalvo::mirror_array source_mirror -type pmos -width 1.9 -length 2 \
        -ratios {16 144 1 2 4 8 16} -names {MXP MOP T0 T1 T2 T3 T4} \
        -cascode_length 0.5 -cascoded {MOP} -inner_ports 1
    aalvo::mirror_array sink_mirror -type nmos -width 20 -length 4 \
        -ratios {1 10} -names {MXN MON} \
        -cascode_length 0.5 -cascoded {MON} -inner_ports 1
    aalvo::mirror_array polarity_mirror -type pmos -width 15 -length 2 \
        -ratios {2 2} -names {IN OUT}

    # Output mirrors and the polarity mirror in the single rings that the
    # channel gives them
    aalvo::guard_ring source_mirror_ring   -type ntap -around source_mirror
    aalvo::guard_ring sink_mirror_ring     -type ptap -around sink_mirror
    aalvo::guard_ring polarity_mirror_ring -type ntap -around polarity_mirror

    # ------------------------------------------------------------------------
    # MIM capacitors
    # ------------------------------------------------------------------------

    # The conveyor amplifiers' compensation is three 10 um plates in parallel.
    aalvo::capacitor mim_compensation -width 10   -length 10   -units 3
    aalvo::capacitor mim_min          -width 1.64 -length 1.64 -units 1
    aalvo::capacitor mim_grid         -width 5    -length 4    -units 8
    aalvo::capacitor mim_large        -width 75   -length 75   -units 1

    # ------------------------------------------------------------------------
    # Logic gates
    # ------------------------------------------------------------------------

    aalvo::gate gate_inverter    -function inverter
    aalvo::gate gate_inverter_x4 -function inverter -nmos_width 2.4 -pmos_width 4.8
    aalvo::gate gate_nand2       -function nand2
    aalvo::gate gate_nand3       -function nand3
    aalvo::gate gate_nor2        -function nor2
    aalvo::gate gate_delay       -function delay

    # ------------------------------------------------------------------------
    # Conveyor amplifiers
    # ------------------------------------------------------------------------

    # The pairs and the Miller capacitor are the cells drawn above. A body
    # tie lands at the lower edge of its strip, because the source strap lies
    # just above it, and a gate lands at the upper edge of its pad and rises
    # to clear the body's climb at the same x. A pair's ports land at the top
    # of their trunks, clear of the pair's own via pads.
    aalvo::device amp_source_tail -type nmos -width 2 -length 8  -fingers 2
    aalvo::device amp_source_load -type pmos -width 2 -length 2  -fingers 2
    aalvo::device amp_source_outp -type pmos -width 8 -length 2  -fingers 8
    aalvo::device amp_source_outn -type nmos -width 4 -length 8  -fingers 4
    aalvo::device amp_source_zero -type pmos -width 1 -length 10 -fingers 1
    aalvo::assembly amp_source -instances {
        pair  pair_nmos_abba
        tail  amp_source_tail
        ld    amp_source_load
        ls    amp_source_load
        outp  amp_source_outp
        outn  amp_source_outn
        zero  amp_source_zero
        comp  mim_compensation
    } -nets {
        TAIL  {{pair S up top} {tail D up}}
        LOAD  {{pair D1 up top} {ld D up} {ld G up top} {ls G up top}}
        STAGE {{pair D2 up top} {ls D up} {outp G up top} {zero S up}}
        ZERO  {{zero D up} {comp PLUS up}}
        VDD   {{ld S down} {ld VDD down bottom} {ls S down} {ls VDD down bottom}
               {outp S down} {outp VDD down bottom} {zero VDD down bottom}}
        VSS   {{pair VSS up top} {tail S down} {tail VSS down bottom} {outn S down}
               {outn VSS down bottom} {zero G up top}}
        INP   {{pair G1 up top}}
        INN   {{pair G2 up top}}
        OUT   {{outp D down} {outn D down} {comp MINUS down}}
        G     {{tail G up top} {outn G up top}}
    } -pins {VDD VSS INP INN OUT G}

    aalvo::device amp_sink_tail -type pmos -width 2   -length 2  -fingers 2
    aalvo::device amp_sink_load -type nmos -width 2   -length 2  -fingers 2
    aalvo::device amp_sink_outn -type nmos -width 8   -length 2  -fingers 8
    aalvo::device amp_sink_outp -type pmos -width 4   -length 2  -fingers 4
    aalvo::device amp_sink_zero -type nmos -width 0.5 -length 10 -fingers 1
    aalvo::assembly amp_sink -instances {
        pair  pair_pmos_abba
        tail  amp_sink_tail
        ld    amp_sink_load
        ls    amp_sink_load
        outn  amp_sink_outn
        outp  amp_sink_outp
        zero  amp_sink_zero
        comp  mim_compensation
    } -nets {
        TAIL  {{pair S up top} {tail D up}}
        LOAD  {{pair D1 up top} {ld D up} {ld G up top} {ls G up top}}
        STAGE {{pair D2 up top} {ls D up} {outn G up top} {zero S up}}
        ZERO  {{zero D up} {comp PLUS up}}
        VDD   {{pair VDD up top} {tail S down} {tail VDD down bottom} {outp S down}
               {outp VDD down bottom} {zero G up top}}
        VSS   {{ld S down} {ld VSS down bottom} {ls S down} {ls VSS down bottom}
               {outn S down} {outn VSS down bottom} {zero VSS down bottom}}
        INP   {{pair G1 up top}}
        INN   {{pair G2 up top}}
        OUT   {{outn D down} {outp D down} {comp MINUS down}}
        PB    {{tail G up top} {outp G up top}}
    } -pins {VDD VSS INP INN OUT PB}

    # ------------------------------------------------------------------------
    # Bias
    # ------------------------------------------------------------------------

    # Both PMOS of 1/2 share a cell, as do the seven long NMOS and the four
    # switches that hold the keep-alive stacks' inner nodes while EN is low.
    aalvo::device bias_goff  -type nmos -width 0.6 -length 0.45 -fingers 1
    aalvo::device bias_pboff -type pmos -width 1.2 -length 0.4  -fingers 1
    aalvo::device bias_pbn   -type nmos -width 1   -length 8    -fingers 1
    aalvo::device bias_pmos  -type pmos -width 1   -length 2    -fingers 1
    aalvo::device bias_long  -type nmos -width 0.3 -length 10   -fingers 1
    aalvo::device bias_park  -type nmos -width 0.3 -length 0.45 -fingers 1
    aalvo::assembly bias -instances {
        goff   bias_goff
        pboff  bias_pboff
        pbn    bias_pbn
        pbd    bias_pmos
        casp   bias_pmos
        casd   bias_long
        keepp  bias_long
        keepq  bias_long
        keepr  bias_long
        keepn  bias_long
        keepm  bias_long
        keepo  bias_long
        parkp  bias_park
        parkq  bias_park
        parkm  bias_park
        parko  bias_park
    } -nets {
        VSS  {{goff S down} {goff VSS down bottom} {pbn S down} {pbn VSS down bottom}
              {casd S down} {casd VSS down bottom} {keepp VSS down bottom}
              {keepq VSS down bottom} {keepr S down} {keepr VSS down bottom}
              {keepn VSS down bottom} {keepm VSS down bottom} {keepo S down}
              {keepo VSS down bottom} {parkp S down} {parkp VSS down bottom}
              {parkq S down} {parkq VSS down bottom} {parkm S down}
              {parkm VSS down bottom} {parko S down} {parko VSS down bottom}}
        VDD  {{pboff S down} {pboff VDD down bottom} {pbd S down} {pbd VDD down bottom}
              {casp S down} {casp VDD down bottom}}
        G    {{goff D up} {pbn G up top} {keepp G up top} {keepq G up top}
              {keepr G up top} {keepn G up top} {keepm G up top} {keepo G up top}}
        ENB  {{goff G up top} {parkp G up top} {parkq G up top} {parkm G up top}
              {parko G up top}}
        EN   {{pboff G up top}}
        PB   {{pboff D up} {pbn D up} {pbd D up} {pbd G up top} {casp G up top}}
        CASD {{casp D up} {casd D up} {casd G up top}}
        XP   {{keepp D up}}
        KP1  {{keepp S up} {keepq D up} {parkp D up}}
        KP2  {{keepq S up} {keepr D up} {parkq D up}}
        PIN  {{keepn D up}}
        KN1  {{keepn S up} {keepm D up} {parkm D up}}
        KN2  {{keepm S up} {keepo D up} {parko D up}}
    } -pins {VDD VSS G ENB EN PB CASD XP PIN}

    # ------------------------------------------------------------------------
    # Control
    # ------------------------------------------------------------------------

    # The switch sequencing, wired from its schematic in four rows
    aalvo::logic_block control -schematic cells/control.spice -rows 4
} message]} {
    puts stderr "build.tcl: $message"
    exit 1
}
exit 0

# ----------------------------------------------------------------------------
# layout.tcl    stimulator channel from its signed-off cells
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
    addpath [file join $root build mag]

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------

    # The amplifiers' input pins can only be reached from above, and the
    # control's feeds only from below, so the amplifiers stand in the lower
    # row with the other short cells and the control in the upper one with
    # the tall ones. The output mirrors are placed in their single rings;
    # the H-bridge cells hold their double rings.
    #
    # From each row outwards the trunks run the high-impedance analog nets
    # first, then VSS, the amplifier outputs and the output path, then VDD,
    # so that the logic nets meet in the middle behind two supply shields.
    # STEER_A and STEER_C switch against each other at every phase edge,
    # so the quiet code and trim lines run between them. ENB runs among
    # those quiet lines too, away from EN: side by side the two coupled
    # 122 fF and EN's fall pulled ENB 0.92 V below VSS.
    # The supply and electrode pins are labelled at the right, beside the
    # H-bridge, so that the logic's supply current does not flow through the
    # trunk between HG and the VSS pin.
    aalvo::block stim_channel \
        -schematic channel/stim_channel.spice \
        -cells {
            XSRC source_mirror_ring
            XSNK sink_mirror_ring
            XPOL polarity_mirror_ring
        } \
        -below {XBIAS XBITS XSTEER XAMPS XAMPK XTRIM XPARKA XPARKC} \
        -above {XDAC XPOL XSRC XSNK XCTL XHB XHV XHG} \
        -landings build/channel/landings.tcl \
        -order {
            XP XMOP XN XMON PIN IDAC IREF CASD PB B0 B1 B2 B3 T0 T1 T2 T3 T4
            VSS CASP CASN SRC SNK E1 E2 VDD
            STEER_A CODE0 CODE1 CODE2 CODE3 ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
            ANODIC CATHODIC SHORT SA SC SS HV HG PA PC EN STEER_C
        } \
        -right {VDD VSS E1 E2} \
        -widths {
            VDD  2
            VSS  2
            E1   1
            E2   1
            SRC  1
            SNK  1
        }
} message]} {
    puts stderr "layout.tcl: $message"
    exit 1
}
exit 0

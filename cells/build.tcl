# ----------------------------------------------------------------------------
# build.tcl    draws every signed-off primitive cell
# ----------------------------------------------------------------------------

# Magic goes on to its console after a script error and then exits 0, so
# every error is caught here and turned into a non-zero exit.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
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
} message]} {
    puts stderr "build.tcl: $message"
    exit 1
}
exit 0

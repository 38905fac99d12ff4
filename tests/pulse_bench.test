# ----------------------------------------------------------------------------
# pulse_bench.test    pulse bench on the channel and two planted bugs
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set channel [file join $root channel stim_channel.spice]
set cells   [file join $root cells]
set cases   [file join $root tests cases pulse_bugs]
set work    [file join $root build tests pulse_bench [pid]]

set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# Rows that the bugs must fail
set settle_limit    1.0
set ripple_limit    1.0
set excursion_limit 0.3

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc kit_folder {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isfile [file join $folder .spiceinit]]} {
        return -code error "no .spiceinit in $folder"
    }
    return $folder
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Header of the ff_cold_high corner, as signoff writes one
proc write_header {path} {
    set models [file join [kit_folder] models]
    write_text $path [join [list \
        ".lib $models/cornerMOSlv.lib mos_ff" \
        ".lib $models/cornerMOShv.lib mos_ff" \
        ".lib $models/cornerRES.lib res_bcs" \
        ".lib $models/cornerCAP.lib cap_bcs" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_ff" \
        ".option seed=1 method=gear maxord=1" \
        ".temp -40" \
        ".param vdd=3.6" ""] \n]
}

# Channel and cells copied into a case folder, patched if a patch is given
proc prepare_case {name patch} {
    global work channel cells
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir [file join $folder channel]
    file copy $channel [file join $folder channel stim_channel.spice]
    file copy $cells [file join $folder cells]
    if {$patch ne ""} {
        if {[catch {exec patch -p1 -s -d $folder -i $patch} output]} {
            return -code error "patch $patch did not apply: $output"
        }
    }
    write_header [file join $folder header.spice]
    return $folder
}

# Figures of benches/pulse.py for some cases, run on the copy in folder,
# or only measured from its raw files when simulate is 0. The measure alone
# checks the raw files for every node of the copy's netlist too.
proc run_pulse {folder simulate args} {
    global env root
    set env(SIGNOFF_HEADER)     [file join $folder header.spice]
    set env(SIGNOFF_NETLIST)    [file join $folder channel stim_channel.spice]
    set env(SIGNOFF_DIR)        $folder
    set env(SPICE_USERINIT_DIR) [kit_folder]
    set command [list python3 [file join $root benches pulse.py] --cases {*}$args]
    if {!$simulate} {
        lappend command --raw-folder $folder --netlist $env(SIGNOFF_NETLIST)
    }
    if {[catch {exec -ignorestderr {*}$command 2>@1} output]} {
        return -code error "pulse.py failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                return -code error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "no figure $name"
    }
    return [dict get $figures $name]
}

# Second measurement of one raw file by ngspice's own measures. Settling is
# the last crossing of the 1 % band, ripple the span of max and min over the
# last 50 us, excursion the named node's largest step past the rails.
proc ngspice_measures {raw start end node} {
    global work
    set deck [file join [file dirname $raw] second.sp]
    write_text $deck [join [list \
        "second measurement" \
        ".control" \
        "load $raw" \
        "meas tran final avg i(ve1) from=[expr {$end - 5e-6}] to=$end" \
        "let band = 0.01 * abs(final)" \
        "let outside = abs(i(ve1) - final) - band" \
        "meas tran crossing when outside=0 cross=last from=$start to=$end" \
        "meas tran high max i(ve1) from=[expr {$end - 50e-6}] to=$end" \
        "meas tran low min i(ve1) from=[expr {$end - 50e-6}] to=$end" \
        "meas tran level avg i(ve1) from=[expr {$end - 50e-6}] to=$end" \
        "let settle_us = (crossing - $start) * 1e6" \
        "let ripple_pct = 100 * (high - low) / abs(level)" \
        "let above = vecmax(v($node) - v(vdd))" \
        "let below = vecmax(v(vss) - v($node))" \
        "echo \"second_settle_us = \$&settle_us\"" \
        "echo \"second_ripple_pct = \$&ripple_pct\"" \
        "echo \"second_above_v = \$&above\"" \
        "echo \"second_below_v = \$&below\"" \
        ".endc" ".end" ""] \n]
    # ngspice exits 1 in batch mode when a deck holds no circuit, so its
    # exit code says nothing here; every figure must be in its output
    catch {exec -ignorestderr ngspice -b $deck 2>@1} log
    set figures [dict create]
    foreach name {second_settle_us second_ripple_pct second_above_v second_below_v} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            return -code error "no figure $name from ngspice:\n$log"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Clean channel at ff_cold_high
# ----------------------------------------------------------------------------

set clean [prepare_case clean ""]

test pulse_bench-1.0 {the clean channel settles and rings within the rows} -body {
    set figures [run_pulse $clean 1 fullscale_1k code1_1k]
    list [expr {[figure $figures settle_us] < $settle_limit}] \
         [expr {[figure $figures ripple_pct] < $ripple_limit}]
} -result {1 1}

# The second pulse's anodic input crosses VDD/2 at 440.0005 us, and starts
# to fall at 540.001 us, where the window ends
test pulse_bench-1.1 {settling and ripple agree with ngspice's own measures} -body {
    set raw [file join $clean pulse_fullscale_1k.raw]
    set first [run_pulse $clean 0 fullscale_1k]
    set second [ngspice_measures $raw 440.0005e-6 540.001e-6 xdut.casp]
    set settle [figure $first fullscale_1k_anodic_settle_us]
    set ripple [figure $first fullscale_1k_anodic_ripple_pct]
    list [expr {abs($settle - [dict get $second second_settle_us]) < 0.02 * $settle + 0.005}] \
         [expr {abs($ripple - [dict get $second second_ripple_pct]) < 0.05 * $ripple + 1e-4}]
} -result {1 1}

test pulse_bench-1.2 {the excursion agrees with ngspice's own measure at its node} -body {
    set output [exec -ignorestderr python3 [file join $root benches pulse.py] \
        --raw-folder $clean --cases fullscale_1k 2>@1]
    if {![regexp -line {^fullscale_1k: largest excursion at v\(([^)]+)\)$} $output -> node]} {
        return -code error "no excursion node in:\n$output"
    }
    regexp -line {^fullscale_1k_excursion_v = (\S+)$} $output -> excursion
    set second [ngspice_measures [file join $clean pulse_fullscale_1k.raw] 440.0005e-6 540.001e-6 $node]
    set measured [expr {max([dict get $second second_above_v], [dict get $second second_below_v])}]
    expr {abs($excursion - $measured) < 1e-3}
} -result 1

# ----------------------------------------------------------------------------
# Planted bugs
# ----------------------------------------------------------------------------

test pulse_bench-2.0 {MOS Miller capacitors restored fail ripple at code 1} -body {
    set folder [prepare_case mos_miller [file join $cases mos_miller.patch]]
    set figures [run_pulse $folder 1 code1_1k]
    expr {[figure $figures ripple_pct] > $ripple_limit}
} -result 1

test pulse_bench-2.1 {parking switches removed fail settling} -body {
    set folder [prepare_case no_parking [file join $cases no_parking.patch]]
    set figures [run_pulse $folder 1 fullscale_1k]
    expr {[figure $figures settle_us] > $settle_limit}
} -result 1

cleanupTests

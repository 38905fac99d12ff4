# ----------------------------------------------------------------------------
# conveyor_hand.test    hand estimates against the conveyor mirror benches
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set work  [file join $root build tests conveyor_hand [pid]]

# The shell's default PDK names another kit, and ngspice would otherwise
# start one thread per core.
set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# Largest ratio between a bench's error and the hand estimate
set tolerance 1.5

# Largest error, in percent, where an output is held at the input's drain
set held_limit 1e-4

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

# Log of one ngspice run
proc run_deck {deck} {
    global env
    set env(SPICE_USERINIT_DIR) [kit_folder]
    set log [file rootname $deck].log
    if {[catch {exec -ignorestderr ngspice -b -o $log $deck} output]} {
        return -code error "ngspice failed on $deck: $output"
    }
    if {![file isfile $log]} {
        return -code error "ngspice wrote no log for $deck"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error( on|:)|not available|simulation\(s\) aborted} $line]} {
            return -code error "ngspice reported a problem in $log: $line"
        }
    }
    return $text
}

# Figure printed as name = number
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        return -code error "no figure $name in the log"
    }
    if {![string is double -strict $value]} {
        return -code error "figure $name is not a number: $value"
    }
    return $value
}

# Figures of one log, by prefix
proc read_figures {text prefix names} {
    global figures
    foreach name $names {
        set figures($prefix.$name) [figure $text $name]
    }
    return [llength $names]
}

# Bench deck on the schematic at tt, as signoff sim --schematic writes it
proc write_bench {bench cell path} {
    global root
    set channel [open [file join $root benches $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include [file join $root cells $cell.spice]"]
    lappend deck {*}[lrange $lines 1 end]

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Sign as -1, 0 or 1
proc sign {value} {
    return [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
}

# ----------------------------------------------------------------------------
# Hand deck
# ----------------------------------------------------------------------------

# A unit of each array stands at the input's drain, half a step beyond and
# a full step beyond. A cascode stack stands at the channel's output voltage
# and at the end of the cascode run, with its gate where an ideal amplifier
# puts it at the first.
set hand_body {
VDD  VDD  0  {vdd}
VSS  VSS  0  0

* ----------------------------------------------------------------------------
* Source mirror
* ----------------------------------------------------------------------------

XSOURCE_INPUT      SOURCE_GATE      SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=30.4u  l=2u   ng=32
ISOURCE            SOURCE_GATE      0            9.6u
XSOURCE_0          SOURCE_0         SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=1.9u   l=2u   ng=2
XSOURCE_1          SOURCE_1         SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=1.9u   l=2u   ng=2
XSOURCE_2          SOURCE_2         SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=1.9u   l=2u   ng=2
BSOURCE_0          SOURCE_0         0            V = v(SOURCE_GATE)
BSOURCE_1          SOURCE_1         0            V = v(SOURCE_GATE) - {source_step} / 2
BSOURCE_2          SOURCE_2         0            V = v(SOURCE_GATE) - {source_step}

* MOP and the 31 trim units under MOP's cascode
XSOURCE_MIRROR_A   SOURCE_INNER_A   SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=332.5u l=2u   ng=350
XSOURCE_CASCODE_A  SOURCE_PORT_A    SOURCE_CAS   SOURCE_INNER_A   VDD  sg13_hv_pmos w=273.6u l=0.5u ng=288
XSOURCE_MIRROR_B   SOURCE_INNER_B   SOURCE_GATE  VDD              VDD  sg13_hv_pmos w=332.5u l=2u   ng=350
XSOURCE_CASCODE_B  SOURCE_PORT_B    SOURCE_CAS   SOURCE_INNER_B   VDD  sg13_hv_pmos w=273.6u l=0.5u ng=288
BSOURCE_AMP        SOURCE_CAS       0            V = max(0, min({vdd}, 1e6 * (v(SOURCE_GATE) - v(SOURCE_INNER_A))))
VSOURCE_PORT_A     SOURCE_PORT_A    0            {source_port}
VSOURCE_PORT_B     SOURCE_PORT_B    0            {source_port_end}

* ----------------------------------------------------------------------------
* Sink mirror
* ----------------------------------------------------------------------------

XSINK_INPUT        SINK_GATE        SINK_GATE    VSS              VSS  sg13_hv_nmos w=20u    l=4u   ng=2
ISINK              VDD              SINK_GATE    9.6u
XSINK_0            SINK_0           SINK_GATE    VSS              VSS  sg13_hv_nmos w=20u    l=4u   ng=2
XSINK_1            SINK_1           SINK_GATE    VSS              VSS  sg13_hv_nmos w=20u    l=4u   ng=2
XSINK_2            SINK_2           SINK_GATE    VSS              VSS  sg13_hv_nmos w=20u    l=4u   ng=2
BSINK_0            SINK_0           0            V = v(SINK_GATE)
BSINK_1            SINK_1           0            V = v(SINK_GATE) + {sink_step} / 2
BSINK_2            SINK_2           0            V = v(SINK_GATE) + {sink_step}

* MON under its cascode
XSINK_MIRROR_A     SINK_INNER_A     SINK_GATE    VSS              VSS  sg13_hv_nmos w=200u   l=4u   ng=20
XSINK_CASCODE_A    SINK_PORT_A      SINK_CAS     SINK_INNER_A     VSS  sg13_hv_nmos w=200u   l=0.5u ng=20
XSINK_MIRROR_B     SINK_INNER_B     SINK_GATE    VSS              VSS  sg13_hv_nmos w=200u   l=4u   ng=20
XSINK_CASCODE_B    SINK_PORT_B      SINK_CAS     SINK_INNER_B     VSS  sg13_hv_nmos w=200u   l=0.5u ng=20
BSINK_AMP          SINK_CAS         0            V = max(0, min({vdd}, 1e6 * (v(SINK_GATE) - v(SINK_INNER_A))))
VSINK_PORT_A       SINK_PORT_A      0            {sink_port}
VSINK_PORT_B       SINK_PORT_B      0            {sink_port_end}

* ----------------------------------------------------------------------------
* Polarity mirror
* ----------------------------------------------------------------------------

XPOLARITY_INPUT    POLARITY_GATE    POLARITY_GATE  VDD            VDD  sg13_hv_pmos w=30u    l=2u   ng=4
IPOLARITY          POLARITY_GATE    0              9.6u
XPOLARITY_0        POLARITY_0       POLARITY_GATE  VDD            VDD  sg13_hv_pmos w=30u    l=2u   ng=4
XPOLARITY_1        POLARITY_1       POLARITY_GATE  VDD            VDD  sg13_hv_pmos w=30u    l=2u   ng=4
XPOLARITY_2        POLARITY_2       POLARITY_GATE  VDD            VDD  sg13_hv_pmos w=30u    l=2u   ng=4
BPOLARITY_0        POLARITY_0       0              V = v(POLARITY_GATE)
BPOLARITY_1        POLARITY_1       0              V = (v(POLARITY_GATE) + {polarity_out}) / 2
VPOLARITY_2        POLARITY_2       0              {polarity_out}
}

# Probed devices and quantities
set hand_probes {
    source_0          pmos {ids gds iavl}
    source_1          pmos {ids gds}
    source_2          pmos {ids gds iavl}
    source_mirror_a   pmos {ids gds}
    source_mirror_b   pmos {ids gds}
    source_cascode_a  pmos {gm gmb gds iavl}
    source_cascode_b  pmos {gm gmb gds iavl}
    sink_0            nmos {ids gds iavl}
    sink_1            nmos {ids gds}
    sink_2            nmos {ids gds iavl}
    sink_mirror_a     nmos {ids gds}
    sink_mirror_b     nmos {ids gds}
    sink_cascode_a    nmos {gm gmb gds iavl}
    sink_cascode_b    nmos {gm gmb gds iavl}
    polarity_0        pmos {ids gds iavl}
    polarity_1        pmos {ids gds}
    polarity_2        pmos {ids gds iavl}
}

# Names the hand deck prints
proc hand_names {} {
    global hand_probes
    set names {source_gate sink_gate polarity_gate}
    foreach {device type quantities} $hand_probes {
        foreach quantity $quantities {
            lappend names ${device}_$quantity
        }
    }
    return $names
}

# The voltages come from the benches' own figures, so both decks stand at
# the same points.
proc write_hand {path} {
    global figures hand_body hand_probes
    set parameters [dict create \
        source_step      [expr {$figures(source.gate_v) - $figures(source.offset_xmop_v)}] \
        source_port      $figures(source.mop_v) \
        source_port_end  $figures(source.cascode_mop_v) \
        sink_step        [expr {$figures(sink.offset_xmon_v) - $figures(sink.gate_v)}] \
        sink_port        $figures(sink.mon_v) \
        sink_port_end    $figures(sink.cascode_mon_v) \
        polarity_out     $figures(polarity.out_v)]

    set deck [list "conveyor_hand: one-device figures of the conveyor mirrors" \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".option reltol=1e-6"]
    dict for {name value} $parameters {
        lappend deck ".param $name=$value"
    }
    lappend deck $hand_body ".control" "op"
    foreach node {source_gate sink_gate polarity_gate} {
        lappend deck "let $node = v($node)" "echo \"$node = \$&$node\""
    }
    # The PSP probe iavl is the impact-ionisation current from drain to bulk,
    # which the drain terminal carries besides the channel current ids.
    foreach {device type quantities} $hand_probes {
        foreach quantity $quantities {
            set name ${device}_$quantity
            lappend deck "let $name = abs(@n.x$device.nsg13_hv_$type\[$quantity\])" \
                "echo \"$name = \$&$name\""
        }
    }
    lappend deck ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

# Unit change over one drain step, Simpson's rule on gds / ids
proc step_change {prefix step} {
    global hand
    set ratio {}
    foreach point {0 1 2} {
        lappend ratio [expr {$hand(${prefix}_${point}_gds) / $hand(${prefix}_${point}_ids)}]
    }
    lassign $ratio first middle last
    set channel_part [expr {$step / 6.0 * ($first + 4.0 * $middle + $last)}]
    set ionisation [expr {($hand(${prefix}_2_iavl) - $hand(${prefix}_0_iavl)) / $hand(${prefix}_0_ids)}]
    return [list [expr {$channel_part + $ionisation}] $first $middle $last $ionisation]
}

# Output resistance of a cascoded stack
proc output_resistance {prefix point} {
    global hand
    set mirror_r  [expr {1.0 / $hand(${prefix}_mirror_${point}_gds)}]
    set cascode_r [expr {1.0 / $hand(${prefix}_cascode_${point}_gds)}]
    set gain [expr {$hand(${prefix}_cascode_${point}_gm) + $hand(${prefix}_cascode_${point}_gmb)}]
    return [expr {$mirror_r + $cascode_r + $gain * $mirror_r * $cascode_r}]
}

# Stack change over one output step
proc cascode_change {prefix step group_current} {
    global hand
    set start [output_resistance $prefix a]
    set end   [output_resistance $prefix b]
    set conductance [expr {(1.0 / $start + 1.0 / $end) / 2.0}]
    set channel_part [expr {$step * $conductance / $hand(${prefix}_mirror_a_ids)}]
    set ionisation [expr {($hand(${prefix}_cascode_b_iavl) - $hand(${prefix}_cascode_a_iavl)) / $group_current}]
    return [list $channel_part $ionisation $start $end]
}

# Parts of an estimate
proc detail {text} {
    puts [outputChannel] "    $text"
}

proc step_detail {parts step} {
    lassign $parts change first middle last ionisation
    detail [format "gds / ids %.5g, %.5g, %.5g 1/V over %+.4g V" $first $middle $last $step]
    detail [format "impact ionisation %+.3g %%" [expr {100 * $ionisation}]]
}

proc cascode_detail {prefix parts} {
    global hand
    lassign $parts channel_part ionisation start end
    detail [format "R_out %.5g and %.5g MOhm at %.5g uA, channel %+.5g %%" \
        [expr {$start / 1e6}] [expr {$end / 1e6}] \
        [expr {$hand(${prefix}_mirror_a_ids) * 1e6}] [expr {100 * $channel_part}]]
    detail [format "impact ionisation %.5g and %.5g pA, %+.5g %%" \
        [expr {$hand(${prefix}_cascode_a_iavl) * 1e12}] \
        [expr {$hand(${prefix}_cascode_b_iavl) * 1e12}] [expr {100 * $ionisation}]]
}

# One comparison, true where it holds
proc compare {label estimate bench} {
    global tolerance
    set ratio [expr {$bench / $estimate}]
    puts [outputChannel] [format "%-22s hand %+.5g %%, bench %+.5g %%, bench / hand %.3f" \
        $label $estimate $bench $ratio]
    expr {[sign $estimate] == [sign $bench] && [sign $estimate] != 0
        && $ratio >= 1.0 / $tolerance && $ratio <= $tolerance}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test conveyor_hand-1.0 {ngspice is on the path} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test conveyor_hand-1.1 {the source bench prints every figure} -body {
    file delete -force $work
    file mkdir $work
    set deck [file join $work source.sp]
    write_bench source_ratio source_mirror $deck
    read_figures [run_deck $deck] source {
        gate_v xmop_v mop_v mop_error_pct t0_error_pct t1_error_pct
        t2_error_pct t3_error_pct t4_error_pct code16_error_pct
        offset_xmop_v offset_mop_error_pct offset_t4_error_pct
        cascode_mop_v cascode_mop_error_pct cascode_t4_error_pct
    }
} -result 16

test conveyor_hand-1.2 {the sink bench prints every figure} -body {
    set deck [file join $work sink.sp]
    write_bench sink_ratio sink_mirror $deck
    read_figures [run_deck $deck] sink {
        gate_v xmon_v mon_v mon_error_pct offset_xmon_v offset_mon_error_pct
        cascode_mon_v cascode_mon_error_pct
    }
} -result 8

test conveyor_hand-1.3 {the polarity bench prints every figure} -body {
    set deck [file join $work polarity.sp]
    write_bench polarity_ratio polarity_mirror $deck
    read_figures [run_deck $deck] polarity {
        gate_v out_v out_error_pct held_out_error_pct
    }
} -result 4

test conveyor_hand-1.4 {the hand deck prints every figure} -body {
    set deck [file join $work hand.sp]
    write_hand $deck
    set text [run_deck $deck]
    foreach name [hand_names] {
        set hand($name) [figure $text $name]
    }
    expr {[array size hand] == [llength [hand_names]]}
} -result 1

# ----------------------------------------------------------------------------
# Consistency
# ----------------------------------------------------------------------------

test conveyor_hand-2.0 {both decks bias the input devices alike} -body {
    set worst 0.0
    foreach array {source sink polarity} {
        set difference [expr {abs($figures($array.gate_v) - $hand(${array}_gate))}]
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst < 1e-5}
} -result 1

test conveyor_hand-2.1 {outputs held at the input's drain are within the limit} -body {
    set names {
        source.mop_error_pct source.t0_error_pct source.t1_error_pct
        source.t2_error_pct source.t3_error_pct source.t4_error_pct
        source.code16_error_pct sink.mon_error_pct polarity.held_out_error_pct
    }
    set outside {}
    foreach name $names {
        if {abs($figures($name)) > $held_limit} {
            lappend outside $name $figures($name)
        }
    }
    set outside
} -result {}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test conveyor_hand-3.0 {source mirror with XMOP one step below MXP's drain} -body {
    set step [expr {$figures(source.gate_v) - $figures(source.offset_xmop_v)}]
    set parts [step_change source $step]
    set estimate [expr {100 * [lindex $parts 0]}]
    set result [list [compare "source offset, MOP" $estimate $figures(source.offset_mop_error_pct)] \
        [compare "source offset, T4" $estimate $figures(source.offset_t4_error_pct)]]
    step_detail $parts $step
    set result
} -result {1 1}

test conveyor_hand-3.1 {source mirror with the cascode alone} -body {
    set step [expr {$figures(source.mop_v) - $figures(source.cascode_mop_v)}]
    set mop_current [expr {144 * 9.6e-6 / 16}]
    set parts [cascode_change source $step $mop_current]
    lassign $parts channel_part ionisation
    set result [list [compare "source cascode, MOP" [expr {100 * ($channel_part + $ionisation)}] \
            $figures(source.cascode_mop_error_pct)] \
        [compare "source cascode, T4" [expr {100 * $channel_part}] \
            $figures(source.cascode_t4_error_pct)]]
    cascode_detail source $parts
    set result
} -result {1 1}

test conveyor_hand-3.2 {sink mirror with XMON one step above MXN's drain} -body {
    set step [expr {$figures(sink.offset_xmon_v) - $figures(sink.gate_v)}]
    set parts [step_change sink $step]
    set result [compare "sink offset, MON" [expr {100 * [lindex $parts 0]}] \
        $figures(sink.offset_mon_error_pct)]
    step_detail $parts $step
    set result
} -result 1

test conveyor_hand-3.3 {sink mirror with the cascode alone} -body {
    set step [expr {$figures(sink.cascode_mon_v) - $figures(sink.mon_v)}]
    set parts [cascode_change sink $step [expr {10 * 9.6e-6}]]
    lassign $parts channel_part ionisation
    set result [compare "sink cascode, MON" [expr {100 * ($channel_part + $ionisation)}] \
        $figures(sink.cascode_mon_error_pct)]
    cascode_detail sink $parts
    set result
} -result 1

test conveyor_hand-3.4 {polarity mirror with OUT at MXN's drain voltage} -body {
    set step [expr {$figures(polarity.gate_v) - $figures(polarity.out_v)}]
    set parts [step_change polarity $step]
    set result [compare "polarity, OUT" [expr {100 * [lindex $parts 0]}] \
        $figures(polarity.out_error_pct)]
    step_detail $parts $step
    set result
} -result 1

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# Read the counts before cleanupTests, which resets them to zero.
set failed  $tcltest::numTests(Failed)
set skipped $tcltest::numTests(Skipped)
cleanupTests
if {$failed || $skipped} {
    puts "kept the decks and logs in $work"
    exit 1
}
file delete -force $work

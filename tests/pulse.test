# ----------------------------------------------------------------------------
# pulse.test    pulse bench figures, edge charge and probe lists
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benches pulse.py]
set nodes   [file join $root benches channel_nodes.py]
set cases   [file join $root tests cases pulse]
set work    [file join $root build tests pulse [pid]]

# The raw files come from tests/cases/pulse/make_raw.py. Every phase lasts
# 100 us (cathodic from 10 us, anodic from 120 us), the final current is
# 96 uA and VDD is 3.3 V unless a test says otherwise. Each phase input
# falls in 1 ns, so the measuring window ends 0.5 ns before the middle of
# its fall, and the phase switch control (SC, SA) falls 30 ns after it.

# The probe generator reads the schematic's path from the project's root.
cd $root

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs a command; returns its exit code and its output.
proc outcome {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return -code error "[lindex $args 1] did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

# Copies raw files to a fresh folder under the names of their cases and
# measures those cases; files is a list of case and file name. The files
# end in .txt (ASCII) or .bin, because the project ignores *.raw. Further
# arguments go to pulse.py.
proc measure {files args} {
    global script cases work
    file delete -force $work
    file mkdir $work
    foreach {case name} $files {
        if {$name ne ""} {
            file copy [file join $cases $name] [file join $work pulse_$case.raw]
        }
    }
    return [outcome python3 $script --raw-folder $work --cases {*}[dict keys $files] {*}$args]
}

# Printed values of the named figures, for a measure that must pass
proc figures {files names} {
    lassign [measure $files] status output
    if {$status != 0} {
        return -code error "pulse.py failed: $output"
    }
    return [values $output $names]
}

proc values {output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            return -code error "no $name in: $output"
        }
        lappend values $value
    }
    return $values
}

# Exit code, whether any worst figure was printed, and the error lines
proc failure {files args} {
    lassign [measure $files {*}$args] status output
    set worst [regexp -line {^(settle_us|ripple_pct|excursion_v|excursion_out_v) =} $output]
    return [list $status $worst {*}[lsearch -all -inline -glob [split $output "\n"] pulse.py:*]]
}

# Nets of a .save list after the line of bench vectors
proc saved {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set nets {}
    foreach line [lrange [lsearch -all -inline -glob $lines .save*] 1 end] {
        lappend nets {*}[lrange $line 1 end]
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Figures of one case
# ----------------------------------------------------------------------------

# Cathodic, -96 uA: zero for 0.5 us after the edge, then an exponential of
# tau = 1 us, so 0.5 + ln(100) = 5.10517 us. Anodic: from 1.5 times the
# final value down with tau = 2 us, so 0.5 exp(-t / tau) = 0.01 gives
# t = 2 ln(50) = 7.82405 us.
#
# The final value is the mean of the last 5 us of the window, which ends
# 0.5 ns short of the ripple's last peak, so the ripple (peaks u, 0.24 uA
# cathodic and 0.12 uA anodic) adds -1.99975e-4 u to it. That is a
# fraction e = 4.99937e-7 (cathodic) and -2.49969e-7 (anodic) of the
# final value. Cathodic: exp(-x) = 0.01 - 0.99 e, x = 4.60517 + 99 e, so
# 5.10522 us. Anodic: exp(-t / tau) = 0.02 + 2.02 e, so
# t = 2 (ln(50) + 101 e) = 7.82410 us.
test pulse-1.0 {settling from below, from above and after a delay} -body {
    figures {fullscale_1k hand.txt} {fullscale_1k_cathodic_settle_us fullscale_1k_anodic_settle_us}
} -result {5.10522 7.8241}

# Ripple of 0.96 uA and 0.48 uA peak to peak about -96 and 96 uA. Its mean
# is zero over the last 5 us and the last 50 us, and over no other window.
test pulse-1.1 {ripple and current of each phase} -body {
    figures {fullscale_1k hand.txt} {
        fullscale_1k_cathodic_ripple_pct fullscale_1k_anodic_ripple_pct
        fullscale_1k_cathodic_current_ua fullscale_1k_anodic_current_ua
    }
} -result {1 0.5 -96 96}

# xdut.casp reaches VDD + 0.25 V and xdut.casn VSS - 0.1 V. E1 reaches
# VDD + 2 V, its piece xdut.e1__a_1_2t0 VDD + 1.5 V and the inner node
# xdut.xhb.xn0#dbody VSS - 1 V, and none of them counts.
test pulse-1.2 {excursion above VDD, without E1, its pieces and inner nodes} -body {
    lassign [measure {fullscale_1k hand.txt}] status output
    list $status [values $output fullscale_1k_excursion_v] \
        [regexp -inline -line {^fullscale_1k: largest excursion at .*$} $output]
} -result {0 0.25 {{fullscale_1k: largest excursion at v(xdut.casp)}}}

test pulse-1.3 {a binary file reads to the figures of its ASCII twin} -body {
    lassign [measure {fullscale_1k hand.txt}] ascii_status ascii
    lassign [measure {fullscale_1k hand_binary.bin}] binary_status binary
    list $ascii_status $binary_status [expr {$ascii eq $binary}] \
        [values $binary {fullscale_1k_anodic_settle_us settle_us}]
} -result {0 0 1 {7.8241 7.8241}}

# Linear ramps over 10 us and 20 us enter the band at 99 % of them
test pulse-1.4 {linear ramps, no ripple and no channel net} -body {
    lassign [measure {fullscale_1k ramp.txt}] status output
    list $status [values $output {
        fullscale_1k_cathodic_settle_us fullscale_1k_anodic_settle_us
        fullscale_1k_cathodic_ripple_pct fullscale_1k_excursion_v
    }] [regexp -inline -line {^fullscale_1k: largest excursion at .*$} $output]
} -result {0 {9.9 19.8 0 0} {{fullscale_1k: largest excursion at no node}}}

# Each phase ramps in 1 us to 1.01 % off its final value (cathodic beyond
# -96 uA, anodic short of 96 uA), holds it until 30 us and 40 us, then
# steps in 1 ns to the final value and crosses the band edge 0.01 ns later.
test pulse-1.5 {a tail 1.01 % off holds the settling until it ends} -body {
    figures {fullscale_1k tail_past.txt} {fullscale_1k_cathodic_settle_us fullscale_1k_anodic_settle_us}
} -result {30 40}

# The same tails at 0.99 % are inside the band, so each phase settles on
# its 1 us ramp: 0.99 / 1.0099 and 0.99 / 0.9901 us.
test pulse-1.6 {a tail 0.99 % off is settled} -body {
    figures {fullscale_1k tail_inside.txt} {fullscale_1k_cathodic_settle_us fullscale_1k_anodic_settle_us}
} -result {0.980295 0.999899}

# xdut.casp reaches VDD + 0.1 V, then xdut.casn VSS - 0.3 V
test pulse-1.7 {excursion below VSS} -body {
    lassign [measure {fullscale_1k tail_past.txt}] status output
    list $status [values $output fullscale_1k_excursion_v] \
        [regexp -inline -line {^fullscale_1k: largest excursion at .*$} $output]
} -result {0 0.3 {{fullscale_1k: largest excursion at v(xdut.casn)}}}

# First pulse: 90 uA, tau = 2 us (9.21034 us) and 1.2 % ripple. Second
# pulse: 96 uA, ramps of 5 us (4.95 us) and 0.5 % ripple.
test pulse-1.8 {the second of two pulses is measured} -body {
    figures {fullscale_1k two_pulses.txt} {
        fullscale_1k_cathodic_settle_us fullscale_1k_anodic_settle_us
        fullscale_1k_cathodic_ripple_pct fullscale_1k_anodic_ripple_pct
        fullscale_1k_cathodic_current_ua fullscale_1k_anodic_current_ua
    }
} -result {4.95 4.95 0.5 0.5 -96 96}

# ----------------------------------------------------------------------------
# Window end and edge charge
# ----------------------------------------------------------------------------

# Ramps to -96 and 96 uA in 10 us without ripple, and a 5 % dip at one point
# of each phase: at the middle of the input's fall, the first point past
# the window, or 0.5 ns before the window's end, its last point but one.
# The row's limit is 1 %.
test pulse-5.0 {a dip one point after the window's end passes ripple, both phases} -body {
    figures {fullscale_1k dip_after.txt} {fullscale_1k_cathodic_ripple_pct fullscale_1k_anodic_ripple_pct}
} -result {0 0}

test pulse-5.1 {the same dip one point before the end fails ripple, both phases} -body {
    lassign [figures {fullscale_1k dip_before.txt} \
        {fullscale_1k_cathodic_ripple_pct fullscale_1k_anodic_ripple_pct}] cathodic anodic
    list [expr {$cathodic > 1.0}] [expr {$anodic > 1.0}]
} -result {1 1}

# The current holds 96 uA from the window's end, 0.5 ns before the middle
# of the fall, until 10 ns after it, steps in 1 ns to 24 uA and holds that
# until its switch opens 30 ns after the fall:
# 96 x 10.5 + 60 x 1 + 24 x 19 = 1524 fC, negative in the cathodic phase.
test pulse-5.2 {edge charge of a known step agrees with the hand calculation} -body {
    lassign [figures {fullscale_1k edge_step.txt} {
        fullscale_1k_cathodic_edge_charge_fc fullscale_1k_anodic_edge_charge_fc edge_charge_fc
    }] cathodic anodic worst
    list [expr {abs($cathodic + 1524) < 15.24}] [expr {abs($anodic - 1524) < 15.24}] \
        [expr {abs($worst - 1524) < 15.24}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Worst over cases
# ----------------------------------------------------------------------------

# Settling: tail_past 40 us, hand 7.8241 us, ramp 19.8 us. Ripple:
# tail_past 1.2 %, hand 1 %, ramp 0. Excursion: tail_past 0.3 V below VSS,
# hand 0.25 V above VDD, ramp none.
test pulse-2.0 {the larger settling time wins when it comes first} -body {
    figures {fullscale_1k tail_past.txt code8_25k hand.txt} settle_us
} -result {40}

test pulse-2.1 {the larger settling time wins when it comes last} -body {
    figures {fullscale_1k hand.txt code8_25k tail_past.txt} settle_us
} -result {40}

test pulse-2.2 {the larger ripple and excursion win when they come first} -body {
    figures {fullscale_1k tail_past.txt code8_25k hand.txt code1_1k ramp.txt} {ripple_pct excursion_v}
} -result {1.2 0.3}

# code1_1k has no settling figure, so the 40 us of tail_past there is left
# out and the worst is ramp's 19.8 us.
test pulse-2.3 {the larger ripple and excursion win when they come last} -body {
    figures {fullscale_1k ramp.txt code8_25k hand.txt code1_1k tail_past.txt} \
        {ripple_pct excursion_v settle_us}
} -result {1.2 0.3 19.8}

test pulse-2.4 {code1_1k gives ripple but no settling time} -body {
    lassign [measure {fullscale_1k ramp.txt code1_1k tail_past.txt}] status output
    list $status [regexp -all -inline -line {^code1_1k_\w+} $output]
} -result [list 0 [list \
    code1_1k_cathodic_ripple_pct code1_1k_cathodic_current_ua code1_1k_cathodic_edge_charge_fc \
    code1_1k_anodic_ripple_pct code1_1k_anodic_current_ua code1_1k_anodic_edge_charge_fc \
    code1_1k_excursion_v]]

# The 0.3 V of fullscale_25k must stay out of excursion_v, which is hand's
test pulse-2.5 {fullscale_25k gives only currents, edge charges and excursion_out_v} -body {
    lassign [measure {fullscale_1k hand.txt fullscale_25k tail_past.txt}] status output
    list $status [regexp -all -inline -line {^fullscale_25k_\w+} $output] \
        [values $output {excursion_v excursion_out_v settle_us ripple_pct}]
} -result [list 0 [list \
    fullscale_25k_cathodic_current_ua fullscale_25k_cathodic_edge_charge_fc \
    fullscale_25k_anodic_current_ua fullscale_25k_anodic_edge_charge_fc fullscale_25k_excursion_v] \
    {0.25 0.3 7.8241 1}]

# EN falls in mid-phase, so en_fall_1k gives its excursion alone. The
# keep-alive node's 0.4 V below VSS is larger than CASP's 0.2 V above VDD,
# and it counts in excursion_v because the case is in compliance.
test pulse-2.6 {en_fall_1k gives only its excursion, counted in excursion_v} -body {
    lassign [measure {en_fall_1k en_fall.txt}] status output
    list $status [regexp -all -inline -line {^en_fall_1k_\w+} $output] \
        [values $output {excursion_v}] \
        [regexp -line {^en_fall_1k: largest excursion at v\(xdut\.xbias\.kn2\)$} $output]
} -result {0 en_fall_1k_excursion_v 0.4 1}

test pulse-2.7 {the larger excursion wins when it comes at the second EN fall} -body {
    lassign [measure {en_fall_1k en_fall.txt fullscale_1k hand.txt}] status output
    values $output {excursion_v}
} -result 0.4

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test pulse-3.9 {an EN that falls once in en_fall_1k fails} -body {
    failure {en_fall_1k en_fall_once.txt}
} -result {1 0 {pulse.py: /*/pulse_en_fall_1k.raw: EN falls 1 times, 2 expected}} -match glob

test pulse-3.0 {a missing raw file fails} -body {
    failure {fullscale_1k {}}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: cannot read: No such file or directory}} -match glob

# No. Points reads l40, with a letter l for the digit 1
test pulse-3.1 {a garbled header fails} -body {
    failure {fullscale_1k garbled_header.txt}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: no variable or point count in the header}} -match glob

# The ramp file holds 54 points of 8 doubles, and its last 8 bytes are cut off
test pulse-3.2 {a truncated binary body fails} -body {
    failure {fullscale_1k truncated.bin}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: 3448 bytes of data, 3456 expected}} -match glob

test pulse-3.3 {a NaN current fails} -body {
    failure {fullscale_1k nan.txt}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: i(ve1) holds a value that is not finite}} -match glob

test pulse-3.4 {a control that rises and never falls fails} -body {
    failure {fullscale_1k never_falls.txt}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: anodic rises at 120.000 us and never falls}} -match glob

# Two pulses stopped at 435 us, after the second cathodic phase
test pulse-3.5 {a file that ends between the phases of a pulse fails} -body {
    failure {fullscale_1k gap_end.txt}
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: 2 cathodic and 1 anodic phases, the last pulse is not whole}} \
    -match glob

test pulse-3.6 {a good case and a missing one give no worst figure} -body {
    failure {fullscale_1k hand.txt code8_25k {}}
} -result {1 0 {pulse.py: /*/pulse_code8_25k.raw: cannot read: No such file or directory}} -match glob

test pulse-3.7 {without a raw folder or SIGNOFF_DIR it fails} -setup {
    set saved_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [outcome python3 $script --cases fullscale_1k] status output
    list $status $output
} -cleanup {
    if {$saved_dir ne ""} {
        set env(SIGNOFF_DIR) $saved_dir
    }
} -result {1 {pulse.py: SIGNOFF_DIR is not set; the runner works as a signoff command bench}}

# ----------------------------------------------------------------------------
# Probe list
# ----------------------------------------------------------------------------

# hand_nets.spice holds the 7 channel nets of hand.txt, one of them a
# piece of E1 as an extraction names it, and the bench adds 5 vectors.
test pulse-4.0 {a raw file with every probe of a flat netlist passes} -body {
    lassign [measure {fullscale_1k hand.txt} --netlist [file join $cases hand_nets.spice]] status output
    list $status [values $output {probe_count fullscale_1k_excursion_v}]
} -result {0 {12 0.25}}

# Port OUT is the top's own, TAP and BIAS are internal, and MID is inside
# each leaf. XB's VSS is ground, so its nets on VSS vanish.
test pulse-4.1 {a two-level netlist flattens to the simulator's names} -setup {
    file mkdir $work
} -body {
    set probes [file join $work probes.spice]
    lassign [outcome python3 $nodes [file join $cases two_level.spice] --output $probes] status output
    list $status [saved $probes]
} -cleanup {
    file delete -force $work
} -result {0 {v(in) v(out) v(xdut.bias) v(xdut.tap) v(xdut.xa.mid) v(xdut.xb.mid)}}

test pulse-4.2 {a missing schematic fails and writes nothing} -setup {
    file mkdir $work
} -body {
    set probes [file join $work probes.spice]
    lassign [outcome python3 $nodes [file join $cases none.spice] --output $probes] status output
    list $status $output [file exists $probes]
} -cleanup {
    file delete -force $work
} -result {1 {channel_nodes.py: /*/none.spice: cannot read: No such file or directory} 0} -match glob

test pulse-4.3 {an instance with too few nets fails} -setup {
    file mkdir $work
} -body {
    set probes [file join $work probes.spice]
    lassign [outcome python3 $nodes [file join $cases wrong_count.spice] --output $probes] status output
    list $status $output [file exists $probes]
} -cleanup {
    file delete -force $work
} -result {1 {channel_nodes.py: xb in stim_channel gives 3 nets to leaf, which has 4 ports} 0}

test pulse-4.4 {a netlist without stim_channel fails} -setup {
    file mkdir $work
} -body {
    set probes [file join $work probes.spice]
    lassign [outcome python3 $nodes [file join $cases no_top.spice] --output $probes] status output
    list $status $output [file exists $probes]
} -cleanup {
    file delete -force $work
} -result {1 {channel_nodes.py: /*/no_top.spice: no subcircuit stim_channel} 0} -match glob

# absent_net.spice is hand_nets.spice with CASD, which hand.txt lacks
test pulse-4.5 {a probed node absent from the raw file fails and is named} -body {
    failure {fullscale_1k hand.txt} --netlist [file join $cases absent_net.spice]
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: 1 of 13 probed nodes are not in the raw file: v(xdut.casd)}} \
    -match glob

test pulse-4.6 {the probe check alone fails on the same node} -body {
    failure {fullscale_1k hand.txt} --check-probes --netlist [file join $cases absent_net.spice]
} -result {1 0 {pulse.py: /*/pulse_fullscale_1k.raw: 1 of 13 probed nodes are not in the raw file: v(xdut.casd)}} \
    -match glob

test pulse-4.7 {a netlist without the anodic switch control fails} -body {
    failure {fullscale_1k hand.txt} --netlist [file join $cases no_switch.spice]
} -result {1 0 {pulse.py: /*/no_switch.spice: no net xdut.sa to probe}} -match glob

# A net x1.n of the schematic is x1_n in the flat extraction, whose nets
# are split into NET__* pieces. make layout netlist builds the extraction.
test pulse-4.8 {the extraction holds every schematic net and more nodes} -body {
    set extracted [file join $root build channel stim_channel_rc.spice]
    if {![file isfile $extracted]} {
        return -code error "$extracted is not built; run make layout netlist"
    }
    lassign [outcome python3 $nodes [file join $root channel stim_channel.spice]] schematic_status schematic
    lassign [outcome python3 $nodes $extracted] extracted_status flat
    if {$schematic_status != 0 || $extracted_status != 0} {
        return -code error "channel_nodes.py failed: $schematic $flat"
    }
    set schematic [split [string tolower $schematic] \n]
    set flat [split [string tolower $flat] \n]
    set nodes_found [dict create]
    set nets_found [dict create]
    foreach node $flat {
        dict set nodes_found $node 1
        dict set nets_found [lindex [split [string map {__ \x00} $node] \x00] 0] 1
    }
    set missing {}
    foreach net $schematic {
        if {[string match xdut.* $net]} {
            set net xdut.[string map {. _} [string range $net 5 end]]
        }
        if {![dict exists $nodes_found $net]} {
            lappend missing $net
        }
    }
    list $missing [expr {[dict size $nets_found] >= [llength $schematic]}] \
        [expr {[llength $flat] > [llength $schematic]}]
} -result {{} 1 1}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

file delete -force $work

# Read the counts before cleanupTests, which resets them to zero.
set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}

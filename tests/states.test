# ----------------------------------------------------------------------------
# states.test    channel switch states, handover order and shorting
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set bench   [file join $root benches states.sp]
set channel [file join $root channel stim_channel.spice]
set cells   [file join $root cells]
set cases   [file join $root tests cases states]
set work    [file join $root build tests states [pid]]

# The shell's default PDK names another kit, and ngspice would otherwise
# start one thread per core.
set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# Largest charge through E1 in the 10 us gap, in nC. The edge charge budget
# of a full-scale phase is 0.5 % of 9.6 nC, 0.048 nC; an SS that closes in
# the gap moves 9.6 nC x (1 - exp(-10 us / 105 us)), about 0.9 nC.
set gap_limit 0.05

# Largest voltage left on the electrode capacitor after the SHORT, in mV
set residual_limit 10

# Cathodic charge of the pulse, in nC, and its tolerance, so that the gap
# and residual figures come from a full-scale pulse
set cathodic_nominal   9.6
set cathodic_tolerance 0.05

# Handovers in the bench's sequence
# HV closes and opens three times. The order rows check 7 crossings in each
# of the three cathodic phases, 3 in each of the two anodic phases and 2 at
# each of the four closings of SS.
set handovers_expected    6
set order_checks_expected 35

set figure_names {
    state_errors overlap_count phase_overlap_count order_checks order_errors
    handovers break_before_make_ns cathodic_charge_nc gap_charge_nc
    short_start_mv residual_mv supply_spike_ma
}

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

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Time with an ngspice suffix, in seconds
proc seconds {text} {
    array set suffix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number unit]} {
        return -code error "time step '$text' is not a number"
    }
    return [expr {$number * $suffix([string tolower $unit])}]
}

# Deck text with the step and maximum step of every tran line scaled
proc scaled {text factor} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$} $line \
                -> command step middle largest rest]} {
            set step    [format %.6g [expr {[seconds $step] * $factor}]]
            set largest [format %.6g [expr {[seconds $largest] * $factor}]]
            set line "$command$step$middle$largest$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Log of one ngspice run
# The kit's compiled PSP model now and then stops a transient with
# "Timestep too small" a few ns into a switch edge, and the same deck runs
# through at another step, so such a run is tried once more at half the
# step. Every other problem fails the run.
proc run_deck {deck} {
    global env
    set env(SPICE_USERINIT_DIR) [kit_folder]
    set text [read_text $deck]
    set log [file rootname $deck].log
    foreach factor {1 0.5} {
        write_text $deck [scaled $text $factor]
        file delete $log
        set status [catch {exec -ignorestderr ngspice -b -o $log $deck} output]
        if {![file isfile $log]} {
            return -code error "ngspice wrote no log for $deck: $output"
        }
        set result [read_text $log]
        if {[regexp -nocase {timestep too small} $result] && $factor == 1} {
            puts [outputChannel] "[file tail $deck]: timestep too small, run again at half the step"
            continue
        }
        foreach line [split $result \n] {
            if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)} $line]
                || [regexp -nocase {error on|not available|simulation\(s\) aborted|timestep too small|interrupted due to error|no such command|undefined parameter|unable to open|too (few|many) parameters|could not find a valid modelname|run stopped} $line]} {
                return -code error "ngspice reported a problem in $log: $line"
            }
        }
        if {$status} {
            return -code error "ngspice failed on $deck: $output"
        }
        return $result
    }
}

# Figure printed as name = number
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        return -code error "no figure $name in the log"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        return -code error "figure $name is not a number: $value"
    }
    return $value
}

# Channel and cells copied into a case folder, the channel patched if a
# patch is given. The cells sit beside the copy so that its ../cells
# includes resolve there.
proc prepare_case {name patch} {
    global work channel cells
    set folder [file join $work $name]
    file mkdir [file join $folder channel]
    file copy $channel [file join $folder channel stim_channel.spice]
    file copy $cells [file join $folder cells]
    if {$patch ne ""} {
        if {[catch {exec patch -p1 -s -d $folder -i $patch} output]} {
            return -code error "patch $patch did not apply: $output"
        }
    }
    return [file join $folder channel stim_channel.spice]
}

# Bench deck on a channel netlist at tt, built as benches/transient.py
# builds it from the header that signoff sim writes
proc write_bench {netlist path} {
    global bench root env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [split [read_text $bench] \n]
    set deck [list [lindex $lines 0] \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerRES.lib res_typ" \
        ".option method=gear maxord=1" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include \"$netlist\""]
    lappend deck [string map [list \$ROOT $root] [join [lrange $lines 1 end] \n]]
    write_text $path [join $deck \n]
}

# Figures of one case, kept in the array figures as case.name
proc run_case {name netlist} {
    global work figures figure_names
    set deck [file join $work $name states.sp]
    write_bench $netlist $deck
    set text [run_deck $deck]
    foreach figure_name $figure_names {
        set figures($name.$figure_name) [figure $text $figure_name]
    }
    puts [outputChannel] "$name: [join [lmap figure_name $figure_names {
        format "%s %s" $figure_name $figures($name.$figure_name)}] {, }]"
    foreach line [regexp -all -inline -line {^(?:mismatch|misordered): .*$} $text] {
        puts [outputChannel] "    $line"
    }
    return [llength $figure_names]
}

# Checks of one case that fail, as a list of names
proc failed_checks {name} {
    global figures gap_limit residual_limit
    set failed {}
    foreach count {state_errors overlap_count phase_overlap_count order_errors} {
        if {$figures($name.$count) != 0} {
            lappend failed $count
        }
    }
    if {$figures($name.gap_charge_nc) >= $gap_limit} {
        lappend failed gap_charge_nc
    }
    if {$figures($name.residual_mv) >= $residual_limit} {
        lappend failed residual_mv
    }
    return $failed
}

# Patched copy run, as the source unchanged, the copy changed and the
# number of figures read. The source is read again straight after the
# patch, not after the run, so that an edit to the schematic made during
# the run's minutes is not taken for the patch.
proc run_patched {name} {
    global channel cases
    set before [read_text $channel]
    set netlist [prepare_case $name [file join $cases $name.patch]]
    set after [read_text $channel]
    set patched [read_text $netlist]
    set count [run_case $name $netlist]
    list [expr {$after eq $before}] [expr {$patched ne $before}] $count
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

test states-1.0 {ngspice is on the path} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test states-1.1 {patch is on the path} -body {
    expr {[auto_execok patch] ne ""}
} -result 1

test states-1.2 {a stopped transient is run again at half the step} -body {
    scaled "tran 0.1u 384u 0 0.1u\nlet reached = 0" 0.5
} -result "tran 5e-08 384u 0 5e-08\nlet reached = 0"

# ----------------------------------------------------------------------------
# Channel as drawn
# ----------------------------------------------------------------------------

test states-2.0 {the bench runs on the channel and prints every figure} -body {
    file delete -force $work
    file mkdir $work
    run_case clean [prepare_case clean ""]
} -result [llength $figure_names]

test states-2.1 {every switch matches the state table in every state} -body {
    set figures(clean.state_errors)
} -result 0

test states-2.2 {HV and HG are never closed together} -body {
    set figures(clean.overlap_count)
} -result 0

test states-2.3 {SA and SC are never closed together} -body {
    set figures(clean.phase_overlap_count)
} -result 0

test states-2.4 {the order rows saw every handover of the sequence} -body {
    expr {$figures(clean.order_checks) == $order_checks_expected}
} -result 1

test states-2.5 {every handover runs in its order} -body {
    set figures(clean.order_errors)
} -result 0

test states-2.6 {the bench saw every HV and HG handover} -body {
    expr {$figures(clean.handovers) == $handovers_expected}
} -result 1

test states-2.7 {HV and HG break before they make} -body {
    expr {$figures(clean.break_before_make_ns) > 0}
} -result 1

test states-2.8 {the cathodic phase moves full-scale charge} -body {
    expr {abs(abs($figures(clean.cathodic_charge_nc)) - $cathodic_nominal)
        <= $cathodic_tolerance * $cathodic_nominal}
} -result 1

test states-2.9 {no charge moves in the interphase gap} -body {
    expr {$figures(clean.gap_charge_nc) < $gap_limit}
} -result 1

test states-2.10 {the SHORT discharges the electrode} -body {
    expr {$figures(clean.residual_mv) < $residual_limit}
} -result 1

test states-2.11 {the supply current after the edges is read} -body {
    expr {$figures(clean.supply_spike_ma) > 0}
} -result 1

test states-2.12 {the checks above all pass} -body {
    failed_checks clean
} -result {}

# ----------------------------------------------------------------------------
# Deliberate test bugs
# ----------------------------------------------------------------------------

test states-3.0 {the SHORT decode inverted runs on a patched copy} -body {
    run_patched short_inverted
} -result [list 1 1 [llength $figure_names]]

test states-3.1 {the SHORT decode inverted fails the checks} -body {
    set failed [failed_checks short_inverted]
    puts [outputChannel] "short_inverted fails: $failed"
    expr {"state_errors" in $failed && "gap_charge_nc" in $failed}
} -result 1

test states-3.2 {the interlock removed runs on a patched copy} -body {
    run_patched no_interlock
} -result [list 1 1 [llength $figure_names]]

test states-3.3 {the interlock removed fails the checks} -body {
    set failed [failed_checks no_interlock]
    puts [outputChannel] "no_interlock fails: $failed"
    expr {"state_errors" in $failed}
} -result 1

test states-3.4 {SC decoded early runs on a patched copy} -body {
    run_patched sc_early
} -result [list 1 1 [llength $figure_names]]

test states-3.5 {SC decoded early fails the order check} -body {
    set failed [failed_checks sc_early]
    puts [outputChannel] "sc_early fails: $failed"
    expr {"order_errors" in $failed}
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

# ----------------------------------------------------------------------------
# states.test    channel switch states, interlock and shorting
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

# Largest voltage left on the electrode capacitor after the SHORT, in mV.
# At the 2 % charge mismatch that calibration allows, the SHORT starts from
# 1.92 mV and a closed SS leaves exp(-100 us / 105 us) of it, 0.74 mV. An SS
# that stays open leaves all of it.
set residual_limit 1.0

# Cathodic charge of the pulse, in nC, and its tolerance, so that the gap
# and residual figures come from a full-scale pulse
set cathodic_nominal   9.6
set cathodic_tolerance 0.05

# HV closes and opens three times in the bench's sequence
set handovers_expected 6

set figure_names {
    state_errors overlap_count overlap_peak_v phase_overlap_count handovers
    break_before_make_ns cathodic_charge_nc gap_charge_nc short_start_mv
    residual_mv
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
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error( on|:)|not available|simulation\(s\) aborted|timestep too small} $line]} {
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

# Bench deck on a channel netlist at tt, as signoff sim --schematic writes it
proc write_bench {netlist path} {
    global bench
    set lines [split [read_text $bench] \n]
    set deck [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include $netlist"]
    lappend deck {*}[lrange $lines 1 end]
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
    set mismatches [regexp -all -inline -line {^mismatch: .*$} $text]
    puts [outputChannel] "$name: [join [lmap figure_name $figure_names {
        format "%s %s" $figure_name $figures($name.$figure_name)}] {, }]"
    foreach mismatch $mismatches {
        puts [outputChannel] "    $mismatch"
    }
    return [llength $figure_names]
}

# Checks of one case that fail, as a list of names
proc failed_checks {name} {
    global figures gap_limit residual_limit
    set failed {}
    if {$figures($name.state_errors) != 0} {
        lappend failed state_errors
    }
    if {$figures($name.overlap_count) != 0} {
        lappend failed overlap_count
    }
    if {$figures($name.phase_overlap_count) != 0} {
        lappend failed phase_overlap_count
    }
    if {abs($figures($name.gap_charge_nc)) >= $gap_limit} {
        lappend failed gap_charge_nc
    }
    if {abs($figures($name.residual_mv)) >= $residual_limit} {
        lappend failed residual_mv
    }
    return $failed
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

# ----------------------------------------------------------------------------
# Channel as drawn
# ----------------------------------------------------------------------------

test states-2.0 {the bench runs on the channel and prints every figure} -body {
    file delete -force $work
    file mkdir $work
    run_case clean [prepare_case clean ""]
} -result [llength $figure_names]

test states-2.1 {every switch matches Table 3.4 in every state} -body {
    set figures(clean.state_errors)
} -result 0

test states-2.2 {HV and HG are never closed together} -body {
    set figures(clean.overlap_count)
} -result 0

test states-2.3 {SA and SC are never closed together} -body {
    set figures(clean.phase_overlap_count)
} -result 0

test states-2.4 {the bench saw every HV and HG handover} -body {
    expr {$figures(clean.handovers) == $handovers_expected}
} -result 1

test states-2.5 {HV and HG break before they make} -body {
    expr {$figures(clean.break_before_make_ns) > 0}
} -result 1

test states-2.6 {the cathodic phase moves full-scale charge} -body {
    expr {abs(abs($figures(clean.cathodic_charge_nc)) - $cathodic_nominal)
        <= $cathodic_tolerance * $cathodic_nominal}
} -result 1

test states-2.7 {no charge moves in the interphase gap} -body {
    expr {abs($figures(clean.gap_charge_nc)) < $gap_limit}
} -result 1

test states-2.8 {the SHORT discharges the electrode} -body {
    expr {abs($figures(clean.residual_mv)) < $residual_limit}
} -result 1

test states-2.9 {the checks above all pass} -body {
    failed_checks clean
} -result {}

# ----------------------------------------------------------------------------
# Deliberate test bugs
# ----------------------------------------------------------------------------

test states-3.0 {the SHORT decode inverted runs on a patched copy} -body {
    set before [read_text $channel]
    set netlist [prepare_case short_inverted [file join $cases short_inverted.patch]]
    set patched [read_text $netlist]
    set count [run_case short_inverted $netlist]
    list [expr {[read_text $channel] eq $before}] [expr {$patched ne $before}] $count
} -result [list 1 1 [llength $figure_names]]

test states-3.1 {the SHORT decode inverted fails the checks} -body {
    set failed [failed_checks short_inverted]
    puts [outputChannel] "short_inverted fails: $failed"
    expr {[lsearch $failed state_errors] >= 0 && [lsearch $failed gap_charge_nc] >= 0}
} -result 1

test states-3.2 {the interlock removed runs on a patched copy} -body {
    set before [read_text $channel]
    set netlist [prepare_case no_interlock [file join $cases no_interlock.patch]]
    set patched [read_text $netlist]
    set count [run_case no_interlock $netlist]
    list [expr {[read_text $channel] eq $before}] [expr {$patched ne $before}] $count
} -result [list 1 1 [llength $figure_names]]

test states-3.3 {the interlock removed fails the checks} -body {
    set failed [failed_checks no_interlock]
    puts [outputChannel] "no_interlock fails: $failed"
    expr {[lsearch $failed state_errors] >= 0}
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

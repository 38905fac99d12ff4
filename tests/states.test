# ----------------------------------------------------------------------------
# states.test    channel switch states, handover order and shorting
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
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

# Log of one bench run through benches/transient.py, which runs a transient
# that stops with "Timestep too small" again at smaller steps. Any other
# problem, or no step that gets through, fails the run.
proc run_bench {folder header netlist} {
    global env root
    set env(SPICE_USERINIT_DIR) [kit_folder]
    set env(SIGNOFF_HEADER)     $header
    set env(SIGNOFF_NETLIST)    $netlist
    set env(SIGNOFF_DIR)        $folder
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr python3 benches/transient.py benches/states.sp 2>@1} output]
    cd $here
    if {$status} {
        return -code error "the states bench failed in $folder: [lindex [split $output \n] end]"
    }
    return $output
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

# Header of a tt run, as signoff sim writes it
proc write_header {path} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    write_text $path [join [list \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".lib $models/cornerMOSlv.lib mos_tt" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerRES.lib res_typ" \
        ".option method=gear maxord=1" \
        ".temp 27" \
        ".param vdd=3.3" ""] \n]
}

# Figures of one case, kept in the array figures as case.name
proc run_case {name netlist} {
    global work figures figure_names
    set folder [file join $work $name]
    file mkdir $folder
    set header [file join $folder header.spice]
    write_header $header
    set text [run_bench $folder $header $netlist]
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
    global root work cases
    set before [schematic_text $root]
    set netlist [prepare_case $name [file join $cases $name.patch]]
    set after [schematic_text $root]
    set patched [schematic_text [file join $work $name]]
    set count [run_case $name $netlist]
    list [expr {$after eq $before}] [expr {$patched ne $before}] $count
}

# Channel and cell schematics of a project or a case folder, as one text
proc schematic_text {folder} {
    set text [read_text [file join $folder channel stim_channel.spice]]
    foreach path [lsort [glob -directory [file join $folder cells] *.spice]] {
        append text [read_text $path]
    }
    return $text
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

test states-1.2 {python3 is on the path, for the bench runner} -body {
    expr {[auto_execok python3] ne ""}
} -result 1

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

# ----------------------------------------------------------------------------
# dac_ratio_hand.test    hand estimate against the DAC ratio bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set hand    [file join $root benches dac_ratio_hand.sp]
set bench   [file join $root benches dac_ratio.sp]
set cell    [file join $root cells dac_array.spice]
set work    [file join $root build tests dac_ratio_hand [pid]]

# The shell's default PDK names another kit, and ngspice would otherwise
# start one thread per core.
set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# Largest ratio between the bench's error and the hand estimate
set tolerance 1.5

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

# Runs a deck and returns the log written beside it.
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

# Value printed as "name = number"; anything else is an error.
proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        return -code error "no figure $name in the log"
    }
    if {![string is double -strict $value]} {
        return -code error "figure $name is not a number: $value"
    }
    return $value
}

# The bench's own deck with the schematic and the typical models put in, as
# signoff sim does, and the signed group errors printed beside its figures.
proc write_bench {path} {
    global bench cell
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel

    set end [lsearch -exact $lines .endc]
    if {$end < 1} {
        return -code error "no .endc in $bench"
    }
    set deck [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" \
        ".param vdd=3.3" \
        ".include $cell"]
    lappend deck {*}[lrange $lines 1 $end-1]
    lappend deck \
        {let group1_signed = -i(VB0) / unit - 1} \
        {let group8_signed = -i(VB3) / unit - 8} \
        {echo "group1_signed = $&group1_signed"} \
        {echo "group8_signed = $&group8_signed"}
    lappend deck {*}[lrange $lines $end end]

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Relative current change of one unit as its output moves from the
# reference's drain voltage to the bench's output voltage.
proc hand_change {} {
    global figures
    set mirror_r  [expr {1.0 / $figures(mirror_gds)}]
    set cascode_r [expr {1.0 / $figures(cascode_gds)}]
    set output_r  [expr {$mirror_r + $cascode_r
        + ($figures(cascode_gm) + $figures(cascode_gmb)) * $mirror_r * $cascode_r}]
    set step [expr {$figures(output_v) - $figures(reference_drain_v)}]
    return [expr {$step / ($output_r * $figures(unit_current))}]
}

proc sign {value} {
    return [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

test dac_ratio_hand-1.0 {ngspice is on the path} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test dac_ratio_hand-1.1 {the hand deck prints every figure} -body {
    file delete -force $work
    file mkdir $work
    set deck [file join $work hand.sp]
    file copy $hand $deck
    set text [run_deck $deck]
    set names {
        unit_current mirror_gm mirror_gds cascode_gm cascode_gmb cascode_gds
        cascode_source_v output_v reference_drain_v reference_source_v
    }
    foreach name $names {
        set figures($name) [figure $text $name]
    }
    llength [array names figures]
} -result 10

test dac_ratio_hand-1.2 {the bench deck prints every figure} -body {
    set deck [file join $work bench.sp]
    write_bench $deck
    set text [run_deck $deck]
    foreach name {gate_v group1_lsb group8_lsb group1_signed group8_signed} {
        set results($name) [figure $text $name]
    }
    llength [array names results]
} -result 5

# ----------------------------------------------------------------------------
# Consistency
# ----------------------------------------------------------------------------

test dac_ratio_hand-2.0 {the signed group-8 error is the bench's figure} -body {
    expr {abs(abs($results(group8_signed)) - $results(group8_lsb))
        <= 1e-4 * $results(group8_lsb)}
} -result 1

test dac_ratio_hand-2.1 {both decks bias the mirror gate alike} -body {
    expr {abs($results(gate_v) - $figures(reference_drain_v)) < 1e-4}
} -result 1

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

test dac_ratio_hand-3.0 {the group-8 error has the hand estimate's sign} -body {
    set estimate [expr {8 * [hand_change]}]
    list [sign $estimate] [sign $results(group8_signed)]
} -result {1 1}

test dac_ratio_hand-3.1 {the group-8 error is within the tolerance of the hand estimate} -body {
    set estimate [expr {8 * [hand_change]}]
    set ratio [expr {$results(group8_signed) / $estimate}]
    puts [outputChannel] [format "group 8: hand %.4g LSB, bench %.4g LSB, bench / hand %.3f" \
        $estimate $results(group8_signed) $ratio]
    expr {$ratio >= 1.0 / $tolerance && $ratio <= $tolerance}
} -result 1

test dac_ratio_hand-3.2 {the group-1 error is within the tolerance of the hand estimate} -body {
    set estimate [hand_change]
    set ratio [expr {$results(group1_signed) / $estimate}]
    expr {$ratio >= 1.0 / $tolerance && $ratio <= $tolerance}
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

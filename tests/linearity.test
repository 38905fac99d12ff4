# ----------------------------------------------------------------------------
# linearity.test    DNL and INL of the linearity bench's post script
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benches linearity.py]
set cases   [file join $root tests cases linearity]
set work    [file join $root build tests linearity [pid]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Runs linearity.py on a case; returns its exit code and its output.
proc linearity {args} {
    global script
    if {[catch {exec python3 $script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            return -code error "linearity.py did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

proc case {name} {
    global cases
    return [file join $cases $name.txt]
}

# The figures dnl_lsb and inl_lsb of a case that must pass
proc figures {name} {
    lassign [linearity [case $name]] status output
    if {$status != 0} {
        return -code error "linearity.py failed on $name: $output"
    }
    foreach figure {dnl_lsb inl_lsb} {
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value($figure)]} {
            return -code error "no $figure for $name: $output"
        }
    }
    return [list $value(dnl_lsb) $value(inl_lsb)]
}

# Exit code and whether any line looks like a figure, for a case that must fail
proc failure {args} {
    lassign [linearity {*}$args] status output
    return [list $status [regexp -line {^\s*\w+\s*=} $output] $output]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test linearity-1.0 {an ideal ramp in both polarities has no DNL or INL} -body {
    figures ideal
} -result {0.00000 0.00000}

# Cathodic steps of 6.4 uA, except 1.51 LSB at code 8 and 0.745 LSB at codes
# 9 and 10. The end points stay 15 LSB apart, so DNL(8) = 1.51 - 1 = 0.51,
# DNL(9) = DNL(10) = -0.255, and INL(8) = 0.51.
test linearity-1.1 {a step of 1.51 LSB gives a DNL just past 0.5 LSB} -body {
    figures dnl_past_limit
} -result {0.51000 0.51000}

# Hand calculation, anodic currents of hand.txt in uA:
#   I(k) = 0.1 + 6.5 k, except I(6) = 41.05, I(7) = 48.525, I(8) = 53.4
#   LSB    = (I(15) - I(0)) / 15 = (97.6 - 0.1) / 15 = 6.5
#   DNL(6) = (41.05 - 32.6) / 6.5 - 1   = 1.30 - 1 =  0.30
#   DNL(7) = (48.525 - 41.05) / 6.5 - 1 = 1.15 - 1 =  0.15
#   DNL(8) = (53.4 - 48.525) / 6.5 - 1  = 0.75 - 1 = -0.25
#   DNL(9) = (58.6 - 53.4) / 6.5 - 1    = 0.80 - 1 = -0.20
#   INL(6) = (41.05 - 0.1) / 6.5 - 6    = 6.30 - 6 =  0.30
#   INL(7) = (48.525 - 0.1) / 6.5 - 7   = 7.45 - 7 =  0.45
#   INL(8) = (53.4 - 0.1) / 6.5 - 8     = 8.20 - 8 =  0.20
# Every other code is on the line, and the cathodic ramp is ideal, so the
# largest magnitudes are 0.30 and 0.45.
test linearity-1.2 {a hand-calculated case with offset and gain error} -body {
    figures hand
} -result {0.30000 0.45000}

# ----------------------------------------------------------------------------
# Worst of unequal errors
# ----------------------------------------------------------------------------

# Anodic DNL of +0.8 at code 3 and +0.4 at code 13. Six steps of 0.8 LSB
# keep the end points, and the largest INL is 0.4. dnl_big_last has the same
# steps in the reverse order.
test linearity-2.0 {the larger DNL wins when it comes first} -body {
    figures dnl_big_first
} -result {0.80000 0.40000}

test linearity-2.1 {the larger DNL wins when it comes last} -body {
    figures dnl_big_last
} -result {0.80000 0.40000}

# A bump of INL 0.7 at anodic code 3 and a dip of 0.3 at cathodic code 12,
# each half as much on its neighbours, so the largest DNL is 0.35.
test linearity-2.2 {the larger INL wins when it comes first} -body {
    figures inl_big_first
} -result {0.35000 0.70000}

test linearity-2.3 {the larger INL wins when it comes last} -body {
    figures inl_big_last
} -result {0.35000 0.70000}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

test linearity-3.0 {a missing file fails} -body {
    failure [case none]
} -result {1 0 {linearity.py: cannot read /*/none.txt: No such file or directory}} -match glob

test linearity-3.1 {a garbled value fails} -body {
    failure [case garbled_value]
} -result {1 0 {linearity.py: /*/garbled_value.txt:6: '3.2O00000000e-05' is not a current}} -match glob

test linearity-3.2 {a garbled line fails} -body {
    failure [case garbled_line]
} -result {1 0 {linearity.py: /*/garbled_line.txt:10: not 'polarity_code = current': 'anodic_9 5.7600000000e-05'}} -match glob

test linearity-3.3 {31 currents fail} -body {
    failure [case short]
} -result {1 0 {linearity.py: /*/short.txt: 31 currents, the bench writes 32}} -match glob

test linearity-3.4 {33 currents fail} -body {
    failure [case long]
} -result {1 0 {linearity.py: /*/long.txt: 33 currents, the bench writes 32}} -match glob

test linearity-3.5 {a flat polarity, a zero LSB, fails} -body {
    failure [case flat]
} -result {1 0 {linearity.py: anodic: end-point LSB is 0 A, not positive}}

test linearity-3.6 {anodic current into E1, a negative LSB, fails} -body {
    failure [case wrong_sign]
} -result {1 0 {linearity.py: anodic: end-point LSB is -6.4e-06 A, not positive}}

# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

test linearity-4.0 {without an argument the file comes from SIGNOFF_DIR} -setup {
    file mkdir $work
    file copy -force [case hand] [file join $work linearity_currents.txt]
    set env(SIGNOFF_DIR) $work
} -body {
    lassign [linearity] status output
    list $status {*}[regexp -all -inline -line {^\w+ = \S+$} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $work
} -result {0 {dnl_lsb = 0.30000} {inl_lsb = 0.45000}}

test linearity-4.1 {without an argument or SIGNOFF_DIR it fails} -setup {
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    failure
} -result {1 0 {linearity.py: SIGNOFF_DIR is not set and no currents file was given}}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# Read the counts before cleanupTests, which resets them to zero.
set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}

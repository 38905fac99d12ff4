# ----------------------------------------------------------------------------
# runner.test    deck building and step retries of transient.py
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benches transient.py]
set cases   [file join $root tests cases runner]
set driver  [file join $cases drive.py]
set work    [file join $root build tests runner [pid]]

# The runs use the stand-in ngspice of tests/cases/runner, which stops a
# transient whose step is above RUNNER_STOP_ABOVE and writes each tran
# line that it is given to tries.txt. The bench's first tran line reads
# tran 50n 560u 0 0.1u and its second tran 1u 1m 0 1u uic.

# transient.py finds its bench from the project's root.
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

proc drive {args} {
    global driver
    return [outcome python3 $driver {*}$args]
}

proc bench {name} {
    global cases
    return [file join $cases $name.sp]
}

# Sets the signoff variables to the runner's cases and a fresh run folder,
# or to the given settings, and clears the stand-in's own.
proc signoff {{settings {}}} {
    global env cases work
    file delete -force $work
    file mkdir $work
    foreach name {RUNNER_FAKE RUNNER_STOP_ABOVE SIGNOFF_DIR} {
        unset -nocomplain env($name)
    }
    set env(SIGNOFF_HEADER)  [file join $cases header.lib]
    set env(SIGNOFF_NETLIST) [file join $cases netlist.spice]
    foreach {name value} $settings {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
}

proc read_lines {path} {
    if {![file exists $path]} {
        return {}
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    return $lines
}

# Tran lines that the stand-in was given, one for each try
proc tries {} {
    global work
    return [read_lines [file join $work tries.txt]]
}

# Tran lines of the deck written last
proc written {stem} {
    global work
    return [lsearch -all -inline -regexp [read_lines [file join $work $stem.sp]] {^tran }]
}

# Log of a good run of the stand-in
set good_log [join {
    {Circuit: runner bench}
    {}
    {No. of Data Rows : 11209}
    {vmax                =  1.000000e+00 at=  2.000000e-04}
} "\n"]

# ----------------------------------------------------------------------------
# Step parser
# ----------------------------------------------------------------------------

# Steps and the values that they must read to, as printed to six digits
set steps {
    1.5f    1.5e-15
    1.5p    1.5e-12
    1.5n    1.5e-09
    1.5u    1.5e-06
    1.5m    0.0015
    1.5     1.5
    1.5fs   1.5e-15
    1.5ns   1.5e-09
    1.5us   1.5e-06
    1.5ms   0.0015
    1.5s    1.5
    50N     5e-08
    0.1u    1e-07
    .5u     5e-07
    2e-7    2e-07
    1.5e3n  1.5e-06
}

# Texts that the parser gives a value other than expected; empty when none
proc misread {expected} {
    set wrong {}
    foreach {text value} $expected {
        set result [drive seconds $text]
        if {$result ne [list {*}$value]} {
            lappend wrong $text $result
        }
    }
    return $wrong
}

proc refused {texts} {
    set expected {}
    foreach text $texts {
        lappend expected $text [list 1 "drive.py: time step '$text' is not a number"]
    }
    return $expected
}

test runner-1.0 {each suffix scales the step} -body {
    set expected {}
    foreach {text value} $steps {
        lappend expected $text [list 0 $value]
    }
    misread $expected
} -result {}

# ngspice itself would read 1.5nx as 1.5n and 1.5meg as 1.5e6. The runner
# takes only a suffix and an optional s, so that a step that it cannot
# scale fails instead of being misread.
test runner-1.1 {a letter just past each suffix fails} -body {
    misread [refused {1.5fx 1.5px 1.5nx 1.5ux 1.5mx 1.5x 1.5sx 1.5nss 1.5meg}]
} -result {}

test runner-1.2 {a garbled step fails with a message} -body {
    misread [refused {1.2.3u . u {} -5n 5e 1,5u {1 5u} 0.1uu}]
} -result {}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

test runner-2.0 {the deck holds title, includes, bench body and parameters} -setup {
    signoff
} -body {
    lassign [drive deck [bench bench] code=8] status output
    set lines [split $output "\n"]
    list $status [lrange $lines 0 2] [lsearch -inline -glob $lines *load.spice*] \
        [string first "\$ROOT" $output] \
        [expr {[lsearch $lines ".param code = 8"] + 1 == [lsearch $lines .control]}] \
        [lsearch -all -inline -regexp $lines {^tran }]
} -result [list 0 [list {runner bench: two transients at different steps} \
    ".include \"$cases/header.lib\"" ".include \"$cases/netlist.spice\""] \
    ".include \"$root/tests/cases/runner/load.spice\"" -1 1 \
    {{tran 50n 560u 0 0.1u} {tran 1u 1m 0 1u uic}}]

test runner-2.1 {a deck without SIGNOFF_HEADER fails} -setup {
    signoff {SIGNOFF_HEADER {}}
} -body {
    drive deck [bench bench]
} -result {1 {drive.py: SIGNOFF_HEADER is not set; the runner works as a signoff command bench}}

test runner-2.2 {a missing SIGNOFF_HEADER file fails} -setup {
    signoff [list SIGNOFF_HEADER [file join $cases none.lib]]
} -body {
    drive deck [bench bench]
} -result {1 {drive.py: cannot read /*/tests/cases/runner/none.lib}} -match glob

test runner-2.3 {a missing SIGNOFF_NETLIST file fails} -setup {
    signoff [list SIGNOFF_NETLIST [file join $cases none.spice]]
} -body {
    drive deck [bench bench]
} -result {1 {drive.py: cannot read /*/tests/cases/runner/none.spice}} -match glob

test runner-2.4 {a missing bench fails} -setup {
    signoff
} -body {
    drive deck [bench none]
} -result {1 {drive.py: cannot read /*/tests/cases/runner/none.sp}} -match glob

test runner-2.5 {a bench without a tran line fails} -setup {
    signoff
} -body {
    drive deck [bench no_tran]
} -result {1 {drive.py: /*/no_tran.sp holds no tran line}} -match glob

test runner-2.6 {a bench without .control fails} -setup {
    signoff
} -body {
    drive deck [bench no_control]
} -result {1 {drive.py: /*/no_control.sp has no .control section}} -match glob

# tran 50n 560u is good ngspice, but it leaves no maximum step to scale.
test runner-2.7 {a tran line without a maximum step fails} -setup {
    signoff
} -body {
    drive deck [bench two_fields]
} -result {1 {drive.py: 'tran 50n 560u' does not give step, stop, start and maximum step}}

# ----------------------------------------------------------------------------
# Retries
# ----------------------------------------------------------------------------

test runner-3.0 {a run that converges at once is run once} -setup {
    signoff
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status [expr {$output eq $good_log}] [tries] [written bench]
} -result {0 1 {{tran 5e-08 560u 0 1e-07}} {{tran 5e-08 560u 0 1e-07} {tran 1e-06 1m 0 1e-06 uic}}}

test runner-3.1 {a run that stops at the first step converges at 0.7 of it} -setup {
    signoff {RUNNER_STOP_ABOVE 4e-8}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status $output [tries] [written bench]
} -result [list 0 "note: bench: a transient did not converge at 1 times the step; run again\n$good_log" \
    {{tran 5e-08 560u 0 1e-07} {tran 3.5e-08 560u 0 7e-08}} \
    {{tran 3.5e-08 560u 0 7e-08} {tran 7e-07 1m 0 7e-07 uic}}]

# ngspice prints errors of the meas and write commands that follow a
# stopped transient, and those must not stop the retries.
test runner-3.2 {errors after a stopped transient still give a retry} -setup {
    signoff {RUNNER_STOP_ABOVE 4e-8 RUNNER_FAKE stop_then_error}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status [tries]
} -result {0 {{tran 5e-08 560u 0 1e-07} {tran 3.5e-08 560u 0 7e-08}}}

test runner-3.3 {a run that stops at 0.2 of the step too fails} -setup {
    signoff {RUNNER_STOP_ABOVE 1e-9}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status [lindex [split $output "\n"] end] [tries]
} -result [list 1 "drive.py: bench: a transient did not converge at any of 5 steps; see $work/bench.log" \
    [list {tran 5e-08 560u 0 1e-07} {tran 3.5e-08 560u 0 7e-08} {tran 2.25e-08 560u 0 4.5e-08} \
    {tran 1.5e-08 560u 0 3e-08} {tran 1e-08 560u 0 2e-08}]]

test runner-3.7 {a run that stops down to 0.3 of the step converges at 0.2 of it} -setup {
    signoff {RUNNER_STOP_ABOVE 1.2e-8}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status [llength [tries]] [lindex [tries] end]
} -result {0 5 {tran 1e-08 560u 0 2e-08}}

test runner-3.4 {an error line fails at once} -setup {
    signoff {RUNNER_FAKE error}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status $output [tries]
} -result [list 1 "drive.py: bench: ngspice failed: 'Error'; see $work/bench.log" \
    {{tran 5e-08 560u 0 1e-07}}]

test runner-3.5 {an error before a stopped transient fails at once} -setup {
    signoff {RUNNER_FAKE error_then_stop}
} -body {
    lassign [drive run [bench bench] $work] status output
    list $status $output [tries]
} -result [list 1 "drive.py: bench: ngspice failed: 'Error'; see $work/bench.log" \
    {{tran 5e-08 560u 0 1e-07}}]

test runner-3.6 {a clean log with a failing exit code fails} -setup {
    signoff {RUNNER_FAKE exit}
} -body {
    drive run [bench bench] $work
} -result [list 1 "drive.py: bench: ngspice exited with 3; see $work/bench.log"]

test runner-3.7 {a simulator that cannot be started fails} -setup {
    signoff
} -body {
    drive run [bench bench] $work [file join $cases none]
} -result {1 {drive.py: bench: cannot run /*/tests/cases/runner/none: No such file or directory}} -match glob

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

test runner-4.0 {the command prints the log and passes parameters} -setup {
    signoff [list SIGNOFF_DIR $work]
    set saved_path $env(PATH)
    set env(PATH) $cases:$env(PATH)
} -body {
    lassign [outcome python3 $script tests/cases/runner/bench.sp --param code=8] status output
    set deck [read_lines [file join $work bench.sp]]
    list $status [expr {$output eq $good_log}] [lsearch -all -inline $deck .param*]
} -cleanup {
    set env(PATH) $saved_path
} -result {0 1 {{.param code = 8}}}

test runner-4.1 {the command without SIGNOFF_DIR fails} -setup {
    signoff
} -body {
    outcome python3 $script tests/cases/runner/bench.sp
} -result {1 {transient.py: SIGNOFF_DIR is not set; the runner works as a signoff command bench}}

test runner-4.2 {a parameter without a value fails} -setup {
    signoff [list SIGNOFF_DIR $work]
} -body {
    outcome python3 $script tests/cases/runner/bench.sp --param code
} -result {1 {transient.py: --param 'code' is not name=value}}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

file delete -force $work
foreach name {RUNNER_FAKE RUNNER_STOP_ABOVE SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain env($name)
}

# Read the counts before cleanupTests, which resets them to zero.
set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}

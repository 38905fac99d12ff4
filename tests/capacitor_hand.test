# ----------------------------------------------------------------------------
# capacitor_hand.test    hand capacitance of mim_compensation against extraction
# ----------------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cell      [file join $root cells mim_compensation.spice]
set bench     [file join $root benches capacitor_hand.sp]
set extracted [file join $root build signoff primitives netlists mim_compensation.spice]
set work      [file join $root build tests capacitor_hand [pid]]

set env(PDK)             ihp-sg13g2
set env(OMP_NUM_THREADS) 1

# Figures of doc/capacitor_hand.rst in fF. The extracted one is the port
# capacitance that benches/capacitor_hand.sp printed for the netlist of a
# passing signoff run of signoff/primitives.toml.
set hand_figure      454.8
set extracted_figure 457.558
set tolerance        0.05

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc models_folder {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Area and sidewall coefficients of cmim_core at the typical corner, in F/m2
# and F/m. The model names the area figure by a parameter that the corner
# library's section cap_typ sets.
proc coefficients {} {
    set folder [models_folder]
    set model [read_file [file join $folder capacitors_mod.lib]]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+C\s*\((.*)\)} $model -> fields]} {
        return -code error "no cmim_core model in capacitors_mod.lib"
    }
    if {![regexp -nocase {\mCJ\s*=\s*(\S+)} $fields -> area]
        || ![regexp -nocase {\mCJSW\s*=\s*(\S+)} $fields -> side]} {
        return -code error "cmim_core gives no CJ or CJSW: $fields"
    }
    if {![string is double -strict $area]} {
        set corner [read_file [file join $folder cornerCAP.lib]]
        if {![regexp -nocase {\.LIB\s+cap_typ\n(.*?)\.ENDL} $corner -> section]
            || ![regexp -nocase -line "^\\.param\\s+$area\\s*=\\s*(\\S+)\\s*\$" $section -> area]} {
            return -code error "cornerCAP.lib's section cap_typ does not set CJ's parameter"
        }
    }
    foreach value [list $area $side] {
        if {![string is double -strict $value]} {
            return -code error "model coefficient is not a number: $value"
        }
    }
    return [list $area $side]
}

# Plates of a schematic as {w l} pairs in um.
proc plates {path} {
    set found {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {\mcap_cmim\M.*\mw=([0-9.]+)u\s+l=([0-9.]+)u} $line -> width length]} {
            lappend found [list $width $length]
        }
    }
    return $found
}

# The model takes w and l in um where it reads metres, so CJ counts per
# um2 and CJSW per um.
proc hand_capacitance {plates} {
    lassign [coefficients] area side
    set total 0.0
    foreach plate $plates {
        lassign $plate width length
        set total [expr {$total + $area * $width * $length + $side * 2 * ($width + $length)}]
    }
    return [expr {$total * 1e15}]
}

# Runs the bench on a copy that includes the extracted netlist by its full
# path and returns the port capacitance in fF.
proc bench_capacitance {} {
    global bench extracted work env
    file mkdir $work
    set deck [file join $work capacitor_hand.sp]
    set text [string map [list build/signoff/primitives/netlists/mim_compensation.spice $extracted] [read_file $bench]]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set env(SPICE_USERINIT_DIR) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set log [file join $work capacitor_hand.log]
    if {[catch {exec -ignorestderr ngspice -b -o $log $deck} output]} {
        return -code error "ngspice failed on $deck: $output"
    }
    if {![regexp -line {^c_ports = (\S+)\s*$} [read_file $log] -> farads]
        || ![string is double -strict $farads]} {
        return -code error "no figure c_ports in $log"
    }
    return [expr {$farads * 1e15}]
}

# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

test capacitor_hand-1.0 {the schematic holds three 10 um plates} -body {
    plates $cell
} -result {{10 10} {10 10} {10 10}}

test capacitor_hand-1.1 {the model's figure is the committed hand figure} -body {
    set hand [hand_capacitance [plates $cell]]
    expr {abs($hand - $hand_figure) < 0.01}
} -result 1

# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

test capacitor_hand-2.0 {the committed extracted figure is within 5% of the hand figure} -body {
    expr {abs($extracted_figure / $hand_figure - 1) <= $tolerance}
} -result 1

# make test runs signoff's extraction of the primitives first, so that the
# netlist is there; a missing netlist or ngspice fails this test.
test capacitor_hand-2.1 {the latest sign-off netlist is within 5% of the hand figure} -body {
    if {![file isfile $extracted]} {
        return -code error "no extracted netlist $extracted; run signoff run signoff/primitives.toml --only pex"
    }
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on the path"
    }
    set measured [bench_capacitance]
    puts [outputChannel] [format "mim_compensation: hand %.2f fF, extracted %.2f fF, extracted / hand %.4f" \
        $hand_figure $measured [expr {$measured / $hand_figure}]]
    expr {abs($measured / $hand_figure - 1) <= $tolerance}
} -result 1

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    puts "kept the deck and log in $work"
    exit 1
}
file delete -force $work

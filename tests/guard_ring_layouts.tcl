# ----------------------------------------------------------------------------
# guard_ring_layouts.tcl    guard-ring check on drawn cells and the channel
# ----------------------------------------------------------------------------
# Runs inside Magic with the kit's magicrc, after make layout. Magic goes on
# to its console after a script error and then exits 0, so all is caught.

if {[catch {
    package require tcltest
    namespace import ::tcltest::*
    configure -verbose {error}

    set root   [file dirname [file dirname [file normalize [info script]]]]
    set check  [file join $root checks guard_rings.py]
    set work   [file join $root build tests guard_ring_layouts]
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    file delete -force $work
    file mkdir $work

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    # Runs the check; returns its exit status, last line and whole output.
    proc run_check {gds args} {
        global python check
        if {![file exists $gds]} {
            error "$gds is missing; run make layout first"
        }
        set status 0
        if {[catch {exec $python $check $gds {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -code error "cannot run the check: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        set verdict [lindex [split [string trim $output] \n] end]
        return [list $status $verdict $output]
    }

    # Devices checked under one rule and net, passing or not
    proc count_lines {output rule net} {
        return [llength [regexp -all -inline -line "^\\S+ +\[np\]mos +\\S+ +\\S+ +$rule +[string map {/ \\/} $net] " $output]]
    }

    # Fingers of a schematic's devices whose gate, or whose source or
    # drain, is on one of the nets given
    proc schematic_fingers {file terminal nets} {
        set stream [open $file]
        set total 0
        foreach line [split [read $stream] \n] {
            if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_[np]mos\s.*ng=([0-9]+)} $line -> drain gate source fingers]} {
                continue
            }
            set on [expr {$terminal eq "gate" ? [list $gate] : [list $drain $source]}]
            foreach net $on {
                if {$net in $nets} {
                    incr total $fingers
                    break
                }
            }
        }
        close $stream
        return $total
    }

    # ------------------------------------------------------------------------
    # Signed-off cells
    # ------------------------------------------------------------------------

    foreach {cell rules} {
        ring_nmos_single     {--single nmos:G}
        ring_nmos_double     {--double D --double S}
        ring_pmos_double     {--double D --double S}
        hbridge_gate         {--double A0 --double B0 --double A1 --double B1 --double A2 --double B2}
        hbridge_pmos         {--double A0}
        hbridge_nmos         {--double A0}
        source_mirror_ring   {--single pmos:G --single pmos:CAS}
        sink_mirror_ring     {--single nmos:G --single nmos:CAS}
        polarity_mirror_ring {--single pmos:G}
    } {
        test built-$cell "$cell holds its devices in the rings asked for" -body {
            lrange [run_check [file join $root build gds $cell.gds] --cell $cell {*}$rules] 0 1
        } -result {0 {GUARD RINGS PASS}}
    }

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------

    # The rules are the Makefile's. The number of devices that each rule
    # picks is counted again from the schematics, one finger a device.
    set rules [exec make -s -C $root print-ring-rules]
    set channel [file join $root build gds stim_channel.gds]
    set cells [file join $root cells]

    test channel-pass {the drawn channel passes} -body {
        lrange [run_check $channel --cell stim_channel {*}$rules] 0 1
    } -result {0 {GUARD RINGS PASS}}

    # SA, SC and SS have E1 on a terminal, and SS has E2 on the other; a
    # device on both is printed once, under E1.
    test channel-counts {each rule picks the fingers of the schematics} -body {
        lassign [run_check $channel --cell stim_channel {*}$rules] status verdict output
        set bridge [file join $cells hbridge_gate.spice]
        set expected [list \
            [schematic_fingers $bridge diffusion {B0 A1 A2}] \
            [expr {[schematic_fingers [file join $cells hbridge_pmos.spice] diffusion A0] + [schematic_fingers [file join $cells hbridge_nmos.spice] diffusion A0]}] \
            [schematic_fingers [file join $cells source_mirror.spice] gate G] \
            [schematic_fingers [file join $cells source_mirror.spice] gate CAS] \
            [schematic_fingers [file join $cells sink_mirror.spice] gate G] \
            [schematic_fingers [file join $cells sink_mirror.spice] gate CAS] \
            [schematic_fingers [file join $cells polarity_mirror.spice] gate G]]
        set counted [list \
            [count_lines $output double E1] \
            [count_lines $output double E2] \
            [count_lines $output single source_mirror_ring/G] \
            [count_lines $output single source_mirror_ring/CAS] \
            [count_lines $output single sink_mirror_ring/G] \
            [count_lines $output single sink_mirror_ring/CAS] \
            [count_lines $output single polarity_mirror_ring/G]]
        list [expr {$counted eq $expected}] $counted $expected
    } -match glob -result {1 *}

    # ------------------------------------------------------------------------
    # A ring with one side removed
    # ------------------------------------------------------------------------

    # A random layout-fault draw left ring_nmos_single with the diffusion and
    # contacts of its ring's left side removed, which passes sign-off. The
    # patch draws the same fault from a copy of the library.
    test side-removed {a ring without its left side's diffusion fails} -body {
        set copy [file join $work copy]
        file mkdir $copy
        file copy [file join $root lib] $copy
        exec patch -d $copy -p1 -s -i [file join $root tests cases ring_side_removed.patch] 2>@1
        set script [file join $work side_removed.tcl]
        set file [open $script w]
        puts $file [list lappend auto_path [file join $copy lib]]
        puts $file {package require aalvo}
        puts $file {aalvo::kit ihp-sg13g2}
        puts $file [list aalvo::output $work]
        puts $file {aalvo::device ring_nmos_core -type nmos -width 4 -length 1 -fingers 2}
        puts $file {aalvo::guard_ring ring_nmos_single -type ptap -around ring_nmos_core}
        close $file
        set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null >& [file join $work side_removed.log]
        lassign [run_check [file join $work gds ring_nmos_single.gds] --cell ring_nmos_single --single nmos:G] status verdict output
        list $status $verdict [regexp -line {^devices_missed = 2$} $output]
    } -result {1 {GUARD RINGS FAIL} 1}

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "guard_ring_layouts.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

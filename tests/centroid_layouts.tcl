# ----------------------------------------------------------------------------
# centroid_layouts.tcl    centroid check on drawn mirror arrays
# ----------------------------------------------------------------------------

# Runs inside Magic with the kit's magicrc, after make layout. Magic goes on
# to its console after a script error and then exits 0, so all is caught.
if {[catch {
    package require tcltest
    namespace import ::tcltest::*
    configure -verbose {error}

    set root   [file dirname [file dirname [file normalize [info script]]]]
    set check  [file join $root checks centroid.py]
    set work   [file join $root build tests centroid_layouts]
    set python python3
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        set python $env(PYTHON_EXE)
    }
    file delete -force $work
    file mkdir $work

    # ------------------------------------------------------------------------
    # Helpers
    # ------------------------------------------------------------------------

    proc run_check {gds cell rail dummies} {
        global python check
        set status 0
        if {[catch {exec $python $check $gds --cell $cell --gate G --rail $rail --dummies $dummies 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                return -code error "cannot run the check: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        if {![regexp -line {^worst_offset_um = ([0-9.]+)$} $output -> worst]} {
            set worst none
        }
        set verdict [lindex [split [string trim $output] \n] end]
        return [list $status $verdict $worst $output]
    }

    # Draws one array from a patched copy of lib/ into the given folder and
    # returns its GDS file.
    proc draw_patched {patch name command} {
        global root work env
        set folder [file join $work [file rootname [file tail $patch]]]
        set copy [file join $folder copy]
        file mkdir $copy
        file copy [file join $root lib] $copy
        exec patch -d $copy -p1 -s -i $patch 2>@1
        set script [file join $folder draw.tcl]
        set file [open $script w]
        puts $file [list lappend auto_path [file join $copy lib]]
        puts $file {package require aalvo}
        puts $file {aalvo::kit ihp-sg13g2}
        puts $file [list aalvo::output $folder]
        puts $file $command
        close $file
        set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        set log [file join $folder draw.log]
        exec magic -dnull -noconsole -rcfile $magicrc $script </dev/null >& $log
        set gds [file join $folder gds $name.gds]
        if {![file exists $gds]} {
            error "the patched $name was not drawn; see $log"
        }
        return $gds
    }

    # ------------------------------------------------------------------------
    # Signed-off arrays
    # ------------------------------------------------------------------------

    # Dummies as mirror_array.tcl draws them: two end dummies a row, and one
    # a finger in every spare slot.
    foreach {cell rail dummies} {
        dac_array           VSS  18
        mirror_min          VSS  10
        mirror_long         VDD   6
        mirror_pmos_cascode VDD   4
        source_mirror       VDD  38
        sink_mirror         VSS  14
        polarity_mirror     VDD   2
    } {
        test built-$cell "$cell keeps every group on the centre" -body {
            set gds [file join $root build gds $cell.gds]
            if {![file exists $gds]} {
                error "$gds is missing; run make layout first"
            }
            lrange [run_check $gds $cell $rail $dummies] 0 1
        } -result {0 {CENTROID PASS}}
    }

    # ------------------------------------------------------------------------
    # One unit moved by one pitch
    # ------------------------------------------------------------------------

    # The patch moves the bottom row's first unit of the DAC array into the
    # corner dummy slot beside it. That unit belongs to the 8-unit group,
    # which moves by a slot pitch over 8 while the centre of all 19 units
    # moves by a pitch over 19.
    test moved-dac {a DAC unit moved by one slot pitch fails} -body {
        set gds [draw_patched [file join $root tests cases unit_moved.patch] dac_array \
            {aalvo::mirror_array dac_array -type nmos -width 2 -length 8 -ratios {4 1 2 4 8} -names {REF B0 B1 B2 B3} -cascode_length 1}]
        lassign [run_check $gds dac_array VSS 18] status verdict worst
        set pitch [expr {2 * (8.0 + 0.38)}]
        list $status $verdict [expr {abs($worst - $pitch * (1.0 / 8 - 1.0 / 19)) <= 0.001}]
    } -result {1 {CENTROID FAIL} 1}

    # ------------------------------------------------------------------------
    # End dummy without its gate
    # ------------------------------------------------------------------------

    # The patch cuts the gate of mirror_min's first end dummy back to its
    # contact landing. The bottom row starts with a spare slot of two dummy
    # fingers, which leaves a dummy at the row's end, and only the count
    # shows the cut.
    test dummy-gate-cut {an end dummy cut back to its landing fails} -body {
        set gds [draw_patched [file join $root tests cases dummy_gate_cut.patch] mirror_min \
            {aalvo::mirror_array mirror_min -type nmos -width 0.6 -length 0.45 -ratios {1 2 4}}]
        lassign [run_check $gds mirror_min VSS 10] status verdict worst output
        list $status $verdict $worst \
            [regexp -line {^9 dummies on 'VSS' where 10 are expected$} $output] \
            [regexp {has no dummy} $output]
    } -result {1 {CENTROID FAIL} 0.0000 1 0}

    set failed $::tcltest::numTests(Failed)
    cleanupTests
} message]} {
    puts stderr "centroid_layouts.tcl: $message\n$::errorInfo"
    exit 1
}
exit [expr {$failed > 0}]

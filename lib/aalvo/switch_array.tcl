# ----------------------------------------------------------------------------
# switch_array.tcl    switches with their inverter drivers
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Every figure is in nanometres. Driver figures are from the left edge and
# the bottom of the inverter's NMOS diffusion, or above the top of a
# diffusion where they say so. Magic writes nBuLay over every NWell, and the
# kit's deck keeps nBuLay 1.0 um from N+ diffusion of another net (NBL.e),
# so NMOS diffusion stands that far from NWell.
set aalvo::switch_geometry {
    nwell_to_nmos       1000
    driver_length       450
    driver_pmos_above   1620
    driver_input_above  810
    driver_via_above    210
    driver_rail_above   740
    driver_input_x      500
    driver_vss_rail     -740
    driver_pitch        1600
    driver_gap          400
    driver_clearance    2000
    column_first        1200
    column_gap          500
    block_margin        300
    vss_spine           200
    vdd_spine           650
    ring_width          420
    pmos_ring_gap       600
}

proc aalvo::switch_value {name} {
    variable switch_geometry
    return [dict get $switch_geometry $name]
}

# Heights of one driver row from its inverters' widths: the PMOS above the
# NMOS, the input contact between them, the output via and the VDD rail
# above the PMOS.
proc aalvo::driver_rows {nmos_width pmos_width} {
    set pmos_bottom [expr {$nmos_width + [switch_value driver_pmos_above]}]
    set pmos_top [expr {$pmos_bottom + $pmos_width}]
    return [dict create \
        nmos_width  $nmos_width \
        pmos_width  $pmos_width \
        pmos_bottom $pmos_bottom \
        input_y     [expr {$nmos_width + [switch_value driver_input_above]}] \
        output_via  [expr {$pmos_top + [switch_value driver_via_above]}] \
        vdd_rail    [expr {$pmos_top + [switch_value driver_rail_above]}] \
        vss_rail    [switch_value driver_vss_rail]]
}

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

# One switch row with the source strap and gate strap on its outer side and
# the drain strap on its inner side. The outer side is below the row, or
# above it when flipped. Returns source columns, drain columns, the right
# edge and the gate contact's height.
proc aalvo::switch_row {type x0 y0 finger_width length gates gate_x flipped} {
    lassign [diffusion_row $type $x0 $y0 $finger_width $length $gates] gate_left column_x right
    set half [expr {[rule contact] / 2}]
    set top [expr {$y0 + $finger_width}]
    if {$flipped} {
        set outer_near  [expr {$top + 180}]
        set outer_far   [expr {$top + 480}]
        set column_end  [expr {$top - 20}]
        set inner_near  [expr {$y0 - 200}]
        set inner_far   [expr {$y0 - 500}]
        set inner_start [expr {$y0 + 20}]
    } else {
        set outer_near  [expr {$y0 - 180}]
        set outer_far   [expr {$y0 - 480}]
        set column_end  [expr {$y0 + 20}]
        set inner_near  [expr {$top + 200}]
        set inner_far   [expr {$top + 500}]
        set inner_start [expr {$top - 20}]
    }

    # Sources out to their strap, drains in to theirs
    set sources {}
    set drains {}
    foreach x $column_x index [lsearch -all $column_x *] {
        if {$index % 2} {
            lappend drains $x
            rect m1 [expr {$x - $half}] $inner_start [expr {$x + $half}] $inner_far
        } else {
            lappend sources $x
            rect m1 [expr {$x - $half}] $column_end [expr {$x + $half}] $outer_far
        }
    }
    rect m1 [expr {[lindex $sources 0] - $half}] $outer_near [expr {[lindex $sources end] + $half}] $outer_far
    rect m1 [expr {[lindex $drains 0] - $half}] $inner_near [expr {[lindex $drains end] + $half}] $inner_far

    # Gate strap and contact
    set last_gate [expr {[lindex $gate_left end] + $length}]
    set gate_y [expr {($outer_near + $outer_far) / 2}]
    rect poly [expr {$gate_x - 150}] $outer_near $last_gate $outer_far
    poly_contact $gate_x $gate_y
    return [list $sources $drains $right $gate_y]
}

# One inverter: NMOS below, PMOS above, one poly gate through both, input
# contact between them. Sources run to the rails; an output that leaves
# the driver row gets a via. Rows are the heights of driver_rows. Returns
# input, output and the via's height.
proc aalvo::switch_inverter {x0 y0 leaves rows} {
    set half [expr {[rule contact] / 2}]
    set length [switch_value driver_length]
    set nmos_width [dict get $rows nmos_width]
    set pmos_bottom [expr {$y0 + [dict get $rows pmos_bottom]}]
    set pmos_top [expr {$pmos_bottom + [dict get $rows pmos_width]}]
    lassign [diffusion_row nmos $x0 $y0 $nmos_width $length 1] gate_left column_x
    diffusion_row pmos $x0 $pmos_bottom [dict get $rows pmos_width] $length 1
    lassign $column_x source output
    set left [lindex $gate_left 0]
    rect poly $left [expr {$y0 + $nmos_width}] [expr {$left + $length}] $pmos_bottom

    # Input contact, sources to the rails
    set input_x [expr {$x0 + [switch_value driver_input_x]}]
    set input_y [expr {$y0 + [dict get $rows input_y]}]
    poly_contact $input_x $input_y
    rect m1 [expr {$source - $half}] [expr {$y0 + [dict get $rows vss_rail]}] [expr {$source + $half}] [expr {$y0 + 20}]
    rect m1 [expr {$source - $half}] [expr {$pmos_top - 20}] [expr {$source + $half}] [expr {$y0 + [dict get $rows vdd_rail]}]

    # Output column, up to its via if it leaves
    set via_y [expr {$y0 + [dict get $rows output_via]}]
    if {$leaves} {
        rect m1 [expr {$output - $half}] [expr {$y0 + 20}] [expr {$output + $half}] $via_y
        via 1 $output $via_y h v
    } else {
        rect m1 [expr {$output - $half}] [expr {$y0 + 20}] [expr {$output + $half}] [expr {$pmos_top - 20}]
    }
    return [list $input_x $input_y $output $via_y]
}

# NWell-tie ring of a transmission gate's PMOS row, from x = 0 to right,
# its bottom side centred on bottom and its top side on top. Each column's
# drain strap crosses the bottom side on Metal1, so that side has contacts
# only between the straps, given as low high pairs.
proc aalvo::pmos_tie_ring {right bottom top straps} {
    set width [rule tap_width]
    set half [expr {$width / 2}]
    set enclose [rule diff_contact_enclose]
    set cap [rule metal1_endcap]
    set tap [layer pmos tap]
    set contact [layer pmos tapcontact]

    # Top side, sides and bottom diffusion
    tie_strip pmos 0 $right $top
    rect $tap 0 [expr {$bottom - $half}] $right [expr {$bottom + $half}]
    foreach x1 [list 0 [expr {$right - $width}]] {
        set x2 [expr {$x1 + $width}]
        rect $tap $x1 [expr {$bottom - $half}] $x2 [expr {$top + $half}]
        set y1 [expr {$bottom - $half + $enclose}]
        set y2 [expr {$top + $half - $enclose}]
        rect $contact [expr {$x1 + $enclose}] $y1 [expr {$x2 - $enclose}] $y2
        rect m1 [expr {$x1 + $enclose}] [expr {$y1 - $cap}] [expr {$x2 - $enclose}] [expr {$y2 + $cap}]
    }

    # Bottom contacts clear of the drain straps
    set keep [expr {[rule metal1_space] + $cap}]
    set start [expr {$width + $keep}]
    foreach {low high} [concat $straps [list $right $right]] {
        set stop [expr {min($low - $keep, $right - $width - $keep)}]
        if {$stop - $start >= 2 * [rule contact]} {
            contact_row $contact $start $stop $bottom
        }
        set start [expr {$high + $keep}]
    }
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::switch_array {name args} {
    set command aalvo::switch_array
    set options [parse_options $command {
        {type              choice:nmos|pmos|gate -}
        {width             length                -}
        {length            length                -}
        {fingers           count                 1}
        {weights           list                  -}
        {pmos_width        length                0}
        {pmos_length       length                0}
        {driver_width      length                0.6}
        {driver_pmos_width length                0}
        {ring              count                 0}
    } $args]
    dict with options {}

    # Unit sizes
    check_count $command fingers $fingers 1 64
    set main [expr {$type eq "gate" ? "nmos" : $type}]
    lassign [check_fingers $command $main $width $fingers $length width length] main_wf main_length
    if {$type ne "gate"} {
        foreach option {pmos_width pmos_length} {
            if {[dict get $options $option] != 0} {
                error "$command: option -$option is [dict get $options $option]; it sizes the PMOS of -type gate only, legal value 0 for -type $type"
            }
        }
    } else {
        if {$pmos_width == 0} {
            set pmos_width $width
        }
        if {$pmos_length == 0} {
            set pmos_length $length
        }
        if {[catch {check_fingers $command pmos $pmos_width $fingers $pmos_length pmos_width pmos_length} sizes]} {
            error "$sizes, or 0 for the NMOS value"
        }
        lassign $sizes pmos_wf pmos_length_nm
    }

    # Drivers, one finger each at the least length; a PMOS width of 0
    # takes twice the NMOS width
    if {$driver_pmos_width == 0} {
        set driver_pmos_width [expr {2 * $driver_width}]
    }
    set driver_length [microns [switch_value driver_length]]
    lassign [check_fingers $command nmos $driver_width 1 $driver_length driver_width length "one finger"] driver_nmos_nm
    if {[catch {check_fingers $command pmos $driver_pmos_width 1 $driver_length driver_pmos_width length "one finger"} sizes]} {
        error "$sizes; when not given it is twice -driver_width"
    }
    lassign $sizes driver_pmos_nm
    set rows [driver_rows $driver_nmos_nm $driver_pmos_nm]

    # Weights
    if {[llength $weights] < 1 || [llength $weights] > 16} {
        error "$command: option -weights is '$weights'; give 1 to 16 switches"
    }
    foreach weight $weights {
        if {![string is integer -strict $weight]} {
            error "$command: option -weights holds '$weight', not a whole number"
        }
        if {$weight < 1 || $weight > 64} {
            error "$command: option -weights holds $weight; legal range 1 to 64 units a switch"
        }
        if {$weight * $fingers > 256} {
            error "$command: option -weights holds $weight, which at $fingers fingers a unit gives [expr {$weight * $fingers}] fingers; legal range 1 to 256 fingers a switch"
        }
    }
    check_count $command ring $ring 0 2

    # Columns, each switch above its drivers
    set first_output [expr {[end_space] + [switch_value driver_length] + [rule contact_to_gate] + [rule contact] / 2}]
    set pitch [switch_value driver_pitch]
    set inverters [expr {$type eq "pmos" ? 1 : 2}]
    set driver_span [expr {2 * [end_space] + [switch_value driver_length]}]
    set columns {}
    set start [switch_value column_first]
    foreach weight $weights {
        set gates [expr {$weight * $fingers}]
        set inverted [expr {$start + $first_output}]
        set buffered [expr {$inverted + $pitch}]
        set main_gate [expr {$type eq "pmos" ? $inverted : $buffered}]
        set x0 [expr {$main_gate + 320}]
        set right [expr {$x0 + 2 * [end_space] + $gates * $main_length + ($gates - 1) * [gate_space]}]
        if {$type eq "gate"} {
            set pmos_right [expr {$x0 + 2 * [end_space] + $gates * $pmos_length_nm + ($gates - 1) * [gate_space]}]
            set right [expr {max($right, $pmos_right)}]
        }
        lappend columns [dict create start $start gates $gates inverted $inverted buffered $buffered x0 $x0 right $right]
        set drivers_right [expr {$start + ($inverters - 1) * $pitch + $driver_span}]
        set start [expr {max($right + [switch_value column_gap], $drivers_right + [switch_value driver_gap])}]
    }
    set block_right [expr {[dict get [lindex $columns end] right] + [switch_value block_margin]}]
    set drivers_right [expr {$drivers_right + [switch_value block_margin]}]

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------

    set block ${name}_switches
    set body [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    begin_cell $block
    holds $block $main
    tie_strip $main 0 $block_right -740
    port $block $body m1 20 -820 420 -660
    set pmos_bottom [expr {$main_wf + [switch_value nwell_to_nmos] + [rule nwell_enclose_hv]}]

    # A ringed transmission gate's PMOS row sits in a closed NWell-tie ring
    # of its own, so that the PMOS too has its well's ties innermost.
    set pmos_ring [expr {$type eq "gate" && $ring > 0}]
    if {$pmos_ring} {
        set pmos_ring_y [expr {$pmos_bottom + [rule tap_width] / 2}]
        set pmos_bottom [expr {$pmos_bottom + [rule tap_width] + [switch_value pmos_ring_gap]}]
    }
    set routes {}
    set drain_straps {}
    foreach column $columns index [lsearch -all $columns *] {
        dict with column {}
        set gate_x [expr {$type eq "pmos" ? $inverted : $buffered}]
        lassign [switch_row $main $x0 0 $main_wf $main_length $gates $gate_x 0] sources drains right gate_y
        set half [expr {[rule contact] / 2}]
        set a_box [list [expr {[lindex $sources 0] - $half}] -480 [expr {[lindex $sources end] + $half}] -180]
        set b_box [list [expr {[lindex $drains 0] - $half}] [expr {$main_wf + 200}] [expr {[lindex $drains end] + $half}] [expr {$main_wf + 500}]]
        lappend routes $gate_x $gate_y [expr {$type eq "pmos" ? "inverted" : "buffered"}] $index

        # Transmission gate PMOS, flipped above, sources joined over Metal2
        if {$type eq "gate"} {
            lassign [switch_row pmos $x0 $pmos_bottom $pmos_wf $pmos_length_nm $gates $inverted 1] pmos_sources pmos_drains pmos_right pmos_gate_y
            set low [expr {min([lindex $drains 0], [lindex $pmos_drains 0]) - $half}]
            set high [expr {max([lindex $drains end], [lindex $pmos_drains end]) + $half}]
            set b_box [list $low [expr {$main_wf + 200}] $high [expr {$pmos_bottom - 200}]]
            lappend drain_straps $low $high
            rect m1 {*}$b_box
            set pmos_strap_y [expr {$pmos_bottom + $pmos_wf + 330}]
            foreach x $sources {
                if {$x < [lindex $pmos_sources 0] || $x > [lindex $pmos_sources end]} continue
                via 1 $x -330 v v
                via 1 $x $pmos_strap_y v v
                rect m2 [expr {$x - 105}] -330 [expr {$x + 105}] $pmos_strap_y
            }
            lappend routes $inverted $pmos_gate_y inverted $index
        }
        port $block A$index m1 {*}$a_box
        port $block B$index m1 {*}$b_box
    }

    # Wells and the PMOS tie of a transmission gate
    if {$type eq "pmos"} {
        well pmos 0 -890 $block_right $main_wf
    }
    if {$type eq "gate" && !$pmos_ring} {
        set tie_y [expr {$pmos_bottom + $pmos_wf + 740}]
        tie_strip pmos 0 $block_right $tie_y
        well pmos 0 $pmos_bottom $block_right [expr {$tie_y + 150}]
        port $block VDD m1 20 [expr {$tie_y - 80}] 420 [expr {$tie_y + 80}]
    }
    if {$pmos_ring} {
        set tie_y [expr {$pmos_bottom + $pmos_wf + 740}]
        set ring_right [expr {$block_right + [switch_value pmos_ring_gap]}]
        pmos_tie_ring $ring_right $pmos_ring_y $tie_y $drain_straps
        set grow [rule nwell_enclose_hv]
        set half [expr {[rule tap_width] / 2}]
        rect nwell [expr {-$grow}] [expr {$pmos_ring_y - $half - $grow}] [expr {$ring_right + $grow}] [expr {$tie_y + $half + $grow}]
        port $block VDD m1 20 [expr {$tie_y - 80}] 420 [expr {$tie_y + 80}]
    }
    end_cell $block
    set ports [cell_ports $block]
    box values 0 0 0 0
    select top cell
    lassign [lmap value [box values] {nanometres $value}] bx1 by1 bx2 by2

    # ------------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------------

    # Rings enclose the switches alone: the drivers carry no electrode
    # diffusion, and an NWell-tie ring fills its hole with NWell, which
    # would swallow the drivers' NMOS. A transmission gate takes the NMOS
    # order, inner substrate ties, for the same reason; its PMOS keeps its
    # own NWell tie strip inside.
    set inner [expr {$type eq "pmos" ? "ntap" : "ptap"}]
    set enclosed $block
    set ring_sides {}
    set bottom $by1
    if {$ring > 0} {
        set enclosed ${name}_rings
        guard_ring $enclosed -type $inner -around $block -rings $ring -width [microns [switch_value ring_width]]
        set hole_bottom [expr {$by1 - [rule nwell_space_hv]}]
        set kind $inner
        for {set count 1} {$count <= $ring} {incr count} {
            set ring_bottom [expr {$hole_bottom - [switch_value ring_width]}]
            lappend ring_sides [expr {$kind eq "ptap" ? "VSS" : "VDD"}] [expr {($hole_bottom + $ring_bottom) / 2}]
            set bottom [expr {$kind eq "ntap" ? $ring_bottom - [rule nwell_enclose_hv] : $ring_bottom}]
            set hole_bottom [expr {$ring_bottom - [rule nwell_enclose_hv] - [rule nwell_space_hv]}]
            set kind [expr {$kind eq "ptap" ? "ntap" : "ptap"}]
        }
        load $enclosed -silent
        select top cell
        set drawn [nanometres [lindex [box values] 1]]
        if {$drawn != $bottom} {
            error "$command: the guard ring's bottom is at $drawn nm, $bottom nm expected; the ring geometry has changed"
        }
    }

    # ------------------------------------------------------------------------
    # Top cell
    # ------------------------------------------------------------------------

    # The drivers put NMOS in every top cell, so no NWell-tie ring may
    # enclose one.
    begin_cell $name
    holds $name nmos
    box values 0 0 0 0
    getcell $enclosed child 0 0 parent 0 0
    foreach entry $ports {
        lassign $entry port layer px1 py1 px2 py2
        if {$port in {VDD VSS}} continue
        rect $layer $px1 $py1 $px2 $py2
        port $name $port $layer $px1 $py1 $px2 $py2
    }

    # Drivers below the switches and rings
    set well_top [expr {[dict get $rows vdd_rail] + [rule tap_width] / 2 + [rule nwell_enclose_hv]}]
    set y0 [expr {$bottom - [switch_value driver_clearance] - $well_top}]
    set vss_y [expr {$y0 + [dict get $rows vss_rail]}]
    set vdd_y [expr {$y0 + [dict get $rows vdd_rail]}]
    tie_strip nmos 0 $drivers_right $vss_y
    tie_strip pmos 0 $drivers_right $vdd_y
    well pmos 0 [expr {$y0 + [dict get $rows pmos_bottom]}] $drivers_right [expr {$vdd_y + [rule tap_width] / 2}]
    set outputs {}
    foreach column $columns index [lsearch -all $columns *] {
        lassign [switch_inverter [dict get $column start] $y0 [expr {$type ne "nmos"}] $rows] input_x input_y output via_y
        port $name C$index m1 [expr {$input_x - 160}] [expr {$input_y - 150}] [expr {$input_x + 160}] [expr {$input_y + 150}]
        dict set outputs inverted,$index $output
        if {$inverters == 2} {
            set x0 [expr {[dict get $column start] + $pitch}]
            lassign [switch_inverter $x0 $y0 1 $rows] second_x second_y buffered
            rect m1 [expr {$output - 80}] [expr {$second_y - 150}] $second_x [expr {$second_y + 150}]
            dict set outputs buffered,$index $buffered
        }
    }

    # Gate routes up to the switches
    foreach {gate_x gate_y which index} $routes {
        set x [dict get $outputs $which,$index]
        if {$x != $gate_x} {
            error "$command: driver output at $x nm misses the gate contact at $gate_x nm"
        }
        via 1 $x $gate_y h v
        rect m2 [expr {$x - 105}] $via_y [expr {$x + 105}] $gate_y
    }

    # Rail spines: Metal2 from the drivers' rails over the rings to the
    # switches' ties, with a via wherever they meet their own net
    set stops [dict create VSS [list $vss_y -740] VDD [list $vdd_y]]
    if {$type eq "pmos"} {
        dict set stops VDD [list $vdd_y -740]
        dict set stops VSS [list $vss_y]
    }
    if {$type eq "gate"} {
        dict lappend stops VDD $tie_y
    }
    foreach {net y} $ring_sides {
        dict lappend stops $net $y
    }
    foreach net {VSS VDD} {
        set x [switch_value [string tolower $net]_spine]
        set levels [lsort -integer [dict get $stops $net]]
        if {[llength $levels] < 2} continue
        foreach y $levels {
            via 1 $x $y h v
        }
        rect m2 [expr {$x - 105}] [lindex $levels 0] [expr {$x + 105}] [lindex $levels end]
    }
    port $name VSS m1 420 [expr {$vss_y - 80}] 820 [expr {$vss_y + 80}]
    port $name VDD m1 20 [expr {$vdd_y - 80}] 420 [expr {$vdd_y + 80}]
    return [end_cell $name]
}

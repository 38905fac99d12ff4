# ----------------------------------------------------------------------------
# gate.tcl    static CMOS gates in one row pair
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Every figure is in nanometres. The NMOS diffusion grows up from a fixed
# bottom and the PMOS diffusion down from a fixed top, so the rails, the
# NWell and both wiring tracks stay at the same heights whatever the sizes.
# NMOS diffusion stands 1.0 um from NWell because Magic writes nBuLay over
# every NWell and the kit's deck keeps nBuLay that far from N+ (NBL.e).
# Magic grows the thick-oxide marker 0.27 um round every HV diffusion and
# widens any narrower part to 0.86 um, which the deck also keeps between
# marker edges (TGO.e, TGO.f). Ties are made tall enough that their marker
# needs no widening, and diffusion and the VDD tie stand far enough from
# each side that a neighbour's marker keeps the space.
set aalvo::gate_geometry {
    pitch           500
    side            720
    tie_height      340
    nmos_row        2500
    pmos_row        5000
    nwell_to_nmos   1000
    track_height    300
}

proc aalvo::gate_value {name} {
    variable gate_geometry
    return [dict get $gate_geometry $name]
}

# Heights of the cell, from the VSS tie at the bottom edge to the NWell's
# top edge. The input track sits just above the tallest NMOS, the output
# track above it.
proc aalvo::gate_rows {} {
    set tap [gate_value tie_height]
    set track [gate_value track_height]
    set nmos_bottom [expr {$tap + [rule tap_to_gate]}]
    set nmos_limit [expr {$nmos_bottom + [gate_value nmos_row]}]
    set well_bottom [expr {$nmos_limit + [gate_value nwell_to_nmos]}]
    set pmos_top [expr {$well_bottom + [rule nwell_enclose_hv] + [gate_value pmos_row]}]
    set vdd_bottom [expr {$pmos_top + [rule tap_to_gate]}]
    set input_bottom [expr {$nmos_limit - [rule diff_contact_enclose] + [rule metal1_endcap] + [rule metal1_space]}]
    set output_bottom [expr {$input_bottom + $track + [rule metal1_space]}]
    return [dict create \
        vss_top       $tap \
        nmos_bottom   $nmos_bottom \
        well_bottom   $well_bottom \
        pmos_top      $pmos_top \
        vdd_bottom    $vdd_bottom \
        vdd_top       [expr {$vdd_bottom + $tap}] \
        input_bottom  $input_bottom \
        input_top     [expr {$input_bottom + $track}] \
        output_bottom $output_bottom \
        output_top    [expr {$output_bottom + $track}] \
        height        [expr {$vdd_bottom + $tap + [rule nwell_enclose_hv]}]]
}

# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

# Each strip is one diffusion in each row with its gates: the size set, the
# gate nets, then the nets between and beside the gates in the NMOS row and
# in the PMOS row. Nets other than the rails and outputs get no contact.
# The NAND stacks put input A next to the output, as the channel does.
set aalvo::gate_functions {
    inverter {{main {A}     {VSS Y}         {VDD Y}}}
    nand2    {{main {A B}   {Y NAB VSS}     {VDD Y VDD}}}
    nand3    {{main {A B C} {Y NAB NBC VSS} {VDD Y VDD Y}}}
    nor2     {{main {A B}   {VSS Y VSS}     {VDD PAB Y}}}
}

# Delay: a small first stage drives MID, which carries the two load
# devices and the output inverter's gate.
proc aalvo::delay_strips {load_fingers} {
    set loads [lrepeat $load_fingers MID]
    return [list \
        {stage {A} {VSS MID} {VDD MID}} \
        [list load $loads [lrepeat [expr {$load_fingers + 1}] VSS] [lrepeat [expr {$load_fingers + 1}] VDD]] \
        {main {MID} {VSS Y} {VDD Y}}]
}

# ----------------------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------------------

# Width of a strip of gates all drawn at the longer of the two lengths.
proc aalvo::strip_span {gates length} {
    return [expr {2 * [end_space] + $gates * $length + ($gates - 1) * [gate_space]}]
}

# One strip: diffusion in both rows, gates left-aligned at each row's own
# length and joined across the gap at the longer one, and contact columns
# on every rail and output net. Returns the gate left edges and the columns
# as {x nmos_net pmos_net}.
proc aalvo::gate_strip {x0 rows sizes gates nmos_nets pmos_nets} {
    lassign $sizes nmos_width pmos_width nmos_length pmos_length
    set length [expr {max($nmos_length, $pmos_length)}]
    set count [llength $gates]
    set right [expr {$x0 + [strip_span $count $length]}]
    set nmos_bottom [dict get $rows nmos_bottom]
    set nmos_top [expr {$nmos_bottom + $nmos_width}]
    set pmos_top [dict get $rows pmos_top]
    set pmos_bottom [expr {$pmos_top - $pmos_width}]
    rect hvndiff $x0 $nmos_bottom $right $nmos_top
    rect hvpdiff $x0 $pmos_bottom $right $pmos_top

    # Gates
    set cap [rule poly_endcap]
    set half [expr {[rule contact] / 2}]
    set enclose [rule diff_contact_enclose]
    set gate_x {}
    set column_x [list [expr {$x0 + $enclose + $half}]]
    for {set gate 0} {$gate < $count} {incr gate} {
        set left [expr {$x0 + [end_space] + $gate * ($length + [gate_space])}]
        lappend gate_x $left
        rect poly $left [expr {$nmos_bottom - $cap}] [expr {$left + $nmos_length}] [expr {$nmos_top + $cap}]
        rect poly $left [expr {$pmos_bottom - $cap}] [expr {$left + $pmos_length}] [expr {$pmos_top + $cap}]
        rect poly $left [expr {$nmos_top + $cap}] [expr {$left + $length}] [expr {$pmos_bottom - $cap}]
        lappend column_x [expr {$left + $length + [rule contact_to_gate] + $half}]
    }

    # Contact columns
    set columns {}
    foreach x $column_x nmos_net $nmos_nets pmos_net $pmos_nets {
        if {$nmos_net in {VSS Y MID}} {
            contact_column hvndc $x [expr {$nmos_bottom + $enclose}] [expr {$nmos_top - $enclose}]
        }
        if {$pmos_net in {VDD Y MID}} {
            contact_column hvpdc $x [expr {$pmos_bottom + $enclose}] [expr {$pmos_top - $enclose}]
        }
        lappend columns [list $x $nmos_net $pmos_net]
    }
    return [list $gate_x $columns $right]
}

# Poly contact on the input track, inside a gate of the given length. The
# pad is centred on the gate so that it keeps metal space from the contact
# columns on both sides.
proc aalvo::gate_pad {left length rows} {
    set grid [rule grid]
    set pad [gate_value track_height]
    set offset [expr {($length - $pad) / 2 / $grid * $grid}]
    set x [expr {$left + $offset + $pad / 2}]
    set y [expr {([dict get $rows input_bottom] + [dict get $rows input_top]) / 2}]
    set half [expr {[rule contact] / 2}]
    set poly_half [expr {$half + [rule poly_contact_enclose]}]
    rect poly [expr {$x - $poly_half}] [expr {$y - $poly_half}] [expr {$x + $poly_half}] [expr {$y + $poly_half}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set box [list [expr {$x - $pad / 2}] [dict get $rows input_bottom] [expr {$x + $pad / 2}] [dict get $rows input_top]]
    rect m1 {*}$box
    return $box
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# Checks one width against the model's least finger and the row's height;
# returns nm.
proc aalvo::check_gate_width {command name value type} {
    set high [gate_value ${type}_row]
    return [check_length $command $name $value [rule finger_width_min] $high " in one finger, the $type row's height"]
}

proc aalvo::check_gate_length {command name value type {what ""}} {
    return [check_length $command $name $value [rule ${type}_length_min] [rule length_max] " for $type$what"]
}

# Load devices share their gates across both rows, so both are split into
# the fingers that the NMOS row needs; returns the count and finger width.
proc aalvo::check_load {command width} {
    set row [gate_value nmos_row]
    set most 8
    set low [rule finger_width_min]
    set high [expr {$most * $row}]
    set nm [check_length $command load_width $width $low $high ", in fingers of at most [microns $row] um"]
    set fingers [expr {($nm + $row - 1) / $row}]
    if {$nm % ($fingers * [rule grid])} {
        error "$command: option -load_width is $width um, which makes $fingers fingers off the [microns [rule grid]] um grid; legal range [microns $low] to [microns $high] um with every finger on the grid"
    }
    return [list $fingers [expr {$nm / $fingers}]]
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::gate {name args} {
    variable gate_functions
    set command aalvo::gate
    set specification {
        {function          choice:inverter|nand2|nand3|nor2|delay -}
        {nmos_width        length 0.6}
        {pmos_width        length 1.2}
        {length            length 0.45}
        {pmos_length       length 0}
        {stage_width       length 0.3}
        {stage_pmos_width  length 0.6}
        {stage_length      length 0.45}
        {stage_pmos_length length 0.4}
        {load_width        length 10}
        {load_length       length 10}
    }
    set options [parse_options $command $specification $args]
    dict with options {}

    # Main devices
    set nmos_width_nm [check_gate_width $command nmos_width $nmos_width nmos]
    set pmos_width_nm [check_gate_width $command pmos_width $pmos_width pmos]
    set length_nm [check_gate_length $command length $length nmos]
    if {$pmos_length == 0} {
        set pmos_length_nm $length_nm
    } elseif {[catch {check_gate_length $command pmos_length $pmos_length pmos} pmos_length_nm]} {
        error "$pmos_length_nm, or 0 for -length"
    }
    set sizes [dict create main [list $nmos_width_nm $pmos_width_nm $length_nm $pmos_length_nm]]

    # Delay's first stage and loads, refused for the other functions
    set delay_options {stage_width stage_pmos_width stage_length stage_pmos_length load_width load_length}
    if {$function ne "delay"} {
        foreach {flag value} $args {
            if {[string range $flag 1 end] in $delay_options} {
                error "$command: option $flag is $value; it sizes -function delay alone, not legal for -function $function"
            }
        }
        set strips [dict get $gate_functions $function]
    } else {
        dict set sizes stage [list \
            [check_gate_width $command stage_width $stage_width nmos] \
            [check_gate_width $command stage_pmos_width $stage_pmos_width pmos] \
            [check_gate_length $command stage_length $stage_length nmos] \
            [check_gate_length $command stage_pmos_length $stage_pmos_length pmos]]
        lassign [check_load $command $load_width] load_fingers load_finger
        set load_length_nm [check_gate_length $command load_length $load_length nmos ", as both loads share their gates"]
        dict set sizes load [list $load_finger $load_finger $load_length_nm $load_length_nm]
        set strips [delay_strips $load_fingers]
    }

    # Cell width: strips side by side with the side margin at both ends,
    # rounded up to the pitch, strips centred
    set edge [expr {max([gate_value side], [rule nwell_enclose_hv])}]
    set content [expr {2 * $edge - [rule diff_space]}]
    foreach strip $strips {
        lassign $strip size gates
        lassign [dict get $sizes $size] - - nmos_length pmos_length
        incr content [expr {[strip_span [llength $gates] [expr {max($nmos_length, $pmos_length)}]] + [rule diff_space]}]
    }
    set pitch [gate_value pitch]
    set width [expr {($content + $pitch - 1) / $pitch * $pitch}]
    set grid [rule grid]
    set x0 [expr {$edge + ($width - $content) / 2 / $grid * $grid}]
    set rows [gate_rows]
    set height [dict get $rows height]

    begin_cell $name
    holds $name nmos

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    set columns {}
    set gate_columns {}
    set devices_left $x0
    foreach strip $strips {
        lassign $strip size gates nmos_nets pmos_nets
        set strip_sizes [dict get $sizes $size]
        lassign $strip_sizes - - nmos_length pmos_length
        set length [expr {max($nmos_length, $pmos_length)}]
        lassign [gate_strip $x0 $rows $strip_sizes $gates $nmos_nets $pmos_nets] gate_x strip_columns right
        lappend columns {*}$strip_columns
        foreach left $gate_x net $gates {
            lappend gate_columns [list $net $left $length]
        }
        set x0 [expr {$right + [rule diff_space]}]
    }
    set devices_right $right

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------

    # The VSS tie runs to both edges so that neighbours share it; its
    # contacts stop half a contact space short of each edge to keep their
    # spacing to a neighbour's.
    set vss_top [dict get $rows vss_top]
    set inset [expr {[rule contact_space] / 2}]
    set half [expr {[rule contact] / 2}]
    rect hvptap 0 0 $width $vss_top
    rect hvptapc $inset [expr {$vss_top / 2 - $half}] [expr {$width - $inset}] [expr {$vss_top / 2 + $half}]
    rect m1 0 0 $width $vss_top

    # The VDD tie needs NWell round it, so it stops short of the sides;
    # its Metal1 runs to both. The tie spans exactly the devices: a tie
    # that juts past them leaves a narrow strip of thick-oxide marker,
    # which Magic widens out towards the neighbour.
    set vdd_bottom [dict get $rows vdd_bottom]
    set vdd_top [dict get $rows vdd_top]
    set vdd_middle [expr {($vdd_bottom + $vdd_top) / 2}]
    set enclose [rule diff_contact_enclose]
    rect hvntap $devices_left $vdd_bottom $devices_right $vdd_top
    rect hvntapc [expr {$devices_left + $enclose}] [expr {$vdd_middle - $half}] \
        [expr {$devices_right - $enclose}] [expr {$vdd_middle + $half}]
    rect m1 0 $vdd_bottom $width $vdd_top
    rect nwell 0 [dict get $rows well_bottom] $width $height

    # ------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------

    # Rail columns run out to their rails, output columns to the output
    # track, which joins them
    set nmos_bottom [dict get $rows nmos_bottom]
    set pmos_top [dict get $rows pmos_top]
    set output_bottom [dict get $rows output_bottom]
    set output_top [dict get $rows output_top]
    set reach [dict create]
    foreach column $columns {
        lassign $column x nmos_net pmos_net
        if {$nmos_net eq "VSS"} {
            rect m1 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$nmos_bottom + 20}]
        } elseif {$nmos_net in {Y MID}} {
            rect m1 [expr {$x - $half}] $nmos_bottom [expr {$x + $half}] $output_top
            dict lappend reach $nmos_net [expr {$x - $half}] [expr {$x + $half}]
        }
        if {$pmos_net eq "VDD"} {
            rect m1 [expr {$x - $half}] [expr {$pmos_top - 20}] [expr {$x + $half}] $vdd_top
        } elseif {$pmos_net in {Y MID}} {
            rect m1 [expr {$x - $half}] $output_bottom [expr {$x + $half}] $pmos_top
            dict lappend reach $pmos_net [expr {$x - $half}] [expr {$x + $half}]
        }
    }

    # Inputs: one pad a net, on its first gate; gates of one net are
    # neighbours and are joined by poly along the input track
    set input_bottom [dict get $rows input_bottom]
    set input_top [dict get $rows input_top]
    set padded [dict create]
    set spans [dict create]
    foreach entry $gate_columns {
        lassign $entry net left length
        dict lappend spans $net $left [expr {$left + $length}]
        if {[dict exists $padded $net]} continue
        set box [gate_pad $left $length $rows]
        dict set padded $net $box
        if {$net eq "MID"} {
            lassign $box px1 - px2
            rect m1 $px1 $input_bottom $px2 $output_top
            dict lappend reach MID $px1 $px2
        } else {
            port $name $net m1 {*}$box
        }
    }
    dict for {net span} $spans {
        if {[llength $span] > 2} {
            rect poly [tcl::mathfunc::min {*}$span] $input_bottom [tcl::mathfunc::max {*}$span] $input_top
        }
    }

    # Output track
    dict for {net span} $reach {
        set box [list [tcl::mathfunc::min {*}$span] $output_bottom [tcl::mathfunc::max {*}$span] $output_top]
        rect m1 {*}$box
        if {$net eq "Y"} {
            port $name Y m1 {*}$box
        }
    }

    port $name VDD m1 0 $vdd_bottom $width $vdd_top
    port $name VSS m1 0 0 $width $vss_top
    return [end_cell $name]
}

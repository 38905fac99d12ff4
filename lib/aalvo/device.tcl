# ----------------------------------------------------------------------------
# device.tcl    row of thick-oxide MOS fingers with shared diffusion
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Layers of each type
# ----------------------------------------------------------------------------

array set aalvo::layers {
    nmos,diffusion  hvndiff
    nmos,contact    hvndc
    nmos,tap        hvptap
    nmos,tapcontact hvptapc
    nmos,body       VSS
    nmos,model      sg13_hv_nmos
    pmos,diffusion  hvpdiff
    pmos,contact    hvpdc
    pmos,tap        hvntap
    pmos,tapcontact hvntapc
    pmos,body       VDD
    pmos,model      sg13_hv_pmos
}

proc aalvo::layer {type what} {
    variable layers
    return $layers($type,$what)
}

# ----------------------------------------------------------------------------
# Shared pieces
# ----------------------------------------------------------------------------

# Checks a device's type, finger width and length; returns them in nm.
proc aalvo::check_device {command type finger_width length {width_name width} {length_name length}} {
    set low [rule ${type}_length_min]
    set length_nm [check_length $command $length_name $length $low [rule length_max] " for $type"]
    set width_nm [check_length $command $width_name $finger_width [rule finger_width_min] [rule finger_width_max] " a finger"]
    return [list $width_nm $length_nm]
}

# Checks a total width over its fingers and a length; returns the finger
# width and the length in nm. A width out of range is named as a total.
proc aalvo::check_fingers {command type width fingers length {width_name width} {length_name length} {over ""}} {
    if {$over eq ""} {
        set over "$fingers fingers"
    }
    set finger_width [expr {$width / double($fingers)}]
    if {[catch {check_device $command $type $finger_width $length $width_name $length_name} sizes]} {
        if {[string match "*-$width_name *" $sizes]} {
            set low [expr {[rule finger_width_min] * $fingers / 1000.0}]
            set high [expr {[rule finger_width_max] * $fingers / 1000.0}]
            error "$command: option -$width_name is $width um over $over; legal range $low to $high um, each finger on the [microns [rule grid]] um grid"
        }
        error $sizes
    }
    return $sizes
}

# Distance from the diffusion edge to the first gate, and between gates.
proc aalvo::end_space {} {
    return [expr {[rule diff_contact_enclose] + [rule contact] + [rule contact_to_gate]}]
}

proc aalvo::gate_space {} {
    return [expr {2 * [rule contact_to_gate] + [rule contact]}]
}

# Paints one diffusion strip with its gates and contact columns; gates get
# the plain endcap on both sides. Returns gate left edges, column centres and
# the right edge.
proc aalvo::diffusion_row {type x0 y0 finger_width length gates} {
    set end [end_space]
    set pitch [expr {$length + [gate_space]}]
    set right [expr {$x0 + 2 * $end + $gates * $length + ($gates - 1) * [gate_space]}]
    rect [layer $type diffusion] $x0 $y0 $right [expr {$y0 + $finger_width}]

    set cap [rule poly_endcap]
    set enclose [rule diff_contact_enclose]
    set half [expr {[rule contact] / 2}]
    set gate_x {}
    set column_x [list [expr {$x0 + $enclose + $half}]]
    for {set gate 0} {$gate < $gates} {incr gate} {
        set left [expr {$x0 + $end + $gate * $pitch}]
        lappend gate_x $left
        rect poly $left [expr {$y0 - $cap}] [expr {$left + $length}] [expr {$y0 + $finger_width + $cap}]
        lappend column_x [expr {$left + $length + [rule contact_to_gate] + $half}]
    }
    foreach x $column_x {
        contact_column [layer $type contact] $x [expr {$y0 + $enclose}] [expr {$y0 + $finger_width - $enclose}]
    }
    return [list $gate_x $column_x $right]
}

# Tie strip of the body's tap diffusion with its contacts and Metal1.
proc aalvo::tie_strip {type x1 x2 y_centre} {
    set half [expr {[rule tap_width] / 2}]
    set enclose [rule diff_contact_enclose]
    rect [layer $type tap] $x1 [expr {$y_centre - $half}] $x2 [expr {$y_centre + $half}]
    contact_row [layer $type tapcontact] [expr {$x1 + $enclose}] [expr {$x2 - $enclose}] $y_centre
}

# NWell over a PMOS box, grown by the thick-oxide enclosure.
proc aalvo::well {type x1 y1 x2 y2} {
    if {$type eq "pmos"} {
        set grow [rule nwell_enclose_hv]
        rect nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::device {name args} {
    set command aalvo::device
    set options [parse_options $command {
        {type    choice:nmos|pmos -}
        {width   length -}
        {length  length -}
        {fingers count  1}
    } $args]
    dict with options {}
    check_count $command fingers $fingers 1 64
    lassign [check_fingers $command $type $width $fingers $length] wf length_nm

    begin_cell $name
    holds $name $type
    lassign [diffusion_row $type 0 0 $wf $length_nm $fingers] gate_x column_x right
    set half [expr {[rule contact] / 2}]

    # Source columns down, drain columns up
    set sources {}
    set drains {}
    foreach x $column_x index [lsearch -all $column_x *] {
        if {$index % 2} {
            lappend drains $x
            rect m1 [expr {$x - $half}] [expr {$wf - 20}] [expr {$x + $half}] [expr {$wf + 500}]
        } else {
            lappend sources $x
            rect m1 [expr {$x - $half}] -480 [expr {$x + $half}] 20
        }
    }
    rect m1 [expr {[lindex $sources 0] - $half}] -480 [expr {[lindex $sources end] + $half}] -180
    rect m1 [expr {[lindex $drains 0] - $half}] [expr {$wf + 200}] [expr {[lindex $drains end] + $half}] [expr {$wf + 500}]

    # Gate strap below the diffusion, contact at the left
    set last_gate [expr {[lindex $gate_x end] + $length_nm}]
    rect poly -470 -480 $last_gate -180
    poly_contact -320 -330

    # Body tie
    tie_strip $type -480 $right -740
    well $type -480 -890 $right $wf

    set body [layer $type body]
    port $name D m1 [expr {[lindex $drains 0] - $half}] [expr {$wf + 200}] [expr {[lindex $drains 0] + $half}] [expr {$wf + 500}]
    port $name G m1 -480 -480 -160 -180
    port $name S m1 [expr {[lindex $sources 0] - $half}] -480 [expr {[lindex $sources 0] + $half}] -180
    port $name $body m1 -410 -820 -250 -660
    return [end_cell $name]
}

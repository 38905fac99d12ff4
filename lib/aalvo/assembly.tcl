# ----------------------------------------------------------------------------
# assembly.tcl    row of aalvo cells wired by named nets
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Lengths in nm. Every port drops to its own vertical Metal4 track, which
# runs to a horizontal Metal3 trunk of its net above or below the row. A
# port on Metal1 climbs through Metal2 and Metal3 bars that point to the
# trunk and are long enough for the least area of those metals (M2.d,
# M3.d). A port on TopMetal1 leaves the cell on TopMetal1 and drops to its
# trunk through TopVia1 and Via4 outside the row, because the Metal5 plate
# of a MIM lies under it. Trunks start 0.4 um past the farthest landing, so
# the pads over them clear the row's own metal.
#
# The routing is checked against itself only. A Metal1 pad under a landing
# can still come near other Metal1 of its cell, which the caller avoids by
# landing at the centre, top or bottom of the port.
set aalvo::assembly_geometry {
    gap_min          1000
    gap_max          100000
    track_half       105
    pad_back         150
    bar_length       690
    trunk_clearance  400
    trunk_length     700
    drop_offset      620
}

proc aalvo::assembly_value {name} {
    variable assembly_geometry
    return [dict get $assembly_geometry $name]
}

# Metals in order, with their vias up to the next one
set aalvo::assembly_metals {m1 m2 m3 m4 m5 m6}
set aalvo::assembly_vias   {via1 via2 via3 via4 via5}

proc aalvo::metal_level {layer} {
    variable assembly_metals
    return [lsearch -exact $assembly_metals $layer]
}

proc aalvo::metal_space {layer} {
    switch -- $layer {
        m1      {return [rule metal1_space]}
        m2      {return [rule metal2_space]}
        m3      {return [rule metal3_space]}
        m4      {return [rule metal4_space]}
        m5      {return [rule metal5_space]}
        m6      {return [rule topmetal1_space]}
    }
}

# Metals that a drawn cell holds, found from its paint.
proc aalvo::cell_metals {cell} {
    variable assembly_metals
    load $cell -silent
    select top cell
    set outline [box values]
    set found {}
    foreach layer $assembly_metals {
        box values {*}$outline
        select area $layer
        if {[lindex [what -list] 0] ne ""} {
            lappend found $layer
        }
        select clear
    }
    return $found
}

proc aalvo::cell_outline {cell} {
    load $cell -silent
    select top cell
    return [lmap value [box values] {nanometres $value}]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

proc aalvo::check_list {command name value} {
    if {[catch {llength $value}]} {
        error "$command: option -$name is '$value', not a Tcl list"
    }
}

# Instances as a dict of name to cell, each cell drawn by aalvo and free of
# the track metal.
proc aalvo::check_instances {command instances} {
    check_list $command instances $instances
    if {[llength $instances] == 0 || [llength $instances] % 2} {
        error "$command: option -instances is '$instances'; give pairs of instance name and cell"
    }
    set seen {}
    foreach {instance cell} $instances {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
            error "$command: option -instances names '$instance'; an instance name must start with a letter and hold only letters, digits and _"
        }
        if {$instance in $seen} {
            error "$command: option -instances names '$instance' twice"
        }
        lappend seen $instance
        if {[catch {cell_ports $cell}]} {
            error "$command: option -instances places '$cell' as $instance; that cell was not drawn by aalvo in this session"
        }
        if {"m4" in [cell_metals $cell]} {
            error "$command: option -instances places '$cell' as $instance; it holds Metal4, which the tracks use"
        }
    }
}

# Nets as a dict of net name to members {instance port side ?at?}.
proc aalvo::check_nets {command instances nets pins} {
    check_list $command nets $nets
    check_list $command pins $pins
    if {[llength $nets] == 0 || [llength $nets] % 2} {
        error "$command: option -nets is '$nets'; give pairs of net name and member list"
    }
    set used {}
    set names {}
    foreach {net members} $nets {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "$command: option -nets names '$net'; a net name must start with a letter and hold only letters, digits and _"
        }
        if {$net in $names} {
            error "$command: option -nets names '$net' twice"
        }
        lappend names $net
        check_list $command nets $members
        if {[llength $members] == 0 || ([llength $members] == 1 && $net ni $pins)} {
            error "$command: option -nets gives net $net [llength $members] members; a net that is no pin joins at least two ports"
        }
        foreach member $members {
            check_list $command nets $member
            lassign $member instance port side at
            if {[llength $member] < 3 || [llength $member] > 4} {
                error "$command: option -nets has member '$member' in net $net; give instance, port, up or down, and optionally centre, top or bottom"
            }
            if {![dict exists $instances $instance]} {
                error "$command: option -nets names instance '$instance' in net $net; instances: [join [dict keys $instances] {, }]"
            }
            set cell [dict get $instances $instance]
            set known [lmap entry [cell_ports $cell] {lindex $entry 0}]
            if {$port ni $known} {
                error "$command: option -nets names port '$port' of $instance in net $net; $cell has ports [join $known {, }]"
            }
            if {$side ni {up down}} {
                error "$command: option -nets gives $instance $port the side '$side'; legal values: up, down"
            }
            if {[llength $member] == 4 && $at ni {centre top bottom}} {
                error "$command: option -nets lands $instance $port at '$at'; legal values: centre, top, bottom"
            }
            if {[dict exists $used "$instance $port"]} {
                error "$command: option -nets puts $instance $port in nets [dict get $used "$instance $port"] and $net"
            }
            dict set used "$instance $port" $net
        }
    }
    foreach pin $pins {
        if {$pin ni $names} {
            error "$command: option -pins names '$pin', which is no net; nets: [join $names {, }]"
        }
    }
}

# ----------------------------------------------------------------------------
# Routing shapes
# ----------------------------------------------------------------------------

# Shapes are {layer net x1 y1 x2 y2}; vias carry the net of their pads.
proc aalvo::shape {layer net x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    return [list $layer $net $x1 $y1 $x2 $y2]
}

proc aalvo::via_shape {level net x y} {
    variable assembly_vias
    set half [expr {[rule via] / 2}]
    return [shape [lindex $assembly_vias [expr {$level - 1}]] $net \
        [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Via stack from a port's metal up or down to Metal4 at (x, y); sign is 1
# when the trunk lies above. Returns the shapes and the Metal4 track's start.
proc aalvo::landing {net layer x y sign} {
    variable assembly_metals
    set half [assembly_value track_half]
    set back [assembly_value pad_back]
    set bar [expr {[assembly_value bar_length] - $back}]
    set shapes {}
    set level [metal_level $layer]
    set pad [list [expr {$x - $half}] [expr {$y - $back}] [expr {$x + $half}] [expr {$y + $back}]]
    if {$level < 3} {
        lappend shapes [shape $layer $net {*}$pad]
        for {set step $level} {$step < 3} {incr step} {
            lappend shapes [via_shape [expr {$step + 1}] $net $x $y]
            if {$step + 1 < 3} {
                lappend shapes [shape [lindex $assembly_metals [expr {$step + 1}]] $net \
                    [expr {$x - $half}] [expr {$y - $sign * $back}] [expr {$x + $half}] [expr {$y + $sign * $bar}]]
            }
        }
    } elseif {$level == 4} {
        lappend shapes [shape m5 $net {*}$pad] [via_shape 4 $net $x $y]
    }
    return $shapes
}

# TopMetal1 from a port to beyond its trunk, then TopVia1, Metal5 and Via4
# back to the Metal4 pad over the trunk.
proc aalvo::topmetal_drop {net x y_start trunk_y sign} {
    set half [expr {[rule topmetal1_width] / 2}]
    set via_half [expr {[rule topvia1] / 2}]
    set back [assembly_value pad_back]
    set drop_y [expr {$trunk_y + $sign * [assembly_value drop_offset]}]
    set cover [expr {$via_half + [rule topvia1_enclose]}]
    return [list \
        [shape m6 $net [expr {$x - $half}] $y_start [expr {$x + $half}] [expr {$drop_y + $sign * $cover}]] \
        [shape via5 $net [expr {$x - $via_half}] [expr {$drop_y - $via_half}] [expr {$x + $via_half}] [expr {$drop_y + $via_half}]] \
        [shape m5 $net [expr {$x - $via_half}] [expr {$trunk_y - $sign * $back}] [expr {$x + $via_half}] [expr {$drop_y + $sign * $via_half}]] \
        [via_shape 4 $net $x $trunk_y]]
}

# Two shapes of different nets on one metal closer than its spacing; the
# test is by box, so a legal corner-to-corner gap may also be refused.
proc aalvo::find_clash {shapes} {
    set count [llength $shapes]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $shapes $first] layer net x1 y1 x2 y2
        if {[metal_level $layer] < 0} continue
        set space [metal_space $layer]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $shapes $second] other_layer other_net u1 v1 u2 v2
            if {$other_layer ne $layer || $other_net eq $net} continue
            set gap_x [expr {max($u1 - $x2, $x1 - $u2)}]
            set gap_y [expr {max($v1 - $y2, $y1 - $v2)}]
            if {$gap_x < $space && $gap_y < $space} {
                return [list $layer $net $other_net [expr {max($x1, $u1)}] [expr {max($y1, $v1)}]]
            }
        }
    }
    return {}
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::assembly {name args} {
    set command aalvo::assembly
    set options [parse_options $command {
        {instances list   -}
        {nets      list   -}
        {pins      list   {}}
        {gap       length 2}
    } $args]
    dict with options {}
    set gap_nm [check_length $command gap $gap [assembly_value gap_min] [assembly_value gap_max] " between cells"]
    check_instances $command $instances
    check_nets $command $instances $nets $pins

    # Instances left to right, outlines bottom-aligned at y 0
    set place {}
    set x 0
    foreach {instance cell} $instances {
        lassign [cell_outline $cell] x1 y1 x2 y2
        dict set place $instance [list $cell [expr {$x - $x1}] [expr {-$y1}]]
        set x [expr {$x + $x2 - $x1 + $gap_nm}]
    }

    # Landings and their extent beside the row
    set shapes {}
    set starts {}
    set top 0
    set bottom 0
    set left 0
    foreach {instance cell} $instances {
        lassign [cell_outline $cell] x1 y1 x2 y2
        set top [expr {max($top, $y2 - $y1)}]
    }
    foreach {net members} $nets {
        foreach member $members {
            lassign $member instance port side at
            lassign [dict get $place $instance] cell dx dy
            set entry [lsearch -inline -index 0 [cell_ports $cell] $port]
            lassign $entry - layer px1 py1 px2 py2
            set sign [expr {$side eq "up" ? 1 : -1}]
            set x [expr {($px1 + $px2) / 2 + $dx}]
            switch -- $at {
                top     {set y [expr {$py2 + $dy}]}
                bottom  {set y [expr {$py1 + $dy}]}
                default {set y [expr {($py1 + $py2) / 2 + $dy}]}
            }
            set x [expr {$x / [rule grid] * [rule grid]}]
            set y [expr {$y / [rule grid] * [rule grid]}]
            if {$layer eq "m6"} {
                set y [expr {$side eq "up" ? $py1 + $dy : $py2 + $dy}]
                dict lappend starts $net [list $x $y $sign m6]
                continue
            }
            if {[metal_level $layer] < 0} {
                error "$command: port $port of $instance is on $layer; ports must be on Metal1 to TopMetal1"
            }
            foreach bar [lrange $aalvo::assembly_metals [expr {[metal_level $layer] + 1}] 2] {
                if {$bar in [cell_metals $cell]} {
                    error "$command: port $port of $instance is on $layer under the cell's own $bar, which its climb to Metal4 would cross"
                }
            }
            set landed [landing $net $layer $x $y $sign]
            lappend shapes {*}$landed
            foreach piece $landed {
                lassign $piece - - sx1 sy1 sx2 sy2
                set top [expr {max($top, $sy2)}]
                set bottom [expr {min($bottom, $sy1)}]
                set left [expr {min($left, $sx1)}]
            }
            dict lappend starts $net [list $x [expr {$y - $sign * [assembly_value pad_back]}] $sign m4]
        }
    }

    # Trunks, outermost last in the order of -nets
    set pitch [expr {2 * [assembly_value track_half] + [rule metal3_space]}]
    set clearance [assembly_value trunk_clearance]
    set next_up [expr {$top + $clearance}]
    set next_down [expr {$bottom - $clearance}]
    set trunk_y {}
    foreach {net members} $nets {
        foreach sign {1 -1} {
            if {[lsearch -index 2 [dict get $starts $net] $sign] < 0} continue
            if {$sign > 0} {
                dict set trunk_y $net $sign $next_up
                incr next_up $pitch
            } else {
                dict set trunk_y $net $sign $next_down
                incr next_down -$pitch
            }
        }
    }

    # Risers at the left join the two trunks of a net that has both
    set riser_x {}
    set riser [expr {$left - $clearance}]
    foreach {net members} $nets {
        if {[dict size [dict get $trunk_y $net]] == 2} {
            dict set riser_x $net $riser
            incr riser -$pitch
        }
    }

    # Tracks, drops, trunks and risers
    set half [assembly_value track_half]
    set back [assembly_value pad_back]
    set trunks {}
    foreach {net members} $nets {
        set xs {}
        foreach start [dict get $starts $net] {
            lassign $start x y sign layer
            set to [dict get $trunk_y $net $sign]
            if {$layer eq "m6"} {
                lappend shapes {*}[topmetal_drop $net $x $y $to $sign]
            }
            if {$layer eq "m4" || $layer eq "m6"} {
                set from $y
                if {$layer eq "m6"} {
                    set from [expr {$to - $sign * ([assembly_value bar_length] - $back)}]
                }
                lappend shapes [shape m4 $net [expr {$x - $half}] $from [expr {$x + $half}] [expr {$to + $sign * $back}]]
                lappend shapes [via_shape 3 $net $x $to]
            }
            dict lappend xs $sign $x
        }
        if {[dict exists $riser_x $net]} {
            set x [dict get $riser_x $net]
            set low [dict get $trunk_y $net -1]
            set high [dict get $trunk_y $net 1]
            lappend shapes [shape m4 $net [expr {$x - $half}] [expr {$low - $back}] [expr {$x + $half}] [expr {$high + $back}]]
            foreach y [list $low $high] sign {-1 1} {
                lappend shapes [via_shape 3 $net $x $y]
                dict lappend xs $sign $x
            }
        }
        dict for {sign list} $xs {
            set y [dict get $trunk_y $net $sign]
            set x1 [expr {[tcl::mathfunc::min {*}$list] - $back}]
            set x2 [expr {max([tcl::mathfunc::max {*}$list] + $back, $x1 + [assembly_value trunk_length])}]
            set trunk [shape m3 $net $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
            lappend shapes $trunk
            dict lappend trunks $net $trunk
        }
    }

    # Nothing is drawn while two nets come too close
    set clash [find_clash $shapes]
    if {$clash ne ""} {
        lassign $clash layer first second x y
        error "$command: nets $first and $second come closer than [microns [metal_space $layer]] um on $layer near ([microns $x], [microns $y]) um; give their ports other sides or landings, or more -gap"
    }

    begin_cell $name
    foreach {instance cell} $instances {
        lassign [dict get $place $instance] - dx dy
        box values 0 0 0 0
        getcell $cell child 0 0 parent [microns $dx] [microns $dy]
        identify $instance
    }
    foreach piece $shapes {
        lassign $piece layer - x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach pin $pins {
        lassign [lindex [dict get $trunks $pin] 0] layer - x1 y1 x2 y2
        port $name $pin $layer $x1 $y1 [expr {$x1 + [assembly_value trunk_length]}] $y2
    }
    return [end_cell $name]
}

# ----------------------------------------------------------------------------
# block.tcl    two rows of aalvo cells wired from a SPICE subcircuit
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Lengths in nm. The cells stand in two rows that face a routing channel.
# Every port of the lower row lands on a via stack to a Metal5 track that
# rises to a Metal4 trunk of its net in the channel's lower half; the upper
# row's tracks drop to trunks in the upper half. A net in both rows has a
# Metal5 riser that joins its two trunks. Landings come
# from channel/landings.py, which places each stack where its bars and its
# track clear the cell's own metal; the stack's sizes here must match it.
set aalvo::block_geometry {
    track_half       105
    pad_back         150
    bar_length       690
    trunk_space      210
    wide_space       400
    trunk_length     700
    clearance        2000
    gap_min          1000
    gap_max          100000
}

proc aalvo::block_value {name} {
    variable block_geometry
    return [dict get $block_geometry $name]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Port names of a subcircuit, in order
proc aalvo::subcircuit_ports {command path subcircuit} {
    foreach line [spice_lines $command $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $subcircuit} {
            return [lrange $words 2 end]
        }
    }
    error "$command: no subcircuit $subcircuit in $path"
}

# Landings as written by channel/landings.py
proc aalvo::read_landings {command path} {
    if {![file readable $path]} {
        error "$command: cannot read the landings file $path"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$command: the landings file $path does not read as Tcl: $message"
    }
    if {![$reader eval {info exists landings}]} {
        interp delete $reader
        error "$command: the landings file $path sets no landings"
    }
    set landings [$reader eval {set landings}]
    interp delete $reader
    return $landings
}

# ----------------------------------------------------------------------------
# Stacks
# ----------------------------------------------------------------------------

# Via stack from a port's metal up to Metal5 at (x, y), bars pointing to
# sign; the pad on the port's metal lies across the track when asked.
proc aalvo::block_stack {net layer x y sign across} {
    variable assembly_metals
    set half [block_value track_half]
    set back [block_value pad_back]
    set bar [expr {[block_value bar_length] - $back}]
    set level [metal_level $layer]
    if {$across} {
        set shapes [list [shape $layer $net [expr {$x - $back}] [expr {$y - $half}] [expr {$x + $back}] [expr {$y + $half}]]]
    } else {
        set shapes [list [shape $layer $net [expr {$x - $half}] [expr {$y - $back}] [expr {$x + $half}] [expr {$y + $back}]]]
    }
    for {set step $level} {$step < 4} {incr step} {
        lappend shapes [via_shape [expr {$step + 1}] $net $x $y]
        if {$step + 1 < 4} {
            lappend shapes [shape [lindex $assembly_metals [expr {$step + 1}]] $net \
                [expr {$x - $half}] [expr {$y - $sign * $back}] [expr {$x + $half}] [expr {$y + $sign * $bar}]]
        }
    }
    return $shapes
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::block {name args} {
    set command aalvo::block
    set options [parse_options $command {
        {schematic  text   -}
        {subcircuit text   {}}
        {library    text   cells}
        {cells      list   {}}
        {below      list   -}
        {above      list   -}
        {landings   text   -}
        {widths     list   {}}
        {order      list   {}}
        {right      list   {}}
        {gap        length 5}
    } $args]
    dict with options {}
    if {$subcircuit eq ""} {
        set subcircuit $name
    }
    foreach option {cells below above widths order right} {
        check_list $command $option [set $option]
    }
    set gap_nm [check_length $command gap $gap [block_value gap_min] [block_value gap_max] " between cells"]
    set landing_data [read_landings $command $landings]

    # Instances and the nets on their ports
    lassign [logic_netlist $command $schematic $subcircuit] pins instances
    set members [dict create]
    set placed_cells [dict create]
    foreach entry $instances {
        lassign $entry instance cell nets
        set layout_cell $cell
        if {[dict exists $cells $instance]} {
            set layout_cell [dict get $cells $instance]
        }
        dict set placed_cells $instance $layout_cell
        set ports [subcircuit_ports $command [file join $library $cell.spice] $cell]
        if {[llength $ports] != [llength $nets]} {
            error "$command: $instance connects [llength $nets] nets to $cell, which has [llength $ports] ports"
        }
        foreach port $ports net $nets {
            dict lappend members $net [list $instance $port]
        }
    }
    set rows [concat $below $above]
    foreach instance $rows {
        if {[llength [lsearch -all -exact $rows $instance]] > 1} {
            error "$command: -below and -above name $instance more than once"
        }
    }
    foreach option {cells widths} {
        if {[llength [set $option]] % 2} {
            error "$command: option -$option is '[set $option]'; give pairs"
        }
    }
    foreach instance [dict keys $cells] {
        if {$instance ni $rows} {
            error "$command: option -cells names $instance, which neither row places"
        }
    }
    foreach instance [dict keys $placed_cells] {
        if {$instance ni $rows} {
            error "$command: instance $instance of $subcircuit is placed in neither -below nor -above"
        }
    }
    foreach instance $rows {
        if {![dict exists $placed_cells $instance]} {
            error "$command: -below or -above names $instance, which $subcircuit does not hold"
        }
    }
    foreach pin $pins {
        if {![dict exists $members $pin]} {
            error "$command: pin $pin of $subcircuit reaches no cell"
        }
    }
    foreach pin $right {
        if {$pin ni $pins} {
            error "$command: option -right names '$pin', which is no pin of $subcircuit"
        }
    }
    dict for {net width} $widths {
        if {![dict exists $members $net]} {
            error "$command: option -widths names '$net', which is no net of $subcircuit"
        }
    }
    foreach net $order {
        if {![dict exists $members $net]} {
            error "$command: option -order names '$net', which is no net of $subcircuit"
        }
    }

    # Rows, left-aligned; the upper row's base is set once the channel is known
    set place [dict create]
    foreach row [list $below $above] side {up down} {
        set x 0
        foreach instance $row {
            set cell [dict get $placed_cells $instance]
            if {![dict exists $landing_data $cell]} {
                error "$command: the landings file has no cell $cell"
            }
            lassign [cell_outline $cell] x1 y1 x2 y2
            dict set place $instance [list $cell [expr {$x - $x1}] [expr {-$y1}] $side $y2]
            set x [expr {$x + $x2 - $x1 + $gap_nm}]
        }
    }

    # Stacks, in each cell's coordinates moved to its place
    set stacks [dict create]
    dict for {net list} $members {
        foreach member $list {
            lassign $member instance port
            lassign [dict get $place $instance] cell dx dy side
            if {![dict exists $landing_data $cell $port]} {
                error "$command: the landings file has no port $port of $cell"
            }
            set entry [dict get $landing_data $cell $port]
            set spot [dict get $entry $side]
            if {$spot eq "none"} {
                error "$command: port $port of $instance ($cell) has no clear landing $side"
            }
            lassign $spot x y across
            set sign [expr {$side eq "up" ? 1 : -1}]
            dict lappend stacks $net [list $instance $side [expr {$x + $dx}] [expr {$y + $dy}] \
                $sign [block_stack $net [dict get $entry layer] [expr {$x + $dx}] [expr {$y + $dy}] $sign $across]]
        }
    }

    # Lower row's reach and the upper row's reach below its base
    set lower_top 0
    set upper_bottom 0
    dict for {net list} $stacks {
        foreach stack $list {
            lassign $stack instance side - - - shapes
            foreach piece $shapes {
                lassign $piece - - sx1 sy1 sx2 sy2
                if {$side eq "up"} {
                    set lower_top [expr {max($lower_top, $sy2)}]
                } else {
                    set upper_bottom [expr {min($upper_bottom, $sy1)}]
                }
            }
        }
    }
    dict for {instance entry} $place {
        lassign $entry cell dx dy side height
        lassign [cell_outline $cell] x1 y1 x2 y2
        if {$side eq "up"} {
            set lower_top [expr {max($lower_top, $y2 + $dy)}]
        } else {
            set upper_bottom [expr {min($upper_bottom, $y1 + $dy)}]
        }
    }

    # Trunks: the lower half for the lower row's nets, then the upper half.
    # The nets of -order come first from each row, so that both halves put
    # the same nets next to their rows and the rest meet in the middle.
    set clearance [block_value clearance]
    set back [block_value pad_back]
    set space [block_value trunk_space]
    set wide_space [block_value wide_space]
    set half [block_value track_half]
    set trunk_y [dict create]
    set next [expr {$lower_top + $clearance}]
    set last_wide 0
    set sequence $order
    foreach net [dict keys $stacks] {
        if {$net ni $order} {
            lappend sequence $net
        }
    }
    foreach side {up down} {
        # The halves keep a trunk space apart beyond the tracks' end pads
        if {$side eq "down"} {
            set sequence [lreverse $sequence]
            if {$next > $lower_top + $clearance} {
                incr next [expr {2 * $back + $space}]
            }
        }
        foreach net $sequence {
            set list [dict get $stacks $net]
            if {[lsearch -index 1 $list $side] < 0} continue
            set width [expr {2 * $half}]
            if {[dict exists $widths $net]} {
                set width [check_length $command widths [dict get $widths $net] 210 20000 " for net $net"]
            }
            set wide [expr {$width > 2 * $half}]
            set gap [expr {($wide || $last_wide) ? $wide_space : $space}]
            if {$next > $lower_top + $clearance} {
                incr next $gap
            }
            dict set trunk_y $net $side [list [expr {$next + $width / 2}] $width]
            incr next $width
            set last_wide $wide
        }
    }
    set channel_top $next
    set base [expr {$channel_top + $clearance - $upper_bottom}]

    # A riser joins a net's two trunks at the free x nearest the middle of
    # its ports, a pitch from every track that crosses its span, its own
    # net's too, whose cuts would otherwise come too close
    set pitch [expr {2 * $half + $space}]
    set occupied {}
    dict for {net list} $stacks {
        foreach stack $list {
            lassign $stack - side x - sign
            lassign [dict get $trunk_y $net $side] to
            if {$side eq "up"} {
                lappend occupied [list $net $x -1e12 [expr {$to + $back}]]
            } else {
                lappend occupied [list $net $x [expr {$to - $back}] 1e12]
            }
        }
    }
    set riser_x [dict create]
    dict for {net sides} $trunk_y {
        if {[dict size $sides] < 2} continue
        lassign [dict get $sides up] low
        lassign [dict get $sides down] high
        set xs [lmap stack [dict get $stacks $net] {lindex $stack 2}]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2 / [rule grid] * [rule grid]}]
        for {set step 0} {$step < 10000} {incr step} {
            set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]
            set free 1
            foreach entry $occupied {
                lassign $entry other ox oy1 oy2
                if {abs($ox - $x) < $pitch
                        && $oy1 < $high + $back + $space && $oy2 > $low - $back - $space} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set riser_x $net $x
        lappend occupied [list $net $x [expr {$low - $back}] [expr {$high + $back}]]
    }

    # Stacks, tracks and trunks
    set shapes {}
    set trunks [dict create]
    dict for {net list} $stacks {
        set xs [dict create]
        foreach stack $list {
            lassign $stack instance side x y sign pieces
            set shift [expr {$side eq "down" ? $base : 0}]
            foreach piece $pieces {
                lassign $piece layer - sx1 sy1 sx2 sy2
                lappend shapes [list $layer $net $sx1 [expr {$sy1 + $shift}] $sx2 [expr {$sy2 + $shift}]]
            }
            lassign [dict get $trunk_y $net $side] to
            set from [expr {$y + $shift - $sign * $back}]
            lappend shapes [shape m5 $net [expr {$x - $half}] $from [expr {$x + $half}] [expr {$to + $sign * $back}]]
            lappend shapes [via_shape 4 $net $x $to]
            dict lappend xs $side $x
        }
        if {[dict exists $riser_x $net]} {
            set x [dict get $riser_x $net]
            lassign [dict get $trunk_y $net up] low
            lassign [dict get $trunk_y $net down] high
            lappend shapes [shape m5 $net [expr {$x - $half}] [expr {$low - $back}] [expr {$x + $half}] [expr {$high + $back}]]
            lappend shapes [via_shape 4 $net $x $low] [via_shape 4 $net $x $high]
            dict lappend xs up $x
            dict lappend xs down $x
        }
        dict for {side list} $xs {
            lassign [dict get $trunk_y $net $side] y width
            set x1 [expr {[tcl::mathfunc::min {*}$list] - $back}]
            set x2 [expr {max([tcl::mathfunc::max {*}$list] + $back, $x1 + [block_value trunk_length])}]
            set trunk [shape m4 $net $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]]
            lappend shapes $trunk
            dict lappend trunks $net $trunk
        }
    }

    # Nothing is drawn while two nets come too close
    set clash [find_clash $shapes]
    if {$clash ne ""} {
        lassign $clash layer first second x y
        error "$command: nets $first and $second come closer than [microns [metal_space $layer]] um on $layer near ([microns $x], [microns $y]) um"
    }

    begin_cell $name
    dict for {instance entry} $place {
        lassign $entry cell dx dy side
        if {$side eq "down"} {
            set dy [expr {$dy + $base}]
        }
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
        if {$pin in $right} {
            port $name $pin $layer [expr {$x2 - [block_value trunk_length]}] $y1 $x2 $y2
        } else {
            port $name $pin $layer $x1 $y1 [expr {$x1 + [block_value trunk_length]}] $y2
        }
    }
    return [end_cell $name]
}

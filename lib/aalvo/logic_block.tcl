# ----------------------------------------------------------------------------
# logic_block.tcl    rows of aalvo gates wired from a SPICE subcircuit
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Every figure is in nanometres. Gates abut in rows and use Metal1 alone.
# Each port drops on Metal2 to a Metal3 trunk of its net in the channel
# above its row; a net in more than one row, or a pin, also has a Metal2
# feed right of the rows that joins its trunks. Metal3 has Metal2's width
# and space in this kit. Drops are as wide as a via pad's short side.
set aalvo::logic_geometry {
    drop_width     210
    drop_pitch     420
    track_height   300
    track_pitch    600
    channel_margin 600
    feed_offset    1000
    rail_offset    1000
}

proc aalvo::logic_value {name} {
    variable logic_geometry
    return [dict get $logic_geometry $name]
}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

# Lines of a SPICE file with continuations joined and comments dropped
proc aalvo::spice_lines {command path} {
    if {[catch {open $path} channel]} {
        error "$command: cannot read $path"
    }
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                error "$command: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Pins and instances {name cell nets} of one subcircuit
proc aalvo::logic_netlist {command path subcircuit} {
    set pins ""
    set instances {}
    set inside 0
    foreach line [spice_lines $command $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subcircuit} {
            set pins [lrange $words 2 end]
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            if {[llength $words] < 3} {
                error "$command: instance line '$line' of $path names no cell"
            }
            lappend instances [list [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]]
        } elseif {$inside && [string index $first 0] ne "."} {
            error "$command: $subcircuit in $path holds '$line', which is not a gate instance"
        }
    }
    if {$pins eq ""} {
        error "$command: no subcircuit $subcircuit in $path"
    }
    if {$inside} {
        error "$command: subcircuit $subcircuit in $path has no .ends"
    }
    if {$instances eq ""} {
        error "$command: subcircuit $subcircuit in $path holds no gate"
    }
    return [list $pins $instances]
}

# Pin order of a gate cell, from its schematic beside the subcircuit's
proc aalvo::gate_pins {command folder cell} {
    set path [file join $folder $cell.spice]
    foreach line [spice_lines $command $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$command: no subcircuit $cell in $path"
}

# ----------------------------------------------------------------------------
# Drops
# ----------------------------------------------------------------------------

# Drop positions along a row, left to right at the drop pitch or more, each
# within its port. A port narrower than a via pad centres its drop.
proc aalvo::place_drops {command row_index ports} {
    set pitch [logic_value drop_pitch]
    set half [expr {[logic_value drop_width] / 2}]
    set grid [rule grid]
    set placed {}
    set last ""
    foreach port [lsort -real -index 2 $ports] {
        lassign $port instance net x1 x2
        set inset [expr {min($half, ($x2 - $x1) / 2)}]
        set low [expr {$x1 + $inset}]
        set high [expr {$x2 - $inset}]
        set x [expr {$last eq "" ? $low : max($low, $last + $pitch)}]
        set x [expr {($x + $grid - 1) / $grid * $grid}]
        if {$x > $high} {
            error "$command: row $row_index has no room for the drop of $instance to net $net; put fewer gates in the row or reorder them"
        }
        lappend placed [list $net $x]
        set last $x
    }
    return $placed
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::logic_block {name args} {
    set command aalvo::logic_block
    set specification {
        {schematic text  -}
        {library   text  {}}
        {rows      count 1}
    }
    set options [parse_options $command $specification $args]
    dict with options {}
    check_count $command rows $rows 1 20
    if {![file readable $schematic]} {
        error "$command: option -schematic is '$schematic', which cannot be read"
    }
    lassign [logic_netlist $command $schematic $name] pins instances
    if {"VDD" ni $pins || "VSS" ni $pins} {
        error "$command: subcircuit $name in $schematic has no VDD or VSS pin"
    }
    if {$rows > [llength $instances]} {
        error "$command: option -rows is $rows; legal range 1 to [llength $instances], the gates of $name"
    }

    # Gate cells, their widths and their ports by pin name. The gates'
    # schematics lie beside the block's unless -library names their folder.
    set folder [expr {$library eq "" ? [file dirname $schematic] : $library}]
    set widths [dict create]
    set height ""
    set gate_ports [dict create]
    foreach instance $instances {
        lassign $instance label cell nets
        if {[dict exists $widths $cell]} {
            continue
        }
        if {[catch {cell_ports $cell}]} {
            error "$command: $label is a $cell, which aalvo has not drawn in this session"
        }
        set boxes [dict create]
        foreach entry [cell_ports $cell] {
            lassign $entry port layer x1 y1 x2 y2
            dict set boxes $port [list $layer $x1 $y1 $x2 $y2]
        }
        if {![dict exists $boxes VSS] || ![dict exists $boxes VDD]} {
            error "$command: $label is a $cell, which has no VDD and VSS rails"
        }
        lassign [dict get $boxes VSS] - - - cell_width
        lassign [dict get $boxes VDD] - - - - vdd_top
        set cell_height [expr {$vdd_top + [rule nwell_enclose_hv]}]
        if {$height ne "" && $cell_height != $height} {
            error "$command: $cell is [microns $cell_height] um high and the other gates [microns $height] um; gates of one block must abut"
        }
        set height $cell_height
        dict set widths $cell $cell_width
        dict set gate_ports $cell [list [gate_pins $command $folder $cell] $boxes]
    }

    # Rows of about equal width, in the netlist's order
    set total 0
    foreach instance $instances {
        incr total [dict get $widths [lindex $instance 1]]
    }
    set target [expr {double($total) / $rows}]
    set row_of {}
    set filled 0
    set row 0
    foreach instance $instances {
        set width [dict get $widths [lindex $instance 1]]
        if {$filled > 0 && $filled + $width / 2.0 > $target * ($row + 1) && $row < $rows - 1} {
            incr row
        }
        lappend row_of $row
        incr filled $width
    }

    if {[lindex $row_of end] < $rows - 1} {
        error "$command: option -rows is $rows; the gates of $name fill [expr {[lindex $row_of end] + 1}] rows"
    }

    # Nets of each row's ports, each pin's and each instance's connections
    set row_nets [lrepeat $rows {}]
    set row_ports [lrepeat $rows {}]
    set net_rows [dict create]
    foreach instance $instances row $row_of {
        lassign $instance label cell nets
        lassign [dict get $gate_ports $cell] cell_pins boxes
        if {[llength $nets] != [llength $cell_pins]} {
            error "$command: $label connects [llength $nets] nets, and $cell has [llength $cell_pins] pins"
        }
        foreach net $nets pin $cell_pins {
            if {$pin in {VDD VSS}} {
                if {$net ne $pin} {
                    error "$command: $label ties its $pin pin to $net; gates of a block share the rails"
                }
                continue
            }
            if {![dict exists $boxes $pin]} {
                error "$command: $cell has no port $pin"
            }
            if {$net ni [lindex $row_nets $row]} {
                lset row_nets $row [concat [lindex $row_nets $row] [list $net]]
            }
            if {![dict exists $net_rows $net] || $row ni [dict get $net_rows $net]} {
                dict lappend net_rows $net $row
            }
        }
    }
    foreach pin $pins {
        if {$pin ni {VDD VSS} && ![dict exists $net_rows $pin]} {
            error "$command: pin $pin of $name reaches no gate"
        }
    }
    dict for {net used} $net_rows {
        set count 0
        foreach instance $instances {
            lassign $instance label cell nets
            incr count [llength [lsearch -all -exact $nets $net]]
        }
        if {$count < 2 && $net ni $pins} {
            error "$command: net $net reaches one gate pin alone and is no pin of $name"
        }
    }

    # Feeds: nets in more than one row, and the pins
    set feeds {}
    dict for {net used} $net_rows {
        if {[llength $used] > 1 || $net in $pins} {
            lappend feeds $net
        }
    }

    # Row heights: each channel holds a track for every net of its row
    set margin [logic_value channel_margin]
    set track_pitch [logic_value track_pitch]
    set bases {}
    set y 0
    for {set index 0} {$index < $rows} {incr index} {
        lappend bases $y
        set tracks [llength [lindex $row_nets $index]]
        set y [expr {$y + $height + 2 * $margin + $tracks * $track_pitch}]
    }

    # Gate positions and each row's drops, placed before anything is drawn
    # so that a row without room for its drops writes no cell
    set placed_gates {}
    set right 0
    set x [lrepeat $rows 0]
    set drops [lrepeat $rows {}]
    foreach instance $instances row $row_of {
        lassign $instance label cell nets
        set left [lindex $x $row]
        set base [lindex $bases $row]
        lappend placed_gates [list $cell $left $base]
        lassign [dict get $gate_ports $cell] cell_pins boxes
        foreach net $nets pin $cell_pins {
            if {$pin in {VDD VSS}} {
                continue
            }
            lassign [dict get $boxes $pin] layer x1 y1 x2 y2
            lset drops $row [concat [lindex $drops $row] \
                [list [list $label $net [expr {$left + $x1}] [expr {$left + $x2}] [expr {$base + ($y1 + $y2) / 2}]]]]
        }
        lset x $row [expr {$left + [dict get $widths $cell]}]
        set right [expr {max($right, [lindex $x $row])}]
    }
    set row_drops {}
    for {set row 0} {$row < $rows} {incr row} {
        set entries [lsort -real -index 2 [lindex $drops $row]]
        set ports [lmap entry $entries {lrange $entry 0 3}]
        set found {}
        foreach placed [place_drops $command [expr {$row + 1}] $ports] entry $entries {
            lappend found [list {*}$placed [lindex $entry 4]]
        }
        lappend row_drops $found
    }

    # Feeds right of the rows
    set feed_x [dict create]
    set next [expr {$right + [logic_value feed_offset]}]
    foreach net $feeds {
        dict set feed_x $net $next
        incr next $track_pitch
    }

    begin_cell $name

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    foreach gate $placed_gates {
        lassign $gate cell left base
        box values 0 0 0 0
        getcell $cell child 0 0 parent [microns $left]um [microns $base]um
    }

    # ------------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------------

    set half_drop [expr {[logic_value drop_width] / 2}]
    set half_track [expr {[logic_value track_height] / 2}]
    set trunks [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set base [lindex $bases $row]
        set track_y [dict create]
        set y [expr {$base + $height + $margin + $track_pitch / 2}]
        foreach net [lindex $row_nets $row] {
            dict set track_y $net $y
            incr y $track_pitch
        }

        # Drops from the ports up to their tracks
        set spans [dict create]
        foreach drop_entry [lindex $row_drops $row] {
            lassign $drop_entry net drop port_y
            set trunk_y [dict get $track_y $net]
            via 1 $drop $port_y v v
            rect m2 [expr {$drop - $half_drop}] $port_y [expr {$drop + $half_drop}] $trunk_y
            via 2 $drop $trunk_y v h
            dict lappend spans $net $drop
        }

        # Tracks, out to the feed where the net has one
        dict for {net ends} $spans {
            set trunk_y [dict get $track_y $net]
            if {[dict exists $feed_x $net]} {
                lappend ends [dict get $feed_x $net]
                via 2 [dict get $feed_x $net] $trunk_y v h
                dict lappend trunks $net $trunk_y
            }
            set low [expr {[tcl::mathfunc::min {*}$ends] - $half_track}]
            set high [expr {[tcl::mathfunc::max {*}$ends] + $half_track}]
            rect m3 $low [expr {$trunk_y - $half_track}] $high [expr {$trunk_y + $half_track}]
        }
    }

    # Feed lines, each pin labelled on its own
    foreach net $feeds {
        set feed [dict get $feed_x $net]
        set ends [dict get $trunks $net]
        set low [expr {[tcl::mathfunc::min {*}$ends] - $half_track}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + $half_track}]
        if {$net in $pins} {
            set high [expr {max($high, $low + 2 * $track_pitch)}]
        }
        rect m2 [expr {$feed - $half_drop}] $low [expr {$feed + $half_drop}] $high
        if {$net in $pins} {
            port $name $net m2 [expr {$feed - $half_drop}] $low [expr {$feed + $half_drop}] $high
        }
    }

    # ------------------------------------------------------------------------
    # Rails
    # ------------------------------------------------------------------------

    # Each row's rails run left to a Metal2 strap of their net, which joins
    # the rows
    set rail_offset [logic_value rail_offset]
    set straps [dict create VSS [expr {-$rail_offset}] VDD [expr {-$rail_offset - $track_pitch}]]
    lassign [lindex [dict values $gate_ports] 0] - boxes
    dict for {rail strap} $straps {
        lassign [dict get $boxes $rail] - - y1 - y2
        set ends {}
        foreach base $bases {
            set rail_y1 [expr {$base + $y1}]
            set rail_y2 [expr {$base + $y2}]
            rect m1 [expr {$strap - $rail_offset / 2}] $rail_y1 0 $rail_y2
            via 1 $strap [expr {($rail_y1 + $rail_y2) / 2}] h v
            lappend ends [expr {($rail_y1 + $rail_y2) / 2}]
        }
        set low [expr {[tcl::mathfunc::min {*}$ends] - $half_track}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + $half_track}]
        rect m2 [expr {$strap - $half_drop}] $low [expr {$strap + $half_drop}] $high
        port $name $rail m2 [expr {$strap - $half_drop}] $low [expr {$strap + $half_drop}] $high
    }
    return [end_cell $name]
}

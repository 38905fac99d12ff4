# ----------------------------------------------------------------------------
# mirror_array.tcl    common-centroid mirror arrays with dummies
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Rows and slots per row that place every group about one centre. With an
# odd group both counts are odd, so the centre slot exists and takes it.
proc aalvo::array_shape {command total odd rows} {
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$odd ne ""} {
        if {$rows % 2 == 0} {
            error "$command: option -rows is $rows; with the odd group $odd the rows must be odd"
        }
        if {$columns % 2 == 0} {
            incr columns
        }
    }
    if {($rows - 1) * $columns >= $total} {
        error "$command: option -rows is $rows; $total units fill fewer rows, legal range 1 to [expr {max(1, ($total + $columns - 1) / $columns)}]"
    }
    return $columns
}

# Slot of each unit: a list of rows, each a list of group indexes, -1 for a
# dummy. Slots pair through the centre; a pair always holds one group.
proc aalvo::place_units {rows columns ratios odd_index} {
    set slots [expr {$rows * $columns}]
    set pairs {}
    for {set index 0} {$index < $slots / 2} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set twin [expr {$slots - 1 - $index}]
        set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
        lappend pairs [list $index $twin $distance]
    }

    # Dummy pairs take the outermost slots
    set needed {}
    set count 0
    foreach ratio $ratios {
        lappend needed [expr {$ratio / 2}]
        incr count [expr {$ratio / 2}]
    }
    set spare [expr {[llength $pairs] - $count}]
    set outermost [lsort -real -decreasing -index 2 $pairs]
    set dummies [lrange $outermost 0 [expr {$spare - 1}]]
    set used [lsort -integer -index 0 [lrange $outermost $spare end]]

    set place [lrepeat $slots -1]
    if {$odd_index >= 0} {
        lset place [expr {$slots / 2}] $odd_index
    }

    # Interleave groups over the remaining pairs by largest lag
    set given [lrepeat [llength $ratios] 0]
    foreach pair $used {
        set best -1
        set best_lag -1e9
        foreach need $needed have $given index [lsearch -all $ratios *] {
            if {$have >= $need} continue
            set lag [expr {($have + 0.5) / $need}]
            if {$best < 0 || $lag < $best_lag} {
                set best $index
                set best_lag $lag
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lset place [lindex $pair 0] $best
        lset place [lindex $pair 1] $best
    }

    set layout {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend layout [lrange $place [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $layout
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Left ends of wires and trunks, in nm from the diffusion's left edge.
set aalvo::array_geometry {
    bus_left       -1000
    connector      -700
    rail_via       -850
    gate_contact   -320
    trunk_first    -1500
    trunk_pitch    420
    track_pitch    420
    track_first    910
    island_gap     600
}

proc aalvo::array_value {name} {
    variable array_geometry
    return [dict get $array_geometry $name]
}

proc aalvo::trunk_x {index} {
    return [expr {[array_value trunk_first] - $index * [array_value trunk_pitch]}]
}

# Horizontal Metal2 track from its trunk to the rightmost via on it.
proc aalvo::track {trunk y right} {
    set half [expr {[rule metal2_width] / 2}]
    set x [trunk_x $trunk]
    rect m2 [expr {$x - 150}] [expr {$y - $half}] [expr {$right + 150}] [expr {$y + $half}]
    via 2 $x $y h v
}

# One row of units between an end dummy at each side. A mirror row joins
# every gate in one strap and its sources to the body tie; a pair row gives
# each unit a gate contact to its group's gate track and keeps its sources
# apart from the tie. Returns the vias each trunk gets, the row's right edge
# and its highest track.
proc aalvo::unit_row {mode type y0 finger_width length fingers slots trunk_of} {
    set gates [expr {[llength $slots] * $fingers + 2}]
    lassign [diffusion_row $type 0 $y0 $finger_width $length $gates] gate_x column_x right
    set half [expr {[rule contact] / 2}]
    set top [expr {$y0 + $finger_width}]

    # Tracks of this row, lowest first
    set present [lsort -integer -unique [lsearch -all -inline -not $slots -1]]
    if {$mode eq "mirror"} {
        set gate_tracks gate
    } else {
        set gate_tracks [lmap group $present {string cat gate $group}]
    }
    set track_y {}
    set index 0
    foreach key [concat $gate_tracks $present] {
        dict set track_y $key [expr {$top + [array_value track_first] + $index * [array_value track_pitch]}]
        incr index
    }

    # Source and drain columns
    set rightmost {}
    foreach x $column_x column [lsearch -all $column_x *] {
        set group -1
        if {$column > 0 && $column < $gates && ($column - 1) % $fingers % 2} {
            set group [lindex $slots [expr {($column - 1) / $fingers}]]
        }
        if {$group < 0} {
            rect m1 [expr {$x - $half}] [expr {$y0 - 480}] [expr {$x + $half}] [expr {$y0 + 20}]
            continue
        }
        set y [dict get $track_y $group]
        rect m1 [expr {$x - $half}] [expr {$top - 20}] [expr {$x + $half}] $y
        via 1 $x $y v h
        dict set rightmost $group $x
    }

    # Gates up, dummies down to the source bus
    set last 0
    foreach left $gate_x gate [lsearch -all $gate_x *] {
        set slot [expr {($gate - 1) / $fingers}]
        if {$gate == 0 || $gate == $gates - 1 || [lindex $slots $slot] < 0} {
            rect poly $left [expr {$y0 - 480}] [expr {$left + $length}] [expr {$y0 - 180}]
            poly_contact [expr {$left + $length / 2}] [expr {$y0 - 330}]
            continue
        }
        rect poly $left $top [expr {$left + $length}] [expr {$top + 660}]
        set last [expr {$left + $length}]
        if {$mode eq "pair" && ($gate - 1) % $fingers == 0} {
            set group [lindex $slots $slot]
            set strap_right [expr {[lindex $gate_x [expr {$gate + $fingers - 1}]] + $length}]
            rect poly $left [expr {$top + 360}] $strap_right [expr {$top + 660}]
            set x [expr {$left + $length / 2}]
            set y [dict get $track_y gate$group]
            rect poly [expr {$x - 150}] [expr {$top + 360}] [expr {$x + 150}] [expr {$top + 660}]
            rect pc [expr {$x - $half}] [expr {$top + 430}] [expr {$x + $half}] [expr {$top + 590}]
            rect m1 [expr {$x - $half}] [expr {$top + 380}] [expr {$x + $half}] $y
            via 1 $x $y v h
            dict set rightmost gate$group $x
        }
    }

    # Common gate strap and its contact
    set vias {}
    set contact [array_value gate_contact]
    if {$mode eq "mirror"} {
        rect poly -470 [expr {$top + 360}] $last [expr {$top + 660}]
        poly_contact $contact [expr {$top + 510}]
        set gate_y [dict get $track_y gate]
        rect m1 [expr {$contact - 160}] [expr {$top + 660}] [expr {$contact + 160}] $gate_y
        via 1 $contact $gate_y v h
        dict set rightmost gate $contact
    }

    # Source bus and body tie, joined in a mirror
    set left [array_value bus_left]
    tie_strip $type $left $right [expr {$y0 - 740}]
    set rail_via [array_value rail_via]
    if {$mode eq "mirror"} {
        rect m1 $left [expr {$y0 - 480}] $right [expr {$y0 - 180}]
        rect m1 $left [expr {$y0 - 820}] [array_value connector] [expr {$y0 - 180}]
        via 1 $rail_via [expr {$y0 - 330}] h h
        track [dict get $trunk_of rail] [expr {$y0 - 330}] $rail_via
        lappend vias [dict get $trunk_of rail] [expr {$y0 - 330}]
    } else {
        rect m1 -500 [expr {$y0 - 480}] $right [expr {$y0 - 180}]
        via 1 -350 [expr {$y0 - 300}] h h
        via 1 $rail_via [expr {$y0 - 740}] h h
        track [dict get $trunk_of source] [expr {$y0 - 300}] -350
        track [dict get $trunk_of rail] [expr {$y0 - 740}] $rail_via
        lappend vias [dict get $trunk_of source] [expr {$y0 - 300}] [dict get $trunk_of rail] [expr {$y0 - 740}]
    }

    # Tracks to the trunks; a pair's tracks all run to the row's end so that
    # both halves see the same wiring
    foreach key [concat $gate_tracks $present] {
        set end [dict get $rightmost $key]
        if {$mode eq "pair"} {
            set end $right
        }
        track [dict get $trunk_of $key] [dict get $track_y $key] $end
        lappend vias [dict get $trunk_of $key] [dict get $track_y $key]
    }
    set highest [dict get $track_y [lindex [concat $gate_tracks $present] end]]
    return [list $vias $right $highest]
}

# Cascode pieces of at most the units that fit in the given width, packed
# into rows in group order. Groups come as {group ratio ...}; each row is a
# list of {group units}.
proc aalvo::cascode_rows {groups fingers length limit} {
    set unit [expr {$fingers * ($length + [gate_space])}]
    set fit [expr {max(1, ($limit - 2 * [end_space] + [gate_space]) / $unit)}]
    set rows {}
    set row {}
    set width 0
    foreach {group ratio} $groups {
        while {$ratio > 0} {
            set room [expr {($limit - $width - 2 * [end_space] + [gate_space]) / $unit}]
            if {$room < 1 || ($room < $ratio && $room < $fit && $row ne "")} {
                lappend rows $row
                set row {}
                set width 0
                continue
            }
            set units [expr {min($ratio, $room)}]
            lappend row [list $group $units]
            set width [expr {$width + 2 * [end_space] + $units * $unit - [gate_space] + [array_value island_gap]}]
            incr ratio -$units
        }
    }
    lappend rows $row
    return $rows
}

# Height from a cascode row's diffusion down to its lowest track.
proc aalvo::cascode_depth {pieces} {
    set groups [llength [lsort -unique [lmap piece $pieces {lindex $piece 0}]]]
    return [expr {400 + ($groups - 1) * [array_value track_pitch]}]
}

# Cascode row: one diffusion island a piece, sources down to the mirror
# drains' tracks, drains up to the outputs' tracks, a body tie below all.
proc aalvo::cascode_row {type y0 finger_width length fingers pieces trunk_of} {
    set half [expr {[rule contact] / 2}]
    set top [expr {$y0 + $finger_width}]
    set pitch [array_value track_pitch]
    set cascode_y [expr {$top + 730}]
    set present [lsort -integer -unique [lmap piece $pieces {lindex $piece 0}]]
    set vias {}
    set x 0
    set last 0
    set source_right {}
    set drain_right {}
    foreach piece $pieces {
        lassign $piece group units
        set index [lsearch $present $group]
        set gates [expr {$units * $fingers}]
        lassign [diffusion_row $type $x $y0 $finger_width $length $gates] gate_x column_x right
        set source_y [expr {$y0 - 400 - $index * $pitch}]
        set drain_y [expr {$cascode_y + (1 + $index) * $pitch}]
        foreach cx $column_x column [lsearch -all $column_x *] {
            if {$column % 2} {
                rect m1 [expr {$cx - $half}] [expr {$top - 20}] [expr {$cx + $half}] $drain_y
                via 1 $cx $drain_y v h
                dict set drain_right $group [list $drain_y $cx]
            } else {
                rect m1 [expr {$cx - $half}] $source_y [expr {$cx + $half}] [expr {$y0 + 20}]
                via 1 $cx $source_y v h
                dict set source_right $group [list $source_y $cx]
            }
        }
        foreach left $gate_x {
            rect poly $left $top [expr {$left + $length}] [expr {$top + 480}]
            set last [expr {$left + $length}]
        }
        set x [expr {$right + [array_value island_gap]}]
    }
    set right [expr {$x - [array_value island_gap]}]
    foreach group $present {
        lassign [dict get $source_right $group] y end
        track [dict get $trunk_of mirror$group] $y $end
        lappend vias [dict get $trunk_of mirror$group] $y
        lassign [dict get $drain_right $group] y end
        track [dict get $trunk_of output$group] $y $end
        lappend vias [dict get $trunk_of output$group] $y
    }

    # Cascode gate strap and contact
    set contact [array_value gate_contact]
    rect poly -470 [expr {$top + 180}] $last [expr {$top + 480}]
    poly_contact $contact [expr {$top + 330}]
    rect m1 [expr {$contact - 160}] [expr {$top + 480}] [expr {$contact + 160}] $cascode_y
    via 1 $contact $cascode_y v h
    track [dict get $trunk_of cascode] $cascode_y $contact
    lappend vias [dict get $trunk_of cascode] $cascode_y

    # Body tie below the lowest track
    set tie_y [expr {$y0 - [cascode_depth $pieces] - 420}]
    set left [array_value bus_left]
    set rail_via [array_value rail_via]
    tie_strip $type $left $right $tie_y
    via 1 $rail_via $tie_y h h
    track [dict get $trunk_of rail] $tie_y $rail_via
    lappend vias [dict get $trunk_of rail] $tie_y

    set high [expr {$cascode_y + [llength $present] * $pitch}]
    return [list $vias $right $high]
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::mirror_array {name args} {
    set command aalvo::mirror_array
    set options [parse_options $command {
        {type           choice:nmos|pmos -}
        {width          length           -}
        {length         length           -}
        {fingers        count            2}
        {ratios         list             -}
        {names          list             {}}
        {rows           count            0}
        {cascode_length length           0}
        {cascoded       list             {}}
        {inner_ports    flag             0}
    } $args]
    dict with options {}

    # Unit and cascode sizes
    check_even $command fingers $fingers 2 16 "each unit needs an even count so its drains sit inside it"
    lassign [check_fingers $command $type $width $fingers $length] wf length_nm
    set cascode_nm 0
    if {$cascode_length != 0} {
        set cascode_nm [check_length $command cascode_length $cascode_length [rule ${type}_length_min] [rule length_max] " for $type, or 0 for none"]
    }

    # Groups
    if {[llength $ratios] < 2 || [llength $ratios] > 8} {
        error "$command: option -ratios is '$ratios'; give 2 to 8 groups"
    }
    set total 0
    set odd {}
    foreach ratio $ratios index [lsearch -all $ratios *] {
        if {![string is integer -strict $ratio]} {
            error "$command: option -ratios holds '$ratio', not a whole number"
        }
        check_count $command ratios $ratio 1 256
        incr total $ratio
        if {$ratio % 2} {
            lappend odd $index
        }
    }
    if {$total > 512} {
        error "$command: option -ratios asks for $total units; legal range 2 to 512 units in all"
    }
    if {$names eq ""} {
        set names [lmap ratio $ratios {string cat D [incr counter]}]
    }
    if {[llength $names] != [llength $ratios]} {
        error "$command: option -names has [llength $names] names for [llength $ratios] groups"
    }
    set rail [layer $type body]
    foreach port $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port] || $port in [list G CAS $rail]} {
            error "$command: option -names holds '$port'; a name starts with a letter and is not G, CAS or $rail"
        }
        if {$inner_ports && "X$port" in $names} {
            error "$command: option -names holds '$port' and 'X$port'; the second is the first's inner port"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$command: option -names holds a name twice: '$names'"
    }
    if {$cascoded eq "" && $cascode_nm} {
        set cascoded $names
    }
    if {$cascoded ne "" && !$cascode_nm} {
        error "$command: option -cascoded is '$cascoded' but -cascode_length is 0; give a cascode length"
    }
    foreach port $cascoded {
        if {$port ni $names} {
            error "$command: option -cascoded holds '$port'; legal values: the group names $names"
        }
    }
    if {$inner_ports && $cascoded eq ""} {
        error "$command: option -inner_ports is $inner_ports but no group has a cascode"
    }
    if {[llength $odd] > 1} {
        set which [join [lmap index $odd {lindex $names $index}] " and "]
        error "$command: groups $which have odd ratios and cannot all be placed about one centre; at most one group may be odd"
    }
    set odd_index [expr {$odd eq "" ? -1 : $odd}]
    set odd_name [expr {$odd eq "" ? "" : [lindex $names $odd]}]

    # Rows: the given count, or the least area within an aspect of four
    set gate_pitch [expr {$length_nm + [gate_space]}]
    if {$rows == 0} {
        set best {}
        for {set count 1} {$count <= $total} {incr count} {
            if {[catch {array_shape $command $total $odd_name $count} columns]} continue
            set across [expr {($columns * $fingers + 2) * $gate_pitch + 2000}]
            set high [expr {$count * ($wf + 2060 + [array_value track_pitch] * min([llength $ratios], $columns))}]
            set aspect [expr {max($across, $high) / double(min($across, $high))}]
            set score [expr {$across * double($high) * ($aspect > 4 ? 100 * $aspect : 1)}]
            if {$best eq "" || $score < [lindex $best 0]} {
                set best [list $score $count]
            }
        }
        set rows [lindex $best 1]
    }
    check_count $command rows $rows 1 $total
    set columns [array_shape $command $total $odd_name $rows]
    set layout [place_units $rows $columns $ratios $odd_index]
    foreach slots $layout {
        if {[lsearch -all -not $slots -1] eq ""} {
            error "$command: option -rows is $rows; a row would hold dummies alone, use fewer rows"
        }
    }

    # Trunks: rail, gate, the groups, then the cascode gate and outputs
    set trunk_of [dict create rail 0 gate 1]
    set trunk 2
    foreach ratio $ratios group [lsearch -all $ratios *] {
        dict set trunk_of $group $trunk
        dict set trunk_of mirror$group $trunk
        incr trunk
    }
    set cascode_groups {}
    if {$cascode_nm} {
        dict set trunk_of cascode $trunk
        incr trunk
        foreach ratio $ratios port $names group [lsearch -all $ratios *] {
            if {$port in $cascoded} {
                dict set trunk_of output$group $trunk
                lappend cascode_groups $group $ratio
                incr trunk
            }
        }
    }

    # Rows share one pitch so every unit sees the same neighbours
    begin_cell $name
    holds $name $type
    set tracks 0
    foreach slots $layout {
        set tracks [expr {max($tracks, [llength [lsort -unique [lsearch -all -inline -not $slots -1]]])}]
    }
    set row_pitch [expr {$wf + 2060 + [array_value track_pitch] * $tracks}]
    set vias {}
    set right 0
    set high 0
    foreach slots $layout row [lsearch -all $layout *] {
        lassign [unit_row mirror $type [expr {$row * $row_pitch}] $wf $length_nm $fingers $slots $trunk_of] row_vias row_right high
        lappend vias {*}$row_vias
        set right [expr {max($right, $row_right)}]
    }
    set diffusion_top [expr {($rows - 1) * $row_pitch + $wf}]
    if {$cascode_nm} {
        foreach pieces [cascode_rows $cascode_groups $fingers $cascode_nm $right] {
            set y0 [expr {$high + 840 + [cascode_depth $pieces]}]
            lassign [cascode_row $type $y0 $wf $cascode_nm $fingers $pieces $trunk_of] row_vias row_right high
            lappend vias {*}$row_vias
            set right [expr {max($right, $row_right)}]
            set diffusion_top [expr {$y0 + $wf}]
        }
    }
    well $type [array_value bus_left] -890 $right $diffusion_top

    # Trunks from their lowest via to the top, with the pins
    set top [expr {$high + 600}]
    set lowest {}
    foreach {index y} $vias {
        if {![dict exists $lowest $index] || $y < [dict get $lowest $index]} {
            dict set lowest $index $y
        }
    }
    set port_of [dict create 0 $rail 1 G]
    if {$cascode_nm} {
        dict set port_of [dict get $trunk_of cascode] CAS
    }
    foreach port $names group [lsearch -all $names *] {
        if {$port ni $cascoded} {
            dict set port_of [dict get $trunk_of $group] $port
            continue
        }
        dict set port_of [dict get $trunk_of output$group] $port
        if {$inner_ports} {
            dict set port_of [dict get $trunk_of $group] X$port
        }
    }
    dict for {index y} $lowest {
        set x [trunk_x $index]
        rect m3 [expr {$x - 100}] [expr {$y - 150}] [expr {$x + 100}] $top
        if {[dict exists $port_of $index]} {
            port $name [dict get $port_of $index] m3 [expr {$x - 100}] [expr {$top - 400}] [expr {$x + 100}] $top
        }
    }
    return [end_cell $name]
}

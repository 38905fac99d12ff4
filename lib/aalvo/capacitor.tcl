# ----------------------------------------------------------------------------
# capacitor.tcl    MIM capacitor of unit plates in parallel
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Lengths in nm, areas in um2, from the kit's KLayout deck (MIM table) and
# Magic's rule deck. Each plate is one mimcc over its whole area, so its
# TopMetal1 is as wide as the plate and TM1.a sets the least side. A grid of
# plates shares one Metal5 bottom plate and one TopMetal1 sheet. The sheet
# also fills the gaps, because TopMetal1 edges 0.6 um apart would break
# TM1.b. Metal5 reaches further below the plates, where Via4 may land away
# from the MIM (MIM.i in Magic's deck). Plates stop at 64, as fingers do
# elsewhere in the library.
set aalvo::capacitor_geometry {
    plate_side_min    1640
    plate_area_max    5625
    plate_space       600
    metal5_enclose    600
    minus_margin      1600
    total_area_max    174800
    units_max         64
}

proc aalvo::capacitor_value {name} {
    variable capacitor_geometry
    return [dict get $capacitor_geometry $name]
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# Checks a plate's sides and area and returns the sides in nm.
proc aalvo::check_plate {command width length} {
    set side_min [capacitor_value plate_side_min]
    set area_max [capacitor_value plate_area_max]
    set grid [rule grid]
    set longest [expr {int($area_max * 1e6 / $side_min) / $grid * $grid}]
    set width_nm [check_length $command width $width $side_min $longest " a plate side"]
    set longest [expr {min($longest, int($area_max * 1e6 / $width_nm) / $grid * $grid)}]
    set what " a plate side at -width $width um, whose plate may hold $area_max um2"
    set length_nm [check_length $command length $length $side_min $longest $what]
    return [list $width_nm $length_nm]
}

# Legal column counts: those that fill every row.
proc aalvo::divisors {count} {
    set found {}
    for {set value 1} {$value <= $count} {incr value} {
        if {$count % $value == 0} {
            lappend found $value
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::capacitor {name args} {
    set command aalvo::capacitor
    set options [parse_options $command {
        {width   length -}
        {length  length -}
        {units   count  1}
        {columns count  0}
    } $args]
    dict with options {}
    lassign [check_plate $command $width $length] width_nm length_nm

    # Units, also held to the kit's recommended MIM total of a chip (MIM.gR)
    set plate_area [expr {$width_nm * $length_nm / 1e6}]
    set total_max [capacitor_value total_area_max]
    set units_max [expr {min([capacitor_value units_max], int($total_max / $plate_area))}]
    if {$units < 1 || $units > $units_max} {
        error "$command: option -units is $units; legal range 1 to $units_max for $width x $length um plates, at most [capacitor_value units_max] plates and $total_max um2 of MIM"
    }

    # Columns of 0 take the least divisor of -units not below its root, so
    # the block is as near square as full rows allow
    set legal [divisors $units]
    if {$columns == 0} {
        foreach value $legal {
            if {$value * $value >= $units} {
                set columns $value
                break
            }
        }
    } elseif {$columns ni $legal} {
        error "$command: option -columns is $columns; every row must be full, legal values for -units $units: 0, [join $legal {, }]"
    }
    set rows [expr {$units / $columns}]

    set space [capacitor_value plate_space]
    set enclose [capacitor_value metal5_enclose]
    set right [expr {$columns * $width_nm + ($columns - 1) * $space}]
    set top [expr {$rows * $length_nm + ($rows - 1) * $space}]

    begin_cell $name

    # Bottom plate, top sheet, plates
    rect m5 [expr {-$enclose}] [expr {-[capacitor_value minus_margin]}] [expr {$right + $enclose}] [expr {$top + $enclose}]
    rect m6 0 0 $right $top
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * ($width_nm + $space)}]
            set y [expr {$row * ($length_nm + $space)}]
            rect mimcc $x $y [expr {$x + $width_nm}] [expr {$y + $length_nm}]
        }
    }

    # Ports: PLUS on the first plate's TopMetal1, MINUS on the Metal5 below
    set pad [capacitor_value plate_side_min]
    port $name PLUS m6 0 0 $pad $pad
    port $name MINUS m5 [expr {-$enclose}] [expr {-[capacitor_value minus_margin]}] [expr {$right + $enclose}] [expr {-$enclose}]
    return [end_cell $name]
}

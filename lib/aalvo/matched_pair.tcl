# ----------------------------------------------------------------------------
# matched_pair.tcl    interleaved differential pairs with dummies
# ----------------------------------------------------------------------------

# Slots of the two devices, 0 and 1, a list of rows. ABBA repeats A B B A
# along one row; the cross-quad puts A B ... over B A ... in two rows.
proc aalvo::pair_layout {pattern units} {
    if {$pattern eq "abba"} {
        return [list [concat {*}[lrepeat [expr {$units / 2}] {0 1 1 0}]]]
    }
    set half [expr {$units / 2}]
    return [list [concat {*}[lrepeat $half {0 1}]] [concat {*}[lrepeat $half {1 0}]]]
}

proc aalvo::matched_pair {name args} {
    set command aalvo::matched_pair
    set options [parse_options $command {
        {type    choice:nmos|pmos        -}
        {width   length                  -}
        {length  length                  -}
        {units   count                   2}
        {fingers count                   2}
        {pattern choice:abba|cross_quad  abba}
        {ring    count                   0}
    } $args]
    dict with options {}

    # Sizes
    check_even $command units $units 2 32 "each device needs an even count to share the centre"
    check_even $command fingers $fingers 2 16 "each unit needs an even count so its drains sit inside it"
    check_count $command ring $ring 0 2
    set parts [expr {$units * $fingers}]
    lassign [check_fingers $command $type $width $parts $length width length "$units units of $fingers fingers"] wf length_nm

    # Core, then the rings around it
    set core $name
    if {$ring} {
        set core ${name}_core
    }
    set trunk_of [dict create rail 0 source 1 gate0 2 gate1 3 0 4 1 5]
    set row_pitch [expr {$wf + 2060 + 3 * [array_value track_pitch] + 100}]
    begin_cell $core
    holds $core $type
    set vias {}
    set right 0
    set layout [pair_layout $pattern $units]
    foreach slots $layout row [lsearch -all $layout *] {
        lassign [unit_row pair $type [expr {$row * $row_pitch}] $wf $length_nm $fingers $slots $trunk_of] row_vias row_right high
        lappend vias {*}$row_vias
        set right [expr {max($right, $row_right)}]
    }
    well $type [array_value bus_left] -890 $right [expr {([llength $layout] - 1) * $row_pitch + $wf}]

    # Trunks with the pins
    set top [expr {$high + 600}]
    set lowest {}
    foreach {index y} $vias {
        if {![dict exists $lowest $index] || $y < [dict get $lowest $index]} {
            dict set lowest $index $y
        }
    }
    set port_of [dict create 0 [layer $type body] 1 S 2 G1 3 G2 4 D1 5 D2]
    dict for {index y} $lowest {
        set x [trunk_x $index]
        rect m3 [expr {$x - 100}] [expr {$y - 150}] [expr {$x + 100}] $top
        port $core [dict get $port_of $index] m3 [expr {$x - 100}] [expr {$top - 400}] [expr {$x + 100}] $top
    }
    end_cell $core
    if {$ring} {
        guard_ring $name -type [expr {$type eq "nmos" ? "ptap" : "ntap"}] -around $core -rings $ring
    }
    return $name
}

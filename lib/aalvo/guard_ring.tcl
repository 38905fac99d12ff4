# ----------------------------------------------------------------------------
# guard_ring.tcl    closed rings of substrate or NWell ties
# ----------------------------------------------------------------------------

array set aalvo::ring_layers {
    ptap,tap         hvptap
    ptap,tapcontact  hvptapc
    ptap,net         VSS
    ptap,other       ntap
    ntap,tap         hvntap
    ntap,tapcontact  hvntapc
    ntap,net         VDD
    ntap,other       ptap
}

# ----------------------------------------------------------------------------
# One ring
# ----------------------------------------------------------------------------

# Paints a tap ring whose hole is x1 y1 x2 y2; returns its outer box.
proc aalvo::tap_ring {type x1 y1 x2 y2 width} {
    variable ring_layers
    set tap $ring_layers($type,tap)
    set contact $ring_layers($type,tapcontact)
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]

    # Diffusion and Metal1
    foreach layer [list $tap m1] {
        rect $layer $X1 $Y1 $X2 $y1
        rect $layer $X1 $y2 $X2 $Y2
        rect $layer $X1 $y1 $x1 $y2
        rect $layer $x2 $y1 $X2 $y2
    }

    # Contacts along the middle of each side
    set half [expr {[rule contact] / 2}]
    set middle [expr {$width / 2}]
    set enclose [rule diff_contact_enclose]
    set bottom [expr {$Y1 + $middle}]
    set top    [expr {$Y2 - $middle}]
    set left   [expr {$X1 + $middle}]
    set right  [expr {$X2 - $middle}]
    rect $contact [expr {$X1 + $enclose}] [expr {$bottom - $half}] [expr {$X2 - $enclose}] [expr {$bottom + $half}]
    rect $contact [expr {$X1 + $enclose}] [expr {$top - $half}] [expr {$X2 - $enclose}] [expr {$top + $half}]
    rect $contact [expr {$left - $half}] [expr {$Y1 + $enclose}] [expr {$left + $half}] [expr {$Y2 - $enclose}]
    rect $contact [expr {$right - $half}] [expr {$Y1 + $enclose}] [expr {$right + $half}] [expr {$Y2 - $enclose}]
    return [list $X1 $Y1 $X2 $Y2]
}

# NWell around a ring of NWell ties, as a ring or filled.
proc aalvo::ring_well {hole outer filled} {
    set grow [rule nwell_enclose_hv]
    lassign $outer X1 Y1 X2 Y2
    lassign $hole x1 y1 x2 y2
    set X1 [expr {$X1 - $grow}]
    set Y1 [expr {$Y1 - $grow}]
    set X2 [expr {$X2 + $grow}]
    set Y2 [expr {$Y2 + $grow}]
    if {$filled} {
        rect nwell $X1 $Y1 $X2 $Y2
        return
    }
    set x1 [expr {$x1 + $grow}]
    set y1 [expr {$y1 + $grow}]
    set x2 [expr {$x2 - $grow}]
    set y2 [expr {$y2 - $grow}]
    rect nwell $X1 $Y1 $X2 $y1
    rect nwell $X1 $y2 $X2 $Y2
    rect nwell $X1 $y1 $x1 $y2
    rect nwell $x2 $y1 $X2 $y2
}

# Strap from a port of the enclosed cell straight out to the middle of the
# ring side nearest to it, on the port's own metal, with vias down to the
# ring's Metal1.
proc aalvo::ring_tie {entry hole width} {
    lassign $entry port layer px1 py1 px2 py2
    lassign $hole hx1 hy1 hx2 hy2
    set half [expr {$width / 2}]
    set sides [list \
        left   [expr {$px1 - $hx1}] \
        right  [expr {$hx2 - $px2}] \
        bottom [expr {$py1 - $hy1}] \
        top    [expr {$hy2 - $py2}]]
    set side left
    foreach {name distance} $sides {
        if {$distance < [dict get $sides $side]} {
            set side $name
        }
    }
    switch $side {
        left   {set x [expr {$hx1 - $half}]; set y [expr {($py1 + $py2) / 2}]; set strap [list $x $py1 $px2 $py2]}
        right  {set x [expr {$hx2 + $half}]; set y [expr {($py1 + $py2) / 2}]; set strap [list $px1 $py1 $x $py2]}
        bottom {set x [expr {($px1 + $px2) / 2}]; set y [expr {$hy1 - $half}]; set strap [list $px1 $y $px2 $py2]}
        top    {set x [expr {($px1 + $px2) / 2}]; set y [expr {$hy2 + $half}]; set strap [list $px1 $py1 $px2 $y]}
    }
    set along [expr {$side in {left right} ? "v" : "h"}]
    set across [expr {$side in {left right} ? "h" : "v"}]
    rect $layer {*}$strap
    switch $layer {
        m1 {}
        m2 {via 1 $x $y $along $across}
        m3 {
            via 1 $x $y $along $across
            via 2 $x $y $across $across
            set pad [expr {([rule via] + 2 * [rule via_enclose]) * 2 / 3}]
            rect m2 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        default {error "aalvo::guard_ring: port $port is on $layer; a ring ties to Metal1 to Metal3 only"}
    }
}

# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

proc aalvo::guard_ring {name args} {
    variable ring_layers
    set command aalvo::guard_ring
    set options [parse_options $command {
        {type   choice:ptap|ntap -}
        {box    list             {}}
        {around text             {}}
        {width  length           0.42}
        {rings  count            1}
    } $args]
    dict with options {}
    check_count $command rings $rings 1 2
    set width_nm [check_length $command width $width [rule tap_width] 2000]

    # Hole from the box or the enclosed cell
    if {($box eq "") == ($around eq "")} {
        error "$command: give exactly one of -box and -around"
    }
    if {$box ne ""} {
        if {[llength $box] != 4} {
            error "$command: option -box is '$box'; give four numbers x1 y1 x2 y2 in um"
        }
        foreach value $box {
            if {![string is double -strict $value]} {
                error "$command: option -box is '$box'; '$value' is not a number"
            }
        }
        lassign [lmap value $box {nanometres $value}] x1 y1 x2 y2
        if {$x2 - $x1 < 1000 || $y2 - $y1 < 1000 || $x2 - $x1 > 1000000 || $y2 - $y1 > 1000000} {
            error "$command: option -box is '$box'; each side must be 1 to 1000 um"
        }
        set margin 0
        set content {}
    } else {
        set content [cell_ports $around]
        if {$type eq "ntap" && [holds $around] eq "nmos"} {
            error "$command: option -type is ntap around the NMOS cell $around; an NWell-tie ring fills its hole with NWell, so an NMOS takes -type ptap"
        }
        load $around -silent
        select top cell
        lassign [lmap value [box values] {nanometres $value}] x1 y1 x2 y2
        set margin [rule nwell_space_hv]
    }

    begin_cell $name
    if {$around ne ""} {
        holds $name [holds $around]
        box values 0 0 0 0
        getcell $around child 0 0 parent 0 0
        foreach entry $content {
            lassign $entry port layer px1 py1 px2 py2
            rect $layer $px1 $py1 $px2 $py2
            port $name $port $layer $px1 $py1 $px2 $py2
        }
    }

    # Inner ring, then the outer of the other type
    set hole [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    set gap [expr {[rule nwell_enclose_hv] + [rule nwell_space_hv]}]
    set kind $type
    set inner $hole
    for {set ring 1} {$ring <= $rings} {incr ring} {
        set outer [tap_ring $kind {*}$hole $width_nm]
        if {$kind eq "ntap"} {
            ring_well $hole $outer [expr {$ring == 1}]
        }
        lassign $hole hx1 hy1 hx2 hy2
        set net $ring_layers($kind,net)
        if {[lsearch -index 0 $aalvo::ports($name) $net] < 0} {
            port $name $net m1 [expr {$hx1 - $width_nm}] [expr {$hy1 - $width_nm}] $hx1 $hy1
        }
        lassign $outer ox1 oy1 ox2 oy2
        set hole [list [expr {$ox1 - $gap}] [expr {$oy1 - $gap}] [expr {$ox2 + $gap}] [expr {$oy2 + $gap}]]
        set kind $ring_layers($kind,other)
    }

    # The inner ring reaches the enclosed cell's rail by metal, not only
    # through the substrate or the well.
    set rail [lsearch -index 0 -inline $content $ring_layers($type,net)]
    if {$rail ne ""} {
        ring_tie $rail $inner $width_nm
    }
    return [end_cell $name]
}

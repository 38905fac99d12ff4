# ----------------------------------------------------------------------------
# core.tcl    kit rules, option checks and painting helpers
# ----------------------------------------------------------------------------

namespace eval aalvo {
    variable kit   ""
    variable rules
    variable ports
    variable contents
    array set ports {}
    array set contents {}
}

# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

# Every figure is in nanometres. Each comes from the kit's layout rules as
# Magic's rule deck for ihp-sg13g2 states them.
set aalvo::kits(ihp-sg13g2) {
    grid                  5
    diff_space            210
    diff_min_area         122000
    contact               160
    contact_space         180
    diff_contact_enclose  70
    contact_to_gate       110
    poly_endcap           180
    poly_space            180
    poly_to_diff          70
    poly_contact_enclose  70
    metal1_width          160
    metal1_space          180
    metal1_endcap         50
    metal1_min_area       90000
    via                   200
    metal2_width          200
    metal2_space          210
    metal3_width          200
    metal3_space          210
    metal4_width          200
    metal4_space          210
    metal5_width          200
    metal5_space          210
    metal_min_area        144000
    via_enclose           50
    via4_to_mim           810
    topvia1               620
    topvia1_enclose       320
    topmetal1_width       1640
    topmetal1_space       1640
    tap_width             300
    tap_to_gate           430
    nwell_enclose_hv      620
    nwell_space_hv        620
    nmos_length_min       450
    pmos_length_min       400
    length_max            10000
    finger_width_min      300
    finger_width_max      10000
}

proc aalvo::kit {name} {
    variable kit
    variable kits
    variable rules
    if {![info exists kits($name)]} {
        error "aalvo: kit '$name' is not known; known kits: [lsort [array names kits]]"
    }
    set loaded [tech name]
    if {$loaded ne $name} {
        error "aalvo: kit '$name' asked for, but Magic has loaded the technology '$loaded'"
    }
    set kit $name
    array unset rules
    array set rules $kits($name)
    return $name
}

proc aalvo::rule {name} {
    variable kit
    variable rules
    if {$kit eq ""} {
        error "aalvo: no kit chosen; call aalvo::kit first"
    }
    return $rules($name)
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

# A specification row is {name kind default}. Kinds: choice:a|b, length,
# count, flag, text, list. A default of "-" marks a required option.
proc aalvo::parse_options {command specification arguments} {
    set known {}
    foreach row $specification {
        lassign $row name kind default
        dict set known $name $kind
        if {$default ne "-"} {
            dict set values $name $default
        }
    }
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got '$arguments'"
    }
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $known $name]} {
            error "$command: unknown option '$flag'; options: [join [lmap row $specification {string cat - [lindex $row 0]}] {, }]"
        }
        dict set values $name $value
    }
    foreach row $specification {
        lassign $row name kind
        if {![dict exists $values $name]} {
            error "$command: option -$name is missing"
        }
        set value [dict get $values $name]
        switch -glob -- $kind {
            choice:* {
                set legal [split [string range $kind 7 end] |]
                if {$value ni $legal} {
                    error "$command: option -$name is '$value'; legal values: [join $legal {, }]"
                }
            }
            length - number {
                if {![string is double -strict $value]} {
                    error "$command: option -$name is '$value', not a number"
                }
            }
            count {
                if {![string is integer -strict $value]} {
                    error "$command: option -$name is '$value', not a whole number"
                }
            }
            flag {
                if {![string is boolean -strict $value]} {
                    error "$command: option -$name is '$value', not 0 or 1"
                }
            }
        }
    }
    return $values
}

proc aalvo::nanometres {value} {
    return [expr {round($value * 1000.0)}]
}

proc aalvo::microns {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# Checks a length in um against a range in nm and the grid; returns nm.
proc aalvo::check_length {command name value low high {what ""}} {
    set grid [rule grid]
    set nm [nanometres $value]
    set range "[microns $low] to [microns $high] um$what"
    if {$nm < $low || $nm > $high} {
        error "$command: option -$name is $value um; legal range $range"
    }
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid} {
        error "$command: option -$name is $value um, off the [microns $grid] um grid; legal range $range"
    }
    return $nm
}

proc aalvo::check_count {command name value low high} {
    if {$value < $low || $value > $high} {
        error "$command: option -$name is $value; legal range $low to $high"
    }
    return $value
}

# A count that must also be even, with the reason in the message.
proc aalvo::check_even {command name value low high reason} {
    check_count $command $name $value $low $high
    if {$value % 2} {
        error "$command: option -$name is $value; $reason, legal range $low to $high"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------

proc aalvo::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {lassign [list $x2 $x1] x1 x2}
    if {$y2 < $y1} {lassign [list $y2 $y1] y1 y2}
    box values [microns $x1] [microns $y1] [microns $x2] [microns $y2]
    paint $layer
}

# Column of diffusion contacts with its Metal1, centred on x.
proc aalvo::contact_column {layer x y1 y2} {
    set half [expr {[rule contact] / 2}]
    set cap [rule metal1_endcap]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect m1 [expr {$x - $half}] [expr {$y1 - $cap}] [expr {$x + $half}] [expr {$y2 + $cap}]
}

# Row of diffusion contacts with its Metal1, centred on y.
proc aalvo::contact_row {layer x1 x2 y} {
    set half [expr {[rule contact] / 2}]
    set cap [rule metal1_endcap]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect m1 [expr {$x1 - $cap}] [expr {$y - $half}] [expr {$x2 + $cap}] [expr {$y + $half}]
}

# Poly contact centred on (x, y) with its poly and a Metal1 pad of legal area.
proc aalvo::poly_contact {x y} {
    set half [expr {[rule contact] / 2}]
    set poly [expr {$half + [rule poly_contact_enclose]}]
    rect poly [expr {$x - $poly}] [expr {$y - $poly}] [expr {$x + $poly}] [expr {$y + $poly}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m1 [expr {$x - 160}] [expr {$y - 150}] [expr {$x + 160}] [expr {$y + 150}]
}

# Via between Metal1 and Metal2 (level 1) or Metal2 and Metal3 (level 2).
# Each metal's pad runs along its wire, h or v, to give the endcap one way.
proc aalvo::via {level x y {lower h} {upper h}} {
    set half [expr {[rule via] / 2}]
    set short [expr {$half + [rule grid]}]
    set long [expr {$half + [rule via_enclose]}]
    foreach metal [lrange {m1 m2 m3} [expr {$level - 1}] $level] direction [list $lower $upper] {
        if {$direction eq "h"} {
            rect $metal [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
        } else {
            rect $metal [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
        }
    }
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

proc aalvo::begin_cell {name} {
    variable ports
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "aalvo: cell name '$name' must start with a letter and hold only letters, digits and _"
    }
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name
    load $name -silent
    set ports($name) {}
}

# Labels a port on metal and records its box for cells that enclose this one.
proc aalvo::port {cell name layer x1 y1 x2 y2} {
    variable ports
    box values [microns $x1] [microns $y1] [microns $x2] [microns $y2]
    label $name c $layer
    magic::port make
    lappend ports($cell) [list $name $layer $x1 $y1 $x2 $y2]
}

# Device type a cell holds, so that a ring can refuse the wrong well.
proc aalvo::holds {cell {type ""}} {
    variable contents
    if {$type ne ""} {
        set contents($cell) $type
    }
    if {![info exists contents($cell)]} {
        return ""
    }
    return $contents($cell)
}

proc aalvo::cell_ports {cell} {
    variable ports
    if {![info exists ports($cell)]} {
        error "aalvo: cell '$cell' was not drawn by aalvo in this session"
    }
    return $ports($cell)
}

# Saves the cell as .mag and writes its GDS when a folder is set.
proc aalvo::end_cell {name} {
    variable output
    select top cell
    if {[info exists output] && $output ne ""} {
        file mkdir $output/mag $output/gds
        set here [pwd]
        cd $output/mag
        save $name
        cd $here
        gds write [file normalize $output/gds/$name.gds]
    }
    return $name
}

proc aalvo::output {folder} {
    variable output
    set output $folder
}

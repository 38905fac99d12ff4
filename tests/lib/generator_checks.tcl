# ----------------------------------------------------------------------------
# generator_checks.tcl    shared checks of the generator tests
# ----------------------------------------------------------------------------

# A refused call must name the option, and write no cell and no GDS, neither
# the cell itself nor the subcells that generators add around it.
proc refused {name pattern command args} {
    global output
    if {![catch {$command $name {*}$args} message]} {
        return "built, not refused"
    }
    if {![regexp -- $pattern $message]} {
        return "wrong message: $message"
    }
    foreach cell [list $name ${name}_core ${name}_switches ${name}_rings] {
        if {[cellname list exists $cell] ne "0"} {
            return "cell $cell was created: $message"
        }
        if {[file exists [file join $output gds $cell.gds]]} {
            return "GDS of $cell was written: $message"
        }
    }
    return refused
}

proc builds {name command args} {
    global output
    if {[catch {$command $name {*}$args} message]} {
        return "refused: $message"
    }
    if {![file exists [file join $output gds $name.gds]]} {
        return "no GDS written"
    }
    return built
}

# One test for each row of a table of option limits. A refused case must
# name its option, taken from the case name, with one of the messages.
proc limit_tests {prefix label command messages cases} {
    foreach {case expected name options} $cases {
        set option [lindex [split $case -] 0]
        switch -- $expected {
            refused {
                set body [list refused $name "-$option .*($messages)" $command {*}$options]
            }
            built {
                set body [list builds $name $command {*}$options]
            }
            default {
                error "limit_tests: case $case expects '$expected', not refused or built"
            }
        }
        uplevel 1 [list test $prefix-$case "$label $case" -body $body -result $expected]
    }
}

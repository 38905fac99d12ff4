# ----------------------------------------------------------------------------
# logic_block.tcl    option limits and netlists of aalvo::logic_block
# ----------------------------------------------------------------------------

# Runs inside Magic with the kit's magicrc. Magic goes on to its console
# after a script error and then exits 0, so the whole file is caught.
if {[catch {
    package require tcltest
    namespace import ::tcltest::*
    configure -verbose {error}

    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require aalvo
    set output [file join $root build tests logic_block]
    file delete -force $output
    aalvo::kit ihp-sg13g2
    aalvo::output $output

    source [file join $root tests lib generator_checks.tcl]

    set cases   [file join $root tests cases logic_block]
    set blocks  [file join $cases blocks.spice]
    set library [file join $root cells]
    set block   aalvo::logic_block
    aalvo::gate gate_inverter -function inverter

    # ------------------------------------------------------------------------
    # Option limits
    # ------------------------------------------------------------------------

    # Every refusal of the cell chain comes before it is first built, as
    # a refused call must leave no cell of its name.
    limit_tests logic "logic_block" $block {legal range|not a whole number|fill} [list \
        rows-low            refused  chain  [list -schematic $blocks -library $library -rows 0] \
        rows-high           refused  chain  [list -schematic $blocks -library $library -rows 21] \
        rows-gates          refused  chain  [list -schematic $blocks -library $library -rows 3] \
        rows-garbled        refused  chain  [list -schematic $blocks -library $library -rows two] \
    ]

    test logic-schematic-missing {a missing schematic is named} -body {
        refused chain {option -schematic is missing} $block -library $library
    } -result refused

    test logic-schematic-unreadable {an unreadable schematic is named} -body {
        refused chain {cannot be read} $block -schematic [file join $cases nowhere.spice]
    } -result refused

    # ------------------------------------------------------------------------
    # Netlists
    # ------------------------------------------------------------------------

    foreach {case name pattern} {
        absent          absent          {no subcircuit absent in}
        dangling        dangling        {net MID reaches one gate pin alone}
        lonely-pin      lonely_pin      {pin EXTRA of lonely_pin reaches no gate}
        short-instance  short_instance  {X1 connects 3 nets, and gate_inverter has 4 pins}
        swapped-rails   swapped_rails   {X2 ties its VDD pin to VSS}
        undrawn         undrawn         {X2 is a gate_xor, which aalvo has not drawn}
        resistor        resistor        {holds 'R1 MID OUT 1k', which is not a gate instance}
        no-rails        no_rails        {has no VDD or VSS pin}
        empty           empty           {holds no gate}
    } {
        test logic-netlist-$case "a block refused: $case" -body {
            refused $name $pattern $block -schematic $blocks -library $library
        } -result refused
    }

    test logic-netlist-no-ends {a subcircuit without .ends is refused} -body {
        refused open_block {has no .ends} $block -schematic [file join $cases no_ends.spice] -library $library
    } -result refused

    test logic-netlist-continuation {a file that opens on a continuation is refused} -body {
        refused chain {starts with a continuation line} $block \
            -schematic [file join $cases continuation.spice] -library $library
    } -result refused

    test logic-gate-pins-missing {a gate without a schematic in the library is refused} -body {
        refused chain {cannot read} $block -schematic $blocks -library [file join $cases nowhere]
    } -result refused

    # ------------------------------------------------------------------------
    # Drawn block
    # ------------------------------------------------------------------------

    limit_tests logic "logic_block" $block {legal range} [list \
        rows-low-inside     built    chain  [list -schematic $blocks -library $library -rows 1] \
        rows-gates-inside   built    chain  [list -schematic $blocks -library $library -rows 2] \
    ]

    test logic-ports {the chain's pins and rails are its ports, in two rows too} -body {
        set found {}
        foreach rows {1 2} {
            $block chain -schematic $blocks -library $library -rows $rows
            lappend found [lsort [lmap entry [aalvo::cell_ports chain] {lindex $entry 0}]]
        }
        set found
    } -result {{IN OUT VDD VSS} {IN OUT VDD VSS}}

    test logic-rows-taller {two rows stand taller and narrower than one} -body {
        set sizes {}
        foreach rows {1 2} {
            $block chain -schematic $blocks -library $library -rows $rows
            load chain -silent
            select top cell
            lassign [box values] x1 y1 x2 y2
            lappend sizes [expr {$x2 - $x1}] [expr {$y2 - $y1}]
        }
        lassign $sizes one_width one_height two_width two_height
        list [expr {$two_height > $one_height}] [expr {$two_width < $one_width}]
    } -result {1 1}

    # ------------------------------------------------------------------------
    # Summary
    # ------------------------------------------------------------------------

    # Read the counts before cleanupTests, which resets them to zero.
    set total  $::tcltest::numTests(Total)
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    puts "logic_block.tcl: $passed passed, $failed failed of $total"
} message]} {
    puts stderr "logic_block.tcl: $message"
    exit 1
}
exit [expr {$failed > 0}]

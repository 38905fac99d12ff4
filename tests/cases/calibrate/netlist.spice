* ----------------------------------------------------------------------------
* netlist.spice    stand-in channel netlist for calibrate.test
* ----------------------------------------------------------------------------
* Only readable; the cases that use it fail before ngspice would load it.

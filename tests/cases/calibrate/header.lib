* ----------------------------------------------------------------------------
* header.lib    stand-in model header for calibrate.test
* ----------------------------------------------------------------------------
* Only readable; the cases that use it fail before ngspice would load it.

* ----------------------------------------------------------------------------
* header.lib    corner header for runner.test
* ----------------------------------------------------------------------------

.param vdd = 3.3

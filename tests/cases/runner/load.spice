* ----------------------------------------------------------------------------
* load.spice    load included by the runner's bench
* ----------------------------------------------------------------------------

XLOAD A 0 stim_channel

* ----------------------------------------------------------------------------
* no_top.spice    cell library without the channel
* ----------------------------------------------------------------------------

.include leaf.spice

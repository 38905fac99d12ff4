# ----------------------------------------------------------------------------
# garbled.tcl      landings that stop reading after their dict
# ----------------------------------------------------------------------------

set landings {block_nmos {} block_pmos {}}
these words are no command

capacitor_hand: port capacitance of the extracted mim_compensation
* ----------------------------------------------------------------------------
* capacitor_hand.sp    port capacitance of the extracted compensation
* ----------------------------------------------------------------------------

* Run from the project's root after signoff run signoff/primitives.toml, beside
* the kit's .spiceinit (or with SPICE_USERINIT_DIR pointing at its folder).
.lib cornerCAP.lib cap_typ
.temp 27
.include build/signoff/primitives/netlists/mim_compensation.spice

* MINUS is held at ground through its own source, so the current in that
* source carries the PLUS to MINUS coupling alone and not the substrate
* capacitance of either plate.
VPLUS   PLUS   0  dc 0 ac 1
VMINUS  MINUS  0  dc 0
XCAP    PLUS   MINUS  mim_compensation

.control
ac lin 1 1meg 1meg
let c_ports = abs(imag(i(VMINUS))) / (2 * pi * 1e6)
echo "c_ports = $&c_ports"
.endc
.end

MIM compensation capacitor and its hand calculation
===================================================

Each conveyor amplifier is compensated by three cap_cmim plates of 10 um by 10 um in parallel, between ZERO and OUT of channel/stim_channel.spice.
The cell mim_compensation draws them with aalvo::capacitor and is signed off in signoff/primitives.toml.
This note compares its extracted capacitance with a hand calculation from the kit's model.

1 Layout
--------

The three plates stand in one row on a shared Metal5 bottom plate, which is the port MINUS.
Each plate is one MIM contact (mimcc) over its whole area, so its top plate is TopMetal1 with the TopVia1 array that Magic writes under it.
One TopMetal1 sheet covers the plates and the gaps between them and is the port PLUS, which the channel connects to ZERO.
Table 1 gives the drawn figures.

.. list-table:: Table 1. Drawn figures of mim_compensation
   :header-rows: 1
   :widths: 55 20 10

   * - Figure
     - Value
     - Unit
   * - Plate (MIM)
     - 10 x 10
     - um
   * - Gap between plates (MIM.b)
     - 0.6
     - um
   * - Metal5 past the plates on three sides (MIM.c)
     - 0.6
     - um
   * - Metal5 below the plates, where MINUS is labelled and Via4 may land
     - 1.6
     - um
   * - Outline
     - 32.4 x 12.2
     - um
   * - Area, from the sign-off report (mim_compensation.area_um2)
     - 395.28
     - um2

2 Hand calculation
------------------

The subcircuit cap_cmim of capacitors_mod.lib is a 55 mOhm resistor in series with the capacitor model cmim_core.
It passes w and l in um to a model that reads metres, so the area coefficient CJ counts per um2 and the sidewall coefficient CJSW per um.
A plate of width w and length l therefore has

.. math::

   C = CJ \, w \, l + CJSW \cdot 2 \, (w + l)

Table 2 lists the coefficients at the typical corner and the result.

.. list-table:: Table 2. Hand calculation from capacitors_mod.lib and cornerCAP.lib, section cap_typ
   :header-rows: 1
   :widths: 55 20 10

   * - Figure
     - Value
     - Unit
   * - CJ (cap_carea)
     - 1.5
     - fF/um2
   * - CJSW
     - 0.04
     - fF/um
   * - Area part of one plate, 100 um2
     - 150.0
     - fF
   * - Sidewall part of one plate, 40 um
     - 1.6
     - fF
   * - One plate
     - 151.6
     - fF
   * - Three plates
     - 454.8
     - fF

3 Extraction
------------

The extracted netlist came from a run of the sign-off tool that ended in SIGNOFF PASS, run in the project's root.

.. code-block:: sh

   signoff run signoff/primitives.toml

It is build/signoff/primitives/netlists/mim_compensation.spice.
Magic extracts three cap_cmim devices with l=10u w=10u and the wiring capacitances of Table 3.

.. list-table:: Table 3. Wiring capacitances in the extracted netlist of mim_compensation
   :header-rows: 1
   :widths: 40 20 10

   * - Between
     - Value
     - Unit
   * - PLUS and MINUS
     - 2.758
     - fF
   * - MINUS and substrate
     - 5.276
     - fF
   * - PLUS and substrate
     - 2.865
     - fF

The deck benches/capacitor_hand.sp drives PLUS with 1 V at 1 MHz and holds MINUS at ground through its own source, with cornerCAP.lib section cap_typ.
The current in that source gives the capacitance between the ports, without the substrate capacitance of either plate.
The figure came from this command, run in the project's root after the sign-off run.

.. code-block:: sh

   export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
   SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/capacitor_hand.sp

4 Comparison
------------

Table 4 sets the extracted capacitance beside the hand figure.

.. list-table:: Table 4. Capacitance between PLUS and MINUS at cap_typ, 27 C
   :header-rows: 1
   :widths: 40 20 10

   * - Figure
     - Value
     - Unit
   * - Hand calculation (Table 2)
     - 454.8
     - fF
   * - Extracted (capacitor_hand.sp)
     - 457.558
     - fF
   * - Extracted / hand
     - 1.0061
     -
   * - Largest allowed difference
     - 5
     - %

The two agree within 0.61 %.
The difference is the 2.758 fF of wiring between PLUS and MINUS in Table 3, which Magic finds between the top plates' TopMetal1 and the Metal5 bottom plate.
The substrate capacitances of Table 3 load ZERO and OUT to ground and do not add to the compensation.

5 Test
------

The test tests/capacitor_hand.test reads cmim_core and the section cap_typ from the kit's model files, sums the plates of cells/mim_compensation.spice and checks the hand figure of Table 2.
It checks that the extracted figure of Table 4 lies within 5 % of it.
When a sign-off netlist and ngspice are present, it also runs the deck of section 3 on that netlist and holds its figure to the same 5 %.

.. code-block:: sh

   tclsh tests/capacitor_hand.test

.. ----------------------------------------------------------------------------
.. primitives.rst    datasheet of the aalvo layout primitives
.. ----------------------------------------------------------------------------

=============================
Aalvo layout primitives
=============================

.. sectnum::

.. contents::
   :local:
   :depth: 1


The library
===========

Aalvo is a Magic Tcl library of parameterised layout primitives for the IHP
SG13G2 3.3 V thick-oxide devices sg13_hv_nmos and sg13_hv_pmos. Its
generators draw device rows, guard rings, common-centroid mirror arrays,
matched pairs, switch arrays with their drivers, MIM capacitors, logic
gates, rows of placed cells and logic blocks of gates. The cells of section 4 are clean in DRC and LVS and extracted
in the sign-off run named there, and the benches of that run hold the cells
that they measure to the specification rows of section 5.


Loading
=======

The package lives in lib/aalvo. A batch Magic session started with the kit's
magicrc loads it as below, and the kit must be chosen before any generator
runs.

.. code-block:: tcl

   lappend auto_path lib
   package require aalvo
   aalvo::kit ihp-sg13g2
   aalvo::output build
   aalvo::device n1 -type nmos -width 4 -length 1 -fingers 2

Each generator call draws one cell of the given name, and with the output
folder set as above it writes build/mag/NAME.mag and build/gds/NAME.gds. A
bad value stops the generator
with a message that names the option and its legal range, and no cell is
written.


Generators
==========

The generators and their options follow. Widths are totals over the
fingers, as LVS compares them. Lengths and finger widths lie on the
0.005 µm grid, and every length and width is in µm.

Device rows
-----------

``aalvo::device`` draws one row of fingers with shared diffusion, a gate
strap, source and drain straps and a body tie. Its ports are D, G, S and VSS
or VDD.

===============  ==============================================  ========
Option           Legal values                                    Default
===============  ==============================================  ========
``-type``        nmos or pmos                                    required
``-width``       0.3 to 10 per finger                            required
``-length``      0.45 to 10 for nmos, 0.4 to 10 for pmos         required
``-fingers``     1 to 64                                         1
===============  ==============================================  ========

Guard rings
-----------

``aalvo::guard_ring`` draws a closed ring of substrate ties at VSS (ptap) or
of NWell ties at VDD (ntap) around a box or around a cell that aalvo drew in
the same session. Around a cell, the ring keeps 0.62 µm from the cell's box
and carries the cell's ports.

===============  ==============================================  ========
Option           Legal values                                    Default
===============  ==============================================  ========
``-type``        ptap or ntap                                    required
``-box``         x1 y1 x2 y2, each side 1 to 1000                none
``-around``      a cell drawn by aalvo in this session           none
``-width``       0.3 to 2                                        0.42
``-rings``       1 or 2                                          1
===============  ==============================================  ========

Exactly one of ``-box`` and ``-around`` is given. A second ring is of the
other type. An ntap ring fills its hole with NWell, so it is refused around
an NMOS cell. When the enclosed cell has a port of the inner ring's rail, a
strap on that port's metal runs straight out to the nearest side of the ring
and drops to its Metal1 through vias, so the ring is tied to its rail by
metal and not only through the substrate or the well.

Mirror arrays
-------------

``aalvo::mirror_array`` places unit devices in common-centroid order with
end dummies in every row, and adds cascode rows if asked. Its ports are G,
the rail, one port for each group, and CAS with a cascode.

===================  ==============================================  ============================
Option               Legal values                                    Default
===================  ==============================================  ============================
``-type``            nmos or pmos                                    required
``-width``           unit width, 0.3 to 10 per finger                required
``-length``          as for ``aalvo::device``                        required
``-fingers``         2 to 16, even                                   2
``-ratios``          2 to 8 groups of 1 to 256 units, 512 in all     required
``-names``           one port name for each group                    D1, D2 and so on
``-rows``            1 to the number of units, or 0                  0, the least area
``-cascode_length``  as ``-length``, or 0 for no cascode             0
``-cascoded``        names of the groups with a cascode              every group with a cascode
``-inner_ports``     0 or 1                                          0
===================  ==============================================  ============================

At most one group may have an odd ratio, and then the rows are odd. A name
starts with a letter and is not G, CAS or the rail. With ``-rows 0`` the
generator takes the row count of least area whose aspect stays within four.
With ``-inner_ports 1`` each cascoded group also brings out its inner node as
the port X followed by its name.

Matched pairs
-------------

``aalvo::matched_pair`` interleaves two devices in ABBA order along one row,
or in a cross-quad over two rows, with dummies and equal wiring for both
halves. Its ports are D1, D2, G1, G2, S and the rail.

===============  ==============================================  ========
Option           Legal values                                    Default
===============  ==============================================  ========
``-type``        nmos or pmos                                    required
``-width``       each device, 0.3 to 10 per finger               required
``-length``      as for ``aalvo::device``                        required
``-units``       2 to 32 for each device, even                   2
``-fingers``     2 to 16 for each unit, even                     2
``-pattern``     abba or cross_quad                              abba
``-ring``        0, 1 or 2 guard rings around the pair           0
===============  ==============================================  ========

Switch arrays
-------------

``aalvo::switch_array`` draws a row of NMOS, PMOS or transmission-gate
switches, each with its inverter driver. An NMOS switch is driven by two
inverters, a PMOS switch by one, and a transmission gate takes its PMOS gate
from the first inverter and its NMOS gate from the second. Switch k closes
when C<k> is high and joins A<k> to B<k>. The cell's other ports are VDD and
VSS. The inverters are NMOS 0.6 µm by 0.45 µm and PMOS 1.2 µm by 0.45 µm.

===================  ==============================================  ========
Option               Legal values                                    Default
===================  ==============================================  ========
``-type``            nmos, pmos or gate                              required
``-width``           the unit switch, 0.3 to 10 per finger           required
``-length``          as for ``aalvo::device``                        required
``-fingers``         1 to 64 for the unit switch                     1
``-weights``         1 to 64 units for each switch, up to 256        required
                     fingers a switch
``-pmos_width``      the PMOS half of a gate, as ``-width``          0
``-pmos_length``     the PMOS half of a gate, as ``-length``         0
``-ring``            0, 1 or 2 guard rings around the switches,      0
                     drivers outside
===================  ==============================================  ========

With ``-type gate`` and a ring, the PMOS row lies in a closed NWell-tie ring
of its own inside the rings, so each PMOS has the NWell ties innermost and
the substrate ties outside them, as each NMOS has the reverse. The drain
straps cross the bottom side of that ring on Metal1, and the side has
contacts between them.

doc/switch_sizing.rst gives the sizes of the H-bridge, DAC and trim switches
and their simulated voltage drops.

Assemblies
----------

``aalvo::assembly`` places aalvo cells side by side in one row and wires
named nets between their ports. Each port lands on a via stack and runs on
its own Metal4 track to a Metal3 trunk of its net above or below the row. A
port on TopMetal1, such as a MIM's PLUS, leaves the cell on TopMetal1 and
drops to its trunk outside the row. A net with trunks on both sides is
joined by a Metal4 riser at the left of the row. The placed cells must hold
no Metal4, and tracks of two nets that would come closer than the Metal4
spacing are refused.

===============  ==============================================  ========
Option           Legal values                                    Default
===============  ==============================================  ========
``-instances``   pairs of instance name and aalvo cell           required
``-nets``        pairs of net name and members, each member      required
                 {instance port up|down ?centre|top|bottom?}
``-pins``        nets that become ports of the cell              none
``-gap``         1 to 100 between cell outlines                  2
===============  ==============================================  ========

The landing picks the point of the port where the via stack sits. A body
tie of ``aalvo::device`` lands at its bottom, because the source strap lies
just above it, and its gate at its top.

Logic blocks
------------

``aalvo::logic_block`` draws the subcircuit of the cell's own name from a
SPICE file whose instances are all aalvo gates, so the layout is wired from
the same netlist that the channel simulates. The gates abut in rows of about
equal width, in the netlist's order, and share their rails. Each gate port
drops on Metal2 to a Metal3 track of its net in a channel above its row. A
net in more than one row, and every pin, also has a Metal2 feed to the right
of the rows that joins its tracks, and the rows' rails run left to a Metal2
strap of VDD and one of VSS. A gate's pin order comes from its schematic,
NAME.spice, in the library folder.

===============  ==============================================  ==============
Option           Legal values                                    Default
===============  ==============================================  ==============
``-schematic``   SPICE file holding the subcircuit                required
``-library``     folder of the gates' schematics                  the schematic's
``-rows``        1 to 20, and at most one a gate                 1
===============  ==============================================  ==============

Every gate of the subcircuit must have been drawn by ``aalvo::gate`` in the
same session, every pin must reach a gate, and a net that is no pin must
reach two gate pins or more.


Signed-off cells
================

cells/build.tcl draws the cells of signoff/primitives.toml, which the table
below lists with the sizes of their generator calls and the areas of their
bounding boxes. A size that the call leaves out shows the generator's
default. For a guard ring the width is the ring's own. The input digest
names the run, as the first 12 hex digits of a SHA-256 over the input files
and hashes that its report lists.

.. include:: generated/cells.rst


Specification rows
==================

Each row below holds at every corner of the run, on the extracted netlists.
The worst figure and the corner or sample where it occurs are those of the
report.

.. include:: generated/spec.rst


Pictures
========

doc/render.py drew each picture from the GDS file that the run of section 4
judged, with the kit's layer colours. Port labels sit on their ports, or in
rows above the cell with a leader line where the ports are crowded. The bar
in the bottom left corner gives the scale.

.. figure:: pictures/device_nmos_min.png

   device_nmos_min, one NMOS finger of 0.3 µm by 0.45 µm with its body tie

.. figure:: pictures/device_nmos_wide.png

   device_nmos_wide, an NMOS row of 20 µm by 1 µm in four fingers

.. figure:: pictures/device_pmos_min.png

   device_pmos_min, a PMOS row of 0.6 µm by 0.4 µm in two fingers in its NWell

.. figure:: pictures/device_pmos_long.png

   device_pmos_long, one PMOS finger of 10 µm by 10 µm

.. figure:: pictures/ring_nmos_single.png

   ring_nmos_single, a ring of substrate ties around an NMOS row of 4 µm by 1 µm

.. figure:: pictures/ring_nmos_double.png

   ring_nmos_double, the same row in substrate ties and an outer ring of NWell ties

.. figure:: pictures/ring_pmos_double.png

   ring_pmos_double, a PMOS row of 3 µm by 0.5 µm in NWell ties 0.6 µm wide and an outer ring of substrate ties

.. figure:: pictures/dac_array.png

   dac_array, a 4-unit reference and groups of 1, 2, 4 and 8 NMOS units of 2 µm by 8 µm under a cascode row

.. figure:: pictures/mirror_min.png

   mirror_min, an NMOS mirror of ratios 1, 2 and 4 at the least length of 0.45 µm

.. figure:: pictures/mirror_long.png

   mirror_long, a PMOS mirror of ratios 1 and 2 with units of 2 µm by 10 µm

.. figure:: pictures/mirror_pmos_cascode.png

   mirror_pmos_cascode, a PMOS mirror of ratios 2 and 4 with a cascode 0.5 µm long

.. figure:: pictures/source_mirror.png

   source_mirror, the channel's PMOS source mirror with the cascoded output MOP of 144 units and the trim groups T0 to T4

.. figure:: pictures/sink_mirror.png

   sink_mirror, the channel's NMOS sink mirror of ratio 1 to 10 with units of 20 µm by 4 µm

.. figure:: pictures/polarity_mirror.png

   polarity_mirror, a PMOS mirror of two groups of two units of 15 µm by 2 µm

.. figure:: pictures/pair_nmos_abba.png

   pair_nmos_abba, an NMOS pair of 8 µm by 2 µm for each device in ABBA order

.. figure:: pictures/pair_nmos_quad.png

   pair_nmos_quad, the same NMOS pair in a cross-quad

.. figure:: pictures/pair_pmos_abba.png

   pair_pmos_abba, a PMOS pair of 8 µm by 2 µm for each device in ABBA order

.. figure:: pictures/pair_pmos_quad.png

   pair_pmos_quad, the same PMOS pair in a cross-quad

.. figure:: pictures/pair_nmos_ring.png

   pair_nmos_ring, an NMOS pair of 1.2 µm by 0.45 µm for each device in a double guard ring

.. figure:: pictures/hbridge_gate.png

   hbridge_gate, the transmission gates SA, SC and SS, each NMOS 32 µm by 0.45 µm and PMOS 80 µm by 0.4 µm, in double guard rings

.. figure:: pictures/hbridge_pmos.png

   hbridge_pmos, the PMOS switch HV of 50 µm by 0.4 µm in double guard rings

.. figure:: pictures/hbridge_nmos.png

   hbridge_nmos, the NMOS switch HG of 16 µm by 0.45 µm in double guard rings

.. figure:: pictures/switch_dac.png

   switch_dac, four binary-weighted transmission gates for the DAC bits

.. figure:: pictures/switch_trim.png

   switch_trim, five binary-weighted PMOS switches for the trim bits


Regenerating this datasheet
===========================

The tables and pictures come from one PASS run. ``make doc`` runs the
commands below from the project's root. They make the layouts, sign them off
and write both tables and every picture. Each stops with a message if it
cannot do its part.

.. code-block:: sh

   export PDK=ihp-sg13g2
   make layout
   signoff run signoff/primitives.toml
   python3 doc/tables.py build/signoff/primitives/report.json cells --output doc/generated/cells.rst
   python3 doc/tables.py build/signoff/primitives/report.json spec --output doc/generated/spec.rst
   for cell in $(python3 -c 'import tomllib; print(*tomllib.load(open("signoff/primitives.toml", "rb"))["library"]["cells"])'); do
       klayout -zz -r doc/render.py -rd gds=build/gds/$cell.gds -rd png=doc/pictures/$cell.png || exit 1
   done

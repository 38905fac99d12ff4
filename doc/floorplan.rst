.. ----------------------------------------------------------------------------
.. floorplan.rst    placement of the channel's cells and its expected area
.. ----------------------------------------------------------------------------

Channel floorplan
=================

The channel is assembled from signed-off cells only.
The conveyor's mirrors, the DAC, the amplifiers and the bias fill the left part, and the H-bridge with the return and parking switches stands at the right edge above the control, where E1 and E2 leave the channel next to hbridge_gate.
Every device with diffusion on E1 or E2 (SA, SC and SS in hbridge_gate, HV in hbridge_pmos, HG in hbridge_nmos) is drawn inside a double guard ring by the switch_array generator, so those outlines already hold their rings.
The output mirrors and cascodes (source_mirror, sink_mirror and polarity_mirror) are placed as the signed-off cells source_mirror_ring, sink_mirror_ring and polarity_mirror_ring, each the mirror in a single ring of the tie type of its well.

1 Placement
-----------

The sketch below places the cells' real outlines from build/gds, as drawn and signed off by ``signoff run signoff/primitives.toml`` on the commit that adds the ringed mirrors, with 12 um routing channels between the main slices and 5 um between neighbours inside a slice.
It was written by ``make doc``, which runs doc/floorplan.py on that sign-off report.
Cells too narrow for their names carry the numbers of Table 1.

.. image:: pictures/floorplan.png
   :alt: channel floorplan sketch with E1 and E2 at the right edge

About 30 nets cross the channel, and a 12 um channel holds about 28 tracks at the upper metals' pitch.
The amplifiers and the bias are drawn by the assembly generator as single rows of devices, so they stack in a column under the source mirror, each with its pins on the trunks above and below the row.
The control's pins leave it on its right-hand feeds, next to the switch cells that they drive.

2 Cells
-------

Table 1 gives each cell's outline and its area from the sign-off report's figures.

.. include:: generated/floorplan.rst

3 Area
------

The cells hold 32,944 um2, 77 % of the 43,000 um2 that the specification allows for the channel, and the placement above comes to 298.3 by 222.1 um, 66,252 um2, which misses the row area by 54 %.
The routing of the sketch takes 33,300 um2, and no arrangement of these outlines is expected to fit it into the 10,100 um2 that the row leaves.
Against the plan's estimate of 9,000 um2 of devices, the drawn cells are larger in three places:

- amp_source and amp_sink, 3,242 and 2,533 um2, against about 250 um2 each. Each is a single row of devices, a pair and the MIM capacitor, with a routing track for every port, and the row is 174 um and 136 um long.
- control, 8,899 um2 against 500 um2. Its six delay stages hold 10/10 um MOS loads to both rails, 3,229 um2 of stages in all, and the logic block spends 43 % of its height on the channels above its four rows.
- source_mirror, 6,493 um2 against 2,300 um2, whose 191 units and dummies are drawn at the array generator's spacing.

The drawn channel (doc/channel_layout.rst) places these cells in two rows around one routing channel and comes to 83,554 um2, so the area row stays pending, and these three cells are the first to be made smaller: the amplifiers folded into two rows over their capacitor, the delay loads halved or replaced by MIM plates over the logic, and the source mirror's rows packed closer.

.. ----------------------------------------------------------------------------
.. channel_layout.rst    drawn channel, its extraction and first extracted runs
.. ----------------------------------------------------------------------------

Channel layout
==============

The channel cell stim_channel is drawn by channel/layout.tcl from the signed-off cells alone, and is wired from the channel's own schematic, channel/stim_channel.spice, so that layout and simulation share one netlist.
It passes the kit's DRC, LVS against the schematic with pins and device sizes, and Magic's extraction with resistance and capacitance (``signoff run signoff/stim_channel.toml --only drc,lvs,pex`` with the layout named, on commit dd8e024's layout).
Its rows are not yet held to the extraction in CI, because the extracted benches took about twice the time that CI has for them and four rows miss on it (section 3).

.. image:: pictures/stim_channel.png
   :alt: stimulator channel layout, two rows of cells facing a routing channel

1 Arrangement
-------------

The cells stand in two rows that face a routing channel.
The lower row holds the short cells (bias, DAC switches, steering switches, both amplifiers, trim switches and parking switches), and the upper row the tall ones (DAC array, the three ringed output mirrors, control and the H-bridge cells).
The amplifiers must stand in the lower row, because their input pins can only be reached from above, and the control in the upper row, whose feeds can only be reached from below.
The H-bridge cells hold their double guard rings, and the output mirrors are placed as source_mirror_ring, sink_mirror_ring and polarity_mirror_ring, each in a single ring.

Every port lands on a via stack from its own metal to Metal5, and a Metal5 track runs from the stack into the channel, where it drops through Via4 onto a Metal4 trunk of its net.
The lower row's trunks fill the lower half of the channel and the upper row's the upper half.
A net with ports in both rows has a Metal5 riser between its two trunks, placed at the free position nearest the middle of its ports.
From each row outwards the trunks run the high-impedance analog nets first, then VSS, the amplifier outputs and the output path, then VDD, so that the logic nets of both halves meet in the middle behind two supply shields.
VDD and VSS are 2 um wide, and E1, E2, SRC and SNK 1 um.

The generator aalvo::block draws the channel.
The stack positions come from channel/landings.py, which reads each built cell's GDS and places every port's stack where its pad, its bars and its track stay a spacing clear of the cell's metal of other nets and of the stacks found before it.
Table 1 gives the two arrangements drawn so far.

.. list-table:: Table 1. Arrangements of the channel, with DRC, LVS and extraction passing
   :header-rows: 1
   :widths: 40 20 40

   * - Arrangement
     - Bounding box
     - Commit
   * - amplifiers, bias and DAC in the lower row, trunks in netlist order, risers left of the rows
     - 92,495 um2
     - a995376
   * - short cells in the lower row, trunks ordered with supply shields, risers near their ports
     - 83,554 um2
     - 9a7d63d
   * - the same with the supply and electrode pins beside the H-bridge, and the code and trim lines between STEER_A and STEER_C
     - 83,554 um2
     - 4874c20

Both miss the specification's 43,000 um2.
The routing channel is about 50 um high and takes about a third of the box, because every net of both rows has a trunk in each half it reaches.

2 Extraction
------------

``make netlist`` extracts the layout with ``signoff extract`` through a configuration that it writes into build/channel with the layout named and ``parasitics = "rc"``.
Magic's netlist holds 1,282 single-finger devices, 8,389 resistors and 3,689 capacitors.
channel/fingers.py merges the fingers that share model, length and the nets of all four terminals into 261 multi-finger devices.
Each merged device is tied to the medoid of its fingers' nodes on every net, the node with the least summed resistance to the others, and every resistor and capacitor is kept.

Table 2 compares the fullscale bench at tt on both netlists and the schematic.
The currents are from the whole bench (``signoff sim signoff/stim_channel.toml fullscale --corner tt``), and the times from the first 40 us of the same deck in ngspice with signoff's tt header, on one core.

.. list-table:: Table 2. Fullscale bench at tt on the extraction, single fingers against merged fingers
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - source_ua
     - sink_ua
     - Time of a 40 us transient
   * - 1,282 single fingers, KLU solver
     - 96.328
     - 97.194
     - 32.6 s
   * - 261 merged devices, KLU solver
     - 96.293
     - 96.847
     - 11.4 s
   * - 261 merged devices, default sparse solver
     -
     -
     - 43.8 s
   * - schematic, KLU solver (currents with the default solver)
     - 96.329
     - 97.046
     - 5.1 s

The merge moves the sink current by 0.36 %, because all of MON's current now enters its source rail at one node.
Both figures stay far inside their rows.

3 Figures after extraction
--------------------------

The whole channel sign-off ran once on the extraction of the first arrangement (``signoff run signoff/stim_channel.toml`` with the layout and the merged netlist named, on commit a995376, 5 cores).
It took 44.6 minutes, 208 core-minutes, against 54 core-minutes for the same benches on the schematic in the 2-core CI run of commit c2fe017.
Thirteen rows were met: both full-scale currents, mismatch and mismatch_mc, trim_down and trim_up, compliance_code8, both supply rows, and the four switch-state rows.
The stretch rows gave compliance_fullscale 1.004 % at ss_hot_low, mismatch_fine 0.204 % at ss_hot_low, mismatch_fine_mc 0.341 % at sample 20 and mismatch_code1 1.423 % at ff_cold_high.
The run's other figures were not kept, so the side-by-side table of every row (doc/compare.py) waits for the next whole run.

Table 3 gives the rows that failed.

.. list-table:: Table 3. Rows that failed on the extraction
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Figure
     - Cause
   * - dnl, inl, dnl_mc, inl_mc
     - no value at ff_cold_high and in 2 of 40 samples
     - the linearity transient stopped with "Timestep too small" at all five steps
   * - settling
     - 100 us at ff_cold_high
     - the electrode current steps by about 1 % within the last nanosecond of the measured phase, as the phase input falls
   * - ripple
     - 18.2 % at ff_cold_high, code 1
     - the same step, about 1.2 uA at every code into 1 kOhm and 25 times less into 25 kOhm
   * - rail_excursion
     - 0.542 V at ff_cold_high
     - STEER_A and STEER_C, which run side by side over the channel and couple 72 fF to each other
   * - area
     - 92,495 um2
     - section 1

The pulse bench at ff_cold_high on the second arrangement (commit 9a7d63d, ``signoff sim signoff/stim_channel.toml pulse --corner ff_cold_high``) gave the same picture: settling 100 us, ripple 19.2 %, rail_excursion 0.502 V.
Its electrode current within each phase is flat to 0.0014 % of full scale and the loops settle in 0.43 us at code 8 into 25 kOhm, so neither loop oscillates, and the misses come from the edge at the end of the window and from the coupling of the steering lines.
Every transient of that run stopped with "Timestep too small" at its first one to four steps, at nodes of the amplifiers' zero networks, and the retries made it take 17.7 minutes on one core.

The step at the end of the window is a glitch of the electrode current as the phase input falls.
At full scale into 1 kOhm the current drops by about 4 uA within 1.5 ns of the input edge and recovers within another nanosecond, while E2, held at VSS through HG, rises by 11 mV and E1 follows it.
That is about 4 fC, the charge that 1 fF would couple from a 3.6 V edge, and the window of the ripple and settling measures ends at the middle of that edge, so the glitch falls inside it.
The window now ends before the input starts to fall, and the charge from there until the phase switch opens is printed as edge_charge_fc (output stage note, section 5). Section 5 gives the pulse bench on the extraction with that window.
Labelling the supply and electrode pins beside the H-bridge did not move it: the same run with that change alone gave settling 100 us, ripple 18.2 % and rail_excursion 0.504 V at ff_cold_high, and took 34.5 minutes with its retries.
Separating STEER_A and STEER_C cut their coupling from 72 fF to 9.2 fF in the extraction of commit 4874c20, which has not been simulated yet.

4 Guard rings
-------------

Every device with diffusion on E1 or E2 must lie in a double guard ring, and every output mirror and cascode device in a single ring.
``make rings`` runs the guard-ring check, checks/guard_rings.py, on the drawn channel's GDS in every CI run.
The check reads the drawn shapes alone: a closed ring is a piece of tap diffusion with a hole, a substrate tie being diffusion in pSD outside NWell and an NWell tie diffusion in NWell without pSD.
A device's rings are the closed rings whose holes hold it, innermost first.
An NMOS needs a substrate-tie ring innermost, and a PMOS an NWell-tie ring.
A double ring also needs the next ring out to be of the other type.
Each ring must carry contacts on all four sides and reach its rail (VSS for substrate ties, VDD for NWell ties) through its contacts and metal, without counting the substrate or the well as a connection.
The check prints every device it judged with its verdict and exits 1 on any miss, or 2 on input that it cannot read or a rule that picks no device.

The rules below are those of the Makefile (RING_RULES).
Nets inside a cell are named by the cell's own port labels, written CELL/LABEL.

.. list-table:: Table 4. Guard-ring rules of the channel and the devices each picked on commit e7b01a3
   :header-rows: 1
   :widths: 30 30 14 26

   * - Rule
     - Devices
     - Fingers
     - Rings
   * - ``--double E1``
     - source or drain on E1 (SA, SC and SS)
     - 48
     - substrate tie inside NWell tie for NMOS, the reverse for PMOS
   * - ``--double E2``
     - source or drain on E2 (HV and HG; SS is counted under E1)
     - 9
     - as above
   * - ``--single pmos:source_mirror_ring/G``
     - PMOS gated by XP (MXP, MOP and the trim groups)
     - 382
     - NWell tie
   * - ``--single pmos:source_mirror_ring/CAS``
     - PMOS gated by CASP (MCP)
     - 288
     - NWell tie
   * - ``--single nmos:sink_mirror_ring/G``
     - NMOS gated by XN (MXN and MON)
     - 22
     - substrate tie
   * - ``--single nmos:sink_mirror_ring/CAS``
     - NMOS gated by CASN (MCN)
     - 20
     - substrate tie
   * - ``--single pmos:polarity_mirror_ring/G``
     - PMOS gated by PIN (the polarity mirror)
     - 8
     - NWell tie

On commit e7b01a3 the check found 12 closed rings and passed all 777 devices.
Each count equals the fingers of the same devices in the cells' schematics, which tests/guard_ring_layouts.tcl counts again.
Two of the generators had to change first.
The transmission gates of hbridge_gate had their PMOS row inside the substrate-tie ring with only a strip of NWell ties above it, so the 24 PMOS on E1 missed.
A ringed transmission gate now draws a closed NWell-tie ring around its PMOS row.
The mirrors' rings, and the inner rings of ring_nmos_double and ring_pmos_double, reached their rail only through the substrate or the well, so all 720 mirror fingers missed.
Each inner ring is now strapped to the enclosed cell's own rail port.
Every cell still passes DRC and LVS in ``signoff run signoff/primitives.toml``.
hbridge_gate grew from 1,666 um2 to 1,728 um2, the other cells kept their areas, and the channel kept its bounding box of 83,554 um2.

The fault output_guard_removed draws the H-bridge and shorting switches without rings.
In a copy of the project with its patch applied, the check failed all 57 electrode fingers.

5 Pulse bench on the extraction
-------------------------------

The pulse bench was run on the merged extraction at tt and ff_cold_high on commit fa33b82, with ``signoff sim build/channel/extracted.toml pulse --corner tt`` and the same command at ff_cold_high through a copy of that configuration under another name, so that both ran at once.
``make build/channel/extracted.toml`` writes the configuration, which names the layout, resistance and capacitance, and the merged netlist.
The bench took its 2,678 probes from that netlist, every node of the channel including each piece of an extracted net, and no probed node was missing from a raw file.
The window of settle_us and ripple_pct ends at the last time point before the phase input starts to fall, and edge_charge_fc is the whole electrode charge from there until SA or SC has opened.

Table 5 gives the worst figure of each case over both phases, with the node of the largest excursion.

.. list-table:: Table 5. Pulse bench on the merged extraction, commit fa33b82
   :header-rows: 1
   :widths: 16 12 12 12 14 34

   * - Case and corner
     - settle_us
     - ripple_pct
     - excursion_v
     - edge_charge_fc (cathodic, anodic)
     - Largest excursion at
   * - fullscale_1k, tt
     - 0.580
     - 0.0114
     - 0.242
     - 98.1, 1293.9
     - a piece of HG
   * - code8_25k, tt
     - 0.544
     - 0.0000123
     - 0.231
     - -129.7, 686.6
     - a piece of HG
   * - code1_1k, tt
     - none
     - 0.00386
     - 0.246
     - 25.9, 72.5
     - a piece of HG
   * - fullscale_25k, tt
     - none
     - none
     - 1.582 (apart)
     - -274.1, 1333.6
     - CASN
   * - fullscale_1k, ff_cold_high
     - 0.522
     - 0.0373
     - 0.252
     - 117.1, 945.9
     - a piece of SRC
   * - code8_25k, ff_cold_high
     - 0.435
     - 0.0000626
     - 0.287
     - -100.9, 504.1
     - a piece of SRC
   * - code1_1k, ff_cold_high
     - none
     - 0.00812
     - 0.266
     - 34.2, 35.0
     - a piece of SRC
   * - fullscale_25k, ff_cold_high
     - none
     - none
     - 0.304 (apart)
     - -195.2, 949.5
     - XHB_CT1

With the new window, settling and ripple meet their rows at both corners on the extraction: 0.580 us and 0.0114 % at tt, 0.522 us and 0.0373 % at ff_cold_high.
The old window, which ended at the middle of the input's edge, gave 100 us and 18.2 % at ff_cold_high on the extraction of commit 3389f7b.
The largest in-compliance excursion is 0.287 V at ff_cold_high, on a piece of SRC, inside the 0.3 V of rail_excursion, but the case with EN falling in mid-phase is not built yet, so that row stays pending.
A negative edge charge is charge that flowed back through E1 after the cathodic input fell, which happens into 25 kOhm at both corners.

Transients still stop on the extraction.
At tt, code8_25k ran through only at 0.2 times its step, after four retries.
At ff_cold_high, fullscale_1k needed three retries, code8_25k four, and code1_1k and fullscale_25k one each.
The tt run took 17.5 minutes of one core and the ff_cold_high run 24.9 minutes.
Every probe is saved, so the raw files reach 1.2 GB for code8_25k at 0.2 times the step.

6 EN falling in mid-phase
-------------------------

The pulse bench's fifth case, en_fall_1k, runs full scale into 1 kOhm with EN falling with a 1 ns edge in the middle of the cathodic phase, rising in the gap and falling again in the middle of the anodic phase.
Only its excursion is measured, and it counts in excursion_v.

On the schematic at ff_cold_high the case first gave 0.526 V below VSS on the bias's keep-alive stacks (KP1, KP2, KN1 and KN2), 15 ns after each EN fall.
G, the mirror gate that EN pulls to VSS, falls within nanoseconds, and the gate capacitance of the long stacked devices, which are then off, carries the inner nodes down with it.
A weaker pull-down on G (0.3 um by 10 um) still left 0.249 V, so four switches of 0.3 um by 0.45 um now tie the inner nodes to VSS while ENB is high.
They are off while the channel is enabled.
On the extraction the trunks of EN and ENB ran side by side and coupled 122 fF, so ENB now runs among the quiet code and trim lines, which cut that coupling to 26 fF.
The bias cell grew by the four switches, and the channel's bounding box from 83,554 um2 to 85,704 um2.

Table 6 gives the case's excursion with both mends, from ``signoff sim signoff/stim_channel.toml pulse`` on the schematic and, at ff_cold_high on the merged extraction, from benches/pulse.py with the same header and netlist run by itself.

.. list-table:: Table 6. Excursion of en_fall_1k with the bias switches and ENB moved, commit 8d8be15
   :header-rows: 1
   :widths: 30 20 50

   * - Corner
     - excursion_v (V)
     - Node
   * - tt, schematic
     - 0.229
     - a node of the control's phase decoder (xctl.xanc.nbc)
   * - ss_hot_low, schematic
     - 0.221
     - xctl.xana.nbc
   * - ff_cold_high, schematic
     - 0.226
     - xctl.idle_a
   * - sf, schematic
     - 0.234
     - xctl.xanc.nbc
   * - fs, schematic
     - 0.224
     - xctl.xanc.nbc
   * - ff_cold_high, extraction
     - 0.285
     - STEER_C

On the schematic the whole pulse bench then met rail_excursion at every corner, worst 0.240 V at ff_cold_high, with settling at most 0.580 us and ripple at most 0.0436 %.
On the extraction the case ran through at its first step in 71 s of one core.
The other four cases have not been run on the extraction since these mends.
The decode order of section 7 came later, and in the 2-core clean-clone CI run of commit b020d42 the case gave at most 0.274 V on the schematic, at fs on the anodic decode's inner node (xctl.xana.nab), where EN now drives the middle of the stack.
That is inside the 0.3 V of rail_excursion with less margin than before, and the case has not been run on the extraction with the new order.

7 Transient stops on the extraction
-----------------------------------

The stops of section 5 were traced on decks cut down from the bench runs: the pulse case fullscale_1k at ff_cold_high to 20 us with 50 ns steps and no probes (8 s), and the cathodic transient of the linearity bench at ff_cold_high to 16 us (15 s).
Each stopped as in the full run, fullscale_1k 0.3 ns into the first cathodic edge (10.0003 us) and linearity 0.23 us after bit 0 turned off (15.23 us).

7.1 The node in the log
~~~~~~~~~~~~~~~~~~~~~~~

ngspice names the first node of its node list that fails its convergence test.
After the last cut of the time step every node of the solution is NaN (``set ngdebug`` prints it), so the named node is simply the first node of the netlist.
The merged netlist starts with the MIM capacitor on xampk_zero__a_91630_550t1.
With the three MIM lines moved to the end of the subcircuit, the same stop named xdut.trim4__label12xt0 instead.
The MIM plate pieces and the resistors of 1e12 to 5e14 Ohm were ruled out on the same decks.
Merging every resistor under 0.1 Ohm (245, the plate joints of 0.0196 Ohm among them) and removing every resistor over 1 MOhm (649, all in VSS and VDD, every node keeping a metal path) left both stops at the same times.
Exact elimination of the nodes that hold no device terminal or port (series, parallel and star-mesh, up to eight neighbours in VDD and VSS, capacitors moved to the nearest kept node of their net) left the fullscale_1k stop where it was and moved the linearity stops to other code edges.
No network reduction was therefore added.

7.2 Causes
~~~~~~~~~~

Each stop follows a step in which a node with no DC path of its own moves by most of a volt, after which ngspice fails at every smaller step.
Table 7 gives the variants of the cut-down decks that located the first cause.
Added capacitors and shorted resistors were for diagnosis only.

.. list-table:: Table 7. Variants of the fullscale_1k deck at ff_cold_high, on the netlist of commit 217161b
   :header-rows: 1
   :widths: 70 30

   * - Variant
     - Result
   * - merged netlist as built
     - stop at 10.0003 us
   * - every resistor under 0.1 Ohm merged, every resistor over 1 MOhm removed
     - stop at 10.0003 us
   * - interior nodes eliminated exactly
     - stop at 10.0003 us
   * - 2 fF from XCTL_XANC_NAB or XCTL_XANC_NBC to VSS
     - runs through
   * - 0.1 fF from XCTL_XANC_NAB to VSS
     - stop at 10.0003 us
   * - 2 fF from XCTL_XANA_NAB (the idle anodic decode) to VSS
     - stop at 10.0003 us
   * - XANC and XANA stacks in the order of commit 0a1f9e2
     - runs through, and all 541 us of fullscale_1k and code8_25k

The causes found are these:

- First cathodic edge (fullscale_1k and code8_25k at ff_cold_high).
  The cathodic decode XANC had CATHODIC in the middle of its NMOS stack, so NAB sat at VDD less a threshold and NBC at VSS while the phase was off.
  As CATHODIC rose the two nodes shared their charge, and NAB fell 0.8 V within one accepted step of 0.2 ns.
  In the extraction each stack node holds the shared diffusion of two fingers (0.114 um2 and 0.98 um a side), about half of what the schematic's devices are given (0.204 um2 and 1.88 um), so the same charge sharing is sharper there.
- Bit 0 switched off (linearity at tt and ff_cold_high).
  With its switch open, the DAC leg B0 is pulled down by its cascode alone, 2.7 V to 0.95 V in 0.25 us, and the transient stops once the step has grown to 0.13 us.
  2 fF on B0 or on the unit's drain, or B0's four pieces merged, left the stop within 2 ns of where it was.
- Cathodic phase end (code1_1k at ff_cold_high).
  The stop is 8 ns after CATHODIC starts to fall, while the first delay stage of the cathodic chain (XC1, node MID) swings.

A relative tolerance of 1e-4 in place of ngspice's 1e-3 ran both cut-down decks through, and the whole linearity bench at ff_cold_high in 80 s.
The benches take their options from signoff/stim_channel.toml, which was not changed.

7.3 Decode order
~~~~~~~~~~~~~~~~

Each phase decode now has the other phase's inverted input at the top of its stack, EN in the middle and its own input at the bottom (cells/control.spice, commit 0a1f9e2).
Both stack nodes then sit high while the phase is off and discharge with the output when it starts.
The order with the phase's own input on top is not used, because the other phase's start coupled the node below it to 0.34 V below VSS.
The control cell is drawn from its schematic, so the layout followed with the same area (8,899 um2).
``make channel-check`` passed DRC, LVS and extraction of the channel, and ``signoff run signoff/primitives.toml --only drawn,drc,lvs,pex,lef`` passed DRC, LVS and extraction of all 44 cells.
The primitives' own benches were not run again, because none of them holds the control cell.
tests/control_order.test checks the stack order, and the fault no_interlock of tests/states.test was rewritten for the new pins and still fails the state checks.

7.4 Retries and times
~~~~~~~~~~~~~~~~~~~~~

Each bench was run alone at tt and ff_cold_high on the merged extraction before the change (commit 217161b) and after it (commit 0a1f9e2), with ``signoff sim CONFIG BENCH --corner CORNER --samples 0``.
CONFIG is build/channel/extracted.toml under another name, with the merged netlist copied aside so that the next build could not change it.
The runs shared the machine with other work, up to three ngspice processes of this work at once, so the times are wall-clock minutes on a loaded machine.
Table 8 gives the retries and times, a failed run counting its four retries.

.. list-table:: Table 8. Retries and wall-clock times of the benches on the merged extraction
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Bench
     - Corner
     - Retries before
     - Retries after
     - Minutes before
     - Minutes after
   * - fullscale
     - tt
     - 0
     - 0
     - 0.6
     - 0.6
   * - fullscale
     - ff_cold_high
     - 0
     - 0
     - 0.7
     - 0.7
   * - linearity
     - tt
     - 4, failed
     - 4
     - 2.4
     - 3.4
   * - linearity
     - ff_cold_high
     - 4, failed
     - 4, failed
     - 2.0
     - 3.0
   * - compliance
     - tt
     - 1
     - 0
     - 3.9
     - 2.4
   * - compliance
     - ff_cold_high
     - 2
     - 1
     - 6.0
     - 4.3
   * - supply
     - tt
     - 0
     - 0
     - 0.9
     - 0.8
   * - supply
     - ff_cold_high
     - 0
     - 0
     - 0.8
     - 0.7
   * - calibrate
     - tt
     - 0
     - 8
     - 0.9
     - 4.0
   * - calibrate
     - ff_cold_high
     - 11
     - 8
     - 5.8
     - 4.3
   * - pulse
     - tt
     - 0
     - 0
     - 6.9
     - 6.5
   * - pulse
     - ff_cold_high
     - 9
     - 4
     - 15.4
     - 12.9
   * - states
     - tt
     - 0
     - 1
     - 1.8
     - 4.0
   * - states
     - ff_cold_high
     - 0
     - 1
     - 2.0
     - 2.8

Over all fourteen runs the retries stayed at 31 and the time at 50 minutes, with two failed runs before and one after, so the change moved stops more than it removed them.
After the change fullscale_1k, code8_25k and fullscale_25k ran through at the full step at ff_cold_high, where they had needed three, two and one retries.
The four retries left in the pulse bench at ff_cold_high are code1_1k's (three before), whose first stop is at its cathodic phase end.
Linearity stops at bit 0 at both corners.
At tt it ran through after the change at 0.2 times its step, and at ff_cold_high it failed at every step both times.
The run of section 5 on commit fa33b82 needed four retries for code8_25k at tt, where this one needed none, so the counts at a corner move between builds of the same layout.
The other benches moved both ways: compliance lost two of its three retries, while states gained one at each corner and calibrate went from 11 to 8 at ff_cold_high and from none to 8 at tt.
Every calibrate retry stopped on the trapezoidal rule, on which calibrate/calibrate.tcl starts each pulse, and every run of those three benches gave its figures.

7.5 Figures
~~~~~~~~~~~

Table 9 gives every figure that the pulse bench printed at ff_cold_high in the runs of Table 8.
Before the change fullscale_1k ran at 0.3 times the step and code8_25k at 0.45, and after it both ran at the full step, so part of each difference comes from the step.

.. list-table:: Table 9. Pulse bench at ff_cold_high before and after the decode order
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Before
     - After
     - Difference
   * - fullscale_1k_cathodic_settle_us
     - 0.522295
     - 0.517406
     - -0.00489
   * - fullscale_1k_cathodic_ripple_pct
     - 0.037252
     - 0.037252
     - +0
   * - fullscale_1k_cathodic_current_ua
     - -97.1429
     - -97.1429
     - +0
   * - fullscale_1k_cathodic_edge_charge_fc
     - 116.594
     - 115.187
     - -1.41
   * - fullscale_1k_anodic_settle_us
     - 0.443446
     - 0.447795
     - +0.00435
   * - fullscale_1k_anodic_ripple_pct
     - 0.000827049
     - 0.000825847
     - -1.2e-06
   * - fullscale_1k_anodic_current_ua
     - 95.9904
     - 95.9904
     - +0
   * - fullscale_1k_anodic_edge_charge_fc
     - 948.624
     - 948.785
     - +0.161
   * - fullscale_1k_excursion_v
     - 0.245876
     - 0.246485
     - +0.000609
   * - code8_25k_cathodic_settle_us
     - 0.431929
     - 0.434361
     - +0.00243
   * - code8_25k_cathodic_ripple_pct
     - 6.26155e-05
     - 6.2631e-05
     - +1.55e-08
   * - code8_25k_cathodic_current_ua
     - -51.9322
     - -51.9322
     - +0
   * - code8_25k_cathodic_edge_charge_fc
     - -101.003
     - -101.825
     - -0.822
   * - code8_25k_anodic_settle_us
     - 0.492659
     - 0.437369
     - -0.0553
   * - code8_25k_anodic_ripple_pct
     - 1.97788e-05
     - 1.98461e-05
     - +6.73e-08
   * - code8_25k_anodic_current_ua
     - 51.379
     - 51.379
     - +0
   * - code8_25k_anodic_edge_charge_fc
     - 504.515
     - 505.264
     - +0.749
   * - code8_25k_excursion_v
     - 0.279594
     - 0.281348
     - +0.00175
   * - code1_1k_cathodic_ripple_pct
     - 0.00811887
     - 0.00812018
     - +1.31e-06
   * - code1_1k_cathodic_current_ua
     - -6.79822
     - -6.79822
     - +0
   * - code1_1k_cathodic_edge_charge_fc
     - 33.6913
     - 33.6623
     - -0.029
   * - code1_1k_anodic_ripple_pct
     - 0.000319603
     - 0.000319318
     - -2.85e-07
   * - code1_1k_anodic_current_ua
     - 6.64867
     - 6.64867
     - +0
   * - code1_1k_anodic_edge_charge_fc
     - 35.0144
     - 35.2503
     - +0.236
   * - code1_1k_excursion_v
     - 0.25922
     - 0.260592
     - +0.00137
   * - fullscale_25k_cathodic_current_ua
     - -96.9637
     - -96.9637
     - +0
   * - fullscale_25k_cathodic_edge_charge_fc
     - -195.315
     - -196.816
     - -1.5
   * - fullscale_25k_anodic_current_ua
     - 95.988
     - 95.988
     - +0
   * - fullscale_25k_anodic_edge_charge_fc
     - 950.087
     - 951.605
     - +1.52
   * - fullscale_25k_excursion_v
     - 0.304958
     - 0.304296
     - -0.000662
   * - settle_us
     - 0.522295
     - 0.517406
     - -0.00489
   * - ripple_pct
     - 0.037252
     - 0.037252
     - +0
   * - excursion_v
     - 0.279594
     - 0.281348
     - +0.00175
   * - excursion_out_v
     - 0.304958
     - 0.304296
     - -0.000662
   * - edge_charge_fc
     - 950.087
     - 951.605
     - +1.52

The fullscale bench gave the same currents before and after: source_ua 95.9857 and sink_ua 96.850 at tt (96.8502 and 96.8503), 95.991 and 97.1705 at ff_cold_high.

8 Open work
-----------

The rows go onto the extraction in CI once the following are mended:

- the margin of rail_excursion on the extraction, where STEER_C reaches 0.285 V when EN falls and a piece of SRC 0.287 V in code8_25k, both at ff_cold_high;
- the coupling of the phase inputs into the electrode at every phase end;
- the transients that stop on the extraction, at bit 0 of the linearity bench and at the cathodic phase end of code1_1k (section 7);
- CI's time, for which the extracted benches must cost half of what they did.

The fault trim_unit_missized patches the source mirror's schematic only.
Once the rows hold the extraction, its patch must change the drawn trim units too, as trim_sign_inverted already changes the layout drawn from the schematic.
